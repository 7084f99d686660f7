# Pump code of pll_ctrl in time

With the start-up calibration, `pll_ctrl_gain` computed both pump codes in one combinational
block: the product half × trim × scale, its product with the measured band's target, and a
division by the measured count difference in six restoring steps, each a 15-bit compare and
subtract. All of it sat between the operand flops (half, band, scale, the measurement) and
icp_q, inside one reference period of 3.333 ns. The routed block missed setup by 0.628 ns at
the slow corner at every reference duty, with 5,491 cells and a core of 1,240 um² against
2,179 cells before the calibration (flow bench in CI's run of commit 4370d30, layout of the
logic).

## Fix

The gain now works through its steps one reference cycle at a time:

| cycle after a change | step |
|---|---|
| 1 | operands held, product half × trim × scale registered |
| 2 | product × target + d × 256, shifted by 9, loaded as the remainder |
| 3 to 8 | one restoring step each, quotient bits 5 to 0 (the clamp check of 64 or more with the first) |
| 9 | auto and calibrated codes and the clamp flag written together, ready set |

Any change of an operand (half, band, scale, the band of the tap count, the difference, or the
calibration taking effect) restarts the sequence and clears ready at once, so the codes are
always those of one set of operands and arrive exactly 9 cycles after the last change. The
sequencer keeps preset and hold up until ready is set, so the loop never closes on a stale
code after the tap count, a search or a write of band or N. A band step or a scale write while
the loop is tracking raises hold for those 9 cycles instead, which keeps the control nodes
where they are. The gain takes band_q rather than the band pins, so that a band chosen on the
same edge as the move to the slew state already counts as a change. In manual mode the code
does not pass through the gain.

After the tap counts the sequencer waits 32 cycles with Vdiff returning to 0, so the new code
is ready long before the release and lock from reset does not move (2.353 us for
lock_n16_tt, 2.703 us for lock_n8_ss, as before). A relock that ends in a new band closes
about 30 ns later (relock_n14_n16_ss 0.957 to 0.987 us, write_ref_return_div_tt 1.180 to
1.207 us), well inside the relock limits.

## Results

The codes are unchanged. tests/test_logic_calibration.py builds the gain with Verilator,
clocks it after every change over the whole input range and compares every code with
model/calibration.py, and its testbench fails if ready comes early or late. The logic bench
compares icp on the pins with the code in use in every cycle with hold low.

| figure | before | after |
|---|---|---|
| worst setup slack, slow (ns) | −0.628 | 0.3884 |
| worst setup slack, fast (ns) | | 0.4639 |
| worst hold slack (ns) | | 0.0193 (fast) |
| cells, without fill and taps | 5,491 | 4,246 |
| core area (um²) | 1,240 | 1,148.17 |

The after column is from `signoff sim signoff/pll.toml flow --out build/signoff/glogic.flow`
on commit 5456c61 (layout of the logic), and the setup slack is the same at the 50/50, 45/55
and 55/45 reference duties. The worst setup path is now the recovery check of the divided
clock's loss detector reset at a falling div_out edge, and the worst reference-clock path has
1.39 ns left. The logic bench on commit 25355c6 passed every case (`signoff sim
signoff/pll.toml logic --corner tt_0p70v_25c --out build/signoff/glogic.logic3`).
