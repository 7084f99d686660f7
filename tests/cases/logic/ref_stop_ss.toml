# Reference stopped for 40 periods in lock at N = 16, then restarted
name = "ref_stop_ss"
scenario = "ref_stop"
corner = "ss"
n = 16
ref_stop_cycles = 40
