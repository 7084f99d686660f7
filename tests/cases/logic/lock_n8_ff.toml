# Lock from reset at N = 8 on the fast band map, where the search ends at band 0 without counting it
name = "lock_n8_ff"
scenario = "lock"
corner = "ff"
n = 8
[expect]
outcome = "lock"
band = 0
band_step = false
max_lock_us = 3.0
