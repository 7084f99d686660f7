# Fast band map scaled by 1.25 at N = 8: the first trial counts about 178 edges, which a 7-bit total would wrap
name = "count_above_128_ff"
scenario = "lock"
corner = "ff"
n = 8
[band_map]
scale = 1.25
[expect]
outcome = "lock"
band = 0
band_step = false
