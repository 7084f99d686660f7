# DIV write of N = 10 while the preset brings Vdiff back to 0 after the tap counts: the full search
# runs and reuses the difference just measured
name = "write_return_to_zero_div_tt"
scenario = "write_during"
corner = "tt"
write_state = "return_to_zero"
write = { n = 10 }
[expect]
search = true
calibrations = 1
