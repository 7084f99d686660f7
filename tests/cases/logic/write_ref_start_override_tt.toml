# CTRL write of the band override to band 3 in the one cycle of the divider start
name = "write_ref_start_override_tt"
scenario = "write_during"
corner = "tt"
write_state = "ref_start"
write = { override_band = 3 }
[expect]
band = 3
