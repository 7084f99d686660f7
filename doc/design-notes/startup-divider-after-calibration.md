# Divider stuck at 16/3 after the tap counts at tt

In the start-up run on transistors at tt (commit 3b4b4a9, `signoff sim signoff/pll.toml startup
--corner tt_0p70v_25c --out build/signoff/gstart.startup.tt`, schematic with pll_ctrl's RTL), the
loop never locked. The band search chose band 4 and the tap counts gave 279 and 244 divided edges
(difference 35), as the model expects. After the counts, pll_ctrl sets m back from 3 (N = 8) to
7 (N = 16) at 2.035 us, and from then on the divider gave three output edges every 16 VCO cycles,
in periods of 4, 6 and 6 VCO cycles, so it divided by 16/3 in place of 16.

| time from reset | m | VCO cycles between divided edges |
|---|---|---|
| 1.95 to 1.97 us (low tap count) | 3 | 8, 8, 8, ... |
| 2.13 to 2.16 us (closed loop) | 7 | 4, 6, 6, 4, 6, 6, ... |
| 2.60 to 2.62 us | 7 | 6, 4, 6, 6, 4, 6, ... |

The loop read the divided clock as fast and drove Vdiff to -0.50 V, where the VCO runs at
3.51 GHz, and the sequencer stayed in its slew and track states. The run was stopped at
2.656 us (state 7, track) because it could no longer reach lock.

The band search, which runs at m = 7 from a reset divider, divided by 16 (16 VCO cycles between
divided edges from 0.80 to 0.95 us), and the same sequence at ss locked in band 5 (the note on the
start-up run's cost has its figures). The likely cause is the divider's state when m changes.
pll_ctrl pulses div_rst when it enters the high tap count (m from 7 to 3) but not when it leaves
the low count (m from 3 to 7), so divm runs on from whatever state the count of 4 left it in, and
at tt that state lies on a cycle of its own.

## Fix

pll_ctrl now raises div_rst in every cycle that takes a new m, so divm starts each count from its
reset state, after the tap counts and after a DIV write alike. The logic bench's cases check that
m never changes without div_rst, and a mutant without the reset fails lock_n16_tt and
div_n8_n16_n8_tt (`tests/test_logic_mutants.py`). The logic bench keeps 0 failures in 41 cases
(`signoff sim signoff/pll.toml logic --corner tt_0p70v_25c` on the working tree of the fix). The
start-up run on transistors has not been made again with the fix, at tt or at ss, because each
takes about two and a half CPU hours.

The state lay on a cycle of its own because divm at m = 7 was a four-flop Johnson
counter, whose second cycle of eight states gives three rises in eight clocks. The
feedback at m = 7 has since been changed so that every state falls into the counting
cycle (see the note on divm's second cycle), and the reset on a change of m stays.
