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
| `make lock` | the virtual environment, then the whole loop on transistors at tt (`signoff sim signoff/pll.toml loop --corner tt_0p70v_25c`), and its lock plot copied to `doc/plots/lock_tt_0p70v_25c.png` | about 1,500 s | about 25 minutes, since its simulations run one after another |
| `make test` | the unit tests, then the whole sign-off (`signoff run -j JOBS signoff/pll.toml`, with JOBS from nproc) | about 153 CPU minutes of benches and about 32 for the planted faults, scaled to the speed of the 7e4fe79 run | about 50 minutes on eight cores at that speed, and about 95 on two |

The CPU comes from the sign-off run of commit bdbd076 (under Release and CI below), on a
host that ran the unchanged logic bench 2.2 times slower than the run of commit 7e4fe79,
so its figures are scaled by that ratio. The wall times are estimates from the CPU and the
longest bench. On a host as slow as that one, two cores would take over CI's limit of 120
minutes (see the pending list). The loop bench
runs at another corner with `make lock CORNER=ss_0p665v_125c` (or `ff_0p735v_m40c`), and
`make signoff` runs the sign-off without the unit tests. CI's `.ci/run` checks the tools,
reruns `make tables` and compares the sizing tables with the committed ones, and then runs
`make test`.

The unit tests alone take about five minutes on one core (982 tests, 461 s in CI's run of commit bdbd076 on the slower host):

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
| icp | The 6-bit pump code, which `pll_ctrl` sets from N and the band. It gives icp × 0.5 uA of pump current at the filter resistor's nominal value, within 4 % per step from code 8 to code 41, which covers the calibrated codes at N = 16. Above code 41 the sinks lose headroom, so the top codes give less, most of all at ss. |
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
the stock flow. Unless a section names another run, the figures come from the sign-off run
of commit 7e4fe79, made by `.ci/run` in a clean clone (`signoff run -j 8 signoff/pll.toml`,
verdict under Release and CI below), which the sections call this run. Each figure can be
repeated with the bench and corner beside it, as in the quick start.

### Whole loop on transistors (bench `loop`, N = 16)

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| lock time from a 1 ns phase error (ns) | 296.7 | 400.0 | 206.7 | at most 2000 |
| output frequency error over the last 300 ns (ppm) | 23.40 | 27.25 | 22.43 | lock needs at most 100 |
| reference spur, last 300 ns (dBc) | -77.55 | -77.04 | -83.41 | at most -32, judged at ss |
| supply power, last 300 ns (mW) | 8.873 | 7.457 | 11.147 | at most 12.5, judged at tt |
| largest gap to the loop model, share of the step (%) | 5.54 | 5.28 | 3.66 | at most 20 |
| common mode of FST and SLW, min to max (V) | 0.3384 to 0.3426 | 0.3229 to 0.3287 | 0.3558 to 0.3601 | not a row |
| preset band found by the bench | 4 | 5 | 3 | |
| CPU of the loop bench (s) | 1,644 | 1,837 | 1,479 | the specification aims at 1,800 |

These come from the loop bench of this run, with the pump's sources spilling into a dump
between pulses, divm's new feedback and the oscillator bias's filters referenced to vdd. The
ring, four unit cells wide, and its bias draw most of the supply power, which is 8.87 mW at
tt against the specification's 12.5 mW and 11.15 mW at ff, where the row is not judged. The
loop's CPU is 1,837 s at ss, just over the specification's 1,800 s a corner, and under it
at tt and ff. The lock takes longer than in CI's run of commit 58bef45 (240, 296.7 and
176.7 ns), and the gap to the model is wider (3.14 % at tt then). The pump's pulsed gain
rose from 0.814 to 1.03 of its held current, and the model's small-signal loop still
leaves out the control's common mode (see the note on what the loop sees in lock).

The run starts from the band and Vdiff that the bench's own oscillator measurement gives
for 4.8 GHz, with the divided edge 1 ns ahead of the reference edge. Every bias node, the
filtered lines included, starts from an operating point of bias and vco_bias. FST and SLW
are held at the preset through 1 Ω until 1.5 ns, before the divider leaves reset, because
the V2I's wide input pair kicks them at a `uic` start. The run ends at least 92 reference
cycles after the lock edge (it pauses and judges the lock edge again until that holds), and
spur and power are taken over the last 300 ns, which lie inside the hold. Lock is the first
reference edge after which the divided edge stays within 10 ps of its settled offset for at
least 90 reference cycles, with exactly one divided edge at every reference edge and the
output within 100 ppm of 4.8 GHz. The lock time counts from the first reference edge. The
loop model is started from the same state, and the agreement figure is the largest gap
between the two phase-error trajectories as a share of the 1 ns step.

The lock plot of this run shows the phase error at each reference edge on transistors and
in the loop model from the same start, with Vdiff below.

![Lock transient at tt](doc/plots/lock_tt_0p70v_25c.png)

### Small phase step in lock (bench `loop_step`, `make loop_step`, outside CI)

The loop bench's run at tt goes on from lock with a 30 ps step of the reference's edges,
and the transistor response and the model's from the same state are each fitted by the
model's linear loop with its gain free.

| step | loop gain over the model's | fc on transistors (MHz) | fc in the model (MHz) | ratio | run |
|---|---|---|---|---|---|
| reference 30 ps later, DN widens | 1.233 | 10.791 | 8.904 | 1.212 | `loop_step` on commit 2cff032 |
| reference 30 ps earlier, UP widens | 0.646 | 5.972 | 9.202 | 0.649 | `loop_step_early` on commit 81a7b3e |

Both are schematic runs at tt with the pump before its sources' dump, and `doc/runs/`
keeps the record that `make loop_step_record` wrote. Each side misses the plan's 10 % and
their mean, 0.94, is inside it. Every pulse pulls the control's common mode down by about
2 mV, and through the oscillator's common-mode gain (0.73 to 0.88 GHz/V) that helps a DN
correction and works against an UP one. The per-cycle model carries neither the dip nor
its recovery yet, and the pending list holds the row (see the note on what the loop sees in
lock).

