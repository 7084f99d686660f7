# Coincident clock edges abort the run

`pfd_reset` at tt with the default 3.333 ns period and zero offset stopped at the third
reference edge (10.67 ns) with "Timestep too small" on the divided clock source, after
the step had shrunk to about 1e-24 s. The same deck ran with an offset of 1 ps, or with
a period of 3.3333333 ns, so the circuit was not at fault. Both pulse sources put a
breakpoint at nearly the same instant, and we take it that rounding left two breakpoints
almost on top of each other, which the time step could not separate.

We set `.option minbreak=1e-15` in every PFD and lock detector bench, so breakpoints
that close are merged. The same deck then ran to the end at every offset.
