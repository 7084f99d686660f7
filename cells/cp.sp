* differential Type II charge pump, 6-bit current code, common-mode correction and preset
.subckt cp vdd vss pd up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 preset tapp tapn iref fst slw

* reference input and code DAC
Nin iref iref in_source vdd pmos_rvt l=20n nfin=40 asej=3.67e-14 adej=3.67e-14 psej=1.15e-06 pdej=1.15e-06 $ 40 fins: ten units at the DAC unit density
Rin vdd in_source {30e3*res_factor} $ 150 mV at 5 uA, so a threshold step moves a copy about a fifth as much as undegenerated
Ndac0 dac0 iref dac0_source vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins: 0.5 uA, code bit 0
Rdac0 vdd dac0_source {300e3*res_factor} $ as Rin, for one unit
Ndac1 dac1 iref dac1_source vdd pmos_rvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=2.84e-07 pdej=2.84e-07 $ 8 fins: 1 uA, code bit 1
Rdac1 vdd dac1_source {150e3*res_factor} $ as Rin, for 2 units
Ndac2 dac2 iref dac2_source vdd pmos_rvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=5e-07 pdej=5e-07 $ 16 fins: 2 uA, code bit 2
Rdac2 vdd dac2_source {75e3*res_factor} $ as Rin, for 4 units
Ndac3 dac3 iref dac3_source vdd pmos_rvt l=20n nfin=32 asej=2.94e-14 adej=2.94e-14 psej=9.32e-07 pdej=9.32e-07 $ 32 fins: 4 uA, code bit 3
Rdac3 vdd dac3_source {37.5e3*res_factor} $ as Rin, for 8 units
Ndac4 dac4 iref dac4_source vdd pmos_rvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ 64 fins: 8 uA, code bit 4
Rdac4 vdd dac4_source {18.75e3*res_factor} $ as Rin, for 16 units
Ndac5 dac5 iref dac5_source vdd pmos_rvt l=20n nfin=128 asej=1.18e-13 adej=1.18e-13 psej=3.52e-06 pdej=3.52e-06 $ 128 fins: 16 uA, code bit 5
Rdac5 vdd dac5_source {9.375e3*res_factor} $ as Rin, for 32 units
Nsel0 dac0 icp0 nb vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: 0.5 uA select, 1 uA a fin at the low gate drive above nb
Nsel1 dac1 icp1 nb vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: 1 uA select, 1 uA a fin at the low gate drive above nb
Nsel2 dac2 icp2 nb vss nmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: 2 uA select, 1 uA a fin at the low gate drive above nb
Nsel3 dac3 icp3 nb vss nmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins: 4 uA select, 1 uA a fin at the low gate drive above nb
Nsel4 dac4 icp4 nb vss nmos_slvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=2.84e-07 pdej=2.84e-07 $ 8 fins: 8 uA select, 1 uA a fin at the low gate drive above nb
Nsel5 dac5 icp5 nb vss nmos_slvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=5e-07 pdej=5e-07 $ 16 fins: 16 uA select, 1 uA a fin at the low gate drive above nb

* sink reference, replica of a sink branch, all three degenerated alike
Nref_switch nb vdd ref_switch_source vss nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins: replica of the sink switch
Nref_cascode ref_switch_source nbc nbm vss nmos_rvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=2.84e-07 pdej=2.84e-07 $ 8 fins: replica of the sink cascode
Nref nbm nb ref_source vss nmos_rvt l=20n nfin=128 asej=1.18e-13 adej=1.18e-13 psej=3.52e-06 pdej=3.52e-06 $ 128 fins: matched to the sinks by area and degeneration
Rref ref_source vss {3.75e3*res_factor} $ 60 mV at code 32, a quarter of the headroom below vdd/2 - 0.1 V

* source reference at a quarter of a branch, so the correction into pb gains 4 in each source
Nmir pb nb mir_source vss nmos_rvt l=20n nfin=32 asej=2.94e-14 adej=2.94e-14 psej=9.32e-07 pdej=9.32e-07 $ 32 fins: a quarter of the sink reference
Rmir mir_source vss {15e3*res_factor} $ four times Rref for a quarter of its current
Npref pb pb vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: a quarter of a source

* cascode gate, a fixed level from one DAC unit so that it holds at every code
Ncas_feed nbc iref cas_feed_source vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins: one DAC unit, 0.5 uA
Rcas_feed vdd cas_feed_source {300e3*res_factor} $ as Rdac0
Ncas_diode nbc nbc cas_low vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: 0.3 V at 0.5 uA
Rcas cas_low vss {400e3*res_factor} $ lifts the gate to about 0.49 V, so the sinks keep 70 mV above their degeneration

