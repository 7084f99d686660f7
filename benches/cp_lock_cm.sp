Pump common mode over a long lock, both clocks at 300 MHz in phase and the common mode started 40 mV low
.include ../cells/bias.sp
.include ../cells/pfd.sp
.include ../cells/cp.sp
.include ../cells/lpf.sp
.include ../cells/vco_bias.sp

.param code=32 period=3.333n tfirst=2n
.param cm0={vdd/2-0.04} vdiff0=0 tstop=5.2u
.option method=trap minbreak=1e-15 rshunt=1e12
Vdd vdd 0 {vdd}

* code bits and static controls through the logic's 2 kOhm
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}
Vb0 b0s 0 {b0*vdd}
Vb1 b1s 0 {b1*vdd}
Vb2 b2s 0 {b2*vdd}
Vb3 b3s 0 {b3*vdd}
Vb4 b4s 0 {b4*vdd}
Vb5 b5s 0 {b5*vdd}
Rb0 b0s icp0 2k
Rb1 b1s icp1 2k
Rb2 b2s icp2 2k
Rb3 b3s icp3 2k
Rb4 b4s icp4 2k
Rb5 b5s icp5 2k
Vctl ctls 0 0
Rpd ctls pd 2k
Rpreset ctls preset 2k
Rhold ctls hold 2k

* bias with the oscillator bias as its second load
Xbias vdd 0 pd iref iref_vco bias

* both clocks from pulse sources through 100 Ohm into 4-fin inverters
Vref ref_src 0 pulse({vdd} 0 {tfirst} 20p 20p {period/2-20p} {period})
Vdiv div_src 0 pulse({vdd} 0 {tfirst} 20p 20p {period/2-20p} {period})
Rref ref_src ref_in 100
Rdiv div_src div_in 100
Nref_p ref ref_in vdd vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
Nref_n ref ref_in 0 0 nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
Ndiv_p div div_in vdd vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
Ndiv_n div div_in 0 0 nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07

Xpfd vdd 0 ref div hold up upb dn dnb pfd
Xcp vdd 0 pd up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 preset 0 0 iref fst slw cp
Xlpf vdd 0 fst slw lpf

* lock detector data inverters on UP and DN
Nup_lock_n 0 up 0 0 nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nup_lock_p vdd up vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ndn_lock_n 0 dn 0 0 nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ndn_lock_p vdd dn vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08

* the oscillator bias as the next stage, its V2I pair biased by its own sinks at 338 uA a side as in the loop;
* the band bits only steer the band DAC into the ring's tail line, so band 0 loads FST and SLW as any band does
Xv2i vdd 0 pd fst slw band0 band1 band2 iref_vco pbias pband0 pband1 pband2 tail vco_bias
Rband0 ctls band0 2k
Rband1 ctls band1 2k
Rband2 ctls band2 2k

* wire load on the bench's own nets
Cw_up up 0 {cwire}
Cw_upb upb 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_dnb dnb 0 {cwire}
Cw_fst fst 0 {cwire}
Cw_slw slw 0 {cwire}
Cw_iref iref 0 {cwire}
Cw_iref_vco iref_vco 0 {cwire}
Cw_pbias pbias 0 {cwire}
Cw_pband0 pband0 0 {cwire}
Cw_pband1 pband1 0 {cwire}
Cw_pband2 pband2 0 {cwire}
Cw_tail tail 0 {cwire}

.ic v(fst)={cm0+vdiff0/2} v(slw)={cm0-vdiff0/2} v(xlpf.zero)={cm0+vdiff0/2}

* The PFD's reset aborts on a tiny step when the step between edges may grow to 20 ps or more.
.tran 1p {tstop} 0 10p

* common mode over the first cycles, and its drift over the last microsecond
.param t1={tstop-1u} t2={tstop-0.5u}
.meas tran cm_start_v avg par('(v(fst)+v(slw))/2') from={tfirst} to={tfirst+10*period}
.meas tran cm_mid_v avg par('(v(fst)+v(slw))/2') from={t1} to={t2}
.meas tran cm_end_v avg par('(v(fst)+v(slw))/2') from={t2} to={tstop}
.meas tran cm_drift_mv_per_us param='1e3*(cm_end_v-cm_mid_v)/0.5'
.meas tran cm_end_mv param='1e3*(cm_end_v-vdd/2)'
.meas tran cm_min_late_v min par('(v(fst)+v(slw))/2') from={t1} to={tstop}
.meas tran cm_max_late_v max par('(v(fst)+v(slw))/2') from={t1} to={tstop}
.meas tran vdiff_end_mv avg par('1e3*(v(fst)-v(slw))') from={t2} to={tstop}
.end
