* Oscillator bias: band DAC, V2I on FST and SLW, band finger gates, replica load control
.subckt vco_bias vdd vss pd fst slw band0 band1 band2 iref pbias pband0 pband1 pband2 tail

* reference mirror
Nref iref iref vdd vdd pmos_rvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=5e-07 pdej=5e-07 $ 16 fins: 80 uA at gm/ID 11, four times the copies' current so its own noise and that of the bias output count a quarter
Nnsource nbias iref vdd vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins: 20 uA copy for the NMOS sinks
Nndiode nbias nbias vss vss nmos_rvt l=20n nfin=7 asej=6.43e-15 adej=6.43e-15 psej=2.57e-07 pdej=2.57e-07 $ 7 fins: 20 uA at gm/ID 18 for sink headroom

* band DAC, 5 uA a step into the tail diode on top of the V2I
* An NMOS switch on the drain side takes the band bit directly and needs no inverter.
Nstep0 step0 iref vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: 5 uA
Nswitch0 step0 band0 tail vss nmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: twice its source, for a small drop
Nstep1 step1 iref vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ 2 fins: 10 uA
Nswitch1 step1 band1 tail vss nmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins: twice its source, for a small drop
Nstep2 step2 iref vdd vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins: 20 uA
Nswitch2 step2 band2 tail vss nmos_slvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=2.84e-07 pdej=2.84e-07 $ 8 fins: twice its source, for a small drop

* V2I, 20 uA a side, about +-7.5 uA over Vdiff +-0.2 V
Nv2ip mirror fst sfst vss nmos_slvt l=20n nfin=76 asej=6.98e-14 adej=6.98e-14 psej=2.12e-06 pdej=2.12e-06 $ 76 fins: 20 uA peak at Vgs 0.15 V, keeps the sink in saturation at FST 0.25 V
Nv2in dump slw sslw vss nmos_slvt l=20n nfin=76 asej=6.98e-14 adej=6.98e-14 psej=2.12e-06 pdej=2.12e-06 $ 76 fins: 20 uA peak at Vgs 0.15 V, keeps the sink in saturation at SLW 0.25 V
Rdegen sfst sslw {24k*res_factor}
Nsinkp sfst nbias vss vss nmos_rvt l=20n nfin=7 asej=6.43e-15 adej=6.43e-15 psej=2.57e-07 pdej=2.57e-07 $ 7 fins: 20 uA from the 7-fin bias diode
Nsinkn sslw nbias vss vss nmos_rvt l=20n nfin=7 asej=6.43e-15 adej=6.43e-15 psej=2.57e-07 pdej=2.57e-07 $ 7 fins: 20 uA from the 7-fin bias diode
Nmirror mirror mirror vdd vdd pmos_slvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=2.84e-07 pdej=2.84e-07 $ 8 fins: 20 uA at gm/ID 16, slvt and low Vsg so the V2I input keeps its Vds at the top of the common mode
Ndump dump dump vdd vdd pmos_slvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=2.84e-07 pdej=2.84e-07 $ 8 fins: matches the FST side
Nfine tail mirror vdd vdd pmos_slvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=2.84e-07 pdej=2.84e-07 $ 8 fins: 1:1 copy of the FST side

* tail diode
Ntail tail tail vss vss nmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins: one ninth of a cell tail

* band finger gates, pbias while the bit is set and vdd while it is clear
Npass0 pband0 band0 pbias vss nmos_lvt l=20n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=2.3e-07 pdej=2.3e-07 $ 6 fins: one fin for each cell it drives
Noff0 pband0 band0 vdd vdd pmos_lvt l=20n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=2.3e-07 pdej=2.3e-07 $ 6 fins: one fin for each cell it drives
Npass1 pband1 band1 pbias vss nmos_lvt l=20n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=2.3e-07 pdej=2.3e-07 $ 6 fins: one fin for each cell it drives
Noff1 pband1 band1 vdd vdd pmos_lvt l=20n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=2.3e-07 pdej=2.3e-07 $ 6 fins: one fin for each cell it drives
Npass2 pband2 band2 pbias vss nmos_lvt l=20n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=2.3e-07 pdej=2.3e-07 $ 6 fins: one fin for each cell it drives
Noff2 pband2 band2 vdd vdd pmos_lvt l=20n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=2.3e-07 pdej=2.3e-07 $ 6 fins: one fin for each cell it drives