* pump branches
* The sources spill into a dump between pulses as the sinks do, so that no drain swings to a rail and the
* correction, which balances charge, leaves the sources at the sinks' current. Every switch and dump of a side
* takes its timing from UPB or DNB (the true phase through a 1-fin inverter here), because the PFD's UP rises too
* slowly for a clean hand-over between dump and switch. UP and DN now load only the lock detector.
Nup_source upm pb vdd vdd pmos_rvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=2.84e-07 pdej=2.84e-07 $ 8 fins: 16 uA at gm/ID 16, four times the source reference
Nup_phase_p up_phase upb vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: 8 fins of gate, one stage after upb
Nup_phase_n up_phase upb vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: 8 fins of gate, one stage after upb
Nup_charge fst upb upm vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins: as the sink switch, 40 mV at 16 uA
Nup_spill vss up_phase upm vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins: as the switch, keeps the source on between pulses with upm near 0.4 V, about its level in a pulse
Nup_discharge slw up_phase unm vss nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins: 30 mV at 16 uA
Nup_dump vdd upb unm vss nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins: as the switch, keeps the wide sink drawing between pulses so its drain never collapses and recharges from the filter
Nup_cascode unm nbc up_sink_drain vss nmos_rvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=2.84e-07 pdej=2.84e-07 $ 8 fins: holds the wide sink's drain still, so its charge stays out of each pulse
Nup_sink up_sink_drain nb up_sink_source vss nmos_rvt l=20n nfin=128 asej=1.18e-13 adej=1.18e-13 psej=3.52e-06 pdej=3.52e-06 $ 128 fins: copy of the sink reference
Rup_sink up_sink_source vss {3.75e3*res_factor} $ as Rref
Ndn_source dnm pb vdd vdd pmos_rvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=2.84e-07 pdej=2.84e-07 $ 8 fins: 16 uA at gm/ID 16, four times the source reference
Ndn_phase_p dn_phase dnb vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: 8 fins of gate, one stage after dnb
Ndn_phase_n dn_phase dnb vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: 8 fins of gate, one stage after dnb
Ndn_charge slw dnb dnm vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins: as the sink switch, 40 mV at 16 uA
Ndn_spill vss dn_phase dnm vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins: as the switch, keeps the source on between pulses with dnm near 0.4 V, about its level in a pulse
Ndn_discharge fst dn_phase dnn vss nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins: 30 mV at 16 uA
Ndn_dump vdd dnb dnn vss nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins: as the switch, keeps the wide sink drawing between pulses so its drain never collapses and recharges from the filter
Ndn_cascode dnn nbc dn_sink_drain vss nmos_rvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=2.84e-07 pdej=2.84e-07 $ 8 fins: holds the wide sink's drain still, so its charge stays out of each pulse
Ndn_sink dn_sink_drain nb dn_sink_source vss nmos_rvt l=20n nfin=128 asej=1.18e-13 adej=1.18e-13 psej=3.52e-06 pdej=3.52e-06 $ 128 fins: copy of the sink reference
Rdn_sink dn_sink_source vss {3.75e3*res_factor} $ as Rref

* mid-supply reference
Nmid_high vdd pdb vmid vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: symmetric pair gives vdd/2, gate on pdb so the pair stops in power-down
Nmid_low vmid vmid vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: symmetric diode pair gives vdd/2

* common-mode sense, gates only on FST and SLW
Nsense_fst sl fst vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: 11 uA at mid-supply, above threshold so the sum tracks the mean
Nsense_slw sl slw vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: 11 uA at mid-supply, above threshold so the sum tracks the mean
Nsense_mid sr vmid vss vss nmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: the sum at mid-supply
Nload_sum sl sl vdd vdd pmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins: 23 uA at gm/ID 10
Nload_mid sr sr vdd vdd pmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins: 23 uA at gm/ID 10
Nfold_mid srn sr vdd vdd pmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins: copy of the mid side
Nfold_diode srn srn vss vss nmos_rvt l=20n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=2.3e-07 pdej=2.3e-07 $ 6 fins: 23 uA at gm/ID 15, near the adder drain voltage

* correction into the source reference, always on, reaching FST and SLW only through the pump switches
Nadd_source pb sl vdd vdd pmos_lvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=2.84e-07 pdej=2.84e-07 $ 8 fins: twice the sum side
Nadd_sink pb srn vss vss nmos_rvt l=20n nfin=12 asej=1.1e-14 adej=1.1e-14 psej=3.92e-07 pdej=3.92e-07 $ 12 fins: twice the mid side

* power-down
Npd_inv_p pdb pd vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: static control
Npd_inv_n pdb pd vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: static control
Npark_vmid vmid pd vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: grounds vmid, and through preset FST and SLW, so the sense stops
Npark_nb nb pd vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: grounds nb in power-down, where the cascodes' bias is gone and the DAC's leakage would lift nb and turn Nmir on

* preset to mid-supply, or to the taps
Npreset_inv_p presetb preset vdd vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins: drives the preset gates and the tap head
Npreset_inv_n presetb preset vss vss nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins: drives the preset gates and the tap head
Npreset_fst_n fst preset fst_ref vss nmos_lvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ 64 fins: 0.2 kOhm with the PMOS half for a fast tap step, 0.3 nA open at ss 125 C
Npreset_fst_p fst presetb fst_ref vdd pmos_lvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ 64 fins: 0.2 kOhm with the NMOS half for a fast tap step, 0.3 nA open at ss 125 C
Npreset_slw_n slw preset slw_ref vss nmos_lvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ 64 fins: 0.2 kOhm with the PMOS half for a fast tap step, 0.3 nA open at ss 125 C
Npreset_slw_p slw presetb slw_ref vdd pmos_lvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ 64 fins: 0.2 kOhm with the NMOS half for a fast tap step, 0.3 nA open at ss 125 C

