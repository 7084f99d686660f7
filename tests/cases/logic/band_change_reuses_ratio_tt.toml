# Relock from N = 16 to 14, which steps from band 4 to band 3: the ratio measured in band 4 is reused
name = "band_change_reuses_ratio_tt"
scenario = "relock"
corner = "tt"
n = 16
steps = [14]
[expect]
bands = [4, 3]
calibrations = 1
max_relock_us = 2.0
