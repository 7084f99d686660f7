Pump preset taps for the Kvco count: no tap, tapp, tapn, no tap, with the pump idle into the filter and the V2I gates
.include ../cells/bias.sp
.include ../cells/cp.sp
.include ../cells/lpf.sp
.include ../cells/vco_bias.sp
.option method=trap rshunt=1e12

* tapp at 0.5 us, tapn at 2.5 us, no tap from 4.5 us, each edge 20 ps through the logic's 2 kOhm
.param tapp_on=0.5u tapn_on=2.5u taps_off=4.5u tstop=6.5u
Vdd vdd 0 {vdd}
Vtapp tapp_drive 0 pwl(0 0 {tapp_on} 0 {tapp_on+20p} {vdd} {tapn_on} {vdd} {tapn_on+20p} 0)
Vtapn tapn_drive 0 pwl(0 0 {tapn_on} 0 {tapn_on+20p} {vdd} {taps_off} {vdd} {taps_off+20p} 0)
Rtapp tapp_drive tapp 2k
Rtapn tapn_drive tapn 2k

* preset and hold set, so UP and DN stay low; code 32
Vhigh high 0 {vdd}
Vlow low 0 0
Rpd low pd 2k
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
Xcp vdd 0 pd up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 preset tapp tapn iref fst slw cp
Xlpf vdd 0 fst slw lpf

* the oscillator bias as the next stage, its V2I pair biased by its own sinks at 338 uA a side as in the loop;
* the band bits only steer the band DAC into the ring's tail line, so band 0 loads FST and SLW as any band does
Xv2i vdd 0 pd fst slw band0 band1 band2 iref_vco pbias pband0 pband1 pband2 tail vco_bias
Rband0 low band0 2k
Rband1 low band1 2k
Rband2 low band2 2k

* wire load on the bench's own nets
* a second pump with preset low and FST and SLW held 0.1 V either side of mid-supply, for the leakage of
* the preset gates
Xcp_off vdd 0 pd up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 low tapp_off tapn_off iref_off fst_off slw_off cp
Nref_off iref_off iref vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Rtapp_off low tapp_off 2k
Rtapn_off low tapn_off 2k
Vfst_off fst_off 0 {vdd/2+0.1}
Vslw_off slw_off 0 {vdd/2-0.1}

Cw_fst fst 0 {cwire}
Cw_slw slw 0 {cwire}
Cw_iref iref 0 {cwire}
Cw_iref_vco iref_vco 0 {cwire}
Cw_pbias pbias 0 {cwire}
Cw_pband0 pband0 0 {cwire}
Cw_pband1 pband1 0 {cwire}
Cw_pband2 pband2 0 {cwire}
Cw_tail tail 0 {cwire}
Cw_tapp tapp 0 {cwire}
Cw_tapn tapn 0 {cwire}
Cw_iref_off iref_off 0 {cwire}
Cw_tapp_off tapp_off 0 {cwire}
Cw_tapn_off tapn_off 0 {cwire}

.ic v(fst)={vdd/2} v(slw)={vdd/2} v(xlpf.zero)={vdd/2}

.control
set num_threads=1

save all @n.xcp_off.npreset_fst_n[ids] @n.xcp_off.npreset_fst_p[ids] @n.xcp_off.npreset_slw_n[ids] @n.xcp_off.npreset_slw_p[ids]
tran 100p 6.5u 0 1n
let vdiff = v(fst) - v(slw)
let common = (v(fst) + v(slw)) / 2 - v(vdd) / 2

* held values over the last 100 ns of each step
meas tran held_none_before avg vdiff from=0.4u to=0.5u
meas tran held_tapp avg vdiff from=2.4u to=2.5u
meas tran held_tapn avg vdiff from=4.4u to=4.5u
meas tran held_none_after avg vdiff from=6.4u to=6.5u
meas tran cm_tapp avg common from=2.4u to=2.5u
meas tran cm_tapn avg common from=4.4u to=4.5u
meas tran cm_none avg common from=6.4u to=6.5u

