# pohaku-ring

pohaku-ring is an integer-N charge-pump PLL for ASAP7 at 0.7 V that multiplies a 300 MHz
reference by an even N from 8 to 16, giving 2.4 to 4.8 GHz. The analog macro `pll_top` is
designed at transistor level in ngspice on the kit's predictive FinFET models, before layout,
and the controller `pll_ctrl` (SystemVerilog, on the reference clock) starts the loop, picks
the band and pump current, and watches lock and the reference. A per-reference-cycle loop
model in Python stands in for the analog part wherever the logic or the integration team
need long runs.

```
 ref_in ──┬──────────────► pfd ──UP,DN──► cp ──FST,SLW──► lpf ──FST,SLW──► vco ──► c2c ──► outbuf ──► clk_out
          │                 ▲ ▲ └─► lockdet ▲ icp[5:0]                      ▲ band[2:0]  │          ▲ bypass, out_en, osc_off
          │            hold │ │       ▲                                     │            ▼
          │                 │ └───────┴────── divm ◄── div2 ◄── c2c ◄───────┼────────────┘
          │                 │      div_out   ▲ m[2:0]                       │
          └──► pll_ctrl ────┴── registers, sequencer, band search, icp, lock and reference-loss detection
               bias supplies the pump and the oscillator
```

## Quick start

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Python 3.11,
Icarus Verilog, GNU make, OpenROAD-flow-scripts in `$FLOW_HOME` with `openroad`, `yosys`
and `klayout` on the path, and the sign-off command `signoff`. The make targets first
build a virtual environment in `build/venv` from the pinned packages of `requirements.txt`
(numpy, matplotlib, pytest, cocotb). Every package that the project uses is served by PyPI
or is on the machine, so nothing stands in for one.

Two commands cover the normal work:

| command | what it runs | CPU | wall time |
|---|---|---|---|
| `make lock` | the virtual environment, then the whole loop on transistors at tt (`signoff sim signoff/pll.toml loop --corner tt_0p70v_25c`), and its lock plot copied to `doc/plots/lock_tt_0p70v_25c.png` | about 1,600 s | about 27 minutes, since its simulations run one after another |
| `make test` | the unit tests, then the whole sign-off (`signoff run -j JOBS signoff/pll.toml`, with JOBS from nproc) | about 165 CPU minutes of benches, and the planted faults on top | 40 minutes on eight cores, about 100 on two |

The loop's CPU and the benches' 165 CPU minutes come from the release run, and the 40
minutes from CI's run (both under Release below). The two-core time is an estimate. The
loop bench runs at another corner with `make lock CORNER=ss_0p665v_125c` (or
`ff_0p735v_m40c`), and `make signoff` runs the sign-off without the unit tests. CI's
`.ci/run` checks the tools, reruns `make tables` and compares the sizing tables with the
committed ones, and then runs `make test`.

The unit tests alone take under two minutes on one core (about 590 tests):

```
make setup
build/venv/bin/python -m pytest -q tests
```

One bench at one corner runs with `signoff sim signoff/pll.toml BENCH --corner C`, where C is
tt_0p70v_25c, ss_0p665v_125c or ff_0p735v_m40c, and its output is written under
`build/signoff/pll.sim.BENCH`. The benches and their CPU are listed under Running the
benches below.

`signoff` judges every figure against the specification's limits. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands on the pending list, `signoff/pending`. `make test` succeeds on either, and
it fails on any other verdict.

## Terms

