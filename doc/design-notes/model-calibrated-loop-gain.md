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
