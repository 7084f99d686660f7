# Lock detector delay stack at ff

The 150 ps delay was first made of a 1-fin rvt inverter with two NMOS in series, driving
a 112-fin NMOS gate as a capacitor. `lockdet_sign` at ff (0.735 V, -40 C) failed its
operating point even with `rshunt=1e12`: gmin stepping and source stepping gave up. The
clock is low at the operating point, so the node between the two off NMOS was held only
by leakage, as were the branch midpoints of the sampler. A `.nodeset` on the latch
nodes or `rshunt=1e10` made it converge, but neither belongs in a cell.

We dropped the stacked device and raised the capacitor to 200 fins. The single NMOS
gives the same 150 ps at tt, the deck converges at ff with the usual `rshunt=1e12`, and
each delay has one instance fewer.
