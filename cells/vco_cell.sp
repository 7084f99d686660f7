* Ring stage: NMOS pair and PMOS triode loads whose fingers follow the band
.subckt vco_cell vdd vss inp inn outp outn pbias tail pband0 pband1 pband2

* pair and tail
Ninp outn inp source vss nmos_slvt l=20n nfin=240 asej=2.2e-13 adej=2.2e-13 psej=6.55e-06 pdej=6.55e-06 $ 240 fins: 720 uA a side at gm/ID 18, 4 unit cells wide
Ninn outp inn source vss nmos_slvt l=20n nfin=240 asej=2.2e-13 adej=2.2e-13 psej=6.55e-06 pdej=6.55e-06 $ 240 fins: 720 uA a side at gm/ID 18, 4 unit cells wide
Ntail source tail vss vss nmos_lvt l=20n nfin=144 asej=1.32e-13 adej=1.32e-13 psej=3.96e-06 pdej=3.96e-06 $ 144 fins: 1440 uA at gm/ID 9, 1.33 times the tail diode

* loads, four steps always on
Nloadp outp pbias vdd vdd pmos_slvt l=20n nfin=96 asej=8.81e-14 adej=8.81e-14 psej=2.66e-06 pdej=2.66e-06 $ 96 fins: 720 uA at 0.25 V drop, Vsg 0.36 V
Nloadn outn pbias vdd vdd pmos_slvt l=20n nfin=96 asej=8.81e-14 adej=8.81e-14 psej=2.66e-06 pdej=2.66e-06 $ 96 fins: 720 uA at 0.25 V drop, Vsg 0.36 V

* band fingers, gates switched in vco_bias
Nload0p outp pband0 vdd vdd pmos_slvt l=20n nfin=24 asej=2.2e-14 adej=2.2e-14 psej=7.16e-07 pdej=7.16e-07 $ 24 fins: 180 uA step at 0.25 V drop
Nload0n outn pband0 vdd vdd pmos_slvt l=20n nfin=24 asej=2.2e-14 adej=2.2e-14 psej=7.16e-07 pdej=7.16e-07 $ 24 fins: 180 uA step at 0.25 V drop
Nload1p outp pband1 vdd vdd pmos_slvt l=20n nfin=48 asej=4.41e-14 adej=4.41e-14 psej=1.36e-06 pdej=1.36e-06 $ 48 fins: 360 uA step at 0.25 V drop
Nload1n outn pband1 vdd vdd pmos_slvt l=20n nfin=48 asej=4.41e-14 adej=4.41e-14 psej=1.36e-06 pdej=1.36e-06 $ 48 fins: 360 uA step at 0.25 V drop
Nload2p outp pband2 vdd vdd pmos_slvt l=20n nfin=96 asej=8.81e-14 adej=8.81e-14 psej=2.66e-06 pdej=2.66e-06 $ 96 fins: 720 uA step at 0.25 V drop
Nload2n outn pband2 vdd vdd pmos_slvt l=20n nfin=96 asej=8.81e-14 adej=8.81e-14 psej=2.66e-06 pdej=2.66e-06 $ 96 fins: 720 uA step at 0.25 V drop

* wire load
Csource source vss {cwire}
.ends vco_cell
