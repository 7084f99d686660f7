* Six-stage ring and its bias, tapped at the last stage for the two c2c copies
.subckt vco vdd vss pd fst slw band0 band1 band2 iref outp outn

Xbias vdd vss pd fst slw band0 band1 band2 iref pbias pband0 pband1 pband2 tail vco_bias

* ring, crossed once from the tapped stage back to the first
Xstage1 vdd vss outn outp p1 n1 pbias tail pband0 pband1 pband2 vco_cell
Xstage2 vdd vss p1 n1 p2 n2 pbias tail pband0 pband1 pband2 vco_cell
Xstage3 vdd vss p2 n2 p3 n3 pbias tail pband0 pband1 pband2 vco_cell
Xstage4 vdd vss p3 n3 p4 n4 pbias tail pband0 pband1 pband2 vco_cell
Xstage5 vdd vss p4 n4 p5 n5 pbias tail pband0 pband1 pband2 vco_cell
Xstage6 vdd vss p5 n5 outp outn pbias tail pband0 pband1 pband2 vco_cell

* load capacitors
* Every untapped output also carries the gates of the two c2c inputs that the tapped stage
* drives, folded into its capacitor, so that all six stages see the same load.
Ncap1p vss p1 vss vss nmos_slvt l=20n nfin=1314 asej=1.21e-12 adej=1.21e-12 psej=3.55e-05 pdej=3.55e-05 $ 1314 fins: the ring's speed with the cells 4 units wide, plus two c2c input gates
Ncap1n vss n1 vss vss nmos_slvt l=20n nfin=1314 asej=1.21e-12 adej=1.21e-12 psej=3.55e-05 pdej=3.55e-05 $ 1314 fins: the ring's speed with the cells 4 units wide, plus two c2c input gates
Ncap2p vss p2 vss vss nmos_slvt l=20n nfin=1314 asej=1.21e-12 adej=1.21e-12 psej=3.55e-05 pdej=3.55e-05 $ 1314 fins: the ring's speed with the cells 4 units wide, plus two c2c input gates
Ncap2n vss n2 vss vss nmos_slvt l=20n nfin=1314 asej=1.21e-12 adej=1.21e-12 psej=3.55e-05 pdej=3.55e-05 $ 1314 fins: the ring's speed with the cells 4 units wide, plus two c2c input gates
Ncap3p vss p3 vss vss nmos_slvt l=20n nfin=1314 asej=1.21e-12 adej=1.21e-12 psej=3.55e-05 pdej=3.55e-05 $ 1314 fins: the ring's speed with the cells 4 units wide, plus two c2c input gates
Ncap3n vss n3 vss vss nmos_slvt l=20n nfin=1314 asej=1.21e-12 adej=1.21e-12 psej=3.55e-05 pdej=3.55e-05 $ 1314 fins: the ring's speed with the cells 4 units wide, plus two c2c input gates
Ncap4p vss p4 vss vss nmos_slvt l=20n nfin=1314 asej=1.21e-12 adej=1.21e-12 psej=3.55e-05 pdej=3.55e-05 $ 1314 fins: the ring's speed with the cells 4 units wide, plus two c2c input gates
Ncap4n vss n4 vss vss nmos_slvt l=20n nfin=1314 asej=1.21e-12 adej=1.21e-12 psej=3.55e-05 pdej=3.55e-05 $ 1314 fins: the ring's speed with the cells 4 units wide, plus two c2c input gates
Ncap5p vss p5 vss vss nmos_slvt l=20n nfin=1314 asej=1.21e-12 adej=1.21e-12 psej=3.55e-05 pdej=3.55e-05 $ 1314 fins: the ring's speed with the cells 4 units wide, plus two c2c input gates
Ncap5n vss n5 vss vss nmos_slvt l=20n nfin=1314 asej=1.21e-12 adej=1.21e-12 psej=3.55e-05 pdej=3.55e-05 $ 1314 fins: the ring's speed with the cells 4 units wide, plus two c2c input gates
Ncap6p vss outp vss vss nmos_slvt l=20n nfin=1290 asej=1.18e-12 adej=1.18e-12 psej=3.49e-05 pdej=3.49e-05 $ 1290 fins: the ring's speed with the cells 4 units wide
Ncap6n vss outn vss vss nmos_slvt l=20n nfin=1290 asej=1.18e-12 adej=1.18e-12 psej=3.49e-05 pdej=3.49e-05 $ 1290 fins: the ring's speed with the cells 4 units wide

* power-down
* With the loads and tails off, outp held low and outn left high stop both c2c pairs. Holding n5
* low as well turns off the pair device that would pull outn down through outp.
Npark_outp outp pd vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: against load leakage only
Npark_n5 n5 pd vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: against load leakage only

* wire load
Cp1 p1 vss {cwire}
Cn1 n1 vss {cwire}
Cp2 p2 vss {cwire}
Cn2 n2 vss {cwire}
Cp3 p3 vss {cwire}
Cn3 n3 vss {cwire}
Cp4 p4 vss {cwire}
Cn4 n4 vss {cwire}
Cp5 p5 vss {cwire}
Cn5 n5 vss {cwire}
Cpbias pbias vss {cwire}
Cpband0 pband0 vss {cwire}
Cpband1 pband1 vss {cwire}
Cpband2 pband2 vss {cwire}
Ctail tail vss {cwire}
.ends vco
