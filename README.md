# pohaku-ring

pohaku-ring is an integer-N charge-pump PLL for ASAP7 at 0.7 V that multiplies a 300 MHz
reference by an even N from 8 to 16, giving 2.4 to 4.8 GHz. It is designed at transistor
level in ngspice on the kit's predictive FinFET models, before layout. Its pump is the
self-biased differential Type II pump of "A New Charge Pump PLL with Reduced Jitter"
(section 2): with UP and DN both low every pump branch is off, so the control nodes FST
and SLW have no leakage path while the loop is locked. Around it sit a tristate PFD with
a reset delay and a hold input, a differential passive filter, a six-stage differential
ring with eight bands, two CML-to-CMOS converters, a TSPC divide-by-2 and a programmable
counter, and a glitch-free output buffer. The controller `pll_ctrl` (SystemVerilog, on
the reference clock) starts the loop, searches the band, sets the pump current, declares
lock and watches for loss of lock and of the reference. A per-reference-cycle loop model
in Python stands in for the analog part wherever the logic or the integration team need
long runs.

```
 ref_in ──┬──────────────► pfd ──UP,DN──► cp ──FST,SLW──► lpf ──FST,SLW──► vco ──► c2c ──► outbuf ──► clk_out
          │                 ▲ ▲ └─► lockdet ▲ icp[5:0]                      ▲ band[2:0]  │          ▲ bypass, out_en, osc_off
          │            hold │ │       ▲                                     │            ▼
          │                 │ └───────┴────── divm ◄── div2 ◄── c2c ◄───────┼────────────┘
          │                 │      div_out   ▲ m[2:0]                       │
          └──► pll_ctrl ────┴── registers, sequencer, band search, icp, lock and reference-loss detection
               bias supplies the pump and the oscillator
```

## Results

Every analog figure below is from the schematic (transistors, no layout), with 0.15 fF of
wire load on every local net and junction areas on every device. Model figures come from
the loop model with its parameters measured on the schematic at that corner, and logic
figures from the RTL in Icarus. Each figure can be repeated with the command beside it,
`signoff sim signoff/pll.toml BENCH --corner C` (tt_0p70v_25c, ss_0p665v_125c or
ff_0p735v_m40c).

### Whole loop on transistors (bench `loop`, N = 16)

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| lock time from a 1 ns phase error (ns) | 253.3 | 333.3 | 176.7 | at most 2000 |
| output frequency error over the last 300 ns (ppm) | 15.08 | 23.16 | 9.38 | lock needs at most 100 |
| reference spur, last 300 ns (dBc) | -90.20 | -93.08 | -79.81 | at most -32, judged at ss |
| supply power, last 300 ns (mW) | 1.847 | 1.576 | 2.238 | at most 12.5, judged at tt |
| largest gap to the loop model, share of the step (%) | 4.63 | 2.19 | 4.44 | at most 20 |
| common mode of FST and SLW, min to max (V) | 0.342 to 0.349 | 0.326 to 0.335 | 0.357 to 0.366 | not a row |
| preset band, Vdiff and Kvco found by the bench | 4, +18.5 mV, 3.41 GHz/V | 6, -32.3 mV, 2.65 GHz/V | 4, -42.2 mV, 4.10 GHz/V | |
| end of the run (ns) | 589.8 | 659.8 | 503.1 | |
| CPU of the loop bench (s) | 1,647 | 1,719 | 1,443 | the specification aims at 1,800 |

These come from the loop bench in the sign-off run of a whole `.ci/run` in a clean clone
of commit 14c9ce4 (`signoff run -j 8 signoff/pll.toml`, verdict SIGNOFF OPEN, 17 of 21
rows passed, every failure on the pending list). The tables below name that run as the
sign-off run of 14c9ce4.

The run starts from the band and Vdiff that the bench's own oscillator measurement gives
for 4.8 GHz, with the divided edge 1 ns ahead of the reference edge. The run ends 92
reference cycles after the lock edge (it pauses and judges the lock edge again until that
holds), and spur and power are taken over the last 300 ns, which lie inside the hold. Lock is the first reference edge after which the divided edge
stays within 10 ps of its settled offset for at least 90 reference cycles, with exactly
one divided edge at every reference edge and the output within 100 ppm of 4.8 GHz. The
lock time counts from the first reference edge. The loop model is started from the same
state, and the agreement figure is the largest gap between the two phase-error
trajectories as a share of the 1 ns step.

![Lock transient at tt](doc/plots/lock_tt_0p70v_25c.png)

