# CTRL write of the band override to band 3 while the sequencer waits for the returned reference
name = "write_ref_return_override_tt"
scenario = "write_during"
corner = "tt"
write_state = "ref_return"
write = { override_band = 3 }
[expect]
band = 3
