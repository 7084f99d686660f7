# pll_ctrl and its testbench

`rtl/pll_ctrl.sv` runs on ref_in (300 MHz) with an active-low asynchronous reset. Its APB
slave uses ref_in as PCLK, has no wait states (PREADY is tied high), and registers PRDATA
and PSLVERR in the setup phase. A write takes effect at the end of its access phase.

## Register map

Addresses are byte addresses on PADDR[7:0]. An address outside the four below, or one that
is not word aligned, answers PSLVERR on read and write. A write that sets a reserved bit,
or a DIV value outside 4 to 8, answers PSLVERR and changes nothing.

| address | register | bits | field | access | reset |
|---|---|---|---|---|---|
| 0x00 | CTRL | 0 | enable | RW | 1 |
| | | 1 | bypass | RW | 0 |
| | | 2 | out_en | RW | 0 |
| | | 3 | band override enable | RW | 0 |
| | | 6:4 | band override value | RW | 0 |
| | | 31:7 | reserved | | 0 |
| 0x04 | DIV | 3:0 | N/2, 4 to 8 (m = N/2 − 1 on the divider) | RW | 8 |
| | | 31:4 | reserved | | 0 |
| 0x08 | PUMP | 5:0 | icp used when auto is clear | RW | 32 |
| | | 6 | auto: icp = round(2N × trim(band) / 32 × scale / 16), at most 63 | RW | 1 |
| | | 7 | reserved | | 0 |
| | | 12:8 | scale, in sixteenths | RW | 16 |
| | | 31:13 | reserved | | 0 |
| 0x0C | STATUS | 0 | lock | RO | 0 |
| | | 1 | loss of lock, sticky | W1C | 0 |
| | | 2 | cal_fail, sticky | W1C | 0 |
| | | 3 | ref_lost, sticky | W1C | 0 |
| | | 6:4 | band in use | RO | 0 |
| | | 13:8 | icp in use | RO | 23 |
| | | 19:16 | state | RO | 0 |

A write to STATUS may set only bits 3:1; a one clears that sticky bit.

In auto mode the pump code follows N and the band on the pins. The trim of each band, in
32nds, is fixed in the RTL, because the oscillator's fine gain falls from band 0 to band 7
and the trims keep Icp·Kvco nearly flat over the bands. Halves are rounded up, and the
scale field is the hook for a start-up loop-gain trim on top (16 is unity).

| band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| trim (32nds) | 23 | 27 | 27 | 30 | 31 | 33 | 36 | 38 |
| icp at N = 8, scale 16 | 12 | 14 | 14 | 15 | 16 | 17 | 18 | 19 |
| icp at N = 16, scale 16 | 23 | 27 | 27 | 30 | 31 | 33 | 36 | 38 |

For example, N = 12 in band 3 gives round(24 × 30 / 32) = 23. The `registers` case holds
the same table (`icp_trim`) and checks the code on the pins and in STATUS at every N and
band, at scale 16, 24 and 31 (which saturates the top bands at N = 16).

| state | name | preset | hold | div_rst | pd | osc_off |
|---|---|---|---|---|---|---|
| 0 | off | 1 | 1 | 1 | 1 | 1 |
| 1 | bias wait | 1 | 1 | 1 | 0 | 1 |
| 2, 3, 4 | band search (settle, count, choose) | 1 | 1 | 0 | 0 | 0 |
| 6, 7 | slew, fit test | 0 | 0 | 0 | 0 | 0 |
| 8 | locked | 0 | 0 | 0 | 0 | 0 |
| 9 | cal_fail | 1 | 1 | 0 | 0 | 0 |
| 10, 5 | reference return, divider start | 0 | 1 | 1, 0 | 0 | 0 |
| 11 | shutdown | 1 | 1 | 0 | 0 | 1 |

Outputs follow the state one reference cycle later, because every control line is taken
from a flop. hold is also raised at once by the reference-loss detector in the div_out
domain, and the `locked` port drops with it.

## Start-up timing

All times are reference cycles of 3.33 ns.

| step | cycles |
|---|---|
| bias wait after enable | 32 |
| each of the three search bits: settle, then count | 8 + 64 |
| slew wait after the loop closes, a band step or a DIV write | 150 |
| same lock detector flag for a band that does not fit, or for loss of lock | 16 |
| lock: D within ±1 and no flag | 64 and 32 |
| fit test time-out without lock | 600 |
| enable cleared: osc_off ahead of pd | 4 |

