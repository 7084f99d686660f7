# R and C at 1.2 of nominal, the pump current at 1/1.2 as the constant-gm bias gives it
name = "passives_1p2_tt"
scenario = "lock"
corner = "tt"
n = 16
passives = 1.2
[expect]
max_lock_us = 3.0
