# Tap counts on the fast band curves, one count low at +0.1 V and one high at -0.1 V, with count jitter;
# the clean counts differ by 40 (ref_stop_ff)
name = "cal_tap_error_ff"
scenario = "lock"
corner = "ff"
n = 16
jitter = 0.05
tap_error = [-1, 1]
[expect]
max_lock_us = 3.0
difference = 38
