# divm: a second cycle at m = 7 (design review F1)

divm is a four-flop shift register. out is the flop-0 output, and q1 to q3 are out delayed
by one to three clocks. The feedback gate sets the next out from the taps that the ratio
code leaves in its product. At m = 7 the only tap was q3, so next = not q3, and the four
flops formed a Johnson counter. A Johnson counter of four stages has 16 states in two
cycles of eight. One is the counting cycle (four clocks high, four low). The other has
three rises in eight clocks, two, three and three clocks apart, so a divider that lands
in it divides by 16/3. The cell's comment said that every state falls into the right
cycle, and no bench had started the cell from any state but its reset.

That is what the start-up run at tt met after the tap counts (see the note on the
divider after the tap counts). m went from 3 back to 7 without a reset, divm carried
on from a state of the second cycle, and the divided clock came every 4, 6 and 6 VCO
cycles. pll_ctrl now resets the divider on every change of m, and it keeps doing so,
but lock must not rest on that reset. A glitch or a runt clock can leave divm in any
state, and a fractional mode would change m every divided cycle.

## Fix

The third factor of the product is now q3.(q2 + q1b) + skip in place of q3 + skip:

    next = not (q1 + m2.m1)(q2 + m1.m0)(q3.(q2 + q1b) + skip)

The new term acts only at m = 7. At m = 3 and 4, skip is high and the factor is 1. At
m = 4 to 6 the product holds q2 already, so q2 + q1b adds nothing. At m = 7 the gate
computes next = not (q3.(q2 + not q1)), which takes every state of the second cycle
into the counting cycle. We walked all 16 states (out, q1, q2, q3) at each m through
the old and the new feedback, and `tests/test_divm_logic.py` keeps that walk as a test
of the gate's truth table.

| m | N | states off the cycle, old | states off the cycle, new | most clocks into the cycle, new |
|---|---|---|---|---|
| 3 | 8 | 0 | 0 | 2 |
| 4 | 10 | 0 | 0 | 3 |
| 5 | 12 | 0 | 0 | 3 |
| 6 | 14 | 0 | 0 | 5 |
| 7 | 16 | 8 | 0 | 5 |

No feedback made of true taps alone (one static gate on out and q1 to q3) gives a single
cycle of eight at m = 7. We searched all such gates, so the term needs not q1. We took it
from a one-fin inverter on q1 and not from a master node, because q1 settles in the
clock-high phase and the inverter has that whole phase before the feedback gate samples
while clk is low. The inverter adds two fins of gate to q1, and the tap slave's two fins
still make the sizing script's 10 ps at ss. The NMOS stack of the feedback gate grows
from six to seven at m = 7, and the PMOS stack from three to four. At those stacks the
script still gives four and three fins, so every device keeps its size. The out path
(flop-0 slave and out driver) is unchanged.

## Benches

`divider_states` starts 16 copies of divm, one in each state, with `.ic` on out, q0b,
q1 to q3 and the three masters, and runs each ratio code for six settling clocks and
three periods. Each copy is clocked at 3.2 GHz (the ring at the top of band 7 at ss,
halved by div2) through an inverter of div2's output size, and out drives the 8 fins of
the PFD and lock detector clock inputs. The post script finds the clock on which out
rises and counts the copies that do not rise exactly once every m + 1 clocks. The row
divider_states_off_cycle holds that count at 0 pairs.

| run | states_off_cycle | CPU (s) |
|---|---|---|
| tt | 0 | 187.9 |
| ss | 0 | 159.6 |
| ff | 0 | 197.0 |
| tt, fault divm_johnson_feedback (next = not q3 at m = 7) | 8, all at m = 7 | 169.3 |

The eight states counted under the fault are the eight of the walk, and each rises two,
three and three clocks apart. The figures come from `signoff sim signoff/pll.toml
divider_states` on the schematic of commit bf6e24f, the fault applied to a copy of that
tree. The row costs about 9 CPU minutes a sign-off at three corners, and its fault as
much again.

The cost follows the Newton iterations at the clock edges of 16 copies. A pulse source
puts breakpoints at its four corners in every cycle, and at 10 ps steps it cost 60.1 s at
tt for m = 7 alone against 40.7 s from a sine through an inverter, so the bench uses the
sine. At 10 ps the run at ff stopped at the first clock edge with a time step too small,
also with `itl4=50`, with `rshunt=1e9` and with gear integration, so the steps are held to
5 ps. At 5 ps a 2.4 GHz clock cost 263.7 s at ff against 197.0 s at 3.2 GHz, because fewer
steps fall between the edges. The 1 kOhm resistors on the ratio pins of divider_ratio are
left out here, which cut the CPU by a fifth (74.9 to 60.1 s at m = 7, tt).

The divider's speed and delay did not move. `divider_ratio` gives periods of exactly
2 (m + 1) clocks at m = 3 to 7 at 4.8 GHz and at the top of band 7 of each corner, and the
same delays at 4.8 GHz as before the change (62.4 to 63.3, 84.8 to 85.9 and 47.4 to
48.3 ps).

| corner | delay at 4.8 GHz (ps) | power at 4.8 GHz (uW) | top of band 7 run | delay there (ps) |
|---|---|---|---|---|
| tt | 62.40 to 63.33 | 9.43 to 10.91 | 7.1 GHz | 62.12 to 63.07 |
| ss | 84.74 to 85.91 | 8.31 to 9.64 | 6.4 GHz | 84.27 to 85.48 |
| ff | 47.42 to 48.25 | 11.16 to 12.86 | 7.7 GHz | 47.25 to 48.09 |

The tops of band 7 are 7.071, 6.396 and 7.685 GHz (oscillator bench of the sign-off run of
commit 4366692, schematic). At ss the divider also divides correctly at 12 GHz (divm at 6
GHz), as it did before the change. These are `signoff sim signoff/pll.toml divider_ratio`
runs, with `--at fclk` for the top of band 7, on the cells of commit 69416b8, schematic.

The loop model's divider delay was measured as the model bench does it (vco, both
converters and the divider at m = 3, in bands 4, 5 and 3, the lock bands of the model's
parameters), through the model bench's own divider measurement called from a one-off
command bench that is not kept. It reads 100.29 / 134.12 / 79.13 ps at tt / ss / ff with
the new cell against 100.32 / 134.16 / 79.14 ps with the old one in the same run, so the
model's value stands. The parameters hold 100.32 / 134.86 / 78.05 ps from an older model
run.

The whole loop still locks at tt with the new cell. `signoff sim signoff/pll.toml loop
--corner tt_0p70v_25c` on commit bf6e24f (schematic) gives lock_ns 240, a frequency error
of 23.96 ppm, a reference spur of -75.27 dBc, 8.819 mW and a 3.14 % gap to the model,
against 240.0, 23.97, -75.36, 8.819 and 3.14 in CI's run of commit 58bef45. The run took
1,587 CPU seconds.
