# PFD reset overlap over the corners

The first cut had four inverters in the reset delay and gave an overlap of 52 ps at tt,
over the 50 ps ceiling. With two inverters it came to 35 ps at tt, 48 ps at ss and 27 ps
at ff. After the keeper change (see the note on the operating point at ff) the figures
are 37.9 ps at tt, 49.9 ps at ss and 30.0 ps at ff with the edges in phase.

The overlap is made of about five gate delays (NOR, delay inverter, reset driver, arm
and state), and each of them is 1.6 to 1.8 times slower at ss (125 C) than at ff
(-40 C), even in slvt. A window of 30 to 50 ps only allows 1.67, so no chain of gates
can hold it at both corners with margin. With one pulse leading, the overlap at ff drops
to 28.1 ps (divided edge late) and 28.9 ps (divided edge early), likely because the
later of the two NOR inputs then sits at a different place in its PMOS stack. We left the
delay where ss just meets 50 ps and ff sits 2 ps under 30 ps, since the pump's switches
are also fastest at ff.

The pulse-set PFD clears each state with a PMOS driven through the NOR and three
inverters. With a 1-fin reset driver its first `pfd_reset` runs gave 52.9 ps at ss and
30.0 ps at ff, a ratio of 1.76. A 3-fin clear device (45.8 and 25.1 ps), 3-fin NOR
pull-ups (51.0 and 28.1 ps) and both a 2-fin driver and 3-fin pull-ups (48.8 and 27.0 ps)
all kept the ratio near 1.8. We kept the 2-fin driver alone, which puts the two corners
about equally far outside the window. With the lock detector's load on UP and DN the
overlap is 36.0 to 37.9 ps at tt, 48.0 to 51.0 ps at ss and 27.0 to 28.9 ps at ff over
offsets of 0 and 1 ns either way.

With the hold input added, `pfd_reset` (edges in phase, the lock detector's load on UP
and DN) gives 36.75 ps at tt, 49.9 ps at ss and 27.75 ps at ff, so ff still sits 2.25 ps
under 30 ps.
