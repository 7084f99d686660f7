* lock detector, UP and DN sampled in a short window 150 ps after each clock edge
.subckt lockdet vdd vss ref div up dn early late

* early delay and window
Nearly_delay_p early_delay div vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: restores the node within half a period
Nearly_delay_n early_delay div vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin rvt: discharges the cap for the sample delay
Nearly_delay_cap vss early_delay vss vss nmos_rvt l=20n nfin=200 asej=1.84e-13 adej=1.84e-13 psej=5.47e-06 pdej=5.47e-06 $ 200 fins: gate load for 150 ps, calibrated at tt
Nearly_clock_p early_clock early_delay vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: small load on the slow node
Nearly_clock_n early_clock early_delay vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: small load on the slow node
Nearly_close_p early_close early_clock vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin rvt: slowest inverter, sets the window width
Nearly_close_n early_close early_clock vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin rvt: slowest inverter, sets the window width

* early sampler
Nearly_data_p early_datab dn vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: minimum load on the pump switch net
Nearly_data_n early_datab dn vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: minimum load on the pump switch net
Nearly_data2_p early_data early_datab vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: drives the 2-fin set device
Nearly_data2_n early_data early_datab vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: drives the 2-fin set device
Nearly_set_open early_flagb early_clock early_set_mid vss nmos_slvt l=20n nfin=7 asej=6.43e-15 adej=6.43e-15 psej=2.57e-07 pdej=2.57e-07 $ 7 fins: stack beats the latch by 2
Nearly_set_close early_set_mid early_close early_set_low vss nmos_slvt l=20n nfin=7 asej=6.43e-15 adej=6.43e-15 psej=2.57e-07 pdej=2.57e-07 $ 7 fins: stack beats the latch by 2
Nearly_set_data early_set_low early_data vss vss nmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: matches the clear stack
Nearly_clear_open early early_clock early_clear_mid vss nmos_slvt l=20n nfin=7 asej=6.43e-15 adej=6.43e-15 psej=2.57e-07 pdej=2.57e-07 $ 7 fins: stack beats the latch by 2
Nearly_clear_close early_clear_mid early_close early_clear_low vss nmos_slvt l=20n nfin=7 asej=6.43e-15 adej=6.43e-15 psej=2.57e-07 pdej=2.57e-07 $ 7 fins: stack beats the latch by 2
Nearly_clear_data early_clear_low early_datab vss vss nmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: sets the window fins
Nearly_latch_p early early_flagb vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin rvt: weakest latch, drives one logic input
Nearly_latch_n early early_flagb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin rvt: weakest latch, drives one logic input
Nearly_latchb_p early_flagb early vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin rvt: weakest latch
Nearly_latchb_n early_flagb early vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin rvt: weakest latch

* late delay and window
Nlate_delay_p late_delay ref vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: restores the node within half a period
Nlate_delay_n late_delay ref vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin rvt: discharges the cap for the sample delay
Nlate_delay_cap vss late_delay vss vss nmos_rvt l=20n nfin=200 asej=1.84e-13 adej=1.84e-13 psej=5.47e-06 pdej=5.47e-06 $ 200 fins: gate load for 150 ps, calibrated at tt
Nlate_clock_p late_clock late_delay vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: small load on the slow node
Nlate_clock_n late_clock late_delay vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: small load on the slow node
Nlate_close_p late_close late_clock vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin rvt: slowest inverter, sets the window width
Nlate_close_n late_close late_clock vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin rvt: slowest inverter, sets the window width

* late sampler
Nlate_data_p late_datab up vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: minimum load on the pump switch net
Nlate_data_n late_datab up vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: minimum load on the pump switch net
Nlate_data2_p late_data late_datab vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: drives the 2-fin set device
Nlate_data2_n late_data late_datab vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: drives the 2-fin set device
Nlate_set_open late_flagb late_clock late_set_mid vss nmos_slvt l=20n nfin=7 asej=6.43e-15 adej=6.43e-15 psej=2.57e-07 pdej=2.57e-07 $ 7 fins: stack beats the latch by 2
Nlate_set_close late_set_mid late_close late_set_low vss nmos_slvt l=20n nfin=7 asej=6.43e-15 adej=6.43e-15 psej=2.57e-07 pdej=2.57e-07 $ 7 fins: stack beats the latch by 2
Nlate_set_data late_set_low late_data vss vss nmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: matches the clear stack
Nlate_clear_open late late_clock late_clear_mid vss nmos_slvt l=20n nfin=7 asej=6.43e-15 adej=6.43e-15 psej=2.57e-07 pdej=2.57e-07 $ 7 fins: stack beats the latch by 2
Nlate_clear_close late_clear_mid late_close late_clear_low vss nmos_slvt l=20n nfin=7 asej=6.43e-15 adej=6.43e-15 psej=2.57e-07 pdej=2.57e-07 $ 7 fins: stack beats the latch by 2
Nlate_clear_data late_clear_low late_datab vss vss nmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: sets the window fins
Nlate_latch_p late late_flagb vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin rvt: weakest latch, drives one logic input
Nlate_latch_n late late_flagb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin rvt: weakest latch, drives one logic input
Nlate_latchb_p late_flagb late vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin rvt: weakest latch
Nlate_latchb_n late_flagb late vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin rvt: weakest latch

* wire load
Cw_early_delay early_delay vss {cwire}
Cw_early_clock early_clock vss {cwire}
Cw_early_close early_close vss {cwire}
Cw_early_datab early_datab vss {cwire}
Cw_early_data early_data vss {cwire}
Cw_early_set_mid early_set_mid vss {cwire}
Cw_early_set_low early_set_low vss {cwire}
Cw_early_clear_mid early_clear_mid vss {cwire}
Cw_early_clear_low early_clear_low vss {cwire}
Cw_early_flagb early_flagb vss {cwire}
Cw_late_delay late_delay vss {cwire}
Cw_late_clock late_clock vss {cwire}
Cw_late_close late_close vss {cwire}
Cw_late_datab late_datab vss {cwire}
Cw_late_data late_data vss {cwire}
Cw_late_set_mid late_set_mid vss {cwire}
Cw_late_set_low late_set_low vss {cwire}
Cw_late_clear_mid late_clear_mid vss {cwire}
Cw_late_clear_low late_clear_low vss {cwire}
Cw_late_flagb late_flagb vss {cwire}
.ends
