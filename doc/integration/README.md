# Integrating pohaku-ring

pohaku-ring is two parts that are placed side by side. The analog macro `pll_top` (transistor
schematic in `cells/pll_top.sp`) holds the PFD, the pump and filter, the ring oscillator, the
dividers and the output buffer. The controller `pll_ctrl` (SystemVerilog in `rtl/pll_ctrl.sv`)
runs on the 300 MHz reference, which is also its APB clock. It starts the macro, chooses its
band and pump current, and watches lock and the reference. The two are joined by plain wires,
and nothing else is needed between them.

Every figure in this guide is marked with its source: the schematic (transistors), the model
(the loop model at the parameters that the model bench measured on the schematic) or the logic
(the RTL in Icarus).

## Connections

The reference net drives both `pll_top.ref_in` and `pll_ctrl.ref_in`. The vector outputs of
`pll_ctrl` go to the macro's numbered pins with bit 0 on pin 0 (`icp[0]` on `icp0`). pd, preset,
div_rst, osc_off, band, bypass and out_en come straight from flops. icp and m are decoded from
the registers and the band, so they change only after a register write or a band change. hold
is the OR of a flop and the reference-loss detector, and locked is masked by that detector.
div_out clocks a small domain inside `pll_ctrl` (the divided-edge Gray counter and the
reference-loss detector), so it must be declared as a second clock, asynchronous to ref_in.
Its count, early and late are taken through two-flop synchronisers on the falling edge of
ref_in.

| pll_ctrl | direction | width | pll_top | function |
|---|---|---|---|---|
| ref_in | in | 1 | ref_in | 300 MHz reference, and PCLK of the APB slave |
| rst_n | in | 1 | | asynchronous reset, active low |
| PSEL, PENABLE, PWRITE | in | 1 each | | APB control |
| PADDR | in | 8 | | byte address |
| PWDATA | in | 32 | | write data |
| PRDATA | out | 32 | | read data, from a flop |
| PREADY | out | 1 | | tied high, no wait states |
| PSLVERR | out | 1 | | error response, from a flop |
| div_out | in | 1 | div_out | divided clock |
| early, late | in | 1 each | early, late | lock detector flags |
| pd | out | 1 | pd | power-down, 1 = off |
| preset | out | 1 | preset | ties FST and SLW to vdd/2 |
| hold | out | 1 | hold | keeps the PFD clear, so the pump idles |
| icp | out | 6 | icp0 to icp5 | pump current, icp × 0.5 uA at nominal R up to code 41, less above (Pump code) |
| band | out | 3 | band0 to band2 | oscillator band |
| m | out | 3 | m0 to m2 | divider setting, N = 2 (m + 1) |
| div_rst | out | 1 | div_rst | holds the divider in reset |
| bypass | out | 1 | bypass | puts the reference on clk_out |
| out_en | out | 1 | out_en | enables clk_out |
| osc_off | out | 1 | osc_off | clears the output switch's oscillator side |
| locked | out | 1 | | lock, for the system |

The macro's remaining pins are its supplies and its output.

| pll_top | direction | function |
|---|---|---|
| vdd, vss | supply | 0.7 V ± 5 % |
| clk_out | out | output clock, CMOS, for 10 fF and a kit BUFx4 |

## Registers

Addresses are byte addresses on PADDR[7:0]. PRDATA and PSLVERR are registered in the setup
phase, and a write takes effect at the end of its access phase. The pins that follow a
register (m, band, and icp in manual mode) are flops, so they change one reference cycle
after the write. In auto mode the pump code is computed over 9 reference cycles, so icp
follows a change of N, band, scale or calibration 10 cycles later, and the loop is held
until it has.

