# Lock from reset at N = 16 on the fast band map
name = "lock_n16_ff"
scenario = "lock"
corner = "ff"
n = 16
[expect]
outcome = "lock"
max_lock_us = 3.0
