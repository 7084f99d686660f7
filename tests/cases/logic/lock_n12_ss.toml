# Lock from reset at N = 12 on the slow band map
name = "lock_n12_ss"
scenario = "lock"
corner = "ss"
n = 12
[expect]
outcome = "lock"
max_lock_us = 3.0
