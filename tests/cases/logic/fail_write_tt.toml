# Typical map at 0.62, so that no band reaches 4.8 GHz: cal_fail, then a DIV write of N = 12,
# which must run the full search and lock (the calibrated code clamps at 63 before the write)
name = "fail_write_tt"
scenario = "fail_write"
corner = "tt"
n = 16
steps = [12]
run_us = 10.0
[band_map]
scale = 0.62
[expect]
search = true

