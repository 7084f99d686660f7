# Relock from N = 12 to 14 with the kept band 2 moved so that its top is 1.3 % short of 4.2 GHz, with count jitter
name = "band_top_short_1p3_tt"
scenario = "relock"
corner = "tt"
n = 12
steps = [14]
jitter = 0.05
[band_map]
edge_band = 2
edge_side = "top"
edge_short_pct = 1.3
[expect]
outcome = "lock"
band = 3
band_step = true
never_locked_band = 2
