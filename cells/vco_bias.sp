* Oscillator bias: band DAC, V2I on FST and SLW, band finger gates, replica load control, bias filters
.subckt vco_bias vdd vss pd fst slw band0 band1 band2 iref pbias pband0 pband1 pband2 tail

* reference mirror, its gate line filtered before the DAC and the nbias copy
* The iref line takes the smallest capacitor, because only the 80 uA of bias charges it after power-down.
Nref iref iref vdd vdd pmos_rvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=5e-07 pdej=5e-07 $ 16 fins: 80 uA, 5 uA a fin like every copy
Rf_iref iref irefl {640k*res_factor}
Cf_iref irefl vdd {5p*cap_factor} $ to vdd, the copies' sources, so a supply step above the filter's corner leaves their Vsg held
Nnsource nbias_raw irefl vdd vdd pmos_rvt l=20n nfin=32 asej=2.94e-14 adej=2.94e-14 psej=9.32e-07 pdej=9.32e-07 $ 32 fins: 160 uA copy for the NMOS sinks
Nndiode nbias_raw nbias_raw vss vss nmos_rvt l=20n nfin=54 asej=4.96e-14 adej=4.96e-14 psej=1.53e-06 pdej=1.53e-06 $ 54 fins: 160 uA at gm/ID 18 for sink headroom
Rf_nbias nbias_raw nbias {320k*res_factor}
Cf_nbias nbias vss {10p*cap_factor} $ to vss, the sinks' sources

* band DAC, 135 uA a step into the tail diode on top of the V2I
* An NMOS switch on the drain side takes the band bit directly and needs no inverter.
Nstep0 step0 irefl vdd vdd pmos_rvt l=20n nfin=27 asej=2.48e-14 adej=2.48e-14 psej=7.97e-07 pdej=7.97e-07 $ 27 fins: 135 uA
Nswitch0 step0 band0 tail vss nmos_slvt l=20n nfin=54 asej=4.96e-14 adej=4.96e-14 psej=1.53e-06 pdej=1.53e-06 $ 54 fins: twice its source, for a small drop
Nstep1 step1 irefl vdd vdd pmos_rvt l=20n nfin=54 asej=4.96e-14 adej=4.96e-14 psej=1.53e-06 pdej=1.53e-06 $ 54 fins: 270 uA
Nswitch1 step1 band1 tail vss nmos_slvt l=20n nfin=108 asej=9.91e-14 adej=9.91e-14 psej=2.98e-06 pdej=2.98e-06 $ 108 fins: twice its source, for a small drop
Nstep2 step2 irefl vdd vdd pmos_rvt l=20n nfin=108 asej=9.91e-14 adej=9.91e-14 psej=2.98e-06 pdej=2.98e-06 $ 108 fins: 540 uA
Nswitch2 step2 band2 tail vss nmos_slvt l=20n nfin=216 asej=1.98e-13 adej=1.98e-13 psej=5.9e-06 pdej=5.9e-06 $ 216 fins: twice its source, for a small drop

* V2I, 338 uA a side, about +-152 uA over Vdiff +-0.2 V
Nv2ip mirror fst sfst vss nmos_slvt l=20n nfin=1274 asej=1.17e-12 adej=1.17e-12 psej=3.45e-05 pdej=3.45e-05 $ 1274 fins: 338 uA peak at Vgs 0.15 V, keeps the sink in saturation at FST 0.25 V
Nv2in dump slw sslw vss nmos_slvt l=20n nfin=1274 asej=1.17e-12 adej=1.17e-12 psej=3.45e-05 pdej=3.45e-05 $ 1274 fins: 338 uA peak at Vgs 0.15 V, keeps the sink in saturation at SLW 0.25 V
Rdegen sfst sslw {1.18k*res_factor}
Nsinkp sfst nbias vss vss nmos_rvt l=20n nfin=114 asej=1.05e-13 adej=1.05e-13 psej=3.15e-06 pdej=3.15e-06 $ 114 fins: 338 uA, a scaled bias diode
Nsinkn sslw nbias vss vss nmos_rvt l=20n nfin=114 asej=1.05e-13 adej=1.05e-13 psej=3.15e-06 pdej=3.15e-06 $ 114 fins: 338 uA, a scaled bias diode
Nmirror mirror mirror vdd vdd pmos_slvt l=20n nfin=133 asej=1.22e-13 adej=1.22e-13 psej=3.66e-06 pdej=3.66e-06 $ 133 fins: 338 uA at gm/ID 16, slvt and low Vsg so the V2I input keeps its Vds at the top of the common mode
Ndump dump dump vdd vdd pmos_slvt l=20n nfin=133 asej=1.22e-13 adej=1.22e-13 psej=3.66e-06 pdej=3.66e-06 $ 133 fins: matches the FST side
Nfine tail mirror vdd vdd pmos_slvt l=20n nfin=133 asej=1.22e-13 adej=1.22e-13 psej=3.66e-06 pdej=3.66e-06 $ 133 fins: 1:1 copy of the FST side

