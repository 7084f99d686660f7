# No outbuf operating point below about -20 C

The first ff runs of every outbuf testbench (0.735 V, -40 C) stopped before the
transient. Gmin stepping and source stepping both failed, and every node of the block
read NaN. The block alone with static inputs behaved the same at ff and tt at -40 C and
at ff -20 C, and it found its operating point at ff 0 C. The pfd and div2 cells found
theirs at ff -40 C in the same kind of deck.

A `.nodeset` or `.ic` on the ten latch storage nodes did not help, nor did
`itl1=1000 itl6=1000` or `rshunt=1e12`. A 1 GOhm shunt from every node to ground
(`.option rshunt=1e9`) did, and so did a 1 GOhm resistor on every local net of the cell,
while none of four subsets of those nets (PMOS keeper midpoints, NMOS keeper midpoints,
stack midpoints, the rest) was enough alone. We read this as the many latch and stack nets that
only off devices hold at DC, whose leakage at -40 C is too small for Newton, but we did
not pin it down to a few nets.

The testbenches now skip the operating point (`uic`) and start from `.ic` values on the
latch nodes, with the VCO clock selected (the stopped-clock testbench starts with the
gate closed as well). The transient then runs at ff -40 C. Any other deck that includes
outbuf and runs at -40 C needs the same start, as the whole-loop deck already has, until
the cell itself is changed.