### Loop model (bench `model`)

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| least fc over N, band of lock, R and C at 0.8 to 1.2 (MHz) | 7.461 | 6.907 | 6.590 | at least 6 |
| greatest fc (MHz) | 11.173 | 8.675 | 10.259 | at most 24 |
| least phase margin, sampling delay included (deg) | 57.68 | 58.94 | 58.99 | at least 55 |
| worst lock from reset, band search included (us) | 1.237 | 1.270 | 1.147 | at most 3 |
| worst relock after an N step of 2 (us) | 0.967 | 1.167 | 0.853 | at most 2 |
| analog area estimate (um²) | 640 | 640 | 640 | reported |
| CPU of the bench (s) | 232 | 209 | 261 | |

These come from the sign-off run of 14c9ce4. The parameters in `model/parameters/`
were written from `signoff sim signoff/pll.toml model --corner C` runs on commit c7cc00d
(generated by `model/save_parameters.py`). The least margin lies at N = 12, band 3, R and C at 1.2 (tt),
N = 14, band 3, R and C at 0.8 (ss) and N = 8, band 0, R at 0.8 and C at 1.2 (ff). The
area counts device footprints at a 27 nm fin pitch and a 54 nm gate pitch, and the
filter's 6.12 pF at an assumed 10 fF/um².

The linear analysis covers every even N from 8 to 16, the band that lock uses at that N,
and R and C each at 0.8, 1.0 and 1.2 of nominal with the pump current and the fine gain
following R as the circuits do. The pump code is the one that `pll_ctrl` puts on icp for
that N and band, read from the RTL. Lock from reset and relock run the RTL in Icarus
around the model at the corner's own parameters.

![Open-loop gain at tt](doc/plots/bode_tt.png)

### Logic (bench `logic`, no analog corner)

| figure | value | limit |
|---|---|---|
| failed cases | 0 | at most 0 |
| cases run | 23 | at least 6 |
| unknown output bits after reset in Icarus | 0 | at most 0 |
| CPU of the bench (s) | 32 | |

From the sign-off run of 14c9ce4 (`signoff sim signoff/pll.toml logic --corner tt_0p70v_25c`). The
cases (lock from reset at three N and three band maps, relock through a band overlap, DIV
steps, no band fits, band 0 and the top band, band edges just short of the target, lock
past the counter's wrap, reference stop and return, shutdown with bypass, the register
map) are the files in `tests/cases/logic/`, and `tb/README.md` gives the register map,
the per-band pump trims and the start-up timing.

### Oscillator (bench `vco`)

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| lowest frequency, band 0 at Vdiff -0.2 V (GHz) | 1.764 | 1.641 | 1.769 | at most 2.4 |
| highest frequency, band 7 at Vdiff +0.2 V (GHz) | 6.664 | 5.698 | 7.018 | at least 4.8 |
| least overlap of adjacent bands (%) | 64.3 | 62.4 | 69.1 | at least 10 |
| band for 4.8 GHz, its Vdiff | 4, +18 mV | 6, -33 mV | 4, -43 mV | |
| Kvco in that band (GHz/V) | 3.44 | 2.66 | 4.19 | |
| replica amplifier headroom, band 7 (V) | 0.152 | 0.158 | 0.159 | plan: at least 0.1 |
| CPU of the bench (s) | 141 | 122 | 182 | |

Each figure is the worse of the two common modes vdd/2 - 25 mV and vdd/2 + 25 mV, the
window that the pump holds. The vco is loaded by both converters and div2, as on the chip.

![Tuning curves](doc/plots/vco_tuning.png)

### Pump and PFD (bench `pump` and the block benches)

| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| static phase error, worst of 30 mismatch seeds, untrimmed (ps) | 7.10 | 6.39 | 8.81 | `pump` (limit 40) |
| Vdiff drift with UP = DN = 0 (uV/ns) | -0.0015 | -0.034 | -0.0010 | `pump` |
| CPU of the pump bench (s) | 208 | 197 | 223 | `pump` |
| common mode after a 5.2 us lock, from vdd/2 (mV) | -3.4 | +1.3 | -3.0 | `cp_lock_cm` |
| common-mode correction (mS) | 0.68 | 0.42 | 0.95 | `cp_gcm` (plan: 3) |
| PFD reset overlap (ps) | 36.75 | 49.9 | 27.75 | `pfd_reset` (plan: 30 to 50) |
| Vdiff under preset and hold, both clocks running | within 0.12 uV of 0 | within 0.12 uV | within 0.12 uV | `cp_preset_hold` |
| Vdiff drift in hold after the reference stops (uV/ns) | 0.019 | 0.47 | 0.0003 | `cp_refloss` |
| common-mode drift in hold after the reference stops (uV/ns) | 0.14 | 19.1 | -0.08 | `cp_refloss` |