| address | register | bits | field | access | reset |
|---|---|---|---|---|---|
| 0x00 | CTRL | 0 | enable | RW | 1 |
| | | 1 | bypass | RW | 0 |
| | | 2 | out_en | RW | 0 |
| | | 3 | band override enable | RW | 0 |
| | | 6:4 | band override value | RW | 0 |
| 0x04 | DIV | 3:0 | N/2, 4 to 8 (m = N/2 − 1 on the divider) | RW | 8 |
| 0x08 | PUMP | 5:0 | manual icp | RW | 32 |
| | | 6 | auto | RW | 1 |
| | | 12:8 | scale, in sixteenths, 1 to 31 in auto mode | RW | 16 |
| | | 13 | calibration enable | RW | 1 |
| 0x0C | STATUS | 0 | lock (state 8) | RO | 0 |
| | | 1 | loss of lock | W1C, sticky | 0 |
| | | 2 | cal_fail | W1C, sticky | 0 |
| | | 3 | ref_lost | W1C, sticky | 0 |
| | | 6:4 | band chosen by the sequencer | RO | 0 |
| | | 7 | calibrated code clamped | W1C, sticky | 0 |
| | | 13:8 | icp in use | RO | 26 |
| | | 14 | calibrated (a tap count is held) | RO | 0 |
| | | 19:16 | sequencer state | RO | 0 |
| | | 29:20 | measured count difference, two's complement | RO | 0 |

Every other bit reads 0. The reset values read back as CTRL 0x1, DIV 0x8 and PUMP 0x3060.
The registers answer two reference cycles after rst_n is released (the reset synchroniser
of the reference domain), and a read before that returns 0.
PSLVERR is asserted, and no register changes, in these cases:

| access | error |
|---|---|
| read or write | PADDR[7:4] is not 0, or PADDR[1:0] is not 0 (any address other than 0x00, 0x04, 0x08, 0x0C); a read returns 0 |
| write CTRL | any of bits 31:7 set |
| write DIV | any of bits 31:4 set, or a value below 4 or above 8 |
| write PUMP | bit 7 or any of bits 31:14 set, or bit 6 (auto) set with a scale (bits 12:8) of 0 |
| write STATUS | bit 0, any of bits 6:4 or any of bits 31:8 set |

A write of a one to STATUS bit 7 or bits 3:1 clears that sticky bit. A flag that is set in
the same cycle wins over the clear. The clamp flag is set when the code in use becomes a
clamped calibrated code, so after a clear it stays clear until a band, N or scale change
clamps again. A code clamped at 63 gives less than 63 steps of pump current (Pump code,
below).

### Pump code

In auto mode without a calibration the pump code is icp = round(N × trim(band) / 16 ×
scale / 16), at most 63, where N is the divide ratio, halves are rounded up and scale 16 is
unity. The trim of each band is fixed in the RTL, and trim × target (below) is held near
4865 over the bands, because the oscillator's fine gain falls from band 0 to band 7. At
scale 16 the codes are:

| band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| trim (32nds) | 26 | 29 | 31 | 33 | 35 | 37 | 39 | 41 |
| target count difference (quarter counts) | 187 | 170 | 158 | 148 | 139 | 132 | 125 | 120 |
| icp at N = 8 | 13 | 15 | 16 | 17 | 18 | 19 | 20 | 21 |
| icp at N = 16 | 26 | 29 | 31 | 33 | 35 | 37 | 39 | 41 |

For example, N = 12 in band 3 gives round(12 × 33 / 16) = 25. Clearing auto puts the manual
code on icp and ignores the scale and the calibration.

With calibration enabled (the reset value) the sequencer measures the oscillator's gain once
after the band search (Start-up, below) and holds the count difference d and the band b_m
it was measured in. In auto mode the code is then

icp = round(N/2 × trim(band) × scale × target(b_m) / (512 × d)),

