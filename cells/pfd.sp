* tristate PFD, each state set by a short pulse on its clock edge
.subckt pfd vdd vss ref div hold up upb dn dnb

* up state
Nup_pulse_p pulse_up ref pulsem_up vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin rvt: slowest gate, the pulse lasts its delay
Nup_pulse_hold_p pulsem_up hold vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: hold half of the pulse NOR, only the slow rise
Nup_pulse_n pulse_up ref vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin rvt: slowest gate, the pulse lasts its delay
Nup_pulse_hold_n pulse_up hold vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: hold keeps the set stack off
Nup_set_clock state_up ref setmid_up vss nmos_slvt l=20n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=2.3e-07 pdej=2.3e-07 $ 6 fins: stack drives 11 state fins at fanout 4
Nup_set_pulse setmid_up pulse_up vss vss nmos_slvt l=20n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=2.3e-07 pdej=2.3e-07 $ 6 fins: stack drives 11 state fins at fanout 4
Nup_clear state_up rstb vdd vdd pmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: overdrives the keeper by 2
Nup_keep_p state_up split_up vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: weakest keeper, loses to the set pulse
Nup_keep_n state_up split_up vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: weakest keeper, loses to the set pulse
Nup_split_p split_up state_up vdd vdd pmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: complement driver and keeper at fanout 2
Nup_split_n split_up state_up vss vss nmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: complement driver and keeper at fanout 2
Nup_true_p up state_up vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin lvt: one stage matches the two slvt stages of the complement
Nup_true_n up state_up vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin lvt: one stage matches the two slvt stages of the complement
Nup_comp_p upb split_up vdd vdd pmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: 8 fins of pump switch gate at fanout 2
Nup_comp_n upb split_up vss vss nmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: 8 fins of pump switch gate at fanout 2

* dn state
Ndn_pulse_p pulse_dn div pulsem_dn vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin rvt: slowest gate, the pulse lasts its delay
Ndn_pulse_hold_p pulsem_dn hold vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: hold half of the pulse NOR, only the slow rise
Ndn_pulse_n pulse_dn div vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin rvt: slowest gate, the pulse lasts its delay
Ndn_pulse_hold_n pulse_dn hold vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: hold keeps the set stack off
Ndn_set_clock state_dn div setmid_dn vss nmos_slvt l=20n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=2.3e-07 pdej=2.3e-07 $ 6 fins: stack drives 11 state fins at fanout 4
Ndn_set_pulse setmid_dn pulse_dn vss vss nmos_slvt l=20n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=2.3e-07 pdej=2.3e-07 $ 6 fins: stack drives 11 state fins at fanout 4
Ndn_clear state_dn rstb vdd vdd pmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: overdrives the keeper by 2
Ndn_keep_p state_dn split_dn vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: weakest keeper, loses to the set pulse
Ndn_keep_n state_dn split_dn vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: weakest keeper, loses to the set pulse
Ndn_split_p split_dn state_dn vdd vdd pmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: complement driver and keeper at fanout 2
Ndn_split_n split_dn state_dn vss vss nmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: complement driver and keeper at fanout 2
Ndn_true_p dn state_dn vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin lvt: one stage matches the two slvt stages of the complement
Ndn_true_n dn state_dn vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin lvt: one stage matches the two slvt stages of the complement
Ndn_comp_p dnb split_dn vdd vdd pmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: 8 fins of pump switch gate at fanout 2
Ndn_comp_n dnb split_dn vss vss nmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: 8 fins of pump switch gate at fanout 2

* reset NOR and delay, the last stage a NOR with hold
Nreset_nor_p1 normid state_up vdd vdd pmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: NOR pull-up stack
Nreset_nor_p2 delay0 state_dn normid vdd pmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: NOR pull-up stack
Nreset_nor_n1 delay0 state_up vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: NOR pull-down, minimum
Nreset_nor_n2 delay0 state_dn vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: NOR pull-down, minimum
Nreset_delay1_p delay1 delay0 vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: delay stage, minimum
Nreset_delay1_n delay1 delay0 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: delay stage, minimum
Nreset_delay2_p delay2 delay1 vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: delay stage, minimum
Nreset_delay2_n delay2 delay1 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: delay stage, minimum
Nreset_drive_p rstb delay2 rstm vdd pmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: two clear gates at fanout 1, only the release
Nreset_hold_p rstm hold vdd vdd pmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: hold half of the reset NOR, as the driver
Nreset_drive_n rstb delay2 vss vss nmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: two clear gates at fanout 1, sets the overlap
Nreset_hold_n rstb hold vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: hold clears both states, static

* wire load
Cw_pulse_up pulse_up vss {cwire}
Cw_pulsem_up pulsem_up vss {cwire}
Cw_setmid_up setmid_up vss {cwire}
Cw_state_up state_up vss {cwire}
Cw_split_up split_up vss {cwire}
Cw_pulse_dn pulse_dn vss {cwire}
Cw_pulsem_dn pulsem_dn vss {cwire}
Cw_setmid_dn setmid_dn vss {cwire}
Cw_state_dn state_dn vss {cwire}
Cw_split_dn split_dn vss {cwire}
Cw_normid normid vss {cwire}
Cw_delay0 delay0 vss {cwire}
Cw_delay1 delay1 vss {cwire}
Cw_delay2 delay2 vss {cwire}
Cw_rstb rstb vss {cwire}
Cw_rstm rstm vss {cwire}
.ends