The static phase error is the reference-to-divided offset at which the net differential
pump charge per cycle is zero, with every FinFET given a threshold shift of 15 mV over the
square root of its fins from a seeded generator. In hold, the common-mode drift at ss
125 C sets the holdover: about 1.2 us from lock to vdd/2 + 25 mV.

### Jitter, an estimate (bench `noise`)

ngspice has no periodic noise analysis and its devices are silent in transient, so the
jitter is an estimate: the ring's impulse sensitivity function from 38 charge kicks in one
transient, device noise from `.noise` at twelve frozen bias points over the cycle, and the
closed loop from the model's linear gain at the corner's own band, Kvco and pump code.
Integrated from 10 kHz to 150 MHz at 4.8 GHz.

| estimated rms jitter (ps) | tt | ss | ff | limit |
|---|---|---|---|---|
| total | 19.19 | 22.36 | 20.81 | at most 5 (stretch 4) |
| bias and vco_bias current noise | 18.79 | 21.60 | 20.52 | |
| ring devices | 3.79 | 5.65 | 3.30 | |
| filter resistor | 0.84 | 0.87 | 0.77 | |
| dividers and PFD, divided side | 0.57 | 0.76 | 0.60 | |
| PFD, reference side | 0.18 | 0.30 | 0.11 | |
| pump | 0.14 | 0.17 | 0.13 | |
| free-running phase noise at 1 MHz, with its bias (dBc/Hz) | -58.3 | -57.9 | -57.2 | |
| CPU of the bench (s) | 193 | 217 | 237 | |

From the sign-off run of 14c9ce4 (schematic device noise through the model's loop; the
same figures came from `signoff sim signoff/pll.toml noise --corner C` on 7a26f9d). The estimate misses the
specification's 5 ps at every corner, and the bias lines carry almost all of it. The ring's
frequency follows its tail current, which is a 54-fold copy of a 40 uA reference, so the
few pA/√Hz of each bias device become some 800 Hz/√Hz of white frequency noise, more than
a loop of 8 to 10 MHz can remove. The note on bias current noise gives the sensitivities
and the intended fix (a filtered reference for the band DAC and the V2I's sinks, with a
start-up that waits for it), and the row stays on the pending list.

![Phase noise by source at ss, an estimate](doc/plots/phase_noise_ss_0p665v_125c.png)

### Output duty cycle under mismatch (bench `duty`)

The vco with its bias, both converters (one into div2) and the output buffer into 10 fF and
a kit BUFx4, at 4.8 GHz, over 30 fixed seeds. Every FinFET gets a threshold shift of
15 mV over the square root of its fins from numpy's default generator seeded 1 to 30, and
each seed is retuned to 4.8 GHz before its duty is taken at vdd/2 over 11 cycles.

| figure | tt | ss | ff | stretch limit |
|---|---|---|---|---|
| least duty (%) | 46.51 | 38.65 | 48.69 | at least 48 |
| greatest duty (%) | 57.52 | 50.75 | 77.90 | at most 52 |
| mean, nominal (%) | 51.20, 50.76 | 45.25, 44.58 | 56.07, 54.54 | |
| seeds short of 4.8 GHz at the top of band 7 | 3 | 4 | 3 | |
| CPU of the bench (s) | 528 | 475 | 726 | |

From the sign-off run of 14c9ce4 (schematic; `signoff sim signoff/pll.toml duty --corner C`
on the same cells gave the same figures). Both stretch rows are missed. The converter's own duty moves with the corner,
and mismatch adds a spread on top. Under mismatch the ring's frequency at a fixed band and
control spreads with a sigma of about 22 %, carried mostly by the bias core's 4-fin mirrors
and the replica's tail (`ring_spread`), so about one seed in ten cannot reach 4.8 GHz. The
notes on duty and on the ring's range under mismatch give the figures and the resizing that
would bring the spread to about 9 %.

### Power-down (bench `power_down`)

With pd high, the bias, the pump's mid-supply reference and common-mode sense, the swing
reference, every ring load and tail and both converters are off, and pbias, the ring
outputs, the converter outputs, vmid, FST and SLW are parked. The bench holds the whole
macro in the state that `pll_ctrl` leaves in S_OFF (pd, preset, hold, div_rst and osc_off high).

