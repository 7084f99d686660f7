# Negative fall time in the outbuf drive testbench

The first run of `benches/outbuf_drive.sp` at tt printed a fall time of -199 ps. Every
`.meas` searched from the same fixed time (3 ns), which at tt lies inside a falling
edge of the output, so the 80 % and 20 % crossings came from different cycles.

We now search each crossing from the one before it (clock rise, then output rise, then
output fall), so the edges of one figure always belong to one cycle. The same change
keeps the delay and duty cycle from pairing edges of two cycles at other corners.
