# Every band scaled so that band 7 at the top of its control range is 1 % short of 4.8 GHz, with count jitter
name = "no_band_fits_tt"
scenario = "lock"
corner = "tt"
n = 16
jitter = 0.05
run_us = 10.0
[band_map]
top_short_pct = 1.0
[expect]
outcome = "cal_fail"
# the scaled map's gain is 0.73 of the targets, so the calibrated code clamps at 63
clamp = true
