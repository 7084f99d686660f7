# Logic testbench of pll_ctrl

The logic bench runs `pll_ctrl` (`rtl/pll_ctrl.sv`) in Icarus with cocotb around the loop
model, one reference cycle at a time, through start-up, band search, relock, reference
loss and shutdown. The registers, the pump codes and the start-up timing that the cases
check are described in the integration guide (Integrating pohaku-ring, sections Registers
and Start-up).

## The bench

`tb/logic_bench.py` is the `logic` command bench. It runs every case in
`tests/cases/logic/` around the loop model of `model/loop_model.py` in Icarus with cocotb,
then the two reset tests, and prints `failures`, `cases` and `reset_unknown`:

    signoff sim signoff/pll.toml logic --corner tt_0p70v_25c

Each reference period the bench reads the RTL's outputs 1 fs after the reference edge,
calls `Loop.cycle()` with them (tap_p and tap_n as the preset's tap), and drives the divided
edges (200 ps high) and the lock detector flags (150 ps after the edge) at the times the
model returns. Under preset the model pulls Vdiff towards 0, +0.1 or −0.1 V through the
preset resistance, so the tap counts follow the band curve as the filter settles. The
model's divider compares its count with a new N at once, and after a reset it counts from
the oscillator's next rising edge, whose phase restarts when osc_off falls, as in the
behavioural pll_top. The reset test
starts with every flop unknown, idles the bus with both clocks running, applies reset and
counts unknown output bits for 200 cycles after it.

The reset phase test (`tb/cocotb_reset_phases.py`) runs both clocks freely (ref_in at
3333 ps, div_out at 3119 ps) and releases rst_n at eight points over the period of each,
16 releases in all. After each release every output must stay known for 150 reference
cycles, pd must fall on the fourth reference edge (two synchroniser edges, one into the bias
wait, one to the pin), osc_off 64 edges after pd, and the first band count must read 68 or
69, the divided edges in 64 reference cycles. A failed release counts as the failed case
`reset_phases`. The case `reset_phases_tt` does the same around the loop model at eight
points over the reference period, where the divided clock is stopped by osc_off, and needs
the same start and a lock within 3 us after each release.

Every cycle in which hold is low, the bench also compares icp on the pins with the code that
`pll_ctrl` has in use. The gain takes 9 reference cycles after any change of N, band, scale
or the measurement, and hold stays up over them, so a mismatch means that the loop ran on a
stale code.

`tb/run.py` runs any set of case files, optionally with a `LoopParameters` JSON file in
place of each case's nominal corner:

    build/venv/bin/python tb/run.py --parameters params.json --case a.toml --case b.json --out DIR

It prints `case NAME: pass|fail lock_us = X relock_us = Y (detail)` and writes
`DIR/results.json`. It exits non-zero when a case file cannot be read or Icarus or cocotb
cannot run.

### Case files

| key | meaning |
|---|---|
| name, scenario | a word, and one of lock, relock, ref_stop, shutdown, registers, pump_codes, write_during, lock_loss, fail_write, reset_phases |
| corner | tt, ss or ff, the nominal loop parameters and band map |
| n, steps | N at reset, and the DIV writes of a relock, each after the previous lock |
| expect.outcome | lock or cal_fail, for the last phase |
| expect.band, band_step, never_locked_band | final band, whether the closed loop changed band, a band that must never show lock |
| expect.max_lock_us, max_relock_us | time from reset release, or from the DIV write, to the lock bit |
| expect.clamp | the calibrated code must clamp with the STATUS flag (false: the flag must stay clear) |
| band_map.scale, shift_ghz | every band scaled, or each band shifted |
| band_map.top_short_pct | every band scaled so that band 7 at +0.2 V misses the final target by this share |
| band_map.edge_band, edge_side, edge_short_pct | one band shifted so that its top or bottom misses the final target by this share |
| jitter | chance per cycle that one divided edge is carried across the count's sampling edge |
| run_us, hold_us, dwell_us, ref_stop_cycles, override_band, seed | limits and options |
| release_phases | the points over the reference period at which a reset_phases case releases reset |
| icp_trim | the expected trim table, which a registers case must give |

A registers case holds the expected trim table (`icp_trim`) and checks the reset values,
every PSLVERR case of the integration guide's register map (a PUMP write of auto mode with
scale 0 among them, after which PUMP and icp must keep their values), and the pump code on
the pins and in STATUS at every N and band, at scale 16, 24 and 31 (31 saturates the top
bands at N = 16), with the calibration off. It then runs the tap count in band 6 under the
override and checks the calibrated code at every N and band, at scale 16 and 31, against
`calibrated_icp` of model/calibration.py. After every lock or cal_fail the bench reads
STATUS, PUMP and DIV and checks the code in use the same way, with the difference from
STATUS and the band of the tap count from the trace. A pump_codes case reads the icp in use
from STATUS under the band override at every even N and band with the calibration off, and
returns it as `icp_table` ({N: [code of band 0 to 7]}) in results.json. The model bench
takes its linear analysis from that table.