held within 1 to 63, and 63 for d of 0 or less. With d equal to the band's target in quarter
counts this is the uncalibrated code. A later band step, an override change or a DIV write
keeps d and b_m and takes the new band's trim. For example, d = 32 counts measured in band
4 at N = 16 gives round(8 × 35 × 16 × 139 / (512 × 32)) = 38, where the uncalibrated code
is 35. A code that reaches 63 or 1 this way sets the clamp flag, and the code never wraps.
Clearing the calibration enable returns auto mode to the trimmed code 10 cycles later. Setting it
again uses a difference already held, and otherwise waits for the next start-up.
model/calibration.py holds the same arithmetic in Python, and the RTL gives exactly its
codes for every N, band, scale, measured band and difference from −4 to 511
(tests/test_logic_calibration.py).

One step of the code is 0.5 uA at the filter resistor's nominal value and follows 1/R, so
that Icp × R holds. From code 8 to code 41 the current per step stays within 4 % of code
32's at every corner (within 2 % from code 20), which covers the calibrated codes at N = 16
(31, 41 and 26 at tt, ss and ff in the noise bench of the sign-off run of commit 7e4fe79).
Above code 41 the sinks' cascode gate, which is fixed, leaves the sinks short of headroom as
the summed current grows, so the top codes give less, most of all at ss. A manual code near
the top, or a calibration clamped at 63, therefore gets less current than the code promises.
The pump current at each code, with the current per step as a share of code 32's in
brackets:

| code | tt | ss | ff |
|---|---|---|---|
| 8 | 4.10 uA (1.019) | 3.50 uA (1.040) | 5.14 uA (1.016) |
| 20 | 10.13 uA (1.007) | 8.51 uA (1.011) | 12.72 uA (1.007) |
| 32 | 16.10 uA | 13.47 uA | 20.22 uA |
| 41 | 20.50 uA (0.994) | 16.97 uA (0.983) | 25.78 uA (0.995) |
| 63 | 26.80 uA (0.845) | 19.20 uA (0.724) | 37.23 uA (0.935) |

The pump current is the mean of the FST and SLW pin currents with UP on, Vdiff held at 0 and
the common mode under its own correction (`signoff sim signoff/pll.toml cp_current --corner
C --at code=K` on the cells of commit fd45a2b, schematic, with R and C at 1.0, 1.2 and 0.8
of nominal at tt, ss and ff).

## Operating modes

**Normal operation.** enable is set at reset, so the loop starts by itself at N = 16 as soon as
rst_n is released. To start at another N, write DIV within the 64-cycle bias wait (213 ns).
A later write only restarts the sequence. clk_out stays low until out_en is set, and firmware
normally sets it after STATUS shows lock.

**Bypass.** With bypass set, the output switch passes the reference to clk_out instead of the
oscillator. It changes over without a short pulse, and it does not depend on the sequencer, so
bypass can be used while the loop is off or still locking. out_en gates the output in both
cases.

**Band override.** With the override enable set, the sequencer skips the band search and closes
the loop in the override band after the bias wait. The fit test is off under the override, so a
band that cannot reach N × 300 MHz never locks and never sets cal_fail. Changing the override
bit or its band while the loop runs restarts the loop in the new band, or runs the full search
when the override is cleared.

**Pump code.** Auto mode (the default) gives the trimmed code above, and with calibration
enabled the start-up measures the loop gain itself. It counts divided edges at the preset's
two taps (+0.1 V and −0.1 V), so the count difference measures Kvco over that chord, and
scales the code by the band's target over it (Start-up, below). PUMP.scale
multiplies either code, so it is left for a trim that firmware computes itself, and a manual
code replaces both. A scale of 0 in auto mode would give a code of 0, on which the loop can
never lock, so that write gets PSLVERR and PUMP keeps its value. In manual mode the scale is
not used and 0 is accepted.

**Power-down.** Clearing enable takes the sequencer to state 11, which raises osc_off, preset and
hold, and pd follows 4 cycles later (state 0). In state 0 the macro draws 0.76 uA at tt with the
reference held low (schematic, `power_down` bench on commit 7a26f9d). Setting enable again runs
the whole start-up from the bias wait.

## Start-up

