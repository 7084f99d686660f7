# Relock from N = 14 to 12 with the kept band 3 moved so that its bottom is 1.3 % above 3.6 GHz, with count jitter
name = "band_bottom_short_1p3_tt"
scenario = "relock"
corner = "tt"
n = 14
steps = [12]
jitter = 0.05
[band_map]
edge_band = 3
edge_side = "bottom"
edge_short_pct = 1.3
[expect]
outcome = "lock"
band = 2
band_step = true
never_locked_band = 3
