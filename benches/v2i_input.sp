V2I input capacitance across FST and SLW, the oscillator bias at the lock common mode
.include ../cells/bias.sp
.include ../cells/vco_bias.sp
.include ../cells/vco_cell.sp

.param band=5
.param bit2='floor(band/4)' bit1='floor(band/2)-2*floor(band/4)' bit0='band-2*floor(band/2)'
.option rshunt=1e12

Vdd vdd 0 {vdd}
Vpd pd 0 0

* control at vdd/2, a 1 V differential small signal split between FST and SLW
Vfst fst 0 dc {vdd/2} ac 0.5
Vslw slw 0 dc {vdd/2} ac 0.5 180
Vband0 band0_in 0 {vdd*bit0}
Rband0 band0_in band0 2k
Vband1 band1_in 0 {vdd*bit1}
Rband1 band1_in band1 2k
Vband2 band2_in 0 {vdd*bit2}
Rband2 band2_in band2 2k

* bias with the pump's reference as a resistor to vdd
Xbias vdd 0 pd iref_cp iref bias
Rcp_load vdd iref_cp 20k
Xvco_bias vdd 0 pd fst slw band0 band1 band2 iref pbias pband0 pband1 pband2 tail vco_bias

* Six stages held steered stand in for the ring, which has no stable operating point.
Vhigh high_in 0 {vdd}
Rhigh high_in high 1k
Vlow low_in 0 {vdd-0.25}
Rlow low_in low 1k
Xstage1 vdd 0 high low p1 n1 pbias tail pband0 pband1 pband2 vco_cell
Xstage2 vdd 0 high low p2 n2 pbias tail pband0 pband1 pband2 vco_cell
Xstage3 vdd 0 high low p3 n3 pbias tail pband0 pband1 pband2 vco_cell
Xstage4 vdd 0 high low p4 n4 pbias tail pband0 pband1 pband2 vco_cell
Xstage5 vdd 0 high low p5 n5 pbias tail pband0 pband1 pband2 vco_cell
Xstage6 vdd 0 high low p6 n6 pbias tail pband0 pband1 pband2 vco_cell

Cw_iref iref 0 {cwire}
Cw_iref_cp iref_cp 0 {cwire}
Cw_pbias pbias 0 {cwire}
Cw_tail tail 0 {cwire}
Cw_high high 0 {cwire}
Cw_low low 0 {cwire}

* 10 MHz lies in the loop's band and far below the V2I's pole
.control
set num_threads=1
ac lin 1 10meg 10meg
set wr_singlescale
set wr_vecnames
wrdata v2i_input.txt i(vfst) i(vslw)
rusage all
.endc
.end
