# Lock at N = 16 held for 3 us, about 14 wraps of the 6-bit divided Gray count
name = "lock_past_wrap_tt"
scenario = "lock"
corner = "tt"
n = 16
hold_us = 3.0
[expect]
outcome = "lock"
