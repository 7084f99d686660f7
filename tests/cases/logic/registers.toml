# Register map: reset values, icp on the bus at every N and band, illegal writes and unknown addresses
name = "registers"
scenario = "registers"
# the auto pump code's trim of each band, in 32nds, as the RTL must hold it
icp_trim = [26, 29, 31, 33, 35, 37, 39, 41]
