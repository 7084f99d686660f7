# Oscillator bias for noise and matching

The jitter estimate was 14.20 / 14.61 / 17.13 ps (tt / ss / ff) against the specification's
5 ps, and white frequency noise from the oscillator's bias carried most of it (see the note
on the jitter attempts). The same bias chain of small devices at large copy ratios gave the
ring a frequency sigma of 17 to 29 % under mismatch and left Icp·R at 0.79 of tt at slow and
cold. This round rebuilt the bias core (see the note on the bias core over temperature) and
the oscillator's bias, and widened the ring. Every jitter figure here is an estimate from the
schematic's device noise and simulated sensitivities through the loop model (noise bench).

## What the design is now

| part | before | now |
|---|---|---|
| ring cell | pair 60 fins, tail 36, loads 24, 360 uA in band 4 | four units wide: pair 240, tail 144, loads 96, 1440 uA in band 4, capacitors cut to 0.78 of the one-unit fit times four |
| tail diode | a ninth of a cell tail, 4 fins, 40 uA in band 4 | three quarters of a cell tail, 108 fins |
| band DAC | 5 uA a step | 135 uA a step, from the filtered iref line |
| V2I | 20 uA a side, 24 kOhm | 338 uA a side, 1.18 kOhm, about ±152 uA over ±0.2 V, the band's base its 2.5 steps |
| replica | one cell, tail on the tail line | three cells side by side |
| replica amplifier | 20 uA a side | 320 uA a side |
| swing reference | three 8-fin devices in series | 0.4 kOhm over 0.75 kOhm with a 128-fin switch for power-down, later 0.357 over 0.793 kOhm with a sink from nbias (see the note on the oscillator bias against supply steps) |
| bias filters | none | iref line 640 kOhm and 5 pF, nbias 320 kOhm and 10 pF, each corner near 50 to 100 kHz |
| filter start-up | none | a transmission gate across each filter resistor while `settle` is high: with pd and for about 140 ns after it falls (200 ns at ss, 94 ns at ff), timed by 5 MOhm and 40 fF |
| sequencer's bias wait | 32 reference cycles | 64 (213 ns) |
| pump trims (32nds, bands 0 to 7) | 23 27 27 30 31 33 36 38 | 26 29 31 33 35 40 42 44, trim × Kvco near 116 on the tt band curves in bands 0 to 4, and on the ss curves in bands 5 to 7, which reach 4.8 GHz only at ss |

Nothing that carries the loop's fine control is filtered. The ring's frequency follows its
tail current, and pbias must follow the tail current at the loop's bandwidth, or the fine
gain changes sign (a step on the cells' tail line with pbias held moves the ring by
−52 GHz/V at tt). So the V2I, the tail diode, the DAC's own devices, the replica and its
amplifier are quieted by current instead: each now carries a far larger share of a cell's
current, and a device's relative noise falls as the square root of its current.

The filtered lines are static: the iref line that feeds the DAC and the nbias copy, and
nbias into the V2I's sinks and the amplifier's tail. A filter of 1.6 to 3.2 us would hold the
start-up, so `settle` shorts each resistor. The `bias_settle` bench shows every filtered node
back within 0.11 mV of its operating point at the end of the 64-cycle wait at every corner,
from power-down and from a supply ramp.

Every bench that starts the oscillator with `uic` now presets bias's own nodes, iref_vco and
the filtered nodes from one operating point of bias and vco_bias with the six stages held
steered (`bias_preset` in `model/pll.py`; the noise bench takes its own operating point of
every bias node). None of these nodes carries band or control information.

## Attempts