* replica of a whole cell, fully steered
Nrtail rsource tail vss vss nmos_lvt l=20n nfin=36 asej=3.3e-14 adej=3.3e-14 psej=1.04e-06 pdej=1.04e-06 $ 36 fins: a whole cell tail, because pbias follows the replica's relative current noise
Nrpair replica vdd rsource vss nmos_slvt l=20n nfin=60 asej=5.51e-14 adej=5.51e-14 psej=1.69e-06 pdej=1.69e-06 $ 60 fins: a cell pair device
Nrload replica pbias vdd vdd pmos_slvt l=20n nfin=24 asej=2.2e-14 adej=2.2e-14 psej=7.16e-07 pdej=7.16e-07 $ 24 fins: a cell load
Nrload0 replica pband0 vdd vdd pmos_slvt l=20n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=2.3e-07 pdej=2.3e-07 $ 6 fins: a cell's bit 0 finger
Nrload1 replica pband1 vdd vdd pmos_slvt l=20n nfin=12 asej=1.1e-14 adej=1.1e-14 psej=3.92e-07 pdej=3.92e-07 $ 12 fins: a cell's bit 1 finger
Nrload2 replica pband2 vdd vdd pmos_slvt l=20n nfin=24 asej=2.2e-14 adej=2.2e-14 psej=7.16e-07 pdej=7.16e-07 $ 24 fins: a cell's bit 2 finger

* swing reference near vdd - 0.25 V
Nupper vref pd vdd vdd pmos_slvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=2.84e-07 pdej=2.84e-07 $ 8 fins: divider top, off in power-down; eight fins a device for a quieter tap
Nlower0 vref vdd lower vss nmos_slvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=2.84e-07 pdej=2.84e-07 $ 8 fins: divider bottom, two in series
Nlower1 lower vdd vss vss nmos_slvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=2.84e-07 pdej=2.84e-07 $ 8 fins: divider bottom, two in series

* replica amplifier
Notap otamirror replica otatail vss nmos_lvt l=20n nfin=19 asej=1.74e-14 adej=1.74e-14 psej=5.81e-07 pdej=5.81e-07 $ 19 fins: 20 uA at gm/ID 26, lvt so its Vgs keeps the tail 0.1 V under pbias
Notan pbias vref otatail vss nmos_lvt l=20n nfin=19 asej=1.74e-14 adej=1.74e-14 psej=5.81e-07 pdej=5.81e-07 $ 19 fins: 20 uA at gm/ID 26, lvt so its Vgs keeps the tail 0.1 V under pbias
Notamirror otamirror otamirror vdd vdd pmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins: 20 uA at gm/ID 11, slvt so the pair keeps its Vds
Notaload pbias otamirror vdd vdd pmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins: 20 uA at gm/ID 11, slvt so the pair keeps its Vds
Notatail otatail nbias vss vss nmos_rvt l=20n nfin=14 asej=1.29e-14 adej=1.29e-14 psej=4.46e-07 pdej=4.46e-07 $ 14 fins: 40 uA, twice the bias diode

* power-down
Npd_inv_p pdb pd vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: static control
Npd_inv_n pdb pd vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: static control
Npark_pbias pbias pdb vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: holds every ring load off, against leakage only
Npark_tail tail pd vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: holds every ring tail off, against leakage only

* wire load
Cnbias nbias vss {cwire}
Cstep0 step0 vss {cwire}
Cstep1 step1 vss {cwire}
Cstep2 step2 vss {cwire}
Cmirror mirror vss {cwire}
Csfst sfst vss {cwire}
Cdump dump vss {cwire}
Csslw sslw vss {cwire}
Crsource rsource vss {cwire}
Creplica replica vss {cwire}
Cvref vref vss {cwire}
Clower lower vss {cwire}
Cotamirror otamirror vss {cwire}
Cotatail otatail vss {cwire}
Cpdb pdb vss {cwire}
.ends vco_bias
