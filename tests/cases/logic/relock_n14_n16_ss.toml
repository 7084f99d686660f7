# Relock from N = 14 to 16 on the slow band map: the kept band tops out short of 4.8 GHz, so the sequencer must step
name = "relock_n14_n16_ss"
scenario = "relock"
corner = "ss"
n = 14
steps = [16]
[expect]
outcome = "lock"
band_step = true
max_relock_us = 2.0