### Start-up from reset on transistors (bench `startup`, `make startup`, outside CI)

pll_top runs on transistors with pll_ctrl's RTL in the loop through d_cosim and Icarus, from
the release of rst_n through the bias wait, the band search, the tap counts and the release
to lock at N = 16, and is compared with the model's run of the same sequence at the corner's
parameters. The bias core and vco_bias start from their operating point with pd low, so the
power-up itself is left to `bias_settle` and `cp_wake`, and clk_out is loaded by a BUFx4's
input stage (the extracted kit buffer, held low through the bias wait, cost five times the
Newton iterations; see the note on the start-up run's cost).

| corner | band (model) | count difference (model) | icp code (model) | lock_us on transistors | lock_us in the model | CPU (s) |
|---|---|---|---|---|---|---|
| ss | 5 (5) | 25 (25) | 49 (49) | 2.356 | 2.353 | 8,969 |
| tt | 4 (4) | 35 (32) | 35 (38) | no lock: the divider ran at 16/3 after the tap counts | 2.353 | 8,421 to 2.65 us |

From `signoff sim signoff/pll.toml startup --corner C` on commit 3b4b4a9 (schematic, with
the pump before its matching). At tt pll_ctrl returned m from 3 to 7 after the low tap count
without resetting the divider, and divm, left mid-count, ran on a cycle of 4, 6 and 6
oscillator periods. pll_ctrl now resets the divider in every cycle that takes a new m (note
on the divider after the tap counts), and divm's feedback at m = 7 no longer has the second
cycle that the run fell into (see Divider from every state). The runs at tt and ss, about
two and a half CPU hours each, have not been made again with either change, so the item
stays on the pending list.

### Loop model (bench `model`)

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| least fc over N, band of lock, R and C at 0.8 to 1.2 and the mismatch seeds (MHz) | 6.458 | 7.289 | 6.263 | at least 6 |
| greatest fc (MHz) | 11.619 | 13.510 | 10.286 | at most 24 |
| fc greatest over least, bw_spread | 1.799 | 1.853 | 1.642 | plan: 1.4 |
| least phase margin, sampling delay included (deg) | 55.48 | 53.59 | 56.42 | at least 55 |
| worst lock from reset, band search and Kvco count included (us) | 2.647 | 2.693 | 2.450 | at most 3 |
| worst relock after an N step of 2 (us) | 0.983 | 1.113 | 0.897 | at most 2 |
| pump current at code 32, held (icp_steady_ua) and pulsed slope (icp_pulsed_ua) (uA) | 16.10, 16.55 | 13.47, 13.76 | 20.22, 20.56 | agree within 5 % |
| Vdiff step between the preset's taps, measured here (mV) | 200.42 | 184.41 | 213.15 | |
| oscillator's gain for the control's common mode at the lock point (GHz/V) | 0.871 | 0.725 | 0.815 | |
| analog area estimate (um²) | 2,228 | 2,228 | 2,228 | reported |
| CPU of the bench (s) | 362 | 351 | 397 | |

These come from this run (schematic through the model). The bench measures the taps' step
at its own corner and counts the calibration there, and the calibration's targets sit at
0.9 of the tt counts in pll_ctrl and the model alike, which brings the margin to 55 degrees
at tt and ff. At ss the taps hold 184 mV, so every calibrated fc rises about 8.6 % and the
margin stays at 53.6 degrees (see the note on the centre of the calibrated loop gain). The
pulsed slope of the pump on nominal devices is 1.02 to 1.03 of its held current since the
sources spill into a dump between pulses (see the note on the pump's pulsed gain). The linear analysis now runs the
start-up calibration as `pll_ctrl` does: the count difference at the preset's two taps in
the band chosen at start-up, from the corner's band table, with one count more and one
less; the pump code of `model/calibration.py`; and the measured ratio reused after a move
of N. It covers every even N from 8 to 16, the band that lock uses, R and C each at 0.8,
1.0 and 1.2 with the pump current and the fine gain following R, and the pump bench's and
the oscillator's 30 mismatch seeds, each measured here from operating points (see the note
on the calibrated loop gain). With the pump matched its seeds spread 2.5 % a sigma at the
operating point, and bandwidth_low holds at every corner. The least phase margin, 52.8 to
53.2 degrees, sits at R and C both at 1.2, where the filter's zero and pole lie lowest
against fc. The spread behind it is now mostly the count's: it measures the chord between
the taps, while an oscillator seed moves the lock point along a bending tuning curve (1.51
to 1.66 from the oscillator seeds alone, 1.29 to 1.51 without mismatch). phase_margin and
the spread stand on the pending list, and the note gives the next step.

The area counts device footprints at a 27 nm fin pitch and a 54 nm gate pitch, and the
loop filter's 6.12 pF and the bias filters' 15 pF at an assumed 10 fF/um², so the
capacitors make up almost all of it. The parameters in `model/parameters/`, which the logic
bench and the integration package use, are written from a model bench run by
`model/save_parameters.py`, and the integration package (`make integration`) is made from
them. The committed set still comes from the model bench of CI's sign-off of commit ee6ff65,
before the taps, the new trims and the pump's matching, which the pending list holds. Lock from reset and relock run the RTL in Icarus around the model at the corner's own
parameters; the Kvco count adds about 1.0 us to lock from reset.

![Open-loop gain at tt](doc/plots/bode_tt.png)

### Logic (bench `logic`, no analog corner)

| figure | value | limit |
|---|---|---|
| failed cases | 0 | at most 0 |
| cases run | 41 | at least 6 |
| unknown output bits after reset in Icarus | 0 | at most 0 |
| CPU of the bench (s) | 132 | |

From this run (`signoff sim signoff/pll.toml logic --corner tt_0p70v_25c`). The cases are
the files in `tests/cases/logic/`, described with the bench in Logic testbench of pll_ctrl:
lock from reset at three N and three band maps, relock, DIV steps with their relock limit
and band steps, no band fits, band edges, lock past the counter's wrap, the Kvco count on
the ss and ff band curves with one count of error and jitter, passives at 1.2, a clamped
pump code, a band change after the count, reference stop at each corner (hold within one
divided edge of the missing reference edge, held frequency within 0.54 % of locked), writes
while the sequencer waits for the reference or releases the loop, loss of lock, a write
after cal_fail, a search total above 255, shutdown with bypass, the register map, and
rst_n released at eight phases of the reference. Every case also fails if the loop runs on
a pump code other than the one in use, or if m changes without div_rst. The Icarus reset
tests release rst_n at eight phases of each clock. Each of ten mutated copies of the RTL in
`tests/mutants/` fails the case written for its rule (`tests/test_logic_mutants.py`). The
pump code is computed over 9 reference cycles, one restoring step a cycle, and the loop is
held until it is ready. The register map, the trims, the calibration and the
start-up timing are in the integration guide (Integrating pohaku-ring, sections Registers
and Start-up).

### Oscillator (bench `vco`)

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| lowest frequency, band 0 at Vdiff -0.2 V (GHz) | 1.334 | 1.369 | 1.383 | at most 2.4 |
| highest frequency, band 7 at Vdiff +0.2 V (GHz) | 7.080 | 6.380 | 7.709 | at least 4.8 |
| least overlap of adjacent bands (%) | 54.0 | 49.2 | 57.3 | at least 10 |
| band for 4.8 GHz, its Vdiff | 4, -37 mV | 5, -69 mV | 3, +21 mV | |
| Kvco in that band (GHz/V) | 3.38 | 2.73 | 3.89 | |
| supply pushing with the bias filters holding, worst of bands 0, 3 and 7 (MHz/mV) | -0.80 | +0.71 | -1.20 | at most 1.5 in magnitude |
| supply pushing with the filters settled, worst of the same bands (MHz/mV) | +1.41 | +2.82 | +1.09 | |
| oscillator power with its bias, that band at Vdiff 0 (mW) | 8.77 | 7.49 | 10.47 | |
| replica amplifier headroom, band 7 (V) | 0.192 | 0.180 | 0.205 | plan: at least 0.1 |
| CPU of the bench (s) | 215 | 201 | 284 | |

From this run. The pushing row, supply_pushing_fast, is the project's own and is locked at
the next review. A 1 % supply step is taken a few ns into a run from the operating point,
with the bias filters holding their charge, and the static figure comes from operating points
at the two supplies. The filter of the iref line now goes to vdd, so a fast step leaves the
Vsg of the band DAC's and the nbias source's PMOS copies as they were (it moved the
oscillator by +17.6 MHz/mV at tt with that capacitor to vss), and the swing divider sits at
0.66 of vdd with a sink from nbias, so that the swing reference follows a fast step (see the
note on the oscillator bias against supply steps). Each figure is the worse of the two common modes vdd/2 - 25 mV and
vdd/2 + 25 mV, the window that the pump holds. The vco is loaded by both converters and
div2, as on the chip.

Since the oscillator's second round (commit 05a69e6) the ring is six differential cells,
each four unit cells wide (pair 240 fins, tail 144 fins), and a cell carries 1440 uA in
band 4. Its frequency follows the tail current, so every bias device that sets the tail or
pbias carries a large current of its own, which keeps its relative noise small. The tail
diode is three quarters of a cell tail, the band DAC steps 135 uA, the V2I carries 338 uA a
side, and a replica of three cells with its amplifier sets pbias. The swing reference is a
resistor divider, which has no flicker noise. The two lines that carry no fine control are
RC filtered: the iref line into the DAC and the nbias copy (640 kΩ, 5 pF) and nbias itself
(320 kΩ, 10 pF). The `settle` timer shorts both filter resistors while pd is high and for
about 140 ns after it falls (see Power-down).

The bias core (`bias`) sums a rising weak-inversion term and a falling source-gate term,
each across a resistor of the filter's type, so the pump current follows 1/R and Icp·R
holds within 2 % of tt over the corners and the crossings. In this run the oscillator
bench reads 5.22, 4.32 and 6.57 uA from iref_cp at tt, ss and ff, which puts Icp·R at
0.993 (ss) and 1.006 (ff) of tt.

![Tuning curves](doc/plots/vco_tuning.png)

### Pump and PFD (bench `pump` and the block benches)

| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| static phase error, worst of 30 mismatch seeds, untrimmed (ps) | 5.62 | 5.67 | 6.08 | `pump` (limit 40) |
| pump current at icp = 32 over the 30 seeds, sigma (%) and extremes (uA) | 3.40, 15.13 to 18.12 | 2.96, 12.96 to 14.79 | 3.99, 18.60 to 22.86 | `pump` (icp_sigma_pct; plan: 4) |
| Vdiff held by the preset's taps (mV) | ±100.21 | ±92.20 | ±106.57 | `cp_taps` |
| taps' settling to 2 mV, worst step (reference cycles) | 46 | 66 | 30 | `cp_taps` |
| count error of the calibration's windows (%) | -0.56 | -1.12 | -0.19 | `cp_taps` |
| Vdiff drift with UP = DN = 0 (uV/ns) | -0.0050 | -0.0149 | -0.0074 | `pump` |
| CPU of the pump bench (s) | 603 | 493 | 932 | `pump` |
| V2I's differential input capacitance across FST and SLW (fF) | 10.98 | 11.00 | 11.14 | `v2i_input` |
| common mode after a 5.2 us lock, from vdd/2 (mV) | +1.6 | +1.1 | -3.7 | `cp_lock_cm` |
| common-mode correction (mS) | 0.68 | 0.42 | 0.97 | `cp_gcm` (plan: 3) |
| PFD reset overlap (ps) | 36.75 | 49.9 | 27.75 | `pfd_reset` (plan: 30 to 50) |
| Vdiff under preset and hold, both clocks running | within 0.11 uV of 0 | within 0.11 uV | within 0.09 uV | `cp_preset_hold` |
| Vdiff step when hold rises after the reference stops (mV), and the frequency error it gives | -4.72, -0.33 % | -3.36, -0.19 % | -7.39, -0.59 % | `cp_refloss` |

The rows of the pump bench come from this run. The DAC, the sink reference and the sinks
are degenerated by resistors of the filter's type, and the 128-fin sinks are cascoded with
dump devices (see the note on pump current over mismatch). The sources now spill into a dump
between pulses as the sinks do, with every switch and dump timed from UPB and DNB, so a
source's drain no longer rises to vdd between pulses and hands back charge at the next one
(see the note on the pump's pulsed gain). FST and SLW are loaded by the vco_bias cell, whose
V2I input the `v2i_input` bench measures, and Cpole gives up those 11 fF so that C2 stays
C1/21 at tt (see the note on the V2I as the pump's load). The bench starts each seed from its
own settled common mode and places its 2 ps time points only from 10 ps before to 90 ps
after each edge. `v2i_input` and `cp_refloss` ran on commits 51c4f0e (tt) and 149670e (ss,
ff) on that load, `cp_taps` at tt on the working tree of commit 5c9319a (unchanged at
±100.21 mV), the common-mode rows on commit 3a80df9 (schematic), before the taps and the
matching. `cp_lock_cm` stops on a time step too small with the real load, which the pending
list holds. The PFD cell has not changed
since `pfd_reset` ran.

The static phase error is the reference-to-divided offset at which the net differential
pump charge per cycle is zero, with every FinFET given a threshold shift of 15 mV over the
square root of its fins from a seeded generator. Over the same seeds the pump current at
icp = 32 spreads 2.96 to 3.99 % a sigma, inside the plan's 4 % at every corner.

### Jitter, an estimate (bench `noise`)

ngspice has no periodic noise analysis and its devices are silent in transient, so the
jitter is an estimate from the schematic's device noise and simulated sensitivities,
carried through the loop model. The ring's impulse sensitivity function comes from 38
charge kicks in one transient, and its device noise from `.noise` at 24 frozen bias points
over the cycle. The bias lines come from one `.noise` of the whole bias with every node
free, through the ring's simulated df/dV of each bias net. The dividers, the PFD and the
output path add their edge jitter. The closed loop is the model's linear gain at the
corner's own band, Kvco and pump code, and the phase noise is integrated from 10 kHz to
150 MHz at 4.8 GHz.

| estimated rms jitter (ps) | tt | ss | ff | limit |
|---|---|---|---|---|
| total | 3.47 | 3.91 | 3.22 | at most 5 (stretch 4) |
| ring devices | 2.30 | 2.82 | 2.03 | |
| bias of the oscillator, in all | 2.36 | 2.39 | 2.31 | |
| of which the replica | 1.74 | 1.71 | 1.73 | |
| of which the swing reference | 0.43 | 0.58 | 0.37 | |
| of which the V2I | 0.92 | 0.88 | 0.93 | |
| of which the tail diode | 0.87 | 0.91 | 0.78 | |
| of which the band DAC | 0.59 | 0.63 | 0.50 | |
| of which the replica amplifier | 0.37 | 0.57 | 0.29 | |
| of which the iref line's filter resistor | 0.48 | 0.35 | 0.52 | |
| of which the nbias filter resistor | 0.26 | 0.17 | 0.36 | |
| of which the bias core | 0.06 | 0.06 | 0.06 | |
| loop filter resistor | 0.84 | 0.83 | 0.77 | |
| dividers and PFD, divided side | 0.56 | 0.79 | 0.51 | |
| PFD, reference side | 0.18 | 0.33 | 0.11 | |
| pump | 0.14 | 0.17 | 0.12 | |
| output converter and outbuf, edge jitter | 0.26 | 0.38 | 0.23 | |
| free-running phase noise at 1 MHz, with its bias (dBc/Hz) | -74.23 | -74.48 | -73.49 | |
| pump code at N = 16 (calibrated, auto) | 31, 35 | 41, 37 | 26, 33 | |
| fc at the band of lock (MHz) | 8.593 | 8.925 | 8.625 | |
| jitter from 1 mV rms of white supply noise to 150 MHz, not added to the total (ps) | 1.16 | 0.25 | 1.26 | |
| CPU of the bench (s) | 299 | 264 | 325 | |

From this run (schematic device noise and simulated sensitivities through the loop model,
an estimate). The bench takes the pump code that the start-up calibration gives on nominal
devices, from its own tap frequencies and the targets at 0.9 of the tt counts, so fc lies
near 8.6 to 8.9 MHz at every corner. The supply figure takes the fast pushing at the lock
point above the bias filters' corner and the static one below it, through the loop's
high-pass to the output; it is an estimate of what a supply that quiet would add, and is
printed beside the device-noise total rather than added to it. The estimate meets the specification's 5 ps and its 4 ps stretch at every
corner. The ring's own devices and the oscillator's bias carry similar shares, and two lines
stay over their shares of the plan (the bias lines at 2.3 to 2.4 ps against 2.0, and the
loop filter's resistor at tt and ss), which the pending list holds. The replica leads the bias
lines, because its relative current noise reaches every load through pbias. The bias core's
noise reaches the ring only through the filtered iref line, so it adds almost nothing. The
lines are independent and add in quadrature. The bench also prints bias lines too small to
list (finger gates, power-down switches, filter switches and logic drivers), each under
0.03 ps. The design note Oscillator bias for noise and matching gives the steps that led
here.

![Phase noise by source at ss, the worst corner, an estimate](doc/plots/phase_noise_ss_0p665v_125c.png)

### Output duty cycle under mismatch (bench `duty`)

The vco with its bias, both converters (one into div2) and the output buffer into 10 fF and
a kit BUFx4, at 4.8 GHz, over 30 fixed seeds. Every FinFET gets a threshold shift of
15 mV over the square root of its fins from numpy's default generator seeded 1 to 30, and
each seed is retuned to 4.8 GHz before its duty is taken at vdd/2 over 11 cycles. The
design-time bench `duty_range` also reads each seed's ring at the nominal band and Vdiff, at
the top of band 7 (Vdiff +0.2 V) and at the bottom of band 0 (Vdiff -0.2 V). In this run the
duty bench still made those readings itself, and the table gives them.

| figure | tt | ss | ff | stretch limit |
|---|---|---|---|---|
| least duty (%) | 45.49 | 39.11 | 47.93 | at least 48 |
| greatest duty (%) | 57.58 | 51.85 | 62.16 | at most 52 |
| mean, nominal (%) | 51.43, 50.84 | 45.32, 44.72 | 54.58, 53.89 | |
| ring's frequency at the nominal point, sigma over the seeds (%) | 3.37 | 2.34 | 4.64 | |
| seeds whose ring misses 2.4 or 4.8 GHz at the ends of its range | 0 | 0 | 0 | |
| least frequency at the top of band 7 (GHz) | 6.652 | 6.100 | 7.117 | |
| greatest frequency at the bottom of band 0 (GHz) | 1.721 | 1.615 | 1.939 | |
| CPU of the bench (s) | 450 | 440 | 571 | |

From this run (schematic). The least duty misses its stretch row at every corner, and the
greatest at tt and ff. Three of the ff
seeds' bias operating points found no solution from a nodeset and were solved by the plain
operating point (see the note on the bias preset's operating point at ff). The
converter's own duty moves with the corner (nominal 44.72 % at ss, 50.84 % at tt and
53.89 % at ff), and mismatch adds a spread of 2.5 to 3.0 points sigma on top. The ring's
frequency at a fixed band and control now spreads by 2.3 to 4.6 % sigma, and every seed
reaches both ends of the range at every corner. The notes on duty and on the ring's
range under mismatch give the figures behind this.

### Power-down (bench `power_down`)

With pd high, the bias, the pump's mid-supply reference and common-mode sense, the swing
reference, every ring load and tail and both converters are off, and pbias, the ring
outputs, the converter outputs, vmid, FST, SLW and the filtered iref and nbias lines are
parked. The bench holds the whole macro in the state that `pll_ctrl` leaves in S_OFF (pd,
preset, hold, div_rst and osc_off high).

| supply current with pd = 1 (uA) | tt | ss | ff |
|---|---|---|---|
| reference held low | 3.49 | 76.09 | 1.14 |
| reference running at 300 MHz | 5.45 | 69.35 | 4.04 |

From `signoff sim signoff/pll.toml power_down --corner C` on commit 4366692 (schematic),
which the sign-off does not run. The ring four units wide and the larger bias devices leak
more than the cells of commit 9ab38a8 did (0.789, 11.22 and 0.389 uA with the reference
held low), and what remains at ss is leakage at 125 C. At ss the figure with the reference
running, which is read later in the same run, lies below the one with it held low, so the
macro may still be settling when the first is read. Before the power-down devices were
added, the macro drew 293.9 uA at tt with pd high. After pd falls, FST and SLW are back
within 2 mV of vdd/2 in 13.9, 23.2 and 7.3 ns at tt, ss and ff (`cp_wake` on commit
4366692), well inside the controller's bias wait.

Each bias filter has a time constant of about 3.2 us, far longer than the bias wait, so
`settle` shorts both filter resistors while pd is high and until a timer of 5 MΩ and 40 fF
runs out after pd falls. The `bias_settle` bench starts one copy of bias and vco_bias from
power-down and one from a supply ramp, with six stages held steered. The timer releases
the filters 142.5 ns after pd falls at tt, 198.8 ns at ss and 94.1 ns at ff
(settle_off_ns). At the end of the sequencer's 64-cycle bias wait, 213 ns after pd falls,
the largest error over the filtered nodes (the iref line, nbias, the swing reference, the
tail line and pbias) is 0.054 mV at tt, 0.106 mV at ss and 0.042 mV at ff, in each case on
the iref line (`signoff sim signoff/pll.toml bias_settle --corner C` on commit 4366692,
schematic).

### Wire-load study (`make wireload`, outside CI)

Nothing analog is drawn on ASAP7, so the study of wire load stands in for layout: every
row's bench reran with cwire doubled to 0.3 fF on every local net, at each corner where
the row is judged. `doc/wireload.md` is the generated table of each figure at 0.15 fF and
0.3 fF with its margin. Both columns are of commit 4366692 (schematic, and the model with
parameters measured on it): the 0.15 fF column is the CI sign-off run above and the 0.3 fF
column took 170 CPU minutes. Of 21 binding rows read at both loads, 19 hold at 0.3 fF. The
model's worst relock at ss goes from 1.10 to 2.95 us against 2 us, and flow_violations reads
the one marker of that run at both loads (the logic has no wire load). The duty bench at ff
failed at 0.3 fF on the operating point that was mended after that commit. The largest moves
of rows that hold:

| row | corner | at 0.15 fF | at 0.3 fF |
|---|---|---|---|
| reference spur (dBc) | ss | -91.85 | -82.11 |
| static phase error (ps) | ff | 6.84 | 9.41 |
| lock time (ns) | ss | 330.0 | 333.3 |
| jitter, an estimate (ps) | ss | 3.94 | 3.95 |
| least phase margin (deg) | ss | 57.15 | 57.11 |

### Corner crossings (`make crossings`, outside CI)

Each block's shortest bench also ran at the crossings that the specification's ranges
allow beside the sign-off corners: ss at 0.665 V and -40 C, ff at 0.665 V and 125 C, ff
devices with R and C at 1.2, and ss devices with R and C at 0.8. `doc/crossings.md` is
the generated report of that run on commit 05a69e6, whose cells are those of commit
4366692 (schematic, 12.9 CPU minutes), with every figure beside tt. The bias, the lock
detector, the pump, the oscillator with its bias, the output buffer, div2 and the divider
work at every crossing. Icp·R now stays within 2 % of tt at all four, and at ff 0.665 V
125 C band 7 swings 133 mV at Vdiff +0.2 V (180 mV at tt), so the converters toggle there.
Two blocks miss, and both misses stand on the pending list:

| block | crossing | figure |
|---|---|---|
| c2c | all four | duty 44.1 to 59.2 % against 48 to 52 % |
| pfd | ff with R, C at 1.2 | reset overlap 27.75 ps against 30 to 50 ps, as at ff |

### Divider from every state (bench `divider_states`)

divm is a shift register of four flops (out and q1 to q3) whose feedback picks the taps
that set the ratio. At m = 7 it used to be next = not q3, a four-stage Johnson counter, in
which 8 of the 16 states run a second cycle of three rises in eight clocks, and the start-up
run at tt fell into it. The last term is now q3.(q2 + not q1), with a 1-fin inverter for
not q1, which leaves every state in the divide-by-8 cycle and changes nothing at m = 3 to 6.
The bench starts 16 copies of divm, one in each state through `.ic` on its flop nodes, at
each m from 3 to 7, clocks them at 3.2 GHz (the top of band 7 at ss, halved) through a
div2-sized inverter, loads each output with an inverter of the 8 fins of gate that the PFD
and lock detector present, and counts rises
over three periods once they have settled.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| pairs of start state and m off the counting cycle | 0 | 0 | 0 | at most 0 |
| CPU of the bench (s) | 176 | 167 | 171 | |

From this run (schematic). The row, divider_states_off_cycle, is the project's own. The
planted fault divm_johnson_feedback restores next = not q3 and reads 8 pairs, all at
m = 7 (the fault's run is under Planted faults). The state walk of the feedback is also a
unit test of the cell's logic function. The divider's delay at 4.8 GHz did not move
(`divider_ratio` at three corners on commit 69416b8), and at pll_ctrl's side the divider
is still reset on every change of m.

### Other blocks

| block figure | value | bench, corner |
|---|---|---|
| pump current at icp = 32, UP and DN | 16.27 uA | `cp_current`, tt |
| bias output to the pump | 5.21, 4.31, 6.56 uA | `vco`, tt, ss, ff (this run) |
| oscillator with its bias, band 4 at Vdiff = 0 | 4.919 GHz, 8.73 mW | `vco`, tt (this run) |
| lock detector sample delay | 151.1 ps | `lockdet_delay`, tt |
| c2c duty cycle at 4.79 GHz | 50.8 % | `c2c_duty`, tt |
| divider at m = 3 to 7 | period exactly 2 (m + 1) clocks, delay 62.4 to 63.3 ps (tt), 84.8 to 85.9 (ss), 47.4 to 48.3 (ff) | `divider_ratio`, tt, ss, ff |
| div2 toggling | divides at 1.1, 4.8 and 10 GHz | `div2_range --at fclk=1.1e9,4.8e9,10e9`, tt, ss, ff |
| narrowest output pulse over 16 switching phases | 102.58 ps | `outbuf_switch --at phase=0,...,15`, tt |
| output edges into 10 fF and a kit BUFx4 | rise 9.86 ps, fall 9.73 ps | `outbuf_drive`, tt |

The bias and oscillator rows come from the oscillator bench of this run, which loads the
bias output with a copy of the pump's reference diode. The other rows come from `signoff
sim` runs of the block benches on the cells of commit c7cc00d. Those blocks have changed
since only by the power-down devices, which leave the pump's figures as they were (see the
power-down note), and the tt column of the crossings report on commit 05a69e6 gives the
same pump current, output edges and divider delays.

### Logic layout (bench `flow`)

`pll_ctrl` goes through the stock OpenROAD-flow-scripts asap7 platform by one short script,
`flow/flow.py`, with the configuration and SDC in `flow/`. Synthesis uses the slow library,
repair sees the slow and fast corners, and the routed design is timed once a corner with the
flow's extracted parasitics and a 5 % derate. The flow's description (Layout of pll_ctrl)
gives the clocks, the exceptions between ref_in and div_out with their reasons, and the
input and output delays.

| figure | value | limit |
|---|---|---|
| worst setup slack, slow and fast with a 5 % derate, at 50/50, 45/55 and 55/45 reference duty (ns) | 0.3909 | at least 0 |
| worst hold slack (ns) | 0.0200 | at least 0 |
| detailed-route violations and DRC markers outside kit cells | 0 (router 0, DRC 0) | at most 0 |
| DRC markers inside kit cells | 4 cells, listed by cell | not counted |
| cells, core area (um²) | 4,353, 1,166.55 | reported |
| CPU of the bench (s) | 1,568 | |

From this run (`signoff sim signoff/pll.toml flow`, layout of the logic). Detailed
placement pads every cell by one site a side, because a single free site (a FILLERxp5 or an
empty one) between two cells of an edge row is marked by GATE.S.1, which had left 11
markers in the top cell on the RTL that resets the divider on every change of m (see the
note on the flow's DRC markers). The pump code's arithmetic, which missed setup by 0.628 ns when it was one path
in a reference period, now takes 9 cycles. The flow gives the router the deck's M4
parallel-run spacing and V1 cut spacing through the project's copy of the technology LEF
(`flow/asap7_tech_pll.lef`), routes signals up to M5, and draws the supply grid with its own
script (`flow/pdn.tcl`), so no marker of the platform's KLayout deck lies outside a kit
cell. No rule is waived by name. The markers that the deck finds inside the layout of four
kit cells are listed by cell, with their reasons, in the flow's description (Layout of
pll_ctrl). The flow's `make lvs` fails as installed, because the asap7 platform sets no CDL
or LVS deck, so no LVS is run. The deck runs with its latch-up check on flat layers, which
gives the same markers in a tenth of the time (Layout of pll_ctrl, section DRC markers), so
most of the bench's CPU is now the detailed router.

![Routed pll_ctrl](doc/plots/pll_ctrl_routed.png)

### Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project. Its
first lines say that it is a deliberate test bug.

| fault | slip | row that must fail | checked |
|---|---|---|---|
| sink_reference_fins | the pump's sink reference diode drawn with twice the fins of its copies, so the pump current halves | bandwidth_low (model) | caught in this run: 3.379 to 4.118 MHz over the three corners |
| band_step_fins | the band DAC's bit 2 source drawn with the fins of its switch, so it steps 1080 uA instead of 540 | band_overlap (schematic) | caught in this run: -134.4 to -112.4 % over the three corners |
| gray_shift_left | the Gray-to-binary conversion of the divided count shifts left | logic_failures (logic) | caught in this run: 38 cases failed |
| divm_johnson_feedback | divm's feedback at m = 7 back to next = not q3, the four-stage Johnson counter | divider_states_off_cycle (schematic) | caught in this run: 8 pairs at every corner |
| flow_ref_period | the reference period typed as 333.3 ps in the flow's SDC | flow_setup_slack (layout) | caught in the release run of commit 8525941 |

The layout fault reruns the whole flow, which takes about 17 CPU minutes against an
impossible period, so it is marked to run at a release only. The other four run in every
sign-off and took 2,177 CPU s in this run.

### Integration package

The integration guide (Integrating pohaku-ring, in `doc/integration/`) is written for the
team that places the PLL in an SoC. It gives the connections between `pll_ctrl` and the
macro, the register map with every PSLVERR case, the operating modes, and the start-up,
relock and reference-loss sequences with their timing at each corner. The timing is drawn
from a run of the logic around the model (`tb/startup_timing.py`, generated into
`doc/integration/startup-timing.md` by `make integration`): lock from reset at N = 16 takes
1.257, 1.337 and 1.167 us at tt, ss and ff (logic and model, with the parameters of this
run). `doc/integration/pohaku_loop/` is the loop model packaged for import, with its
parameters per corner as the model bench measured them (generated by
`doc/integration/package_corners.py`), and `doc/integration/example.py` runs it from a
fresh clone. `doc/integration/behavioural/` holds a SystemVerilog model of `pll_top` that
runs the loop model's equations event by event, with parameter files generated per corner
and an SoC testbench in which `pll_ctrl` locks it at N = 16 and relocks it at N = 12 in
Icarus. `tests/test_integration.py` and `tests/test_behavioural.py` run both.

### Datasheet

The datasheet (pohaku-ring datasheet) is generated by `make datasheet`
(`sweeps/datasheet.py`) from its template and a whole sign-off run into `doc/datasheet.md`.
It gives every row of the specification at each corner with its limit, margin, source and
status, the ports, the operating modes, the plots, the power-down current and the area. The
committed datasheet and its plots (tuning curves, lock transient, Bode plot and phase noise
by source) are made from the sign-off run of commit 7e4fe79, and the routed picture from
the flow bench on commit a906dd6.

### Release and CI

`.ci/run` in a clean clone of commit 7e4fe79, with the shared documents beside it, an empty
HOME and CI=true, gave the figures above and ended with exit 0 in 60 minutes on eight
cores. The 917 unit tests passed, and `signoff run -j 8 signoff/pll.toml` ended with
**SIGNOFF OPEN pll (not signed off): 2 passed; open: spec; not applicable: logic, liberty,
arcs, reference, rebuilt, goals**. The lock check passed 2 of 2 items, the spec check 22 of
23 and the faults check 4 of 4. The one row left is phase_margin at ss (53.59 degrees
against 55), which the pending list holds, so this version is not signed off. The stretch
rows of the duty cycle were missed and gate nothing. Commits after 7e4fe79 change only
documents, the pending list and the generated datasheet and plots.

No release run was made. Before this round CI's run of commit 58bef45 ended with SIGNOFF
OPEN with phase_margin open at every corner, and the run of commit 6b06802 ended with
SIGNOFF FAIL on 11 GATE.S.1 markers that the flow's placement padding now keeps out.

After 7e4fe79 the benches were made cheaper without a change to any circuit or row: the
loop stops exactly 92 cycles after its lock edge, the pump bench loads vco_bias's outputs
with the ring's gate capacitance and starts every operating point from nodesets, the model
bench takes the held pump currents from operating points, the noise and duty benches time
shorter windows, the duty bench leaves the ring's range to `duty_range`, and the flow runs
the KLayout deck's latch-up check on flat layers. `.ci/run` in a clean clone of commit
bdbd076, under the same conditions, ended with exit 0 in 105 minutes on eight cores with the
same verdict, SIGNOFF OPEN: lock 2 of 2, spec 22 of 23 with phase_margin open at ss (53.59
degrees), faults 4 of 4. Its figures agree with those of 7e4fe79 within the noise of the
changed runs (for example spe_max_ps 5.617 / 5.711 / 6.073 and jitter_ps 3.468 / 3.908 /
3.221 at tt / ss / ff). The sections keep the figures of 7e4fe79.

## Running the benches

Beside `make lock` and `make test`, these targets make the generated parts of the
repository:

```
make plots   # the vco bench at three corners with doc/plots/vco_tuning.png, and the Bode plot at tt
make loop_step  # a 30 ps reference step in lock at tt on transistors against the model (outside CI)
make tables  # the kit's FinFET sweeps into sizing/tables (generated, committed with sizing/sweep.py)
make wireload   # every row's bench with cwire doubled, into doc/wireload.md (outside CI)
make crossings  # each block's shortest bench at the corner crossings, into doc/crossings.md (outside CI)
make flow       # pll_ctrl through the stock ORFS asap7 flow into build/flow, and doc/plots/pll_ctrl_routed.png
make integration  # the packaged model's corner set and the start-up timing, into doc/integration/
make datasheet  # doc/datasheet.md from a whole sign-off run (DATASHEET_RUN=..., by default build/signoff/pll)
```

| bench | tt | ss | ff |
|---|---|---|---|
| loop | 3,268 | 3,795 | 2,825 |
| flow | 2,636 (no corner) | | |
| model | 568 | 548 | 599 |
| duty | 517 | 503 | 645 |
| pump | 430 | 507 | 347 |
| noise | 393 | 390 | 479 |
| divider_states | 303 | 268 | 296 |
| vco | 265 | 252 | 356 |
| logic | 256 (no corner) | | |

CPU seconds of each bench that holds a row, from the sign-off run of commit bdbd076:
20,447 s, or 340.8 CPU minutes, in all, and 4,324 s for the four faults that run in every
sign-off, which rerun the model, vco and divider_states benches at each corner and the logic
bench. That host ran the logic bench, whose RTL and testbench are those of the run of commit
7e4fe79, in 255.5 s against 115 s, so it ran about 2.2 times slower. Scaled by that ratio, an
estimate, the benches come to about 153 CPU minutes and the faults to about 32, so the
sign-off to about 186 against the budget of 200 (258.7 in the run of commit 7e4fe79). The
loop bench takes most of it, because each FinFET instance costs about 6 us a Newton iteration
and the whole loop has about 500 of them. On a host as slow as that one the sign-off alone
would take over 200 minutes on two cores, so the pending list still holds CI's wall time.
The layout fault reruns the whole flow and runs at a release only.

## Design

The pump is the self-biased differential Type II pump of "A New Charge Pump PLL with
Reduced Jitter" (section 2). With UP and DN both low every pump branch is off, so FST and
SLW have no leakage path while the loop is locked. Around it sit a tristate PFD with a
reset delay and a hold input, a differential passive filter, a six-stage differential ring
four unit cells wide with eight bands and a filtered bias, two CML-to-CMOS converters, a
TSPC divide-by-2 and a programmable counter, and a glitch-free output buffer. `pll_ctrl`
runs on the reference clock with an APB slave, and is placed and routed by the stock
OpenROAD flow. The integration team gets a guide with the register map and start-up timing,
the loop model packaged for import and a behavioural model of the macro, all in
`doc/integration/`.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one subcircuit a block: the leaves bias, pfd, lockdet, cp, lpf, vco_bias, vco_cell, c2c, outbuf, div2, divm, and the parents vco, divider, pll_top |
| sizing/ | the kit sweeps, their tables, and one sizing script a block |
| benches/ | plain ngspice decks of each block, and the behavioural stand-ins used while closing the loop |
| model/ | the loop and model benches (`pll.py`), the loop model, its linear analysis and block measurements, the vco, pump, noise, duty, divider-state and V2I-input drivers, and the measurements |
| rtl/, tb/ | `pll_ctrl`, its cocotb testbench and Icarus reset test, and the start-up timing run |
| flow/ | the ORFS configuration, SDC and flow script of `pll_ctrl`, its slack script and the routed picture's script |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| sweeps/ | the wire-load study and the corner crossings, two recorded runs outside CI, the crossing corners, and the datasheet's generator |
| doc/ | the datasheet and its template, the integration package, the flow's description, the design review table, design notes, plots, the generated reports of the wire-load study and the crossings, and in runs/ the records that recorded make targets write |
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
| tapp, tapn | in | with preset, hold Vdiff at +vdd/7 or -vdd/7 for the start-up Kvco count |
| hold | in | keeps the PFD clear, so the pump idles and the control holds |
| icp0 to icp5 | in | pump current, icp × 0.5 uA at nominal R up to code 41, less above (integration guide, Pump code) |
| band0 to band2 | in | oscillator band |
| m0 to m2 | in | divider setting, N = 2 (m + 1) |
| div_rst | in | holds the divider in reset |
| bypass, out_en, osc_off | in | output select, output enable, and the stopped-oscillator clear of the output switch |

`pll_ctrl`'s own ports and registers are in the integration guide (Integrating pohaku-ring,
sections Connections and Registers).

## Open items

What is not met stands in `signoff/pending`, which CI prints. The phase margin is 55.5 and
56.4 degrees at tt and ff, and 53.6 at ss, where the taps' smaller step raises every
calibrated fc, so that row stays on the pending list and the sign-off reads SIGNOFF OPEN.
The count that would see the slope at the lock point, which would also bring the fc spread
towards the plan's 1.4, is the next step. The transistor loop's small-signal gain depends
on the sign of the error through the control's common mode, and the model does not carry
that yet. The sign-off takes about 186 CPU minutes at the speed of the 7e4fe79 run, under the
budget of 200, but on a two-core host as slow as the last one it would not finish inside
CI's limit. The benches still run the pump at code 32
rather than at the calibrated code. The duty cycle still misses its stretch rows, and the
plan's figures that are not met stay on the list too. Two parts are not finished: the
start-up from reset on transistors (not run again since the divider's fixes) and the
fractional mode. The design review table (Design review findings) and the design notes,
one a failure with its cause and fix and each attempt at a missed figure, are in `doc/` and
`doc/design-notes/`.
