# Bias bandwidth bench

An AC run of the whole ring found no operating point (too many iterations), because the
ring has no stable one. The vco_poles bench therefore loads vco_bias with six stages
held steered by a DC input.

In batch mode `.meas ac` rejects `vm()` and `vdb()` ("can't parse") and reads only the
real part of `v()`. The bench takes the real part at 1 MHz and at 1.5 GHz and fits a
single pole, Re H(f) / H(0) = 1 / (1 + (f/fp)^2). A second pole close by would make this
estimate optimistic.
