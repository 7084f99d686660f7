# Lock from reset at N = 16 on the typical band map
name = "lock_n16_tt"
scenario = "lock"
corner = "tt"
n = 16
[expect]
outcome = "lock"
max_lock_us = 3.0
