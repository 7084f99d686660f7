Charge pump hold drift with UP and DN low from Vdiff = +0.1 V
.include ../cells/bias.sp
.include ../cells/cp.sp
.include ../cells/lpf.sp

.param code=32
.option method=trap
Vdd vdd 0 {vdd}
Vdd_cp vdd_cp 0 {vdd}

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

* UP and DN held low by their drivers
Vlow_drive lowd 0 {vdd}
Vhigh_drive highd 0 0
Nup_p up lowd vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Nup_n up lowd 0 0 nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Nupb_p upb highd vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Nupb_n upb highd 0 0 nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Ndn_p dn lowd vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Ndn_n dn lowd 0 0 nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Ndnb_p dnb highd vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Ndnb_n dnb highd 0 0 nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07

Xcp vdd_cp 0 pd up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 preset 0 0 iref fst slw cp
Xlpf vdd 0 fst slw lpf

* start with the filter settled at Vdiff = +0.1 V
.param m={vdd/2}
.ic v(fst)={m+0.05} v(slw)={m-0.05} v(xlpf.zero)={m+0.05}

.tran 10p 105n

.meas tran vdiff_start find par('v(fst)-v(slw)') at=5n
.meas tran vdiff_end find par('v(fst)-v(slw)') at=105n
.meas tran drift_uv_per_ns param='1e6*(vdiff_end-vdiff_start)/100'
.meas tran cm_start find par('(v(fst)+v(slw))/2') at=5n
.meas tran cm_end find par('(v(fst)+v(slw))/2') at=105n
.meas tran cm_drift_uv_per_ns param='1e6*(cm_end-cm_start)/100'

* pump supply while idle, the 5 uA reference input included
.meas tran power_uw avg par('-1e6*vdd*i(vdd_cp)') from=5n to=105n
.end
