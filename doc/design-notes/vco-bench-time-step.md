# vco bench stopped at ff on a time step too small

The vco bench runs each band once, with FST and SLW stepped through Vdiff = -0.2 to
+0.2 V at the low common mode and then again at the high one, and times a few periods on
each plateau. Its first ff run stopped in band 0 ("Timestep too small", trouble with node
fst) at a maximum step of 9.1 ps, which was 1/50 of the band's tt centre period. Capacitors
of 100 fF on FST and SLW (the filter's capacitors to ground, which the loop has there)
moved the failure but did not cure it, nor did gmin, Gear integration, a tighter reltol
or a smaller first step. At 5 ps the same deck ran through.

The bench now takes the step as 1/50 of the period at the top of each band's planned
range, scaled by the plan's ring speed at ff (1.34), which gives 5.3 ps in band 0 at ff.
The ring speed at ss is taken as at tt, so ss keeps the finer step.

The first plateaus were also long. Four periods of the plan's slowest point at 0.6 of its
low end made band 0 run for 50 ns. Every ring measured so far runs above 0.8 of the plan's
low end, so the plateaus are now sized from that, with a 0.6 ns settling time after each
step. Each run needs three rising crossings in a window or it fails.
