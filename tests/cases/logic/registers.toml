# Register map: reset values, icp on the bus at every N and band, illegal writes and unknown addresses
name = "registers"
scenario = "registers"
# the auto pump code's trim of each band, in 32nds, as the RTL must hold it
icp_trim = [23, 27, 27, 30, 31, 33, 36, 38]
