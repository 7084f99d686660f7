* differential Type II charge pump, 6-bit current code, common-mode correction and preset
.subckt cp vdd vss pd up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 preset tapp tapn iref fst slw

* reference input and code DAC
Nin iref iref vdd vdd pmos_rvt l=20n nfin=10 asej=9.18e-15 adej=9.18e-15 psej=3.38e-07 pdej=3.38e-07 $ 10 fins: 5 uA at 0.5 uA a fin, the DAC unit density
Ndac0 dac0 iref vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: 0.5 uA, code bit 0
Ndac1 dac1 iref vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: 1 uA, code bit 1
Ndac2 dac2 iref vdd vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins: 2 uA, code bit 2
Ndac3 dac3 iref vdd vdd pmos_rvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=2.84e-07 pdej=2.84e-07 $ 8 fins: 4 uA, code bit 3
Ndac4 dac4 iref vdd vdd pmos_rvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=5e-07 pdej=5e-07 $ 16 fins: 8 uA, code bit 4
Ndac5 dac5 iref vdd vdd pmos_rvt l=20n nfin=32 asej=2.94e-14 adej=2.94e-14 psej=9.32e-07 pdej=9.32e-07 $ 32 fins: 16 uA, code bit 5
Nsel0 dac0 icp0 nb vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: 0.5 uA select, 1 uA a fin at the low gate drive above nb
Nsel1 dac1 icp1 nb vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: 1 uA select, 1 uA a fin at the low gate drive above nb
Nsel2 dac2 icp2 nb vss nmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: 2 uA select, 1 uA a fin at the low gate drive above nb
Nsel3 dac3 icp3 nb vss nmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins: 4 uA select, 1 uA a fin at the low gate drive above nb
Nsel4 dac4 icp4 nb vss nmos_slvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=2.84e-07 pdej=2.84e-07 $ 8 fins: 8 uA select, 1 uA a fin at the low gate drive above nb
Nsel5 dac5 icp5 nb vss nmos_slvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=5e-07 pdej=5e-07 $ 16 fins: 16 uA select, 1 uA a fin at the low gate drive above nb

* sink reference, replica of a sink branch
Nref_switch nb vdd nbm vss nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins: replica of the sink switch
Nref nbm nb vss vss nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins: 16 uA at gm/ID 15

* source reference at a quarter of a branch, so the correction into pb gains 4 in each source
Nmir pb nb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: a quarter of the sink reference
Npref pb pb vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: a quarter of a source

* pump branches
Nup_source upm pb vdd vdd pmos_rvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=2.84e-07 pdej=2.84e-07 $ 8 fins: 16 uA at gm/ID 16, four times the source reference
Nup_charge fst upb upm vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins: as the sink switch, 40 mV at 16 uA
Nup_discharge slw up unm vss nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins: 30 mV at 16 uA
Nup_sink unm nb vss vss nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins: copy of the sink reference
Ndn_source dnm pb vdd vdd pmos_rvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=2.84e-07 pdej=2.84e-07 $ 8 fins: 16 uA at gm/ID 16, four times the source reference
Ndn_charge slw dnb dnm vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins: as the sink switch, 40 mV at 16 uA
Ndn_discharge fst dn dnn vss nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins: 30 mV at 16 uA
Ndn_sink dnn nb vss vss nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins: copy of the sink reference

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
.ends cp
