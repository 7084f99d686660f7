# pohaku-ring

pohaku-ring is an integer-N charge-pump PLL for ASAP7 at 0.7 V that multiplies a 300 MHz
reference by an even N from 8 to 16, giving 2.4 to 4.8 GHz. It is designed at transistor
level in ngspice on the kit's predictive FinFET models, before layout. Its pump is the
self-biased differential Type II pump of "A New Charge Pump PLL with Reduced Jitter"
(section 2): with UP and DN both low every pump branch is off, so the control nodes FST
and SLW have no leakage path while the loop is locked. Around it sit a tristate PFD with
a reset delay, a differential passive filter, a six-stage differential ring with eight
bands, two CML-to-CMOS converters, a TSPC divide-by-2 and a programmable counter, and a
glitch-free output buffer. The logic that starts and watches the loop and the loop model
for integration are still to come (see Open items).

```
 ref_in ──┬──────────────► pfd ──UP,DN──► cp ──FST,SLW──► lpf ──FST,SLW──► vco ──► c2c ──► outbuf ──► clk_out
          │                 ▲  └─► lockdet  ▲ icp[5:0]                      ▲ band[2:0]  │          ▲ bypass, out_en, osc_off
          │                 │        ▲                                      │            ▼
          │                 └────────┴─────── divm ◄── div2 ◄── c2c ◄───────┼────────────┘
          │                        div_out   ▲ m[2:0]                       │
          └──► (logic, not built yet): registers, sequencer, band search, lock detect
               bias supplies the pump and the oscillator
```

## Results

Every figure below is from the schematic (transistors, no layout), with 0.15 fF of wire
load on every net and junction areas on every device. The loop figures come from the
loop bench of a whole `.ci/run` in a clean clone of commit 47e4a03 (`signoff run -j 8
signoff/pll.toml`, verdict SIGNOFF OPEN, 62 minutes for the sign-off). The block figures
come from the block benches named beside them, run at the corner given.

| loop figure, whole transistor PLL at N = 16 | tt | ss | ff | limit |
|---|---|---|---|---|
| lock time from a 1 ns phase error (ns) | 423.3 | 723.3 | 290.0 | at most 2000 |
| reference spur, last 300 ns (dBc) | -64.94 | -66.72 | -60.99 | at most -32, judged at ss |
| supply power, last 300 ns (mW) | 1.912 | 1.751 | 2.278 | at most 12.5, judged at tt |
| settled phase offset, divided minus reference (ps) | -6.78 | -11.50 | -3.51 | not a row (the pump bench judges it) |
| common mode of FST and SLW, min to max (V) | 0.306 to 0.364 | 0.280 to 0.321 | 0.330 to 0.406 | not a row |
| preset band, Vdiff and Kvco found by the bench | band 5, -6.6 mV, 2.76 GHz/V | band 6, -69.3 mV, 1.08 GHz/V | band 5, +13.6 mV, 4.07 GHz/V | |
| CPU time of the loop bench (min) | 61 | 59 | 62 | the specification aims at 30 |

| block figure | value | bench, corner |
|---|---|---|
| pump current at icp = 32, UP and DN | 16.39 uA | `cp_current`, tt |
| Vdiff drift with UP = DN = 0 | -0.0015 uV/ns | `cp_idle`, tt |
| common mode under 50 UP-only pulses of 500 ps | 0.335 to 0.350 V | `cp_cm`, tt |
| common-mode correction | 0.59 mS (plan: 3 mS) | `cp_gcm`, tt |
| PFD reset overlap | 36.0 to 37.9 ps | `pfd_reset`, tt |
| lock detector sample delay | 151 ps | `lockdet_delay`, tt |
| oscillator, band 5 at Vdiff = 0 | 4.822 GHz, 1.67 mW with its bias | `vco_tune`, tt |
| c2c duty cycle at 4.82 GHz | 49.6 % | `c2c_duty`, tt |
| divider, m = 3, 5 and 7 at 4.8 GHz in | period exactly 2 (m + 1) clocks, delay 62.1 to 62.9 ps | `divider_ratio`, tt |
| div2 toggling | divides at 1.1 and 12 GHz, not at 13 GHz | `div2_range`, ss |
| narrowest output pulse over 16 switching phases | 102.6 ps | `outbuf_switch`, tt |

The loop run starts from the band and Vdiff that its own oscillator measurement gives
for 4.8 GHz, with the divided edge 1 ns ahead of the reference edge, and runs 1.5 us.
Lock is the first reference edge after which the divided edge stays within 10 ps of its
settled offset to the end of the run, at least 90 reference cycles later. The lock time
counts from the first reference edge. Spur and power are taken over the last 300 ns.

![Lock transient at tt](doc/plots/lock_tt_0p70v_25c.png)

## Using it

The project needs `ngspice` (45, with OSDI), the ASAP7 kit under `$PDK_ROOT`, Python 3.11
and GNU make, and the sign-off command `signoff`. `signoff` judges every figure against
the specification's limits. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list,
`signoff/pending`.

```
make lock    # the whole loop at tt: lock time, spur, power, and doc/plots/lock_tt_0p70v_25c.png
make test    # what CI runs: unit tests, then signoff run on signoff/pll.toml
```

`make lock` takes about an hour of CPU (see the table). `make test` takes about as
long on eight cores, because the three corners run side by side. Both targets first make
a virtual environment in `build/venv` with the pinned packages of `requirements.txt`
(numpy, matplotlib, pytest). Every package that the project uses is served by PyPI or is
on the machine, so nothing stands in for one. `make tables` sweeps the kit's FinFETs
again into `sizing/tables` (generated files, committed with their generator
`sizing/sweep.py`).

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one subcircuit a block: the leaves bias, pfd, lockdet, cp, lpf, vco_bias, vco_cell, c2c, outbuf, div2, divm, and the parents vco, divider, pll_top |
| sizing/ | the kit sweeps, their tables, and one sizing script a block |
| benches/ | plain ngspice decks of each block, and the behavioural stand-ins used while closing the loop |
| model/ | the loop testbench (`pll.py`) and its measurements (`measure.py`) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table, design notes and plots |
| tests/ | unit tests of the measurements and of the netlists against their sizing scripts |

## Top-level ports

| port | direction | function |
|---|---|---|
| ref_in | in | 300 MHz reference, CMOS |
| clk_out | out | output clock, CMOS, for 10 fF and a kit BUFx4 |
| div_out | out | divided clock, for the logic |
| early, late | out | lock detector flags: the divided edge leads or lags by more than the window |
| pd | in | power-down of the bias, 1 = off |
| preset | in | ties FST and SLW to vdd/2 |
| icp0 to icp5 | in | pump current, icp × 0.5 uA (icp = 2N by default) |
| band0 to band2 | in | oscillator band |
| m0 to m2 | in | divider setting, N = 2 (m + 1) |
| div_rst | in | holds the divider in reset |
| bypass, out_en, osc_off | in | output select, output enable, and the stopped-oscillator clear of the output switch |

## Open items

What is not met or not built yet stands in `signoff/pending`, which CI prints: the logic
and its benches, the loop model, the vco, pump, noise, duty and flow benches, the
wire-load study, the integration package, the four faults and the crossings run, and the
rows that wait for them. The design review table is in `doc/design_review.rst` and the
design notes, one a failure with its cause and fix, are in `doc/design-notes/`.