Each attempt was run at ss first, the worst corner for the ring. Attempts 1 and 3 were
measured with a probe deck that does what the noise bench now does for the bias lines (one
`.noise` of the whole bias with every node free, its output the ring's df/dV of each bias
net times that net's voltage), through the same loop; on the released cells it gave
13.51 ps for the bias lines at tt against the bench's 13.58.

| attempt | change | result |
|---|---|---|
| 1 | ring three units wide, filters of 320 kOhm and 10 pF on the iref line, nbias and the swing reference, tail ratio 2.25, replica two cells | bias lines 2.87 ps at tt (from 13.5). Dropped the swing reference's filter: the amplifier's input leaks about 15 nA at tt, so the swing reference sat 4.7 mV (tt) and 14.5 mV (ss) off its operating point when the filter opened and drifted back over microseconds. With an unfiltered three-device divider of 32 fins: 3.0 / 3.6 ps (tt / ss), and the old bench gave 5.32 ps in all at ss (ring 3.09 ps) |
| 2 | replica at half the swing (vref at vdd − 0.125 V, twice the load fins), so its loads sit where a cell's loads cross | failed: the loads that hold half the current at half the drop are too weak for the whole current, and the ring ran at 2.2 GHz with 1.17 V of swing at tt |
| 3 | ring four units wide, resistor swing reference (no flicker) | 4.34 ps at ss (ring 2.43, bias lines 3.37, old bench) |
| 4 | tail ratio 1.5, V2I 480 uA with 4 steps as the band's base, amplifier 160 uA, replica three cells | 3.84 ps at ss (new bench), but the band map put 2.4 GHz at the bottom of band 0 at ff, where band 0's gain runs to 6.7 GHz/V, and the phase margin fell to 53.71 degrees at N = 8, band 0, R and C at 1.2 (model bench) |
| 5, kept | the band's base the V2I's 3 steps (405 uA), tail ratio 4/3, capacitors at 0.78, parks on the iref line and nbias for power-down | 3.35 / 4.10 / 2.99 ps; the model's rows hold, least phase margin 57.72 degrees |
| 6, kept | pump trims raised to trim × Kvco near 116; the band's base lowered to 2.5 steps, because one seed of 30 at ff stopped at 2.41 GHz at the bottom of band 0; the amplifier at 320 uA a side and the swing reference at half its resistance | 3.30 / 3.94 / 2.91 ps in the sign-off run (below); a retune that lifted every trim by a further 6 % reached 3.97 ps at ss but took the least phase margin at tt to 55.35 degrees, so bands 0 to 4 kept their trims and bands 5 to 7 follow the ss curves |

## Figures of the kept design

From the sign-off run of commit 4366692 (`.ci/run` in a clean clone; schematic, and for jitter
an estimate from device noise and simulated sensitivities through the loop model). The duty
bench failed at ff in that run, because the bias operating point of three mismatch seeds found
no solution; with shunts of 1 Tohm on that operating point (`model/pll.py`) it ran on the
working tree after that commit, and its ff figures below come from that run:

| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| jitter, 10 kHz to 150 MHz (ps) | 3.30 | 3.94 | 2.91 | `noise` (limit 5, stretch 4) |
| ring devices (ps) | 2.19 | 2.84 | 1.83 | `noise` |
| bias lines together (ps) | 2.24 | 2.41 | 2.06 | `noise` |
| of which replica, V2I, tail diode, band DAC (ps) | 1.65, 0.87, 0.82, 0.56 | 1.72, 0.89, 0.91, 0.64 | 1.55, 0.84, 0.70, 0.45 | `noise` |
| of which amplifier, swing reference, Rf_iref, Rf_nbias (ps) | 0.35, 0.37, 0.42, 0.29 | 0.57, 0.54, 0.36, 0.23 | 0.26, 0.30, 0.41, 0.35 | `noise` |
| loop filter resistor, dividers, reference side, pump, output path (ps) | 0.79, 0.60, 0.19, 0.14, 0.26 | 0.84, 0.80, 0.33, 0.17, 0.38 | 0.69, 0.57, 0.12, 0.12, 0.23 | `noise` |
| fc at N = 16 (MHz) | 9.67 | 8.81 | 10.83 | `noise` |
| band, Vdiff and Kvco of 4.8 GHz | 4, −35.6 mV, 3.35 GHz/V | 5, −70.9 mV, 2.75 GHz/V | 3, +27.2 mV, 3.82 GHz/V | `loop` |
| lowest and highest frequency (GHz), least overlap | 1.33, 7.07, 54.1 % | 1.37, 6.40, 49.1 % | 1.38, 7.68, 57.4 % | `vco` |
| ring sigma under mismatch, seeds short of the range | 3.64 %, 0 | 2.55 %, 0 | 5.17 %, 0 | `duty` |
| fc over N, band, R and C (MHz), least phase margin | 8.79 to 11.55, 56.18° | 7.28 to 10.89, 57.15° | 8.69 to 11.86, 56.67° | `model` |
| lock, largest gap to the model, spur | 253.3 ns, 1.91 %, −87.6 dBc | 330.0 ns, 2.58 %, −91.9 dBc | 180.0 ns, 1.43 %, −76.9 dBc | `loop` |
| supply power (mW) | 8.79 | 7.37 | 11.06 | `loop` (limit 12.5 at tt) |

The pump's current spread under mismatch, printed here after the bias change, is 24.0 /
22.1 / 23.4 % (icp_sigma_pct, 8.82 to 25.24 uA at tt at icp = 32). It is the pump's own
devices now, since the bias core's outputs spread about 1.7 % on their own.

## What is left

The ring's own devices carry the largest share at ss (2.83 ps of 4.10 before the trims) and
are white noise of the cells at their power, so the next step down is more ring current or a
larger swing. The replica (1.7 ps at ss) is next: its relative current noise reaches every
load through pbias with about 2.7 times the leverage of the same relative noise on the tail
line, because it holds its loads at a full swing's drop while the ring's loads spend most of
the cycle nearer their crossing.