The pump arithmetic alone is checked over its whole input range by
tests/test_logic_calibration.py, which builds tb/calibration_grid.sv with Verilator and
compares every code with model/calibration.py.

With the reference stopped the model is run with hold set, so the pump's drift before hold
rises is not modelled. The bench checks the logic's answer (hold within 8 divided edges,
the divider reset on return, relock and ref_lost).

## Results

The logic bench at tt_0p70v_25c on the band maps of model/parameters/ (the model bench's
measurements in the sign-off run of commit ee6ff65, loaded by `loop_model.nominal`),
`signoff sim signoff/pll.toml logic --corner tt_0p70v_25c --out build/signoff/logic1`
on commit a906dd6: 39 case files, the reset test and the reset phase test, 41 in all, no
failures, 104 CPU seconds. Every figure comes from the logic around the loop model, not from
transistors. The unit test of the cases' premises checks that each lock case's band still
reaches its target on those maps (see the design note on logic cases on measured maps).
Lock times include the tap counts.

| case | covers | result |
|---|---|---|
| lock_n8/n12/n16 at tt, ss, ff | lock from reset | pass, 2.35 to 2.70 us |
| lock_n8_ss | lock from reset at 2.4 GHz, slow map | pass, band 0, 2.70 us |
| lock_n8_ff | R10, band 0 without a count | pass, band 0, no step |
| relock_n14_n16_ss | R5, first band fails | pass, bands 3, 4, relock 0.98 us |
| div_n8_n16_n8_tt | C5 | pass, full search each way |
| no_band_fits_tt | cal_fail, 1 % short, count jitter | pass, cal_fail after 3.98 us, code clamped at 63 with the flag |
| top_band_ff, count_above_128_ff | R11 | pass, band 7; band 0 after a first count of about 178 |
| band_top_short_0p4_tt, band_top_short_1p3_tt, band_bottom_short_1p3_tt | R4 with count jitter | pass, band step, never locked in the short band |
| lock_past_wrap_tt | C4, 3 us held | pass |
| ref_stop_tt, ref_stop_ss, ref_stop_ff | D3 | pass, hold within 1 divided edge, relock 0.30 to 0.31 us |
| shutdown_bypass_tt | C6 | pass, osc_off 4 cycles before pd |
| registers, override_band3_tt | register map, R1, trim table, calibrated codes, PSLVERR (scale 0 in auto mode included), override | pass |
| reset_phases_tt | E8, release at 8 points of the reference period | pass, start on the fourth edge and lock in 2.357 to 2.360 us after each |
| reset test | unknown outputs after reset | pass, 0 bits (14 unknown before reset) |
| reset phase test | E8, release at 8 points of each clock's period | pass, 16 releases |
