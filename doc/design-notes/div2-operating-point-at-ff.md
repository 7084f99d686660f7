# div2: no operating point at ff

The first div2_range runs at ff printed nothing at any of the five clock frequencies we
tried. At 1.1 GHz the log showed that dynamic gmin stepping, true gmin stepping and source
stepping had all failed. The transient operating point then stopped with "timestep too
small", and every node came back as NaN. At tt and ss the same deck reached an operating
point through the transient operating point.

We think this is Newton's method on the kit at -40 C rather than a wrong circuit. The
bench without div2 already needed gmin stepping at ff. With div2 in the deck, the
operating point converged with `itl1=500 itl6=500`, or with a 1 GOhm resistor to ground
on any one of five internal nodes (a, y1, y2, y3, k1), though not on k2 or x1. An
always-on one-fin keeper on s3 also happened to let it converge. Neither the stacked keeper
nor the clocked keeper that replaced it did, and a reset pull-down on s3 did not help
either.

The benches now start with `uic` and hold rst for three and a half clock cycles, which
sets every node before the measurement window. A deck that needs an operating point with
div2 at ff (the loop at ff, for example) should expect the same problem and use `uic` or
the larger iteration limits.