| supply current with pd = 1 (uA) | tt | ss | ff |
|---|---|---|---|
| reference held low | 0.760 | 10.90 | 0.377 |
| reference running at 300 MHz | 3.26 | 13.21 | 3.43 |

From `signoff sim signoff/pll.toml power_down --corner C` on the cells of commit 7a26f9d
(schematic). Before the change the macro drew 293.9 uA at tt in power-down. What remains
at ss is leakage at 125 C, most of it in the ring. After pd falls, FST and SLW are back
within 2 mV of vdd/2 in 13.9, 23.2 and 7.3 ns (`cp_wake`), well inside the controller's
bias wait.

### Wire-load study (`make wireload`, outside CI)

Nothing analog is drawn on ASAP7, so the study of wire load stands in for layout: every
row's bench reran with cwire doubled to 0.3 fF on every local net, at each corner where
the row is judged. `doc/wireload.md` is the generated table of each figure at 0.15 fF and
0.3 fF with its margin. Both columns ran on commit 14c9ce4 (schematic, and the model
with parameters measured on it): the 0.15 fF column is that commit's CI sign-off and the
0.3 fF column took 140 CPU minutes. All 18 binding rows with a bench were read at both
loads, and every row that holds at 0.15 fF still holds at 0.3 fF. The largest moves:

| row | corner | at 0.15 fF | at 0.3 fF |
|---|---|---|---|
| reference spur (dBc) | ss | -93.08 | -83.36 |
| static phase error (ps) | ss | 6.39 | 7.83 |
| lock time (ns) | ss | 333.3 | 340.0 |
| highest frequency (GHz) | ss | 5.698 | 5.672 |
| least fc (MHz) | ss | 6.907 | 6.841 |
| least phase margin (deg) | ss | 58.94 | 58.83 |
| greatest duty, stretch (%) | ff | 77.9 | 85.9 |

### Corner crossings (`make crossings`, outside CI)

Each block's shortest bench also ran at the crossings that the specification's ranges
allow beside the sign-off corners: ss at 0.665 V and -40 C, ff at 0.665 V and 125 C, ff
devices with R and C at 1.2, and ss devices with R and C at 0.8. `doc/crossings.md` is
the generated report of that run on commit 8256699 (schematic, 14.5 CPU minutes), with
every figure beside tt. The divider, the pump, the lock detector, the output buffer and
div2 work at every crossing. The misses stand on the pending list:

| block | crossing | figure |
|---|---|---|
| bias | ss -40 C; ff with R, C at 1.2; ss with R, C at 0.8 | Icp·R at 0.786, 0.731 and 0.798 of tt (case C2) |
| vco | ff 0.665 V 125 C | band 7 at Vdiff +0.2 V swings 8 mV, so the converters give no clock |
| c2c | all four | duty 42.7 to 61.7 % |
| pfd | ff with R, C at 1.2 | reset overlap 27.75 ps, as at ff |

### Other blocks

| block figure | value | bench, corner |
|---|---|---|
| pump current at icp = 32, UP and DN | 16.27 uA | `cp_current`, tt |
| bias output to the pump | 5.14, 4.17, 5.87 uA | `bias_tc`, tt, ss, ff |
| oscillator, band 4 at Vdiff = 0 | 4.750 GHz, 1.53 mW with its bias | `vco_tune`, tt |
| lock detector sample delay | 151.1 ps | `lockdet_delay`, tt |
| c2c duty cycle at 4.79 GHz | 50.8 % | `c2c_duty`, tt |
| divider at m = 3 to 7 | period exactly 2 (m + 1) clocks, delay 62.4 to 63.3 ps (tt), 84.8 to 85.9 (ss), 47.4 to 48.3 (ff) | `divider_ratio`, tt, ss, ff |
| div2 toggling | divides at 1.1, 4.8 and 10 GHz | `div2_range --at fclk=1.1e9,4.8e9,10e9`, tt, ss, ff |
| narrowest output pulse over 16 switching phases | 102.58 ps | `outbuf_switch --at phase=0,...,15`, tt |
| output edges into 10 fF and a kit BUFx4 | rise 9.86 ps, fall 9.73 ps | `outbuf_drive`, tt |

