# Jitter attempts on the oscillator bias

The jitter estimate was 19.19 / 22.36 / 20.81 ps (tt / ss / ff) against the specification's
5 ps, with the bias line the largest share (see the note on bias current noise). Three
attempts were made on it, each run through the noise bench at ss first. After them the
estimate is 14.21 / 14.61 / 17.13 ps, and the design keeps attempts 1 and 3. Every figure is an
estimate from the schematic's device noise and simulated sensitivities (model loop).

| attempt | change | tt (ps) | ss (ps) | ff (ps) | kept |
|---|---|---|---|---|---|
| before | replica of a sixth of a cell, 1-fin swing divider, 20 uA reference | 19.19 | 22.36 | 20.81 | |
| 1 | replica of half a cell, 4-fin divider | 15.94 | 17.10 | 18.41 | yes, superseded by 3 |
| 2 | 1 with RC filters on the iref, nbias and vref lines | 10.31 | 12.78 | 9.51 | no |
| 3 | replica of a whole cell, 8-fin divider, 80 uA reference copy | 14.21 | 14.61 | 17.13 | yes |

## Where the bias line's noise comes from

Before choosing what to change we split the bias line by device. The noise bench's frozen
deck at the first bias point (`ring0.sp` of a noise run at ss) was run again with a
summary point on `.noise`, which makes ngspice keep every device's own spectrum. At
10 MHz, near the loop's fc, the tail and pbias currents (the vco_bias line) came from:

| devices | share of the vco_bias line's power at 10 MHz, ss |
|---|---|
| replica (Nrtail, Nrload, Nrload1, Nrload2) | 56 % |
| swing divider (Nupper, Nlower0, Nlower1) | 24 % |
| V2I (Nndiode, Nnsource, Nsinkp, Nmirror, Nfine) | 8.5 % |
| tail diode Ntail | 4.7 % |
| pass gates, band DAC steps, replica amplifier | 7 % |

The iref line (bias's output into iref_vco) came from the bias core's NMOS diode
Nb_load (34 %), the output copy Nout_vco (30 %), the reference diode Nref in vco_bias
(20 %) and the rest of the core. The runs are in `build/work/jitter/probe` (`brk.sp` on the
cells of the sign-off run of 14c9ce4, whose noise run at ss gave 22.36 ps).

The replica sets pbias so that its own output sits at the swing reference. A noise current
in the replica's tail is therefore answered by pbias moving every ring load, and the ring's
frequency follows the load resistance almost one to one. The replica was a sixth of a cell
at 75 uA in band 6, against 450 uA in each cell's tail, so its relative noise was the
largest of any branch. The swing divider's taps move the swing directly, and its three
devices had one fin each. Neither of these carries the loop's fine control in a way that
depends on its size, so both can be made quieter without moving Kvco.

## Attempt 1: a larger replica and a quieter divider

The replica was scaled from a sixth to half a cell (Nrtail 18, Nrpair 30, Nrload 12 and
fingers 3, 6 and 12 fins), which keeps its current density equal to a cell's, and the three
divider devices went from 1 to 4 fins each, which keeps the ratio. At ss the replica
devices' noise fell by the expected √3 and the divider's by 2. The estimate went to
17.10 ps at ss, with the vco_bias line from 19.24 to 12.75 ps and the iref line unchanged
at 9.83 ps (runs `build/work/jitter/a1_tt`, `a1_ss`, `a1_ff`). The preset search found the
same band, Vdiff and Kvco as before at ss (band 6, -32.3 mV, 2.65 GHz/V).

## Attempt 2: RC filters on the lines without fine control

On the cells of attempt 1 we added an ideal RC of 500 kOhm × res_factor and
2 pF × cap_factor on three gate lines: iref to the band DAC steps and Nnsource (C to vdd),
nbias to the V2I sinks and the amplifier's tail (C to vss), and the divider's tap to the
amplifier's input (C to vdd). The corner is 160 kHz at tt and 110 kHz at ss. The noise
bench holds iref_vco, which would hide a filter placed behind it, so the filter was
measured with the frozen deck of run `a1_ss` with iref_vco left free (deck `p_f.sp` in
`build/work/jitter/probe`), and the bias line's spectrum was put through the same loop
as that run (`probe_jitter.py`). The same deck without the filters gave 16.11 ps for the
bias line against the bench's 16.10 ps (15.45 against 15.44 at tt, 18.09 against 18.08 at
ff), so leaving iref_vco free reads the same.

With the filters the bias line fell from 16.11 to 11.41 ps at ss and the estimate from
17.10 to 12.78 ps, at tt from 15.94 to 10.31 ps and at ff from 18.41 to 9.51 ps (the
same decks on runs `a1_tt` and `a1_ff`). The iref line dropped to 0.23 ps, so
what is left is the replica, the V2I and the tail diode, none of which can be filtered.