* Kvco taps on the preset references
* The step is a ratio of resistors of the filter's type, so it moves with neither R nor mismatch and
* the count sees Kvco alone (the bias already holds Icp*R). It is vdd/7, so it follows the supply.
Rtap_fst_mid fst_ref vmid {0.3125e3*res_factor} $ low, for a fast step into C1 through the filter resistor
Rtap_slw_mid slw_ref vmid {0.3125e3*res_factor} $ low, for a fast step into C1 through the filter resistor
Ntap_awake tap_supply pd vdd vdd pmos_lvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ 64 fins: opens in power-down, where preset is high, so the open raising switches leak nothing
Ntap_head tap_high presetb tap_supply vdd pmos_lvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ 64 fins: 0.12 kOhm, opens with preset so the taps draw nothing without it
Ntap_foot tap_low preset vss vss nmos_lvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ 64 fins: 0.09 kOhm, opens with preset so the taps draw nothing without it
Ntapp_inv_p tappb tapp vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: static control
Ntapp_inv_n tappb tapp vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: static control
Ntapn_inv_p tapnb tapn vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: static control
Ntapn_inv_n tapnb tapn vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: static control
Ntap_fst_raise fst_raise tappb tap_high vdd pmos_lvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ 64 fins: as the head
Ntap_fst_lower fst_lower tapn tap_low vss nmos_lvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ 64 fins: as the foot
Ntap_slw_raise slw_raise tapnb tap_high vdd pmos_lvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ 64 fins: as the head
Ntap_slw_lower slw_lower tapp tap_low vss nmos_lvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ 64 fins: as the foot
Rtap_fst_raise fst_raise fst_ref {1.52e3*res_factor} $ with its three PMOS 6 times the arm to vmid, 190 Ohm under the lowering arm, so vmid takes no current
Rtap_fst_lower fst_ref fst_lower {1.71e3*res_factor} $ with foot and switch 6 times the arm to vmid
Rtap_slw_raise slw_raise slw_ref {1.52e3*res_factor} $ with its three PMOS 6 times the arm to vmid, 190 Ohm under the lowering arm, so vmid takes no current
Rtap_slw_lower slw_ref slw_lower {1.71e3*res_factor} $ with foot and switch 6 times the arm to vmid

* wire load
Cw_dac0 dac0 vss {cwire}
Cw_dac1 dac1 vss {cwire}
Cw_dac2 dac2 vss {cwire}
Cw_dac3 dac3 vss {cwire}
Cw_dac4 dac4 vss {cwire}
Cw_dac5 dac5 vss {cwire}
Cw_nb nb vss {cwire}
Cw_nbm nbm vss {cwire}
Cw_pb pb vss {cwire}
Cw_upm upm vss {cwire}
Cw_unm unm vss {cwire}
Cw_dnm dnm vss {cwire}
Cw_dnn dnn vss {cwire}
Cw_up_phase up_phase vss {cwire}
Cw_dn_phase dn_phase vss {cwire}
Cw_vmid vmid vss {cwire}
Cw_sl sl vss {cwire}
Cw_sr sr vss {cwire}
Cw_srn srn vss {cwire}
Cw_presetb presetb vss {cwire}
Cw_pdb pdb vss {cwire}
Cw_fst_ref fst_ref vss {cwire}
Cw_slw_ref slw_ref vss {cwire}
Cw_tap_supply tap_supply vss {cwire}
Cw_tap_high tap_high vss {cwire}
Cw_tap_low tap_low vss {cwire}
Cw_tappb tappb vss {cwire}
Cw_tapnb tapnb vss {cwire}
Cw_fst_raise fst_raise vss {cwire}
Cw_fst_lower fst_lower vss {cwire}
Cw_slw_raise slw_raise vss {cwire}
Cw_slw_lower slw_lower vss {cwire}
Cw_in_source in_source vss {cwire}
Cw_dac0_source dac0_source vss {cwire}
Cw_dac1_source dac1_source vss {cwire}
Cw_dac2_source dac2_source vss {cwire}
Cw_dac3_source dac3_source vss {cwire}
Cw_dac4_source dac4_source vss {cwire}
Cw_dac5_source dac5_source vss {cwire}
Cw_ref_source ref_source vss {cwire}
Cw_up_sink_source up_sink_source vss {cwire}
Cw_dn_sink_source dn_sink_source vss {cwire}
Cw_mir_source mir_source vss {cwire}
Cw_ref_switch_source ref_switch_source vss {cwire}
Cw_nbc nbc vss {cwire}
Cw_cas_feed_source cas_feed_source vss {cwire}
Cw_cas_low cas_low vss {cwire}
Cw_up_sink_drain up_sink_drain vss {cwire}
Cw_dn_sink_drain dn_sink_drain vss {cwire}
.ends cp
