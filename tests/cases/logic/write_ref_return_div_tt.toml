# DIV write of N = 10 while the sequencer waits for the returned reference
name = "write_ref_return_div_tt"
scenario = "write_during"
corner = "tt"
write_state = "ref_return"
write = { n = 10 }
[expect]
search = true
