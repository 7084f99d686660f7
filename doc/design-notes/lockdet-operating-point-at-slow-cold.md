# Lock detector operating point at slow-cold

`lockdet_sign` failed at the slow-cold crossing (ss, 0.665 V, -40 C) in the same way as
`pfd_reset`: every stepping method gave up and no time point was computed. The deck holds
the PFD and the lock detector, so it inherits the PFD's failed start, and the detector's
four latches add more bistable nodes. As with the PFD (see the note on the PFD operating
point at slow-cold), the DC point exists and the cell was left alone.

The bench now ramps the supply from zero over 1 ns and starts with `uic`. Its `start`
parameter still has to put both flags at 0 or 1 before the first edge, so that a run shows
each flag being written. The `.ic` values hold through the ramp because each latch's own
inverters agree with them, and two new figures (`early_before`, `late_before`) read the
flags 550 ps before the first reference edge to prove it. The first reference edge moved
from 1 ns to 2.5 ns, so that the divided edge at -500 ps still comes after the ramp.
`rshunt=1e12` was dropped, as in `pfd_reset`.

Every flag was written from both starts at every corner:

| corner | start | early at -500 ps | late at +500 ps | both at 20 ps | flags before the first edge |
|---|---|---|---|---|---|
| tt_0p70v_25c | 0 / 1 | 0.99989 | 0.99985 | below 3e-7 | 2e-7 / 0.99989 |
| ss_0p665v_125c | 0 / 1 | 0.99822 | 0.99827 | below 2e-5 | 1e-5 / 0.99824 |
| ff_0p735v_m40c | 0 / 1 | 0.99999 | 0.99994 | below 5e-8 | 6e-9 / 0.99999 |
| ss_0p665v_m40c | 0 / 1 | 1 | 0.9999 | below 6e-8 | 8e-9 / 1 |

(flags as a fraction of vdd, `signoff sim signoff/pll.toml lockdet_sign --at
offset=-500e-12,500e-12,20e-12 --at start=0,1` at the sign-off corners and the same on
`sweeps/crossings.toml` at ss_0p665v_m40c, schematic.) The tt figures match the earlier
runs that started from an operating point (0.9999 early, 2.3e-7 when not flagged).
