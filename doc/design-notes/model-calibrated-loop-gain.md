# Calibrated loop gain in the model bench

The model bench's linear analysis runs the start-up calibration as pll_ctrl does. At each
start-up N it takes the count difference in that N's band of lock from the corner's band
table at ±0.1 V, and once more with one count more and one less. The pump code is
`calibrated_icp` of `model/calibration.py`, and after a move of N the same measured ratio
is used with the new band's trim. The pump current per code and the band curves are
measured at R of 0.8, 1.0 and 1.2, because the constant-gm bias makes the pump current
follow 1/R, while C moves only the filter.

## Mismatch seeds

Each pump seed is drawn as the pump bench draws it, and its Icp at code 32 comes from an
operating point with UP and then DN held on, Vdiff held at 0 and the common mode left to the
pump's own correction. Each seed's ratio to nominal is assumed to hold at R of 0.8 and 1.2.
Each oscillator seed is drawn as the duty bench draws it. Its pbias comes from operating
points of the bias and vco_bias at Vdiff from -0.2 to +0.2 V in every band, and its band
table is the nominal curve read where the nominal pbias equals the seed's. Two short ring
transients check that mapping on the seeds with the largest predicted shifts, and it held
within 1 to 1.5 % (for example 0.936 against 0.950 of nominal at ss). The seeds' work costs
about 20 CPU seconds a corner.

Two first tries were too slow: one operating point holding all 31 pump copies took 41.8 s
against 8.6 s for the seeds one at a time, and a single DC sweep across band changes reran
gmin stepping in every band until each seed started from the nominal point of its band.

## Where the spread comes from

The plan asks for fc greatest over least of at most 1.4. On the cells before the pump's
taps (commit cb0fc53 of the analysis, with the trims of bands 5 to 7 at 40, 42 and 44) the
bench gave these, schematic through the model:

| fc greatest over least | tt | ss |
|---|---|---|
| no mismatch, exact count, no N moves | 1.252 | 1.285 |
| with the count's quantization and ±1 count | 1.332 | 1.339 |
| with N moves (the ratio reused in another band) | 1.332 | 1.448 |
| oscillator seeds alone | 1.570 | 1.652 |
| pump seeds alone | 2.317 | 2.222 |
| everything | 2.749 | 2.540 |

The slope at the lock point over the chord the count sees runs from 0.96 to 1.03 by band
at tt and reaches about 0.88 at R of 0.8, where band 0 locks at +82 mV. The pump seeds,
whose current spreads 16.5 % a sigma at tt, carry most of the rest, so the spread waits on
the pump's matching. With the trims of bands 5 to 7 at 37, 39 and 41 and the merged cells,
the ss run of the model bench gave bw_spread 2.542, fc 6.19 to 15.74 MHz and a least phase
margin of 48.90 degrees, at N 8, band 1, R and C at 1.2 with pump seed 10 (`signoff sim
signoff/pll.toml model --corner ss_0p665v_125c`, working tree of the merge, schematic
through the model).

## With the pump matched

With the pump's DAC and sinks degenerated and its sinks cascoded, the pump seeds' current at
the operating point spreads 2.48 % a sigma (0.944 to 1.064 of nominal at tt), and the model
bench gives the figures below. The tt run is on commit fcc2795, the ss and ff runs on the
working tree of the pump's merge (`signoff sim signoff/pll.toml model --corner C`, schematic
through the model).

| figure | tt | ss | ff |
|---|---|---|---|
| least fc (MHz) | 7.038 | 7.567 | 7.218 |
| greatest fc (MHz) | 12.724 | 13.806 | 12.228 |
| bw_spread, everything | 1.808 | 1.824 | 1.694 |
| exact count and no rounding, no mismatch, with N moves | 1.245 | | 1.270 |
| no mismatch, with N moves | 1.288 | 1.510 | 1.412 |
| pump seeds alone | 1.438 | 1.663 | 1.585 |
| oscillator seeds alone | 1.621 | 1.656 | 1.511 |
| least phase margin (deg) | 53.24 | 52.84 | 53.21 |
| least phase margin without calibration, no mismatch (deg) | 56.82 | 57.54 | 57.28 |

bandwidth_low now holds at every corner, and phase_margin does not. The least margin sits at
R and C both at 1.2, where the zero and the pole lie 1.44 times lower while fc does not move
with them, so fc stands furthest above the point of greatest margin. The filter's own peak,
after the sampling delay of half a reference period and the V2I's pole, is near 62 degrees,
and at R and C of 1.2 the margin falls below 55 degrees above an fc of about 10 MHz (linear
analysis at N = 16 and 3.36 GHz/V). So the margin needs the calibrated fc to stay within
about ±20 % of its centre, which is the plan's spread of 1.4.

What keeps the spread above 1.4 is the measurement, not the pump any more. The count sees the
chord between the taps at ±vdd/7, while the loop runs on the slope at its lock point. An
oscillator seed moves the frequency at Vdiff = 0 by up to ±6 %, so its lock point moves by up
to 0.1 V along a tuning curve that bends, and the slope there differs from the chord by up to
about 10 %. One count is 3 to 4 % of Kvco, and the pump code's rounding at the low codes of
N = 8 (11 to 14) adds up to 4 % more. These multiply into the 1.5 to 1.66 of the oscillator
seeds alone. A count that sees the slope at the lock point would take out the largest share:
the band search's last count at Vdiff = 0 could give a third point of the curve, from which the lock
point and the curve's bend can be estimated without a longer sequence. That is the next step,
and it changes pll_ctrl, model/calibration.py and the logic bench together.

## With the taps' step and the targets at 0.9

The model bench now counts at the Vdiff that the taps really hold at its corner, and the
targets stand at 0.9 of the tt counts. On commit 2c96d20 (tt) and 81a7b3e (ss, ff) the least margin is 55.34 / 53.53 /
56.44 degrees at tt / ss / ff and the least fc 6.436 / 7.255 / 6.181 MHz. The notes on the
tap step and on the centre of the calibrated loop gain give the runs and the steps between.
