Reference lost after three edges: DN set by the next divided edge until the logic raises hold, then the control holds
.include ../cells/bias.sp
.include ../cells/pfd.sp
.include ../cells/cp.sp
.include ../cells/lpf.sp
.include ../cells/vco_bias.sp
.include ../cells/lockdet.sp

* The last reference edge is the third. pll_ctrl raises hold from the first falling divided edge that has seen
* no reference edge, half a period after the missing one; 100 ps stand for its flop and output.
.param code=32 period=3.333n tfirst=2n
.param tlast={tfirst+2*period} traise={tfirst+3.5*period+100p} tstop={traise+250n}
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

* bias with the oscillator bias as its second load
Xbias vdd 0 pd iref iref_vco bias

* reference for three cycles, divided clock throughout, from pulse and PWL sources through 100 Ohm into inverters
Vref ref_src 0 pwl(0 {vdd} {tfirst} {vdd} {tfirst+20p} 0 {tfirst+period/2} 0 {tfirst+period/2+20p} {vdd}
+ {tfirst+period} {vdd} {tfirst+period+20p} 0 {tfirst+1.5*period} 0 {tfirst+1.5*period+20p} {vdd}
+ {tlast} {vdd} {tlast+20p} 0 {tlast+period/2} 0 {tlast+period/2+20p} {vdd})
Vdiv div_src 0 pulse({vdd} 0 {tfirst} 20p 20p {period/2-20p} {period})
Rref ref_src ref_in 100
Rdiv div_src div_in 100
Nref_p ref ref_in vdd vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
Nref_n ref ref_in 0 0 nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
Ndiv_p div div_in vdd vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
Ndiv_n div div_in 0 0 nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07

* hold from the logic through its output resistance
Vhold hold_src 0 pwl(0 0 {traise} 0 {traise+20p} {vdd})
Rhold hold_src hold 2k

Xpfd vdd 0 ref div hold up upb dn dnb pfd
Xcp vdd 0 pd up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 preset 0 0 iref fst slw cp
Xlpf vdd 0 fst slw lpf
Xlock vdd 0 ref div up dn early late lockdet

* logic inputs on the flags
Nearly_lp vdd early vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Nearly_ln 0 early 0 0 nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Nlate_lp vdd late vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Nlate_ln 0 late 0 0 nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Cw_early early 0 {cwire}
Cw_late late 0 {cwire}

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

* both PFD states start clear, as the operating point can leave one set
.ic v(fst)={vdd/2} v(slw)={vdd/2} v(xlpf.zero)={vdd/2} v(xpfd.state_up)={vdd} v(xpfd.state_dn)={vdd}

* The PFD's reset aborts on a tiny step when the step between edges may grow to 20 ps or more,
* and this deck at ff even with 10 ps.
.tran 1p {tstop} 0 5p

* the step that DN takes before hold, and the drift over the last 200 ns of the hold
.param t1={traise+50n}
.meas tran vdiff_before_mv find par('1e3*(v(fst)-v(slw))') at={tlast+period/2}
.meas tran vdiff_hold_start_mv find par('1e3*(v(fst)-v(slw))') at={t1}
.meas tran vdiff_hold_end_mv find par('1e3*(v(fst)-v(slw))') at={tstop}
.meas tran vdiff_drift_uv_per_ns param='1e3*(vdiff_hold_end_mv-vdiff_hold_start_mv)/200'
.meas tran cm_hold_start_mv find par('1e3*((v(fst)+v(slw))/2-vdd/2)') at={t1}
.meas tran cm_hold_end_mv find par('1e3*((v(fst)+v(slw))/2-vdd/2)') at={tstop}
.meas tran cm_drift_uv_per_ns param='1e3*(cm_hold_end_mv-cm_hold_start_mv)/200'
.meas tran dn_hold_max_mv max par('1e3*v(dn)') from={traise+1n} to={tstop}
.meas tran up_hold_max_mv max par('1e3*v(up)') from={traise+1n} to={tstop}
.meas tran late_flag find par('v(late)/vdd') at={tstop}
.meas tran early_flag find par('v(early)/vdd') at={tstop}
.end