rst_n is asserted asynchronously, and its release is taken through a two-flop synchroniser
in each clock domain (ref_in and div_out), so the sequencer starts two reference cycles
after the release. In the SDC rst_n is an asynchronous input whose release is synchronised
in each domain, with a false path from rst_n to the synchronisers' reset pins.

After reset release the sequencer runs the steps below, counted in reference cycles of
3.33 ns. The outputs follow the state one reference cycle later, because each is taken from
a flop.

| step | state | cycles | preset | tap_p, tap_n | hold | div_rst | m | pd | osc_off |
|---|---|---|---|---|---|---|---|---|---|
| off, in reset or with enable clear | 0 | | 1 | 0, 0 | 1 | 1 | DIV | 1 | 1 |
| reset synchroniser | 0 | 2 | 1 | 0, 0 | 1 | 1 | DIV | 1 | 1 |
| bias wait | 1 | 64 | 1 | 0, 0 | 1 | 1 | DIV | 0 | 1 |
| band search, one bit: settle, then count | 2, 3 | 8 + 65, three times | 1 | 0, 0 | 1 | 0 | DIV | 0 | 0 |
| choose the band | 4 | 1 | 1 | 0, 0 | 1 | 0 | DIV | 0 | 0 |
| tap count at +0.1 V: settle, then count | 12 | 32 + 129 | 1 | 1, 0 | 1 | 1 in the first cycle | 3 | 0 | 0 |
| tap count at −0.1 V: settle, then count | 13 | 32 + 129 | 1 | 0, 1 | 1 | 0 | 3 | 0 | 0 |
| return to Vdiff = 0 | 14 | 32 | 1 | 0, 0 | 1 | 0 | DIV | 0 | 0 |
| slew, then fit test, with the loop closed | 6, 7 | up to 150, then up to 600 counted from the slew's start | 0 | 0, 0 | 0 | 0 | DIV | 0 | 0 |
| locked | 8 | | 0 | 0, 0 | 0 | 0 | DIV | 0 | 0 |
| cal_fail | 9 | | 1 | 0, 0 | 1 | 0 | DIV | 0 | 0 |
| reference return, divider start | 10, 5 | at least 4, then 1 | 0 | 0, 0 | 1 | 1, 0 | DIV | 0 | 0 |
| shutdown | 11 | 4 | 1 | 0, 0 | 1 | 0 | DIV | 0 | 1 |

During the search, preset holds the control at vdd/2 with the pump idle, and the divided edges
are counted over 64 reference cycles for each of the three band bits, starting at band 4. One
more cycle takes the result, so state 3 lasts 65 cycles. A bit is kept when fewer than 64 edges
are counted. A search that ends at band 0 or band 7 takes that band. Otherwise the sequencer
takes whichever of the last kept band and the band above it counted nearer to 64.

With calibration enabled and no difference held, the sequencer then measures the chosen
band's gain with the pump still idle. The divider is reset for one cycle and runs at N = 8
(m = 3). The preset's tap moves Vdiff to +0.1 V (tap_p), and after a settle wait of 32
cycles the divided edges are counted over 128 cycles. The same is done at −0.1 V (tap_n).
One count is 18.75 MHz of the oscillator, and the difference of the two counts (about 35
counts in band 4 at tt) is held with its band for the pump code (Registers, Pump code). The
divider then returns to the programmed N, the preset brings Vdiff back to 0 for another 32
cycles, and preset and hold are released as after the search. The measurement is made
once after each start from state 0, and also under the band override, where it follows the
bias wait. A band step, a second search or a DIV write reuses it. A reference loss during
the tap counts runs the search and the counts again when the reference returns.