* leakage of the open preset gates, each side, and all the second pump draws from FST and SLW
let preset_fst = @n.xcp_off.npreset_fst_n[ids] + @n.xcp_off.npreset_fst_p[ids]
let preset_slw = @n.xcp_off.npreset_slw_n[ids] + @n.xcp_off.npreset_slw_p[ids]
let fst_off = -i(vfst_off)
let slw_off = -i(vslw_off)
meas tran preset_leak_fst avg preset_fst from=6.4u to=6.5u
meas tran preset_leak_slw avg preset_slw from=6.4u to=6.5u
meas tran fst_leak avg fst_off from=6.4u to=6.5u
meas tran slw_leak avg slw_off from=6.4u to=6.5u

* settling, the last time Vdiff leaves 2 mV of its held value after each step
let error_tapp = abs(vdiff - held_tapp)
let error_tapn = abs(vdiff - held_tapn)
let error_none = abs(vdiff - held_none_after)
meas tran leave_tapp when error_tapp=2m cross=last from=0.5u to=2.5u
meas tran leave_tapn when error_tapn=2m cross=last from=2.5u to=4.5u
meas tran leave_none when error_none=2m cross=last from=4.5u to=6.5u
let settle_tapp_ns = (leave_tapp - 0.5u) * 1e9
let settle_tapn_ns = (leave_tapn - 2.5u) * 1e9
let settle_none_ns = (leave_none - 4.5u) * 1e9
let cycles_tapp = ceil(settle_tapp_ns / 3.333)
let cycles_tapn = ceil(settle_tapn_ns / 3.333)
let cycles_none = ceil(settle_none_ns / 3.333)

* the count windows of pll_ctrl, 32 reference cycles of wait and then 128 of count at each tap
meas tran count_tapp avg vdiff from=0.606667u to=1.033333u
meas tran count_tapn avg vdiff from=2.606667u to=3.033333u
let count_error_pct = 100 * ((count_tapp - count_tapn) / (held_tapp - held_tapn) - 1)

let held_none_before_mv = 1e3 * held_none_before
let held_tapp_mv = 1e3 * held_tapp
let held_tapn_mv = 1e3 * held_tapn
let held_none_after_mv = 1e3 * held_none_after
let cm_tapp_mv = 1e3 * cm_tapp
let cm_tapn_mv = 1e3 * cm_tapn
let cm_none_mv = 1e3 * cm_none
echo "vdiff_none_before_mv = $&held_none_before_mv"
echo "vdiff_tapp_mv = $&held_tapp_mv"
echo "vdiff_tapn_mv = $&held_tapn_mv"
echo "count_error_pct = $&count_error_pct"
echo "vdiff_none_after_mv = $&held_none_after_mv"
echo "cm_tapp_mv = $&cm_tapp_mv"
echo "cm_tapn_mv = $&cm_tapn_mv"
echo "cm_none_mv = $&cm_none_mv"
let preset_leak_fst_pa = 1e12 * abs(preset_leak_fst)
let preset_leak_slw_pa = 1e12 * abs(preset_leak_slw)
let fst_leak_pa = 1e12 * fst_leak
let slw_leak_pa = 1e12 * slw_leak
echo "preset_leak_fst_pa = $&preset_leak_fst_pa"
echo "preset_leak_slw_pa = $&preset_leak_slw_pa"
echo "fst_leak_pa = $&fst_leak_pa"
echo "slw_leak_pa = $&slw_leak_pa"
echo "settle_tapp_ns = $&settle_tapp_ns"
echo "settle_tapn_ns = $&settle_tapn_ns"
echo "settle_none_ns = $&settle_none_ns"
echo "settle_tapp_cycles = $&cycles_tapp"
echo "settle_tapn_cycles = $&cycles_tapn"
echo "settle_none_cycles = $&cycles_none"
rusage all
.endc
.end
