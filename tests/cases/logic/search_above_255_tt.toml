# Typical map at twice its frequency at N = 8: the first band count is about 262, past an 8-bit total,
# so the search must end at band 0, and no band fits
name = "search_above_255_tt"
scenario = "lock"
corner = "tt"
n = 8
run_us = 10.0
[band_map]
scale = 2.0
[expect]
outcome = "cal_fail"
band = 0

