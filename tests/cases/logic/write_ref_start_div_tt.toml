# DIV write of N = 10 (a move of 3) in the one cycle of the divider start after the reference returns
name = "write_ref_start_div_tt"
scenario = "write_during"
corner = "tt"
write_state = "ref_start"
write = { n = 10 }
[expect]
search = true
