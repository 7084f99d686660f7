# Reset released at eight points over the reference period, each followed by the start and a lock at N = 16
name = "reset_phases_tt"
scenario = "reset_phases"
corner = "tt"
n = 16
release_phases = 8
[expect]
outcome = "lock"
max_lock_us = 3.0
