* PTAT plus CTAT current on the filter resistor type, with degenerated copies, start-up and power-down
.subckt bias vdd vss pd iref_cp iref_vco

* supply header
Nhead vc pd vdd vdd pmos_rvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ 64 fins: 9 mV at the core's 76 uA (ff 0.665 V 125 C); with pd high its leakage is all the core draws

* rising term, a weak-inversion pair over Rptat
Nptat_load pg pg sl vdd pmos_rvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06 $ 256 fins: 10 uA over 0.13 V of degeneration, as every PMOS here
Rdeg_load vc sl {12.95e3*res_factor}
Nptat_mirror ng pg sm vdd pmos_rvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06 $ 256 fins: 1:1 with the load
Rdeg_mirror vc sm {12.95e3*res_factor}
Nptat_diode ng ng vss vss nmos_rvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06 $ 256 fins: 0.04 uA a fin, weak inversion; 1 mV sigma of the pair's offset with the wide device
Nptat_wide pg ng ptat vss nmos_rvt l=20n nfin=2048 asej=1.88e-12 adej=1.88e-12 psej=5.54e-05 pdej=5.54e-05 $ 2048 fins: eight times the diode, so Rptat carries n VT ln 8, 57 mV at tt
Rptat ptat vss {5.56e3*res_factor}
Nptat_copy sum pg sc vdd pmos_rvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06 $ 256 fins: 1:1 copy of the rising term into the sum
Rdeg_copy vc sc {12.95e3*res_factor}

* falling term, a PMOS source-gate voltage across Rctat
Rctat vc ctat {17.29e3*res_factor}
Nctat_ref drive ctat vc vdd pmos_lvt l=20n nfin=128 asej=1.18e-13 adej=1.18e-13 psej=3.52e-06 pdej=3.52e-06 $ 128 fins: 10 uA at 0.08 uA a fin, 0.174 V and -0.7 mV/K; lvt so that the sum fits under it at ss 0.665 V -40 C
Nctat_drive sum drive ctat vdd pmos_lvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ 64 fins: passes the Rctat current into the sum with 65 mV across it at ss -40 C
Nctat_feed drive sum sfeed vss nmos_rvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06 $ 256 fins: half the sum, the reference device's current
Rdeg_feed sfeed vss {9.589e3*res_factor}

* sum and outputs, every copy at 0.04 uA a fin over 0.1 V of degeneration
Nsum sum sum ssum vss nmos_rvt l=20n nfin=512 asej=4.7e-13 adej=4.7e-13 psej=1.39e-05 pdej=1.39e-05 $ 512 fins: 20.3 uA, the two terms together
Rdeg_sum ssum vss {4.794e3*res_factor}
Nout_cp ocp sum scp vss nmos_rvt l=20n nfin=128 asej=1.18e-13 adej=1.18e-13 psej=3.52e-06 pdej=3.52e-06 $ 128 fins: 5.14 uA, a quarter of the sum and 1.1 % more from its higher drain
Rdeg_cp scp vss {19.18e3*res_factor}
Nout_vco ovco sum svco vss nmos_rvt l=20n nfin=1996 asej=1.83e-12 adej=1.83e-12 psej=5.4e-05 pdej=5.4e-05 $ 1996 fins: 78.5 uA, 3.9 times the sum, less 1.0 % from its lower drain
Rdeg_vco svco vss {1.23e3*res_factor}

* start-up
Nst_pull1 st1 sum vc vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: pull-up stack, weak once the sum runs
Nst_pull2 st sum st1 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: pull-up stack, weak once the sum runs
Nst_sense st ng vss vss nmos_rvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ 64 fins: a quarter of the pair's diode, overpowers the pull-up stack
Nst_kick pg st ng vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: kick current only

* power-down
Npd_inv_p pdb pd vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: static control
Npd_inv_n pdb pd vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: static control
Nsw_cp iref_cp pdb ocp vss nmos_rvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ 64 fins: 5 mV in series with the pump copy
Nsw_vco iref_vco pdb ovco vss nmos_rvt l=20n nfin=128 asej=1.18e-13 adej=1.18e-13 psej=3.52e-06 pdej=3.52e-06 $ 128 fins: 8 mV in series with the oscillator copy
Npd_pair ng pd vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: holds the pair off
Npd_sum sum pd vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: holds the outputs off
Npd_start st pd vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: keeps the kick off

* wire load
Cw_vc vc vss {cwire}
Cw_pg pg vss {cwire}
Cw_ng ng vss {cwire}
Cw_sl sl vss {cwire}
Cw_sm sm vss {cwire}
Cw_sc sc vss {cwire}
Cw_ptat ptat vss {cwire}
Cw_ctat ctat vss {cwire}
Cw_drive drive vss {cwire}
Cw_sfeed sfeed vss {cwire}
Cw_sum sum vss {cwire}
Cw_ssum ssum vss {cwire}
Cw_ocp ocp vss {cwire}
Cw_scp scp vss {cwire}
Cw_ovco ovco vss {cwire}
Cw_svco svco vss {cwire}
Cw_st st vss {cwire}
Cw_st1 st1 vss {cwire}
Cw_pdb pdb vss {cwire}
.ends bias
