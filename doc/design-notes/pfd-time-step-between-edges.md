# PFD runs abort when the time step grows between edges

The first `cp_lock_cm` run at tt, with `.tran 1p 5.5u 0 100p`, stopped at 1.96 ns with
"Timestep too small" on a code input, before the first clock edge. The older PFD without
hold did the same at 2.04 ns with the pump removed from the deck, so the circuit change
was not the cause. With a maximum step of 50, 30 or 20 ps the run still aborted, while
10 ps (and the 1 ps that ngspice takes when no maximum is given) ran to the end.

We take it that a long step lands the latches of the pulse-set states and the reset loop
near their metastable point. Every deck with the PFD now sets a maximum step of 10 ps.
That costs about 18 s of CPU per 100 ns of the pfd, cp and lpf bench at tt.

`cp_refloss`, which adds the lock detector, still aborted at ff (-40 C) at 5.35 ns with
the 10 ps step and ran with 5 ps, so that deck uses 5 ps at every corner (about 100 s of
CPU a corner).
