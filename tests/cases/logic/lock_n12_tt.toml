# Lock from reset at N = 12 on the typical band map
name = "lock_n12_tt"
scenario = "lock"
corner = "tt"
n = 12
[expect]
outcome = "lock"
max_lock_us = 3.0
