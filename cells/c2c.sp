* CML to CMOS: self-biased amplifier and two inverters
.subckt c2c vdd vss inp inn out

* amplifier
Ninp mirror inp source vss nmos_slvt l=20n nfin=12 asej=1.1e-14 adej=1.1e-14 psej=3.92e-07 pdej=3.92e-07 $ 12 fins: 25 uA at gm/ID 21
Ninn amp inn source vss nmos_slvt l=20n nfin=12 asej=1.1e-14 adej=1.1e-14 psej=3.92e-07 pdej=3.92e-07 $ 12 fins: 25 uA at gm/ID 21
Nmirror mirror mirror vdd vdd pmos_slvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=2.84e-07 pdej=2.84e-07 $ 8 fins: 25 uA at gm/ID 14
Nload amp mirror vdd vdd pmos_slvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=2.84e-07 pdej=2.84e-07 $ 8 fins: 25 uA at gm/ID 14
* The tail gate sits on the mirror diode, so more current lowers its own bias.
Ntail source mirror vss vss nmos_rvt l=20n nfin=14 asej=1.29e-14 adej=1.29e-14 psej=4.46e-07 pdej=4.46e-07 $ 14 fins: 50 uA at gm/ID 16

* inverters
Nfirstp middle amp vdd vdd pmos_rvt l=20n nfin=12 asej=1.1e-14 adej=1.1e-14 psej=3.92e-07 pdej=3.92e-07 $ 12 fins: trip point raised to the amplifier's mid swing
Nfirstn middle amp vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ 1 fin: trip point raised to the amplifier's mid swing
Nsecondp out middle vdd vdd pmos_rvt l=20n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=2.3e-07 pdej=2.3e-07 $ 6 fins: fanout 0.8 into an 8-fin load
Nsecondn out middle vss vss nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ 4 fins: fanout 0.8 into an 8-fin load

* wire load
Csource source vss {cwire}
Cmirror mirror vss {cwire}
Camp amp vss {cwire}
Cmiddle middle vss {cwire}
.ends c2c