* tail diode
Ntail tail tail vss vss nmos_lvt l=20n nfin=108 asej=9.91e-14 adej=9.91e-14 psej=2.98e-06 pdej=2.98e-06 $ 108 fins: three quarters of a cell tail, so its own noise counts little

* band finger gates, pbias while the bit is set and vdd while it is clear
Npass0 pband0 band0 pbias vss nmos_lvt l=20n nfin=36 asej=3.3e-14 adej=3.3e-14 psej=1.04e-06 pdej=1.04e-06 $ 36 fins: four fins for each cell or replica cell it drives
Noff0 pband0 band0 vdd vdd pmos_lvt l=20n nfin=36 asej=3.3e-14 adej=3.3e-14 psej=1.04e-06 pdej=1.04e-06 $ 36 fins: four fins for each cell or replica cell it drives
Npass1 pband1 band1 pbias vss nmos_lvt l=20n nfin=36 asej=3.3e-14 adej=3.3e-14 psej=1.04e-06 pdej=1.04e-06 $ 36 fins: four fins for each cell or replica cell it drives
Noff1 pband1 band1 vdd vdd pmos_lvt l=20n nfin=36 asej=3.3e-14 adej=3.3e-14 psej=1.04e-06 pdej=1.04e-06 $ 36 fins: four fins for each cell or replica cell it drives
Npass2 pband2 band2 pbias vss nmos_lvt l=20n nfin=36 asej=3.3e-14 adej=3.3e-14 psej=1.04e-06 pdej=1.04e-06 $ 36 fins: four fins for each cell or replica cell it drives
Noff2 pband2 band2 vdd vdd pmos_lvt l=20n nfin=36 asej=3.3e-14 adej=3.3e-14 psej=1.04e-06 pdej=1.04e-06 $ 36 fins: four fins for each cell or replica cell it drives

* replica of three cells side by side, fully steered
Nrtail rsource tail vss vss nmos_lvt l=20n nfin=432 asej=3.97e-13 adej=3.97e-13 psej=1.17e-05 pdej=1.17e-05 $ 432 fins: cell tails, because pbias follows the replica's relative current noise
Nrpair replica vdd rsource vss nmos_slvt l=20n nfin=720 asej=6.61e-13 adej=6.61e-13 psej=1.95e-05 pdej=1.95e-05 $ 720 fins: cell pair devices
Nrload replica pbias vdd vdd pmos_slvt l=20n nfin=288 asej=2.64e-13 adej=2.64e-13 psej=7.84e-06 pdej=7.84e-06 $ 288 fins: cell loads
Nrload0 replica pband0 vdd vdd pmos_slvt l=20n nfin=72 asej=6.61e-14 adej=6.61e-14 psej=2.01e-06 pdej=2.01e-06 $ 72 fins: cells' bit 0 fingers
Nrload1 replica pband1 vdd vdd pmos_slvt l=20n nfin=144 asej=1.32e-13 adej=1.32e-13 psej=3.96e-06 pdej=3.96e-06 $ 144 fins: cells' bit 1 fingers
Nrload2 replica pband2 vdd vdd pmos_slvt l=20n nfin=288 asej=2.64e-13 adej=2.64e-13 psej=7.84e-06 pdej=7.84e-06 $ 288 fins: cells' bit 2 fingers

* swing reference near vdd - 0.25 V, mostly from resistors, which have no flicker noise
* The divider takes 0.66 of vdd, not the 0.62 that vref needs, and Nlower pulls vref back down. A fast
* supply step then grows the swing by a third of the step, which the ring's current growth nearly matches.
Nupper upper pd vdd vdd pmos_slvt l=20n nfin=128 asej=1.18e-13 adej=1.18e-13 psej=3.52e-06 pdej=3.52e-06 $ 128 fins: divider switch, off in power-down
Rupper upper vref {0.357k*res_factor}
Rlower vref vss {0.793k*res_factor}
Nlower vref nbias vss vss nmos_rvt l=20n nfin=32 asej=2.94e-14 adej=2.94e-14 psej=9.32e-07 pdej=9.32e-07 $ 32 fins: a scaled nbias diode, 91 uA at tt, 25 mV across the divider's 270 Ohm; the bias core's V/R current holds that over res_factor

