# PFD operating point at slow-cold

`make crossings` ran `pfd_reset` at the slow-cold crossing (ss, 0.665 V, -40 C, passives
+20 %), and the run stopped before its first time point. Dynamic gmin stepping, true gmin
stepping and source stepping all failed, and the transient operating point gave up with
"timestep too small, trouble with node ref". The same deck ran at ss 125 C and at ff -40 C.

## Cause

We first checked whether the cell has a node with no DC path or a loop that the chip could
also sit in. With the clocks low and hold low, every node of the PFD is driven except
`normid`, the midpoint of the reset NOR's two off pull-ups, which leakage holds near the
supply. The two state latches are bistable and the reset loop only fires when both states
are low, so the idle state (both states high, reset released) is a stable DC point.

The runs below were operating points of the PFD alone, with DC inputs and the cell as it
stands, at slow-cold:

| start | result |
|---|---|
| from zero, as the bench did | no convergence, every node NaN |
| `.nodeset` on the states, the reset chain and the clocks | no convergence |
| supply ramped from zero over 1 ns with `uic`, 20 ns | settles to idle, states 0.665 V, `normid` 0.626 V |
| `.nodeset` on every node at the values the ramp reached | converges, `normid` 0.640 V |

The same operating point from zero also failed at tt -40 C and at ss -20 C, and converged
at ss 0 C and at ff -40 C. Removing any one of several unrelated off devices let it
converge. So the DC point exists and the cell is sound. What fails is Newton's start from
all nodes at zero, where the off devices at -40 C give the Jacobian almost nothing to work
with. The fix therefore goes into the deck, not the cell.

## Fix

`pfd_reset` now powers up the way the chip does: the supply ramps from zero over 1 ns and
the run starts with `uic`, so no operating point is needed. The first reference edge comes
3 ns after the ramp, and the figures are read at the fourth comparison, so whatever state
the latches take during the ramp is flushed. The maximum step stays at 1 ps, as it was by
default. `rshunt=1e12` was there only for the operating point (see the note on the PFD at
ff), and it was dropped after runs with and without it gave the same figures at slow-cold
and at ff.

| corner | overlap before (ps) | overlap now (ps) |
|---|---|---|
| tt_0p70v_25c | 36.75 | 36.75 |
| ss_0p665v_125c | 49.9 | 49.875 |
| ff_0p735v_m40c | 27.75 | 27.75 |
| ss_0p665v_m40c | failed to run | 42 |

(`signoff sim signoff/pll.toml pfd_reset` at the three sign-off corners and
`signoff sim sweeps/crossings.toml pfd_reset --corner ss_0p665v_m40c`, schematic.)

The model's own PFD deck (`blocks.pfd_run`) still starts from an operating point. It has
only run at the sign-off corners so far, and at slow-cold it would need the same start.
