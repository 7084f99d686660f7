Charge pump current at one code with FST and SLW held over the control range
.include ../cells/bias.sp
.include ../cells/cp.sp
.include ../cells/lpf.sp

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

* UP and DN windows, 10 ns each: up, dn at Vdiff 0, +0.2 V, -0.2 V
.param e=15p
Vup_drive upd 0 pwl(0 {vdd} 1n {vdd} {1n+e} 0 11n 0 {11n+e} {vdd} 21n {vdd} {21n+e} 0 31n 0 {31n+e} {vdd}
+ 41n {vdd} {41n+e} 0 51n 0 {51n+e} {vdd} 61n {vdd} {61n+e} 0)
Vdn_drive dnd 0 pwl(0 {vdd} 11n {vdd} {11n+e} 0 21n 0 {21n+e} {vdd} 31n {vdd} {31n+e} 0 41n 0 {41n+e} {vdd}
+ 51n {vdd} {51n+e} 0 61n 0 {61n+e} {vdd})
Nup_p up upd vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Nup_n up upd 0 0 nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Nupb_p upb up vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Nupb_n upb up 0 0 nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Ndn_p dn dnd vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Ndn_n dn dnd 0 0 nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Ndnb_p dnb dn vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Ndnb_n dnb dn 0 0 nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07

* Vdiff held by a floating source, so the common mode settles under its own correction
.param m={vdd/2}
Vhold fst slw pwl(0 0 20n 0 {20n+e} 0.2 40n 0.2 {40n+e} -0.2)
.ic v(fst)={m} v(slw)={m}
Xlpf vdd 0 fst slw lpf

Xcp vdd 0 pd up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 preset 0 0 iref fst_pin slw_pin cp
Vfst_pin fst_pin fst 0
Vslw_pin slw_pin slw 0

.tran 5p 60n

* pump current, the mean of the FST and SLW pin currents, over the last 5 ns of each window
.meas tran icp_up_ua avg par('0.5e6*(i(vfst_pin)-i(vslw_pin))') from=5n to=10n
.meas tran icp_dn_ua avg par('-0.5e6*(i(vfst_pin)-i(vslw_pin))') from=15n to=20n
.meas tran icp_up_high_ua avg par('0.5e6*(i(vfst_pin)-i(vslw_pin))') from=25n to=30n
.meas tran icp_dn_high_ua avg par('-0.5e6*(i(vfst_pin)-i(vslw_pin))') from=35n to=40n
.meas tran icp_up_low_ua avg par('0.5e6*(i(vfst_pin)-i(vslw_pin))') from=45n to=50n
.meas tran icp_dn_low_ua avg par('-0.5e6*(i(vfst_pin)-i(vslw_pin))') from=55n to=60n
.meas tran icp_mismatch_pct param='200*(icp_up_ua-icp_dn_ua)/(icp_up_ua+icp_dn_ua)'

* settled common mode against mid-supply
.meas tran cm_up_mv avg par('1e3*((v(fst)+v(slw))/2-m)') from=5n to=10n
.meas tran cm_up_high_mv avg par('1e3*((v(fst)+v(slw))/2-m)') from=25n to=30n
.end
