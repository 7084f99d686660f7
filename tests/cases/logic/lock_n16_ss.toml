# Lock from reset at N = 16 on the slow band map
name = "lock_n16_ss"
scenario = "lock"
corner = "ss"
n = 16
[expect]
outcome = "lock"
max_lock_us = 3.0
