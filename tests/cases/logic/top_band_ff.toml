# Fast band map scaled by 0.72, so that the search keeps every bit and takes band 7
name = "top_band_ff"
scenario = "lock"
corner = "ff"
n = 16
[band_map]
scale = 0.72
[expect]
outcome = "lock"
band = 7
max_lock_us = 3.0
