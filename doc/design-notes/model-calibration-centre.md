# Centre of the calibrated loop gain

The start-up calibration scales icp by the band's target count difference over the measured
one, so the targets set where the calibrated fc lands. They were the counts that each band
gives at ±0.1 V on the tt band curves, which put fc near 9.5 to 10 MHz at N = 16 and every
corner. The least phase margin sits at R and C both at 1.2, where the zero and the pole lie
1.44 times lower while fc does not move. On the linear analysis at N = 16 and 3.36 GHz/V,
the margin at R = C = 1.2 is 57.9 degrees at 8.5 MHz, 54.9 at 10 MHz and 52.9 at 11 MHz,
while at R = C = 0.8 it stays above 57 degrees from 6 to 12 MHz. So the targets should put
fc as low as bandwidth_low (6 MHz) allows.

Once the model counted the taps' measured step (see the note on the tap step), the corners
moved apart: fc goes as one over the step, so ss (184.4 mV) rose by about 8.6 % and ff
(213.2 mV) fell by about 6 %. The model bench then gave these (schematic through the model,
`signoff sim signoff/pll.toml model --corner C`, tt on commit 88d8d90, ss on commit 2cff032,
ff on commit a4ba4cb, targets as before):

| figure | tt | ss | ff |
|---|---|---|---|
| least fc (MHz) | 7.038 | 8.044 | 6.712 |
| greatest fc (MHz) | 12.724 | 15.596 | 11.419 |
| bw_spread | 1.808 | 1.939 | 1.701 |
| least phase margin (deg) | 53.24 | 51.63 | 54.48 |

Each run writes its analysis inputs (band tables of every seed, pump ratios, trims, taps),
so we scaled all eight targets together on those same inputs, without new simulation:

| targets scaled by | least fc, tt / ss / ff (MHz) | least margin, tt / ss / ff (deg) |
|---|---|---|
| 1.0 | 7.04 / 8.04 / 6.71 | 53.24 / 51.63 / 54.48 |
| 0.9 | 6.44 / 7.26 / 6.18 | 55.34 / 53.53 / 56.44 |
| 0.85 | 6.04 / 6.83 / 5.68 | 56.36 / 54.59 / 57.40 |
| 0.8 | 5.58 / 6.41 / 5.56 | 57.23 / 55.58 / 57.42 |

No single scale meets both rows at every corner. ss needs 0.8 for its margin, while ff
drops under 6 MHz below about 0.88. We took 0.9, which keeps bandwidth_low with about 3 % to
spare at ff and brings tt and ff over 55 degrees. The targets are now 168, 153, 142, 133,
125, 119, 112 and 108 quarter counts, in `pll_ctrl_gain` and in `model/calibration.py`
alike, and the calibrated fc at N = 16 without mismatch is centred near 8.5 MHz at tt.

| figure with the targets at 0.9 | tt | ss | ff |
|---|---|---|---|
| least fc (MHz), bandwidth_low | 6.436 | 7.255 | 6.181 |
| greatest fc (MHz), bandwidth_high | 11.745 | 13.806 | 10.340 |
| bw_spread | 1.825 | 1.903 | 1.673 |
| least phase margin (deg), phase_margin | 55.34 | 53.53 | 56.44 |
| worst lock from reset (us) | 2.653 | 2.680 | 2.447 |
| worst relock (us) | 1.003 | 1.113 | 0.900 |
| VCO common-mode gain (GHz/V) | 0.881 | 0.733 | 0.831 |
| CPU of the bench (s) | 329 | 303 | 344 |

The tt run is on commit 2c96d20, the ss and ff runs on commit 81a7b3e, which adds only a
design-time bench. bandwidth_low, bandwidth_high, lock_from_reset and relock hold at every
corner, and the margin meets its row at tt and ff but not at ss. The logic bench gave 0
failures of 41 cases on the new targets once no_band_fits_tt's map was made 12 % short
instead of 1 %, so that its code still clamps at 63.

The rest of the margin at ss waits on the spread, not on the centre. Within one corner
the oscillator seeds alone spread fc by 1.64 at tt, because a seed moves the lock point
along a bending curve while the count sees the chord between the taps, and the ss corner
sits about 16 % above ff because of the taps' step. A third count at Vdiff = 0 over the same
window as the taps would give the curve's bend, but its 0.5 us would take lock from reset
past 3 us. The band search's last count already holds the frequency at Vdiff = 0 at a
resolution of about 1.6 % (one count of 64 at N = 16), from which a per-band curvature
could give the slope at the lock point. That is the next step for the RTL. Taps whose arms are resistive
would take out the corner spread of the step.
