# Lock from reset at N = 12 on the fast band map
name = "lock_n12_ff"
scenario = "lock"
corner = "ff"
n = 12
[expect]
outcome = "lock"
max_lock_us = 3.0
