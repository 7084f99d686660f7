# Every band scaled so that band 7 at the top of its control range is 12 % short of 4.8 GHz, with count jitter
name = "no_band_fits_tt"
scenario = "lock"
corner = "tt"
n = 16
jitter = 0.05
run_us = 10.0
[band_map]
top_short_pct = 12.0
[expect]
outcome = "cal_fail"
# the count difference is 17 against band 7's target of 27 (logic bench), so the calibrated code clamps at 63
clamp = true