| term | meaning |
|---|---|
| FST, SLW | The two control nodes of the loop, which the pump drives through the differential filter (UP charges FST and discharges SLW, which raises the frequency). |
| Vdiff | The fine control of the oscillator, V(FST) − V(SLW), used over ±0.2 V within a band. |
| V2I | The degenerated pair in vco_bias that turns Vdiff into a current (338 uA a side, about ±152 uA over ±0.2 V) added to the band DAC's current in the tail diode that sets every ring stage's tail. |
| pbias | The gate voltage of the ring's PMOS triode loads, which the replica amplifier in vco_bias sets so that a replica cell swings down to the swing reference near vdd − 0.25 V. |
| iref_cp, iref_vco | The two outputs of the bias cell, nominally 5 uA into the pump's code DAC and 80 uA into the oscillator bias. They are a voltage nearly flat over temperature across a resistor of the filter resistor's type, so the pump current follows 1/R and Icp·R holds. |
| band map | The frequency of each of the eight bands against Vdiff, as the loop model holds it for a corner, which the logic cases scale or shift to test the band search. |
| cwire | The wire load that every local net of the cells carries in place of layout, 0.15 fF at sign-off and 0.3 fF in the wire-load study. |
| Kvco | The oscillator's fine gain, df/dVdiff in GHz/V, in the band and at the Vdiff of lock. |
| fc | The unity-gain frequency of the loop's open-loop gain in the model's linear analysis. |
| icp | The 6-bit pump code, which gives icp × 0.5 uA of pump current and which `pll_ctrl` sets from N and the band. |
| settle | A node inside vco_bias, high with pd and for about 140 ns after pd falls, that shorts the resistors of the bias filters on the iref line and nbias so they charge within the sequencer's 64-cycle bias wait. |
| preset | The macro input that ties FST and SLW to vdd/2 while the controller is off, waiting for the bias, searching or in cal_fail (the loop bench's preset band and Vdiff are instead the starting point that it measures for 4.8 GHz). |

## Specification

The specification's limits are locked in `signoff/pll.limits.toml`, an unchanged copy of the
customer's limits. `signoff/pll.toml` includes it and adds the benches, cells and planted
faults of this design. Each row names its figure as BENCH.NAME and says whether the figure
comes from the schematic, the model or the logic's flow. The datasheet (pohaku-ring
datasheet) gives every row at each corner with its limit, margin and source.

## Results

Every analog figure below is from the schematic (transistors, no layout), with 0.15 fF of
wire load on every local net and junction areas on every device. Model figures come from
the loop model with its parameters measured on the schematic at that corner, and logic
figures from the RTL in Icarus. The logic's layout figures come from `pll_ctrl` routed by
the stock flow. Each figure can be repeated with the bench and corner beside it, as in the
quick start.

### Whole loop on transistors (bench `loop`, N = 16)

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| lock time from a 1 ns phase error (ns) | 250.0 | 333.3 | 176.7 | at most 2000 |
| output frequency error over the last 300 ns (ppm) | 28.71 | 23.20 | 8.12 | lock needs at most 100 |
| reference spur, last 300 ns (dBc) | -87.62 | -93.54 | -79.67 | at most -32, judged at ss |
| supply power, last 300 ns (mW) | 2.218 | 1.864 | 2.721 | at most 12.5, judged at tt |
| largest gap to the loop model, share of the step (%) | 2.17 | 2.32 | 2.13 | at most 20 |
| common mode of FST and SLW, min to max (V) | 0.342 to 0.349 | 0.326 to 0.335 | 0.357 to 0.366 | not a row |
| preset band, Vdiff and Kvco found by the bench | 4, +18.5 mV, 3.41 GHz/V | 6, -32.3 mV, 2.65 GHz/V | 4, -42.3 mV, 4.10 GHz/V | |
| end of the run (ns) | 559.8 | 659.8 | 503.1 | |
| CPU of the loop bench (s) | 1,593 | 1,704 | 1,469 | the specification aims at 1,800 |

These come from the loop bench in the release sign-off run of commit 8525941, made in a
clean clone (`signoff run -j 8 signoff/pll.toml --release`, verdict below under Release).
The tables below name it as the release run.