Lock is declared when the running difference of divided and reference counts stays
within ±1 for 64 cycles and the lock detector is quiet for 32, so lock can come before the slew
time is over. If one flag persists for 16 cycles in the fit test, or 600 cycles pass from the
slew's start without lock, the band does not fit. The sequencer then steps one band toward the
flag (late steps up) and waits a whole slew again. After two steps, or when no step is
possible, it runs the full search once more, and after that it sets cal_fail and holds preset.
The 600-cycle limit is what sends a loop that neither locks nor shows a steady flag (a band
far off its target with the flags alternating) to a band step or the search.
The flag run tolerates gaps of up to 7 quiet cycles, because a loop that cannot reach the
target slips a cycle every few periods and drops its flag for a cycle each time.

The reset synchroniser, the bias wait, the search and the tap counts always take 640
cycles (2.133 us) from reset release. The times below come from the logic around the
model at each corner's parameters, and `startup-timing.md` lists every state change with
its cycle.

| figure (logic and model) | tt | ss | ff |
|---|---|---|---|
| lock from reset at N = 16 (us) | 2.353 | 2.353 | 2.380 |
| band and icp at lock, N = 16 | 4, 38 | 5, 49 | 3, 31 |
| lock from reset at N = 8 (us) | 2.530 | 2.703 | 2.353 |
| relock after a DIV write from N = 16 to 14 (us) | 0.973 | 1.030 | 0.293 |
| hold after the reference stops, as sampled (reference cycles) | 7 | 7 | 8 |
| relock after the reference returns (us) | 0.317 | 0.317 | 0.253 |

These figures are from `tb/startup_timing.py` (`make integration`), which ran `pll_ctrl` in
Icarus around the loop model with the parameters of `model/parameters/`, on the working
tree of the calibration sequence's commit. The run folder was
`build/work/integration/startup_timing` and it took 36 CPU seconds. Over lock from reset at every even N and a relock after each
DIV step of 2 (the model bench's set of cases, run with `tb/run.py` on each corner's
nominal parameters), the worst lock is 2.633, 2.703 and 2.433 us and the worst relock
0.973, 1.087 and 0.870 us at tt, ss and ff. The lock is the rise of
the locked pin, one cycle after STATUS shows state 8. In the model the taps settle through
the filter's R and C1 (about 140 ns at tt), so the counts after a 32-cycle settle read about
8 % below a settled ±0.1 V, and icp comes out that much high (38 against 35 in band 4 at tt).

The hold count starts at the first missing reference edge. At ff the model's divided edge lies
0.03 fs ahead of the reference edge, so the testbench drives every divided edge up to that
instant before it starts to count, and the edge of the last reference cycle is never taken as
one after the stop.

### Relock after a DIV write

A DIV write while the loop runs always restarts it, even one that writes the present value.
A move of N by 2 from the slew, fit-test or locked state keeps the band and closes the loop at
the new N, with the same fit test and band steps. A larger move, a write during the search, or
a write after cal_fail runs the full search. A DIV write while the sequencer is off or in the
bias wait is only stored.

### Loss of lock and of the reference

In state 8, a drift of the count difference by 2 or a lock detector flag held for 16 cycles
sets the sticky loss-of-lock bit and returns the loop to the slew state in the same band.

A counter on div_out sees the reference stop. After 4 divided cycles with no reference edge it
raises hold at once, without waiting for the sequencer, so the pump idles and the oscillator keeps its last
frequency, and the locked pin drops with it. The sequencer runs on the reference, so it stands
still, and the APB bus cannot be used, until the reference returns. Then it enters state 10,
sets ref_lost, holds the divider in reset until the detector has cleared, releases it in state
5 one cycle before hold drops, and relocks in the same band from the slew state. A reference
loss during the search runs the search again, and one during cal_fail returns to cal_fail.

A DIV write during states 10 and 5 changes m at once but does not restart the loop, so DIV
should be written only while the reference runs and STATUS shows a state other than 10 or 5.
In hold the control drifts with the pump's leakage. The largest drift is in the common mode at
ss 125 C, which reaches vdd/2 + 25 mV about 1.2 us after lock (schematic, `cp_refloss` bench,
from the note on reference loss and holdover).

## The loop model

