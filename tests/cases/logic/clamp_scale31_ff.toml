# Fast map scaled to 0.65 so that band 7 is taken with a small count difference, and PUMP scale 31:
# the calibrated code would be about 114, so it must clamp at 63 with the STATUS flag
name = "clamp_scale31_ff"
scenario = "lock"
corner = "ff"
n = 16
scale = 31
[band_map]
scale = 0.65
[expect]
band = 7
clamp = true