* replica amplifier
Notap otamirror replica otatail vss nmos_lvt l=20n nfin=289 asej=2.65e-13 adej=2.65e-13 psej=7.87e-06 pdej=7.87e-06 $ 289 fins: 320 uA at gm/ID 26, lvt so its Vgs keeps the tail 0.1 V under pbias
Notan pbias vref otatail vss nmos_lvt l=20n nfin=289 asej=2.65e-13 adej=2.65e-13 psej=7.87e-06 pdej=7.87e-06 $ 289 fins: 320 uA at gm/ID 26, lvt so its Vgs keeps the tail 0.1 V under pbias
Notamirror otamirror otamirror vdd vdd pmos_slvt l=20n nfin=57 asej=5.23e-14 adej=5.23e-14 psej=1.61e-06 pdej=1.61e-06 $ 57 fins: 320 uA at gm/ID 11, slvt so the pair keeps its Vds
Notaload pbias otamirror vdd vdd pmos_slvt l=20n nfin=57 asej=5.23e-14 adej=5.23e-14 psej=1.61e-06 pdej=1.61e-06 $ 57 fins: 320 uA at gm/ID 11, slvt so the pair keeps its Vds
Notatail otatail nbias vss vss nmos_rvt l=20n nfin=216 asej=1.98e-13 adej=1.98e-13 psej=5.9e-06 pdej=5.9e-06 $ 216 fins: 640 uA, a scaled bias diode

* filter shorts while settle is high, so the slow filters charge within the bias wait
Nshort_iref_n iref settle irefl vss nmos_slvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=5e-07 pdej=5e-07 $ 16 fins: shorts a 320 kOhm filter resistor within a few ns
Nshort_iref_p iref settleb irefl vdd pmos_slvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=5e-07 pdej=5e-07 $ 16 fins: shorts a 320 kOhm filter resistor within a few ns
Nshort_nbias_n nbias_raw settle nbias vss nmos_slvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=5e-07 pdej=5e-07 $ 16 fins: shorts a 320 kOhm filter resistor within a few ns
Nshort_nbias_p nbias_raw settleb nbias vdd pmos_slvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=5e-07 pdej=5e-07 $ 16 fins: shorts a 320 kOhm filter resistor within a few ns

* settle timer: high with pd and for about 140 ns after pd falls at tt, 200 ns at ss
Nsettle_charge timer pdb vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fins: charges the timer while pd is high
Rsettle timer vss {5meg*res_factor}
Csettle timer vss {40f*cap_factor}
Nsettle_inv1p settleb timer vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fins: static control
Nsettle_inv1n settleb timer vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fins: static control
Nsettle_inv2p settle settleb vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fins: static control
Nsettle_inv2n settle settleb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fins: static control

* power-down
Npd_inv_p pdb pd vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fins: static control
Npd_inv_n pdb pd vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fins: static control
Npark_pbias pbias pdb vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fins: holds every ring load off, against leakage only
Npark_tail tail pd vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fins: holds every ring tail off, against leakage only
Npark_iref iref pdb vdd vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins: holds the iref line at vdd, so bias's leakage into its diode is not copied
Npark_nbias nbias_raw pd vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fins: holds the sinks off, against leakage only

* wire load
Cw_irefl irefl vss {cwire}
Cw_nbias_raw nbias_raw vss {cwire}
Cw_nbias nbias vss {cwire}
Cw_step0 step0 vss {cwire}
Cw_step1 step1 vss {cwire}
Cw_step2 step2 vss {cwire}
Cw_mirror mirror vss {cwire}
Cw_sfst sfst vss {cwire}
Cw_dump dump vss {cwire}
Cw_sslw sslw vss {cwire}
Cw_rsource rsource vss {cwire}
Cw_replica replica vss {cwire}
Cw_vref vref vss {cwire}
Cw_upper upper vss {cwire}
Cw_otamirror otamirror vss {cwire}
Cw_otatail otatail vss {cwire}
Cw_timer timer vss {cwire}
Cw_settle settle vss {cwire}
Cw_settleb settleb vss {cwire}
Cw_pdb pdb vss {cwire}
.ends vco_bias
