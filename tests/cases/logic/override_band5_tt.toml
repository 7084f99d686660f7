# Band override to band 5 at N = 16: no search, no step
name = "override_band5_tt"
scenario = "lock"
corner = "tt"
n = 16
override_band = 5
[expect]
outcome = "lock"
band = 5
band_step = false
