Pump mid-supply and control nodes coming back from power-down, preset and hold set
.include ../cells/bias.sp
.include ../cells/cp.sp
.include ../cells/lpf.sp
.include ../cells/vco_bias.sp
.option method=trap rshunt=1e12

* pd falls at 5 ns, as S_OFF hands over to S_BIAS, through the logic's 2 kOhm
Vdd vdd 0 {vdd}
Vpd pd_drive 0 pwl(0 {vdd} 5n {vdd} 5.02n 0)
Rpd pd_drive pd 2k
Vhigh high 0 {vdd}
Vlow low 0 0
Rpreset high preset 2k
Rup low up 2k
Rdn low dn 2k
Rupb high upb 2k
Rdnb high dnb 2k
Ricp0 low icp0 2k
Ricp1 low icp1 2k
Ricp2 low icp2 2k
Ricp3 low icp3 2k
Ricp4 low icp4 2k
Ricp5 high icp5 2k

* bias with the oscillator bias as its second load
Xbias vdd 0 pd iref iref_vco bias
Xcp vdd 0 pd up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 preset 0 0 iref fst slw cp
Xlpf vdd 0 fst slw lpf

* the oscillator bias as the next stage, its V2I pair biased by its own sinks at 338 uA a side as in the loop;
* the band bits only steer the band DAC into the ring's tail line, so band 0 loads FST and SLW as any band does
Xv2i vdd 0 pd fst slw band0 band1 band2 iref_vco pbias pband0 pband1 pband2 tail vco_bias
Rband0 low band0 2k
Rband1 low band1 2k
Rband2 low band2 2k

* wire load on the bench's own nets
Cw_fst fst 0 {cwire}
Cw_slw slw 0 {cwire}
Cw_iref iref 0 {cwire}
Cw_pbias pbias 0 {cwire}
Cw_pband0 pband0 0 {cwire}
Cw_pband1 pband1 0 {cwire}
Cw_pband2 pband2 0 {cwire}
Cw_tail tail 0 {cwire}
Cw_iref_vco iref_vco 0 {cwire}

.tran 10p 200n

* S_BIAS lasts 32 reference cycles (107 ns) after pd falls
.meas tran fst_start_v find v(fst) at=4n
.meas tran fst_bias_end_mv find par('1e3*(v(fst)-vdd/2)') at=112n
.meas tran vdiff_bias_end_uv find par('1e6*(v(fst)-v(slw))') at=112n
.meas tran t_cross when v(fst)={vdd/2-0.002} cross=1
.meas tran settle_2mv_ns param='(t_cross-5n)*1e9'
.end
