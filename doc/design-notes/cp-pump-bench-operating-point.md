# Operating point of the pump bench under mismatch

The first full `pump` run at tt stopped at seed 25: dynamic gmin stepping, true gmin
stepping and source stepping all failed, and so did the transient operating point. At
ff the same happened at seed 5, while the nominal devices converged at every corner.
The log also warned of singular matrices at the internal nodes of the stand-in loads,
whose drain, source and bulk were all tied to one rail.

The lock detector's input is now a real 1-fin inverter on each of UP and DN, and each
V2I device is biased as in vco_bias (source through 10 kOhm to ground, drain through
12.5 kOhm to vdd), which also gives its gate leakage at the loop's bias. That removed the
warnings but not every failure. Starting every seed from the nominal operating point
with `.nodeset` made a seed that converged on its own fail in its first 40 ps at ff, so
the nominal voltages are only a fallback: a seed is run as it is first, then from the
nominal operating point, then with a 5 ps maximum step. The bench prints each run that
needed a second attempt, and a run that fails all of them fails the bench. The log of
each failed attempt is kept in the run folder as NAME_attemptK.log.

The first complete runs also read an idle Vdiff drift of 0.19 uV/ns at tt, against
-0.0015 uV/ns in cp_idle. The drift was all in the first 25 ns (1.9 uV/ns) and fell to
-0.0012 uV/ns after 55 ns: with both clocks stopped the operating point had left a PFD
state partly set, and the seeds' runs started with a pulse of up to 2 ns before the first
edges. Every run now starts with both PFD states clear (`.ic` on the state nodes), and
the drift then reads -0.0012 uV/ns from the start at tt.

With clear PFD states at the start, every seed at tt and ss ran at the first attempt, and
at ff one run (seed 22 at +15 ps) needed the 5 ps step.