These block figures come from `signoff sim` runs of the benches on the cells of commit
c7cc00d. The power-down devices added since then move the ring by about 0.02 % and leave
the pump's figures as they were (see the power-down note), and the tt runs of `make
crossings` on 8256699 give the same bias, pump current and PFD figures.

## Using it

The project needs `ngspice` (45, with OSDI), the ASAP7 kit under `$PDK_ROOT`, Python 3.11,
Icarus Verilog and GNU make, and the sign-off command `signoff`. `signoff` judges every
figure against the specification's limits. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on
the pending list, `signoff/pending`.

```
make test    # what CI runs: unit tests, then signoff run on signoff/pll.toml
make lock    # the whole loop at one corner (CORNER=...), and doc/plots/lock_CORNER.png
make plots   # the vco bench at three corners with doc/plots/vco_tuning.png, and the Bode plot at tt
make tables  # the kit's FinFET sweeps into sizing/tables (generated, committed with sizing/sweep.py)
make wireload   # every row's bench with cwire doubled, into doc/wireload.md (outside CI)
make crossings  # each block's shortest bench at the corner crossings, into doc/crossings.md (outside CI)
```

The targets first make a virtual environment in `build/venv` with the pinned packages of
`requirements.txt` (numpy, matplotlib, pytest, cocotb). Every package that the project
uses is served by PyPI or is on the machine, so nothing stands in for one.

| bench | tt | ss | ff |
|---|---|---|---|
| loop | 1,647 | 1,719 | 1,443 |
| duty | 528 | 475 | 726 |
| model | 232 | 209 | 261 |
| noise | 193 | 217 | 237 |
| pump | 208 | 197 | 223 |
| vco | 141 | 122 | 182 |
| logic | 32 | | |

CPU seconds of each bench that holds a row, from the sign-off run of commit 14c9ce4: about
150 CPU minutes in all, against a budget of 200. The CPU of a run follows the host: two
later sign-off runs with the same figures took the loop to 1,556, 1,625 and 1,426 s and
to 1,806, 1,838 and 1,603 s, so the loop stands near the specification's 30 minutes a
corner and is listed on the pending list. That `.ci/run` took 32 minutes on eight
cores, of which 30 were the sign-off. The loop bench takes most of the CPU, because each
FinFET instance costs about 6 us a Newton iteration and the whole loop has about 500 of
them. On two cores the sign-off would take about 75 minutes.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one subcircuit a block: the leaves bias, pfd, lockdet, cp, lpf, vco_bias, vco_cell, c2c, outbuf, div2, divm, and the parents vco, divider, pll_top |
| sizing/ | the kit sweeps, their tables, and one sizing script a block |
| benches/ | plain ngspice decks of each block, and the behavioural stand-ins used while closing the loop |
| model/ | the loop and model benches (`pll.py`), the loop model, its linear analysis and block measurements, the vco, pump, noise and duty benches, and the measurements |
| rtl/, tb/ | `pll_ctrl` and its cocotb testbench and Icarus reset test; `tb/README.md` has the register map and the start-up timing |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| sweeps/ | the wire-load study and the corner crossings, two recorded runs outside CI, and the crossing corners |
| doc/ | the design review table, design notes, plots, and the generated reports of the wire-load study and the crossings |
| tests/ | unit tests of the measurements, the model and the netlists, and their inputs in cases/ |

## Top-level ports of the analog macro

| port | direction | function |
|---|---|---|
| ref_in | in | 300 MHz reference, CMOS |
| clk_out | out | output clock, CMOS, for 10 fF and a kit BUFx4 |
| div_out | out | divided clock, for the logic |
| early, late | out | lock detector flags: the divided edge leads or lags by more than the window |
| pd | in | power-down of the whole macro, 1 = off; FST and SLW are parked through preset, which the controller raises with it |
| preset | in | ties FST and SLW to vdd/2 |
| hold | in | keeps the PFD clear, so the pump idles and the control holds |
| icp0 to icp5 | in | pump current, icp × 0.5 uA |
| band0 to band2 | in | oscillator band |
| m0 to m2 | in | divider setting, N = 2 (m + 1) |
| div_rst | in | holds the divider in reset |
| bypass, out_en, osc_off | in | output select, output enable, and the stopped-oscillator clear of the output switch |

## Open items

What is not met or not built yet stands in `signoff/pending`, which CI prints. The flow
bench, the integration package, the four faults and the datasheet are still to come. Of
the rows with a bench, the jitter estimate misses the specification's 5 ps at every
corner, and the duty cycle misses its stretch rows. The design review table is in
`doc/design_review.rst`, and the design notes, one a failure with its cause and fix and
each attempt at a missed figure, are in `doc/design-notes/`.
