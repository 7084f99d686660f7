# CTRL write of the band override to band 3 during the slew after a DIV write
name = "write_slew_override_tt"
scenario = "write_during"
corner = "tt"
write_state = "slew"
write = { override_band = 3 }
[expect]
band = 3
