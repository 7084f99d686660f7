# PFD operating point at ff

The first cut of the PFD held its arm and state nodes with keepers made of two
minimum rvt devices in series. In `pfd_reset` at ff (0.735 V, -40 C) the operating point
failed: dynamic gmin stepping, true gmin stepping and source stepping all gave up, and
the run stopped before the first time point. At tt and ss the same deck converged.

At -40 C the off rvt devices leak so little that the midpoints of the stacked keepers
are held by almost nothing, and the reset loop (state, NOR, delay, arm, state) has a
metastable point in the middle of the supply, where Newton tends to land. Setting
`.nodeset` on the state and reset nodes was not enough on its own, and `.option
rshunt=1e12` was not enough on its own either.

We replaced each keeper by a single minimum rvt device, which the writing devices still
overdrive by more than two to one, so the floating midpoints are gone. The deck then
converged at ff with no help, and the overlap at ff moved from 27 ps to 30 ps. The benches keep `rshunt=1e12` because the lock
detector needs it (see the lock detector note on the same failure).