The run starts from the band and Vdiff that the bench's own oscillator measurement gives
for 4.8 GHz, with the divided edge 1 ns ahead of the reference edge. The run ends 92
reference cycles after the lock edge (it pauses and judges the lock edge again until that
holds), and spur and power are taken over the last 300 ns, which lie inside the hold. Lock
is the first reference edge after which the divided edge stays within 10 ps of its settled
offset for at least 90 reference cycles, with exactly one divided edge at every reference
edge and the output within 100 ppm of 4.8 GHz. The lock time counts from the first
reference edge. The loop model is started from the same state, and the agreement figure is
the largest gap between the two phase-error trajectories as a share of the 1 ns step.

The lock plot shows the phase error at each reference edge on transistors and in the loop
model from the same start, with Vdiff below. The picture here is the release run's, drawn
before the plot carried the model's trajectory, and `make lock` draws it again with both.

![Lock transient at tt](doc/plots/lock_tt_0p70v_25c.png)

### Loop model (bench `model`)

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| least fc over N, band of lock, R and C at 0.8 to 1.2 (MHz) | 7.465 | 6.906 | 6.584 | at least 6 |
| greatest fc (MHz) | 11.174 | 8.675 | 10.261 | at most 24 |
| least phase margin, sampling delay included (deg) | 57.66 | 58.93 | 58.97 | at least 55 |
| worst lock from reset, band search included (us) | 1.240 | 1.270 | 1.147 | at most 3 |
| worst relock after an N step of 2 (us) | 0.967 | 1.167 | 0.853 | at most 2 |
| analog area estimate (um²) | 641 | 641 | 641 | reported |
| CPU of the bench (s) | 273 | 260 | 307 | |

These come from the release run. The parameters in `model/parameters/`, which the logic
bench and the integration package use, were written from `signoff sim signoff/pll.toml
model --corner C` runs on commit c7cc00d (generated by `model/save_parameters.py`). The
oscillator's bias has changed since (see Jitter below), but the release run's oscillator
bench gives the same band, Vdiff and Kvco for 4.8 GHz as the runs before that change,
within 1 mV and 0.01 GHz/V, and the pump is unchanged. The least margin lies at N = 12, band 3, R and C at 1.2 (tt),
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
| CPU of the bench (s) | 34 | |

From the release run (`signoff sim signoff/pll.toml logic --corner tt_0p70v_25c`). The
cases (lock from reset at three N and three band maps, relock through a band overlap, DIV
steps, no band fits, band 0 and the top band, band edges just short of the target, lock
past the counter's wrap, reference stop and return, shutdown with bypass, the register
map) are the files in `tests/cases/logic/`, described with the bench in Logic testbench of
pll_ctrl. The register map, the per-band pump trims and the start-up timing are in the
integration guide (Integrating pohaku-ring, sections Registers and Start-up).

### Oscillator (bench `vco`)

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| lowest frequency, band 0 at Vdiff -0.2 V (GHz) | 1.764 | 1.641 | 1.769 | at most 2.4 |
| highest frequency, band 7 at Vdiff +0.2 V (GHz) | 6.663 | 5.698 | 7.018 | at least 4.8 |
| least overlap of adjacent bands (%) | 64.3 | 62.4 | 69.1 | at least 10 |
| band for 4.8 GHz, its Vdiff | 4, +18 mV | 6, -33 mV | 4, -43 mV | |
| Kvco in that band (GHz/V) | 3.44 | 2.66 | 4.19 | |
| replica amplifier headroom, band 7 (V) | 0.152 | 0.158 | 0.159 | plan: at least 0.1 |
| CPU of the bench (s) | 187 | 164 | 235 | |

From the release run. Each figure is the worse of the two common modes vdd/2 - 25 mV and vdd/2 + 25 mV, the
window that the pump holds. The vco is loaded by both converters and div2, as on the chip.

![Tuning curves](doc/plots/vco_tuning.png)

### Pump and PFD (bench `pump` and the block benches)

| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| static phase error, worst of 30 mismatch seeds, untrimmed (ps) | 7.10 | 6.39 | 8.81 | `pump` (limit 40) |
| Vdiff drift with UP = DN = 0 (uV/ns) | -0.0015 | -0.034 | -0.0010 | `pump` |
| CPU of the pump bench (s) | 231 | 217 | 263 | `pump`, release run |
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
| total | 14.20 | 14.61 | 17.13 | at most 5 (stretch 4) |
| bias and vco_bias current noise | 13.64 | 13.43 | 16.78 | |
| of which vco_bias (noise into the tail and pbias) | 9.03 | 10.81 | 8.01 | |
| of which bias (noise into iref_vco) | 10.23 | 7.97 | 14.75 | |
| ring devices | 3.82 | 5.60 | 3.32 | |
| filter resistor | 0.84 | 0.87 | 0.77 | |
| dividers and PFD, divided side | 0.57 | 0.76 | 0.61 | |
| PFD, reference side | 0.18 | 0.30 | 0.11 | |
| pump | 0.14 | 0.17 | 0.13 | |
| free-running phase noise at 1 MHz, with its bias (dBc/Hz) | -61.7 | -62.6 | -59.3 | |
| CPU of the bench (s) | 250 | 247 | 244 | |

From the release run (schematic device noise through the model's loop). The estimate
misses the specification's 5 ps at every corner, and the bias lines carry most of it. The
ring's frequency follows its tail current, a large copy of a small reference, so the few
pA/√Hz of each bias device become hundreds of Hz/√Hz of white frequency noise, more than a
loop of 7 to 11 MHz can remove. Three recorded attempts (the note on the jitter attempts)
took the estimate from 19.19 / 22.36 / 20.81 ps to 14.20 / 14.61 / 17.13 ps: the replica
that sets pbias became a whole cell instead of a sixth, the swing divider 8 fins a device
instead of 1, and the reference copy into vco_bias 80 uA instead of 20 uA. RC filters on
the lines that carry no fine control gave 10.31 / 12.78 / 9.51 ps on a probe deck, but they
hold about 1.4 us of memory and need a start-up and benches that preset the filtered nodes,
so they were not kept. What remains is the bias core through iref_vco (worst at ff), the
replica, the V2I, the tail diode and the ring's own devices. The row stands on the pending
list as out of reach after those three attempts, with its best figure of 17.13 ps at ff.
The bias change costs about 0.37 mW at tt, most of it in the larger replica.

![Phase noise by source at ff, the worst corner, an estimate](doc/plots/phase_noise_ff_0p735v_m40c.png)

### Output duty cycle under mismatch (bench `duty`)

The vco with its bias, both converters (one into div2) and the output buffer into 10 fF and
a kit BUFx4, at 4.8 GHz, over 30 fixed seeds. Every FinFET gets a threshold shift of
15 mV over the square root of its fins from numpy's default generator seeded 1 to 30, and
each seed is retuned to 4.8 GHz before its duty is taken at vdd/2 over 11 cycles.

| figure | tt | ss | ff | stretch limit |
|---|---|---|---|---|
| least duty (%) | 46.63 | 40.52 | none | at least 48 |
| greatest duty (%) | 56.15 | 50.43 | none | at most 52 |
| mean, nominal (%) | 51.45, 50.78 | 45.64, 44.53 | 54.76, 54.46 | |
| seeds short of 4.8 GHz at the top of band 7 | 1 | 0 | 3 | |
| CPU of the bench (s) | 500 | 382 | 570 | |

From the release run (schematic). Both stretch rows are missed. At ff the bench failed, so
it gave no duty figure: seed 13 showed one cycle 1.17 times the median period, which the
bench refuses to read as a duty cycle (the other 29 seeds gave 49.3 to 60.9 %). The
converter's own duty moves with the corner, and mismatch adds a spread on top. Under
mismatch the ring's frequency at a fixed band and control spreads widely, carried mostly by
the bias core's 4-fin mirrors and the replica's tail (`ring_spread`, measured before the
replica became a whole cell), so some seeds cannot reach 4.8 GHz. The notes on duty and on
the ring's range under mismatch give the figures and the resizing proposed for the bias core.

### Power-down (bench `power_down`)

With pd high, the bias, the pump's mid-supply reference and common-mode sense, the swing
reference, every ring load and tail and both converters are off, and pbias, the ring
outputs, the converter outputs, vmid, FST and SLW are parked. The bench holds the whole
macro in the state that `pll_ctrl` leaves in S_OFF (pd, preset, hold, div_rst and osc_off high).

| supply current with pd = 1 (uA) | tt | ss | ff |
|---|---|---|---|
| reference held low | 0.789 | 11.22 | 0.389 |
| reference running at 300 MHz | 3.28 | 13.52 | 3.44 |

From `signoff sim signoff/pll.toml power_down --corner C` on the cells of commit 9ab38a8
(schematic). Before the power-down devices were added, the macro drew 293.9 uA at tt with
pd high. What remains at ss is leakage at 125 C, most of it in the ring. After pd falls, FST and SLW are back
within 2 mV of vdd/2 in 13.9, 23.2 and 7.3 ns (`cp_wake` on the cells of commit 7a26f9d), well inside the controller's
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

The study ran before the oscillator's bias change of commit 9ab38a8 and was not run again.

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

The crossings also ran before the bias change of commit 9ab38a8 and were not run again.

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
crossings` on 8256699 give the same bias, pump current and PFD figures. The oscillator's
power with its bias is from before the bias change of commit 9ab38a8, which added about
0.37 mW at tt (loop power above).

### Logic layout (bench `flow`)

`pll_ctrl` goes through the stock OpenROAD-flow-scripts asap7 platform by one short script,
`flow/flow.py`, with the configuration and SDC in `flow/`. Synthesis uses the slow library,
repair sees the slow and fast corners, and the routed design is timed once a corner with the
flow's extracted parasitics and a 5 % derate. The flow's description (Layout of pll_ctrl)
gives the clocks, the exceptions between ref_in and div_out with their reasons, and the
input and output delays.

| figure | value | limit |
|---|---|---|
| worst setup slack, slow and fast with a 5 % derate (ns) | 0.0389 | at least 0 |
| worst hold slack (ns) | 0.0174 | at least 0 |
| detailed-route and DRC violations | 0 | at most 0 |
| DRC markers in the 13 waived rules of the platform's deck | 108 | not counted |
| core area (um²) | 484.2 | reported |
| CPU of the bench (s) | 798 | |

From the release run (layout of the logic). The platform's KLayout deck
marks 108 places in the kit's own cells, at their abutment, on two M4 spacing rules that the
technology LEF does not give the router and in the stock supply grid's via arrays. Those 13
rules are waived by name in `flow/flow.py`, each with its reason, and a marker in any other
rule counts as a violation (see the note on the flow's DRC markers). The flow's `make lvs`
fails as installed, because the asap7 platform sets no CDL or LVS deck, so no LVS is run.

![Routed pll_ctrl](doc/plots/pll_ctrl_routed.png)

### Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project. Its
first lines say that it is a deliberate test bug.

| fault | slip | row that must fail | checked |
|---|---|---|---|
| sink_reference_fins | the pump's sink reference diode drawn with twice the fins of its copies, so the pump current halves | bandwidth_low (model) | 4.135, 3.877 and 3.648 MHz at tt, ss and ff (signoff sim model on a patched copy) |
| band_step_fins | the band DAC's bit 2 source drawn with the fins of its switch, so it steps 40 uA instead of 20 | band_overlap (schematic) | -57.3, -49.2 and -38.9 % at tt, ss and ff (signoff sim vco on a patched copy) |
| gray_shift_left | the Gray-to-binary conversion of the divided count shifts left | logic_failures (logic) | caught in the release run |
| flow_ref_period | the reference period typed as 333.3 ps in the flow's SDC | flow_setup_slack (layout) | caught in the release run |

The layout fault reruns the whole flow, which takes about 17 CPU minutes against an
impossible period, so it is marked to run at a release only and CI's sign-off stays under
200 CPU minutes. The other three run in every sign-off.

### Integration package

The integration guide (Integrating pohaku-ring, in `doc/integration/`) is written for the
team that places the PLL in an SoC. It gives the connections between `pll_ctrl` and the
macro, the register map with every PSLVERR case, the operating modes, and the start-up,
relock and reference-loss sequences with their timing at each corner. The timing is drawn
from a run of the logic around the model (`tb/startup_timing.py`, generated into
`doc/integration/startup-timing.md` by `make integration`): lock from reset at N = 16 takes
1.090, 1.183 and 1.087 us at tt, ss and ff (logic and model). `doc/integration/pohaku_loop/`
is the loop model packaged for import, with its parameters per corner as the model bench
measured them (generated by `doc/integration/package_corners.py`), and
`doc/integration/example.py` runs it from a fresh clone. `doc/integration/behavioural/`
holds a SystemVerilog model of `pll_top` that runs the loop model's equations event by
event, with parameter files generated per corner and an SoC testbench in which `pll_ctrl`
locks it at N = 16 and relocks it at N = 12 in Icarus. `tests/test_integration.py` and
`tests/test_behavioural.py` run both.

### Datasheet

The datasheet (pohaku-ring datasheet) is generated by `make datasheet`
(`sweeps/datasheet.py`) from its template and a whole sign-off run into `doc/datasheet.md`.
It gives every row of the specification at each corner with its limit, margin, source and
status, the ports, the operating modes, the plots, the power-down current and the area. The
committed datasheet is made from the release run.

### Release

`signoff run -j 8 signoff/pll.toml --release` in a clean clone of commit 8525941 ended
with **SIGNOFF FAIL**, so this version is not signed off. The release bars allow nothing
open. The spec check passed 20 of its 21 items, and the jitter row (14.20, 14.61 and
17.13 ps against 5 ps, out of reach after three recorded attempts) failed it. The faults
check passed 2 of its 4 items: the logic and layout faults were caught, but the two
circuit faults of that commit (the pump DAC's reference diode at twice its fins, and the
band bus reversed at the tail DAC) stopped a bench at ff instead of failing their row, so
signoff did not count them. Both were replaced by the slips in the table above, each of
which fails its row at all three corners without stopping the bench, and CI's sign-off
checks them. Every other check passed or had nothing to judge. A release needs the jitter
row met, or its three attempts recorded as out of reach in the locked limits.

CI's `.ci/run` in a clean clone of commit b967972, with an empty HOME, passed: 530 unit
tests, then `signoff run -j 8 signoff/pll.toml` with SIGNOFF OPEN (spec 20 of 21 items,
the jitter row open on the pending list; faults 3 of 3, so the two new circuit faults and
the logic fault were each caught; lock passed). It took 40 minutes on eight cores, with
152 CPU minutes of benches and about 18 more for the faults, and gave the same figures as
the release run, the loop's CPU aside (1,551, 1,674 and 1,445 s).

## Running the benches

Beside `make lock` and `make test`, these targets make the generated parts of the
repository:

```
make plots   # the vco bench at three corners with doc/plots/vco_tuning.png, and the Bode plot at tt
make tables  # the kit's FinFET sweeps into sizing/tables (generated, committed with sizing/sweep.py)
make wireload   # every row's bench with cwire doubled, into doc/wireload.md (outside CI)
make crossings  # each block's shortest bench at the corner crossings, into doc/crossings.md (outside CI)
make flow       # pll_ctrl through the stock ORFS asap7 flow into build/flow, and doc/plots/pll_ctrl_routed.png
make integration  # the packaged model's corner set and the start-up timing, into doc/integration/
make datasheet  # doc/datasheet.md from a whole sign-off run (DATASHEET_RUN=..., by default build/signoff/pll)
```

| bench | tt | ss | ff |
|---|---|---|---|
| loop | 1,593 | 1,704 | 1,469 |
| duty | 500 | 382 | 570 |
| flow | 798 (no corner) | | |
| model | 273 | 260 | 307 |
| noise | 250 | 247 | 244 |
| pump | 231 | 217 | 263 |
| vco | 187 | 164 | 235 |
| logic | 34 | | |

CPU seconds of each bench that holds a row, from the release run: 165 CPU minutes in all.
The three faults that run in every sign-off rerun their rows at each corner (the model and
vco benches and the logic bench), which by this table adds about 24 CPU minutes, and CI's
run measured about 18 on top of its 152 minutes of benches, against a budget of 200. The
layout fault reruns the whole flow for about 17 CPU minutes and runs at a release only.
The release run took 41 minutes on eight cores, and on two cores the sign-off would take
about 100 minutes.

The loop bench takes most of the CPU, because each FinFET instance costs about 6 us a
Newton iteration and the whole loop has about 500 of them. The CPU of a run follows the
host. Earlier sign-off runs with the same loop figures took the loop from 1,426 to 1,838 s
a corner, so the loop stands near the specification's 30 minutes a corner and is listed on
the pending list.

## Design

The pump is the self-biased differential Type II pump of "A New Charge Pump PLL with
Reduced Jitter" (section 2). With UP and DN both low every pump branch is off, so FST and
SLW have no leakage path while the loop is locked. Around it sit a tristate PFD with a reset
delay and a hold input, a differential passive filter, a six-stage differential ring with
eight bands, two CML-to-CMOS converters, a TSPC divide-by-2 and a programmable counter, and
a glitch-free output buffer. `pll_ctrl` runs on the reference clock with an APB slave, and
is placed and routed by the stock OpenROAD flow. The integration team gets a guide with the
register map and start-up timing, the loop model packaged for import and a behavioural
model of the macro, all in `doc/integration/`.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one subcircuit a block: the leaves bias, pfd, lockdet, cp, lpf, vco_bias, vco_cell, c2c, outbuf, div2, divm, and the parents vco, divider, pll_top |
| sizing/ | the kit sweeps, their tables, and one sizing script a block |
| benches/ | plain ngspice decks of each block, and the behavioural stand-ins used while closing the loop |
| model/ | the loop and model benches (`pll.py`), the loop model, its linear analysis and block measurements, the vco, pump, noise and duty benches, and the measurements |
| rtl/, tb/ | `pll_ctrl`, its cocotb testbench and Icarus reset test, and the start-up timing run |
| flow/ | the ORFS configuration, SDC and flow script of `pll_ctrl`, its slack script and the routed picture's script |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| sweeps/ | the wire-load study and the corner crossings, two recorded runs outside CI, the crossing corners, and the datasheet's generator |
| doc/ | the datasheet and its template, the integration package, the flow's description, the design review table, design notes, plots, and the generated reports of the wire-load study and the crossings |
| tests/ | unit tests of the measurements, the model, the netlists, the flow's readers, the datasheet and the integration package, their inputs in cases/, and the planted faults in faults/ |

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

`pll_ctrl`'s own ports and registers are in the integration guide (Integrating pohaku-ring,
sections Connections and Registers).

## Open items

What is not met stands in `signoff/pending`, which CI prints. Every part of the
specification is built. Of the rows, the jitter estimate misses the specification's 5 ps
at every corner and stands as out of reach after three recorded attempts, with its best
figure of 17.13 ps at ff, and the duty cycle misses its stretch rows. The pending list also
keeps the plan's figures that are not met and the loop's CPU. The design review table
(Design review findings) and the design notes, one a failure with its cause and fix and
each attempt at a missed figure, are in `doc/` and `doc/design-notes/`.
