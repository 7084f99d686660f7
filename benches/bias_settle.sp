Oscillator bias filters: settled within the bias wait, from power-down and from power-up
.include ../cells/bias.sp
.include ../cells/vco_bias.sp
.include ../cells/vco_cell.sp

* Two copies of bias and vco_bias, each loaded by six stages held steered. The first starts in
* power-down with its supply up, the second from zero with its supply ramped over 1 ns and pd high
* with it. pd falls at 30 ns in both; the sequencer's bias wait is then 64 reference cycles,
* 213.3 ns, by whose end every filtered node must be at the operating point with pd low.
.option rshunt=1e12
* With trapezoidal integration or 100 ps edges on pd, ngspice stops on a time step too small at a pd
* edge. This settling run takes gear, 1 ns edges and 20 ps steps, which move nothing that settles
* over 100 ns.
.option method=gear
Vfst fst 0 {vdd/2}
Vslw slw 0 {vdd/2}
Vband0 band0 0 0
Vband1 band1 0 0
Vband2 band2 0 {vdd}

* from power-down
Vdd vdd 0 {vdd}
Vpd pd_in 0 dc 0 pwl(0 {vdd} 30n {vdd} 31n 0)
Rpd pd_in pd 2k
Xbias vdd 0 pd iref_cp iref bias
Rcp vdd iref_cp 20k
Xvco_bias vdd 0 pd fst slw band0 band1 band2 iref pbias pband0 pband1 pband2 tail vco_bias
Vhigh high 0 {vdd}
Vlow low 0 {vdd-0.25}
Xstage1 vdd 0 high low p1 n1 pbias tail pband0 pband1 pband2 vco_cell
Xstage2 vdd 0 high low p2 n2 pbias tail pband0 pband1 pband2 vco_cell
Xstage3 vdd 0 high low p3 n3 pbias tail pband0 pband1 pband2 vco_cell
Xstage4 vdd 0 high low p4 n4 pbias tail pband0 pband1 pband2 vco_cell
Xstage5 vdd 0 high low p5 n5 pbias tail pband0 pband1 pband2 vco_cell
Xstage6 vdd 0 high low p6 n6 pbias tail pband0 pband1 pband2 vco_cell

* from power-up
Vdd_up vdd_up 0 dc 0 pwl(0 0 1n {vdd})
Vpd_up pd_up_in 0 dc 0 pwl(0 0 1n {vdd} 30n {vdd} 31n 0)
Rpd_up pd_up_in pd_up 2k
Xbias_up vdd_up 0 pd_up up_iref_cp up_iref bias
Rcp_up vdd_up up_iref_cp 20k
Xvco_bias_up vdd_up 0 pd_up fst slw band0 band1 band2 up_iref up_pbias up_pband0 up_pband1 up_pband2 up_tail vco_bias
Vhigh_up up_high 0 {vdd}
Vlow_up up_low 0 {vdd-0.25}
Xup_stage1 vdd_up 0 up_high up_low up_p1 up_n1 up_pbias up_tail up_pband0 up_pband1 up_pband2 vco_cell
Xup_stage2 vdd_up 0 up_high up_low up_p2 up_n2 up_pbias up_tail up_pband0 up_pband1 up_pband2 vco_cell
Xup_stage3 vdd_up 0 up_high up_low up_p3 up_n3 up_pbias up_tail up_pband0 up_pband1 up_pband2 vco_cell
Xup_stage4 vdd_up 0 up_high up_low up_p4 up_n4 up_pbias up_tail up_pband0 up_pband1 up_pband2 vco_cell
Xup_stage5 vdd_up 0 up_high up_low up_p5 up_n5 up_pbias up_tail up_pband0 up_pband1 up_pband2 vco_cell
Xup_stage6 vdd_up 0 up_high up_low up_p6 up_n6 up_pbias up_tail up_pband0 up_pband1 up_pband2 vco_cell

Cw_iref iref 0 {cwire}
Cw_pbias pbias 0 {cwire}
Cw_tail tail 0 {cwire}
Cw_up_iref up_iref 0 {cwire}
Cw_up_pbias up_pbias 0 {cwire}
Cw_up_tail up_tail 0 {cwire}

.control
* the operating point with pd low is where every filtered node must be at the end of the bias wait
op
let final_irefl = v(xvco_bias.irefl)
let final_nbias = v(xvco_bias.nbias)
let final_vref = v(xvco_bias.vref)
let final_tail = v(tail)
let final_pbias = v(pbias)
* then the first copy starts in power-down
let supply = v(vdd)
alter vpd dc = $&supply
tran 20p 300n 0 20p
let half = op1.supply / 2
meas tran settle_off_first when v(xvco_bias.settle)=$&half fall=1 from=30n
meas tran settle_off_second when v(xvco_bias_up.settle)=$&half fall=1 from=30n
let settle_off_ns = (settle_off_first - 30e-9) * 1e9
let settle_off_power_up_ns = (settle_off_second - 30e-9) * 1e9
echo "settle_off_ns = $&settle_off_ns"
echo "settle_off_power_up_ns = $&settle_off_power_up_ns"
* the timer's slow ramp meets inverters without hysteresis, so a second fall of settle would show as chatter
meas tran settle_last_first when v(xvco_bias.settle)=$&half fall=last from=30n
meas tran settle_last_second when v(xvco_bias_up.settle)=$&half fall=last from=30n
let chatter_ns = (settle_last_first - settle_off_first) * 1e9
let chatter_power_up_ns = (settle_last_second - settle_off_second) * 1e9
echo "settle_chatter_ns = $&chatter_ns"
echo "settle_chatter_power_up_ns = $&chatter_power_up_ns"
meas tran irefl_first find v(xvco_bias.irefl) at=243.3n
meas tran irefl_second find v(xvco_bias_up.irefl) at=243.3n
let first = abs(irefl_first - op1.final_irefl)
let second = abs(irefl_second - op1.final_irefl)
let err_irefl_mv = 1e3 * (first + second + abs(first - second)) / 2
echo "settle_error_irefl_mv = $&err_irefl_mv"
meas tran nbias_first find v(xvco_bias.nbias) at=243.3n
meas tran nbias_second find v(xvco_bias_up.nbias) at=243.3n
let first = abs(nbias_first - op1.final_nbias)
let second = abs(nbias_second - op1.final_nbias)
let err_nbias_mv = 1e3 * (first + second + abs(first - second)) / 2
echo "settle_error_nbias_mv = $&err_nbias_mv"
meas tran vref_first find v(xvco_bias.vref) at=243.3n
meas tran vref_second find v(xvco_bias_up.vref) at=243.3n
let first = abs(vref_first - op1.final_vref)
let second = abs(vref_second - op1.final_vref)
let err_vref_mv = 1e3 * (first + second + abs(first - second)) / 2
echo "settle_error_vref_mv = $&err_vref_mv"
meas tran tail_first find v(tail) at=243.3n
meas tran tail_second find v(up_tail) at=243.3n
let first = abs(tail_first - op1.final_tail)
let second = abs(tail_second - op1.final_tail)
let err_tail_mv = 1e3 * (first + second + abs(first - second)) / 2
echo "settle_error_tail_mv = $&err_tail_mv"
meas tran pbias_first find v(pbias) at=243.3n
meas tran pbias_second find v(up_pbias) at=243.3n
let first = abs(pbias_first - op1.final_pbias)
let second = abs(pbias_second - op1.final_pbias)
let err_pbias_mv = 1e3 * (first + second + abs(first - second)) / 2
echo "settle_error_pbias_mv = $&err_pbias_mv"
rusage all
.endc
.end
