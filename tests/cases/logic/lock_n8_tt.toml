# Lock from reset at N = 8 on the typical band map
name = "lock_n8_tt"
scenario = "lock"
corner = "tt"
n = 8
[expect]
outcome = "lock"
max_lock_us = 3.0
