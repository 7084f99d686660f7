# Switch testbench too short at ss

At ss (0.665 V, 125 C) the first sweep of `benches/outbuf_switch.sp` found no VCO clock
pulse after bypass fell, in all 16 phases. The reference side let go at 11.77 ns and the
VCO side enable rose at 12.36 ns, so the first VCO pulse began at 12.50 ns and could not
end before the 12.6 ns stop. Its width was never measured, and that is the pulse the
testbench exists to check.

The run now stops at 13.2 ns. A figure that finds no pulse or no switch is left
undefined, so a run that is too short fails instead of printing a zero.
