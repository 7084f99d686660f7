# Lock from reset at N = 8 on the slow band map
name = "lock_n8_ss"
scenario = "lock"
corner = "ss"
n = 8
[expect]
outcome = "lock"
max_lock_us = 3.0