The search keeps a bit when fewer than 64 divided edges are counted in 64 cycles. It takes
band 0 when it ends there, band 7 when it ends there, and otherwise the nearer of the last
kept band and the band above it by their counts. A band that does not fit is stepped once
in the direction of the flag (late steps up). After two steps, or when no step is possible,
the full search runs once more, and after that cal_fail is set and preset is held. A DIV
write that moves N by 2 keeps the band and closes the loop at the new N. A larger move, or
a write after cal_fail, runs the full search.

The flag run tolerates gaps of up to 7 quiet cycles, because a loop that cannot reach the
target slips a cycle every few periods and drops its flag for a cycle each time.

## Testbench

`tb/logic_bench.py` is the `logic` command bench. It runs every case in
`tests/cases/logic/` around the loop model of `model/loop_model.py` in Icarus with cocotb,
then the reset test, and prints `failures`, `cases` and `reset_unknown`:

    signoff sim signoff/pll.toml logic --corner tt_0p70v_25c

Each reference period the bench reads the RTL's outputs 1 fs after the reference edge,
calls `Loop.cycle()` with them, and drives the divided edges (200 ps high) and the lock
detector flags (150 ps after the edge) at the times the model returns. The reset test
starts with every flop unknown, idles the bus with both clocks running, applies reset and
counts unknown output bits for 200 cycles after it.

`tb/run.py` runs any set of case files, optionally with a `LoopParameters` JSON file in
place of each case's nominal corner:

    build/venv/bin/python tb/run.py --parameters params.json --case a.toml --case b.json --out DIR

It prints `case NAME: pass|fail lock_us = X relock_us = Y (detail)` and writes
`DIR/results.json`. It exits non-zero when a case file cannot be read or Icarus or cocotb
cannot run.

### Case files

| key | meaning |
|---|---|
| name, scenario | a word, and one of lock, relock, ref_stop, shutdown, registers, pump_codes |
| corner | tt, ss or ff, the nominal loop parameters and band map |
| n, steps | N at reset, and the DIV writes of a relock, each after the previous lock |
| expect.outcome | lock or cal_fail, for the last phase |
| expect.band, band_step, never_locked_band | final band, whether the closed loop changed band, a band that must never show lock |
| expect.max_lock_us, max_relock_us | time from reset release, or from the DIV write, to the lock bit |
| band_map.scale, shift_ghz | every band scaled, or each band shifted |
| band_map.top_short_pct | every band scaled so that band 7 at +0.2 V misses the final target by this share |
| band_map.edge_band, edge_side, edge_short_pct | one band shifted so that its top or bottom misses the final target by this share |
| jitter | chance per cycle that one divided edge is carried across the count's sampling edge |
| run_us, hold_us, dwell_us, ref_stop_cycles, override_band, seed | limits and options |
| icp_trim | the expected trim table, which a registers case must give |

A pump_codes case reads the icp in use from STATUS under the band override at every even N
and band, and returns it as `icp_table` ({N: [code of band 0 to 7]}) in results.json. The
model bench takes its linear analysis from that table.

With the reference stopped the model is run with hold set, so the pump's drift before hold
rises is not modelled. The bench checks the logic's answer (hold within 8 divided edges,
the divider reset on return, relock and ref_lost).

## Results

The logic bench at tt_0p70v_25c (logic, model band maps from `loop_model.nominal`, which
loads the model bench's measured parameters of each corner): 23 cases, no failures.

| case | covers | result |
|---|---|---|
| lock_n8/n12/n16 at tt, ss, ff | lock from reset | pass, 1.06 to 1.27 us |
| lock_n8_ss | lock from reset at 2.4 GHz, slow map | pass, band 0, 1.17 us |
| lock_n8_ff | R10, band 0 without a count | pass, band 0, no step |
| relock_n14_n16_ss | R5, first band fails | pass, bands 4, 5, relock 1.02 us |
| div_n8_n16_n8_tt | C5 | pass, full search each way |
| no_band_fits_tt | cal_fail, 1 % short, count jitter | pass, cal_fail after 2.69 us |
| top_band_ff, count_above_128_ff | R11 | pass, band 7; band 0 after a first count of about 166 |
| band_top_short_0p4_tt, band_top_short_1p3_tt, band_bottom_short_1p3_tt | R4 with count jitter | pass, band step, never locked in the short band |
| lock_past_wrap_tt | C4, 3 us held | pass |
| ref_stop_tt | D3 | pass, hold after 8 divided edges, relock 0.25 us |
| shutdown_bypass_tt | C6 | pass, osc_off 4 cycles before pd |
| registers, override_band5_tt | register map, R1, trim table, PSLVERR, override | pass |
| reset test | unknown outputs after reset | pass, 0 bits (14 unknown before reset) |
