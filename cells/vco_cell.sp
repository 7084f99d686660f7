* Ring stage: NMOS pair and PMOS triode loads whose fingers follow the band
.subckt vco_cell vdd vss inp inn outp outn pbias tail pband0 pband1 pband2

* pair and tail
Ninp outn inp source vss nmos_slvt l=20n nfin=60 asej=5.51e-14 adej=5.51e-14 psej=1.69e-06 pdej=1.69e-06 $ 60 fins: 180 uA a side at gm/ID 18
Ninn outp inn source vss nmos_slvt l=20n nfin=60 asej=5.51e-14 adej=5.51e-14 psej=1.69e-06 pdej=1.69e-06 $ 60 fins: 180 uA a side at gm/ID 18
Ntail source tail vss vss nmos_lvt l=20n nfin=36 asej=3.3e-14 adej=3.3e-14 psej=1.04e-06 pdej=1.04e-06 $ 36 fins: 360 uA at gm/ID 9, nine times the bias diode

* loads, four steps always on
Nloadp outp pbias vdd vdd pmos_slvt l=20n nfin=24 asej=2.2e-14 adej=2.2e-14 psej=7.16e-07 pdej=7.16e-07 $ 24 fins: 180 uA at 0.25 V drop, Vsg 0.36 V
Nloadn outn pbias vdd vdd pmos_slvt l=20n nfin=24 asej=2.2e-14 adej=2.2e-14 psej=7.16e-07 pdej=7.16e-07 $ 24 fins: 180 uA at 0.25 V drop, Vsg 0.36 V

* band fingers, gates switched in vco_bias
Nload0p outp pband0 vdd vdd pmos_slvt l=20n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=2.3e-07 pdej=2.3e-07 $ 6 fins: 45 uA step at 0.25 V drop
Nload0n outn pband0 vdd vdd pmos_slvt l=20n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=2.3e-07 pdej=2.3e-07 $ 6 fins: 45 uA step at 0.25 V drop
Nload1p outp pband1 vdd vdd pmos_slvt l=20n nfin=12 asej=1.1e-14 adej=1.1e-14 psej=3.92e-07 pdej=3.92e-07 $ 12 fins: 90 uA step at 0.25 V drop
Nload1n outn pband1 vdd vdd pmos_slvt l=20n nfin=12 asej=1.1e-14 adej=1.1e-14 psej=3.92e-07 pdej=3.92e-07 $ 12 fins: 90 uA step at 0.25 V drop
Nload2p outp pband2 vdd vdd pmos_slvt l=20n nfin=24 asej=2.2e-14 adej=2.2e-14 psej=7.16e-07 pdej=7.16e-07 $ 24 fins: 180 uA step at 0.25 V drop
Nload2n outn pband2 vdd vdd pmos_slvt l=20n nfin=24 asej=2.2e-14 adej=2.2e-14 psej=7.16e-07 pdej=7.16e-07 $ 24 fins: 180 uA step at 0.25 V drop

* wire load
Csource source vss {cwire}
.ends vco_cell
