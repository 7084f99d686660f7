* constant-gm bias on the filter resistor type, with start-up and power-down
.subckt bias vdd vss pd iref_cp iref_vco

* core
Nb_diode p1 p1 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: 20 uA, well above weak inversion so the current goes as 1/R
Nb_wide n2 p1 ps vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins: four diodes wide, the ratio sets the gm
Nb_mirror p1 n2 vss vss nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins: 20 uA at gm/ID 12
Nb_load n2 n2 vss vss nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins: 20 uA at gm/ID 12
Rb vdd ps {5.9e3*res_factor}

* outputs
Nout_cp iref_cp n2 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: 5 uA, a quarter of the NMOS diode
Nout_vco iref_vco n2 vss vss nmos_rvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=5e-07 pdej=5e-07 $ 16 fins: 80 uA, four times the NMOS diode, so its own noise counts a quarter at the oscillator

* start-up
Nst_enable sx1 pd vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: pull-up enable
Nst_pull1 sx2 n2 sx1 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: pull-up stack, weak once n2 rises
Nst_pull2 sx n2 sx2 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: pull-up stack, weak once n2 rises
Nst_sense sx n2 vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: half the NMOS diode, overpowers the pull-up stack
Nst_kick p1 sx n2 vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: kick current only

* power-down
Npd_inv_p pdb pd vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: static control
Npd_inv_n pdb pd vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: static control
Npd_core n2 pd vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: holds the NMOS gates off
Npd_load p1 pdb vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: holds the PMOS gates off
Npd_start sx pd vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: keeps the kick off

* wire load
Cw_p1 p1 vss {cwire}
Cw_ps ps vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_sx sx vss {cwire}
Cw_sx1 sx1 vss {cwire}
Cw_sx2 sx2 vss {cwire}
Cw_pdb pdb vss {cwire}
.ends bias
