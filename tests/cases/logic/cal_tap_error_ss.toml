# Tap counts on the slow band curves, one count high at +0.1 V and one low at -0.1 V, with count jitter;
# the clean counts differ by 25 (lock_n16_ss)
name = "cal_tap_error_ss"
scenario = "lock"
corner = "ss"
n = 16
jitter = 0.05
tap_error = [1, -1]
[expect]
max_lock_us = 3.0
difference = 27