`pohaku_loop/` is the loop model packaged for import, with its parameters per corner. It
loads `model/loop_model.py` and the model bench's own linear analysis from the same clone,
so the team runs exactly the code that the benches run, and no copy can fall behind. It needs
Python 3.11 and numpy, nothing else, and no install step:

```python
import sys
sys.path.insert(0, "doc/integration")
import pohaku_loop

figures = pohaku_loop.loop_gain("ss", n=16)     # fc (Hz), phase_margin (deg), band, icp, kvco, gain
run = pohaku_loop.lock_transient("ss", n=16)    # from a 1 ns phase step, as the loop bench starts
print(figures.fc, figures.phase_margin, run.lock_time)
```

| call | returns |
|---|---|
| parameters(corner) | the corner's LoopParameters (tt, ss, ff or the full name, such as ss_0p665v_125c) |
| loop_gain(corner, n, band=None, icp=None) | fc, phase margin, lock point, Kvco and code at N; by default the band of lock and the RTL's code; gain.open_loop(f) for a Bode plot |
| lock_transient(corner, n, phase_error=-1e-9, frequency_offset=0, cycles=400) | phase error, Vdiff and frequency at each reference edge, and the lock time as the loop bench judges it |
| lock_band(corner, n), lock_point(corner, n, band), pump_code(n, band) | the pieces that loop_gain uses |

A corner name that the package does not hold raises ValueError, and so does a garbled corner
set. The analysis takes the loop delay as half a reference period plus the divider's delay and
includes the V2I pole, as the model bench does. The transient runs the per-cycle model that the
logic bench uses, with the loop closed from the first edge.

The corner set `pohaku_loop/corners.json` is generated by `package_corners.py` from
`model/parameters/` (the model bench runs of commit c7cc00d) and from the pump codes that the
RTL sets, read in Icarus. Each corner carries its own R and C, which are 1.2 of nominal at ss
and 0.8 at ff.

| parameter (model bench, schematic) | tt | ss | ff |
|---|---|---|---|
| pump current a code (uA) | 0.5083 | 0.4198 | 0.5848 |
| R, C1, C2 | 17.5 kΩ, 5.70 pF, 271 fF | 21.0 kΩ, 6.84 pF, 326 fF | 14.0 kΩ, 4.56 pF, 217 fF |
| divider delay (ps) | 101.3 | 135.0 | 79.7 |
| PFD reset overlap (ps) | 34.9 | 49.9 | 27.4 |
| V2I pole (GHz) | 5.42 | 3.85 | 6.83 |
| lock detector, late and early windows (ps) | 93.8, 118.8 | 106.2, 131.2 | 106.2, 106.2 |

### Example

`example.py` prints the figures at N = 16 for every corner (`--n` and `--corner` choose
others):

    build/venv/bin/python doc/integration/example.py

| corner (model) | band | icp | Vdiff (mV) | Kvco (GHz/V) | fc (MHz) | phase margin (deg) | lock (ns) |
|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 4 | 31 | +17.3 | 3.404 | 8.787 | 59.97 | 283.3 |
| ss_0p665v_125c | 6 | 36 | -33.8 | 2.665 | 7.733 | 59.11 | 380.0 |
| ff_0p735v_m40c | 4 | 31 | -43.4 | 4.119 | 10.058 | 59.28 | 196.7 |

The fc and phase margin are those that the model bench printed for the same N, band and
passives in `signoff sim signoff/pll.toml model --corner C` on commit c7cc00d, which was rerun
for this package and gave the parameters of `model/parameters/` bit for bit.
`tests/test_integration.py` holds those figures and checks the example against them. The model
bench's least fc and phase margin over every N and R and C spread are in the top-level README.
The lock times are 11 to 14 % longer than the loop bench's on transistors (253.3, 333.3 and
176.7 ns in the sign-off run of 14c9ce4), which starts from its own measured lock point with
icp 32.

To regenerate the corner set and `startup-timing.md` after a new model bench run or an RTL
change:

    make integration
