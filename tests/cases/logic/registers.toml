# Register map: reset values, icp on the bus at every N, illegal writes and unknown addresses
name = "registers"
scenario = "registers"
