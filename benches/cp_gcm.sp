Charge pump common-mode correction transconductance with UP high
.include ../cells/bias.sp
.include ../cells/cp.sp

.param code=32
.option method=trap
Vdd vdd 0 {vdd}

* code bits and static controls through 1 kOhm
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}
Vb0 b0s 0 {b0*vdd}
Vb1 b1s 0 {b1*vdd}
Vb2 b2s 0 {b2*vdd}
Vb3 b3s 0 {b3*vdd}
Vb4 b4s 0 {b4*vdd}
Vb5 b5s 0 {b5*vdd}
Rb0 b0s icp0 1k
Rb1 b1s icp1 1k
Rb2 b2s icp2 1k
Rb3 b3s icp3 1k
Rb4 b4s icp4 1k
Rb5 b5s icp5 1k
Vctl ctls 0 0
Rpd ctls pd 1k
Rpreset ctls preset 1k

* bias with the oscillator's reference diode as its second load
Xbias vdd 0 pd iref iref_vco bias
Nvco_ref iref_vco iref_vco vdd vdd pmos_rvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=2.84e-07 pdej=2.84e-07

* UP high throughout, FST and SLW held together at mid-supply +2 mV, then -2 mV
.param e=15p m={vdd/2}
Vup_drive upd 0 0
Vupb_drive upbd 0 {vdd}
Vlow_drive lowd 0 {vdd}
Vhigh_drive highd 0 0
Nup_p up upd vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Nup_n up upd 0 0 nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Nupb_p upb upbd vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Nupb_n upb upbd 0 0 nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Ndn_p dn lowd vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Ndn_n dn lowd 0 0 nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Ndnb_p dnb highd vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Ndnb_n dnb highd 0 0 nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Vfst fst 0 pwl(0 {m+2m} 10n {m+2m} {10n+e} {m-2m})
Vslw slw 0 pwl(0 {m+2m} 10n {m+2m} {10n+e} {m-2m})

Xcp vdd 0 pd up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 preset 0 0 iref fst slw cp

.tran 5p 20n

* net current into both nodes against the common mode
.meas tran cm_high_sum avg par('i(vfst)+i(vslw)') from=5n to=10n
.meas tran cm_low_sum avg par('i(vfst)+i(vslw)') from=15n to=20n
.meas tran gcm_ms param='-1e3*(cm_high_sum-cm_low_sum)/4e-3'
.end