The filters were not kept. A 110 kHz pole holds about 1.4 us of memory, and every bench
that starts the oscillator from zero under `uic` (the vco, model, duty, ring_spread,
noise and loop benches) settles its bias for 1 to 2 ns before it measures. A filtered gate
line driven by a 20 uA diode needs at least 10 ns to charge its 2 pF even with the
resistor shorted, so those benches would read the oscillator while its DAC is still coming
up. Keeping a filter needs those benches to preset the filtered nodes from an operating
point, the noise bench to stop holding iref_vco and read the lines' spectra instead of an
A + B/f fit (which cannot follow a low-pass), and a start-up device or a longer bias wait
for the chip. The filter resistor's own noise also sets a floor: above the corner it falls
as 1/(C·√R), so a smaller capacitor would give back much of the gain.

## Attempt 3: a whole-cell replica, an 8-fin divider and a larger reference

The replica was made a whole cell (Nrtail 36, Nrpair 60, Nrload 24 and fingers 6, 12 and
24 fins), the divider went to 8 fins a device, and the reference copy from bias to
vco_bias went from 20 to 80 uA (Nout_vco 16 fins in bias, Nref 16 fins in vco_bias). The
reference diode keeps its current density, so its gate voltage and every copy of it are
unchanged, while its own noise and that of Nout_vco count a quarter as much at the band
DAC and the V2I sinks. The bias core's own devices still reach the ring unchanged.

The estimate is 14.21 / 14.61 / 17.13 ps (runs `build/work/jitter/a3_tt`, `a3_ss`,
`a3_ff`). At ss the vco_bias line is 10.81 ps, the iref line 7.97 ps and the ring 5.60 ps.
At ff the iref line only fell from 15.50 to 14.75 ps, because there the bias core's own
devices carry most of it and the larger copy passes their noise on unchanged. ff is now
the worst corner. The preset search found the same band, Vdiff and Kvco as before at
every corner, and the vco, model and loop benches moved by no more than rounding (see
the table below). The loop's supply power at tt went from 1.847 to 2.218 mW, most of it
the replica's 360 uA in band 4 instead of 60 uA.

| figure with attempt 3 | tt | ss | ff | bench |
|---|---|---|---|---|
| lowest frequency (GHz) | 1.764 | 1.641 | 1.769 | `vco` |
| highest frequency (GHz) | 6.664 | 5.698 | 7.018 | `vco` |
| least band overlap (%) | 64.30 | 62.40 | 69.07 | `vco` |
| band, Vdiff (mV) and Kvco (GHz/V) for 4.8 GHz | 4, +18.1, 3.44 | 6, -33.1, 2.66 | 4, -43.4, 4.19 | `vco` |
| replica amplifier headroom, band 7 (V) | 0.152 | 0.158 | 0.159 | `vco` |
| least and greatest fc (MHz) | 7.465, 11.174 | 6.906, 8.675 | 6.584, 10.261 | `model` |
| least phase margin (deg) | 57.66 | 58.93 | 58.97 | `model` |
| lock from reset, relock (us) | 1.240, 0.967 | 1.270, 1.167 | 1.147, 0.853 | `model` |
| lock from a 1 ns step (ns) | 250.0 | 333.3 | 176.7 | `loop` |
| reference spur (dBc) | -87.62 | -93.54 | -79.67 | `loop` |
| supply power (mW) | 2.218 | 1.864 | 2.721 | `loop` |
| largest gap to the loop model (%) | 2.17 | 2.32 | 2.13 | `loop` |

The runs are `build/work/jitter/vco_C`, `model_C` and `loop_C` for each corner C. Before the
change the same benches gave 1.764 / 1.641 / 1.769 GHz, 6.664 / 5.698 / 7.018 GHz, a lock of
253.3 / 333.3 / 176.7 ns and 1.847 / 1.576 / 2.238 mW (sign-off run of 14c9ce4).

Power-down still parks every node. The `power_down` bench draws 0.789 / 11.22 / 0.389 uA
with the reference held low (0.760 / 10.90 / 0.377 uA before), with pbias at vdd, outp low,
outn high and both converter outputs at ground (runs `build/work/jitter/pd_C`). The extra
leakage is the larger replica and divider at 125 C.

The pump's reference is not touched, and the `pump` bench at tt reads the same static
phase error as before (7.098 ps, run `build/work/jitter/pump_tt`). The `duty` bench at tt
gives 46.63 to 56.15 % over its 30 seeds (46.51 to 57.52 % before), and one seed instead
of three misses 4.8 GHz, since the replica's tail now has six times its fins and its
mismatch counts less (run `build/work/jitter/duty_tt`).

## What is left

With attempt 3 the largest shares are the bias core through the iref line (the worst at
ff), the replica (still about a third of the vco_bias line at ss), the V2I and the tail
diode, and the ring's own devices (5.6 ps at ss, the tail's flicker half of their flicker).
Reaching 5 ps needs the filters of attempt 2 with their start-up and bench support, which
take the iref line to under 0.5 ps at every corner, a quieter V2I that steers a smaller
degenerated current, and a longer cell tail for the ring.

The second round took these paths further with a wider ring and a larger unfiltered chain;
its attempts and figures are in the note on the oscillator bias for noise and matching.
