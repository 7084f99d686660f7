# div2: divides = 0 on a working divider

div2_range at ss and 10 GHz printed divides = 0, although the waveforms showed q toggling
on every second clock edge. The bench sampled q between 80 and 95 % of each source
cycle. The clock reaches div2 about 15 ps after the source edge starts, and q rose 66 ps
after the clock at ss, so q crossed mid-swing inside the sampling window.

We now sample q in the last 5 % of each source cycle, just before the next clock edge.
This still fails a divider whose q edge lands after the next clock edge. We want that,
because divm would then be clocked a full cycle late.
