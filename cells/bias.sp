* constant-gm bias on the filter resistor type, with start-up and power-down
.subckt bias vdd vss pd iref_cp iref_vco

* core
Nb_diode n1 n1 vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: 5 uA at gm/ID 18, near weak inversion so the current goes nearly as 1/R
Nb_wide p2 n1 ns vss nmos_rvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=5e-07 pdej=5e-07 $ 16 fins: eight diodes wide, the ratio sets the gm
Nb_mirror n1 p2 vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: 5 uA at gm/ID 15
Nb_load p2 p2 vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: 5 uA at gm/ID 15
Rb ns vss {14.7e3*res_factor}

* outputs
Nout_cp iref_cp n1 vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: 5 uA, copy of the diode
Nout_vco iref_vco n1 vss vss nmos_rvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=2.84e-07 pdej=2.84e-07 $ 8 fins: 20 uA, four copies of the diode

* start-up
Nst_enable sx1 pd vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: pull-up enable
Nst_pull1 sx2 n1 sx1 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: pull-up stack, weak once n1 rises
Nst_pull2 sx n1 sx2 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: pull-up stack, weak once n1 rises
Nst_sense sx n1 vss vss nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins: two diode copies, overpowers the pull-up stack
Nst_kick p2 sx n1 vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: kick current only

* power-down
Npd_inv_p pdb pd vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: static control
Npd_inv_n pdb pd vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: static control
Npd_core n1 pd vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: holds the NMOS gates off
Npd_load p2 pdb vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: holds the PMOS gates off
Npd_start sx pd vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: keeps the kick off

* wire load
Cw_n1 n1 vss {cwire}
Cw_ns ns vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_sx sx vss {cwire}
Cw_sx1 sx1 vss {cwire}
Cw_sx2 sx2 vss {cwire}
Cw_pdb pdb vss {cwire}
.ends bias
