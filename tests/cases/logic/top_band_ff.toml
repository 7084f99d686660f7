# Fast band map scaled by 0.65, so that band 7's centre lies below 4.8 GHz and the search keeps every bit
# and takes band 7 (the premise test checks that band 7's centre is the nearest)
name = "top_band_ff"
scenario = "lock"
corner = "ff"
n = 16
[band_map]
scale = 0.65
[expect]
outcome = "lock"
band = 7
max_lock_us = 3.0
