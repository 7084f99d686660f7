# Band override to band 3 at N = 16, the band below the one the search takes: no search, no step.
# On the second-round oscillator's tt map band 5 starts above 4.8 GHz, so the band below the search's is
# the one that reaches the target (the premise test checks that it does).
name = "override_band3_tt"
scenario = "lock"
corner = "tt"
n = 16
override_band = 3
[expect]
outcome = "lock"
band = 3
band_step = false
