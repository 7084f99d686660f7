# Reference stopped for 40 periods in lock at N = 16, then restarted
name = "ref_stop_ff"
scenario = "ref_stop"
corner = "ff"
n = 16
ref_stop_cycles = 40
