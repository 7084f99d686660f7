vco tuning point: one band and one Vdiff, loaded by both c2c copies
.include ../cells/bias.sp
.include ../cells/vco_bias.sp
.include ../cells/vco_cell.sp
.include ../cells/vco.sp
.include ../cells/c2c.sp

.param band=4 vdiff=0
.param bit2='floor(band/4)' bit1='floor(band/2)-2*floor(band/4)' bit0='band-2*floor(band/2)'

* supplies, the oscillator alone on Vdd
Vdd vdd 0 {vdd}
Vpd pd 0 0
Vaux vaux 0 {vdd}

* control and band inputs through 1 kOhm
Vfst fst_in 0 {vdd/2+vdiff/2}
Rfst fst_in fst 1k
Vslw slw_in 0 {vdd/2-vdiff/2}
Rslw slw_in slw 1k
Vband0 band0_in 0 {vdd*bit0}
Rband0 band0_in band0 1k
Vband1 band1_in 0 {vdd*bit1}
Rband1 band1_in band1 1k
Vband2 band2_in 0 {vdd*bit2}
Rband2 band2_in band2 1k

* reference current and oscillator
Xbias vaux 0 0 iref_cp iref bias
Vcp iref_cp_in 0 {vdd/2}
Rcp iref_cp_in iref_cp 1k
Xvco vdd 0 pd fst slw band0 band1 band2 iref outp outn vco

* converters and their next stages
Xc2c_div vaux 0 outp outn clk_div c2c
Xc2c_out vaux 0 outp outn clk_out c2c
Nload_div_p load_div clk_div vaux vaux pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
Nload_div_n load_div clk_div 0 0 nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
Nload_out_p load_out clk_out vaux vaux pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
Nload_out_n load_out clk_out 0 0 nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07

* Hold one stage apart for the operating point, so the ring starts at once.
.ic v(xvco.p3)={vdd} v(xvco.n3)={vdd-0.25}

.option method=trap
.save v(outp) v(outn) v(clk_div) v(xvco.pbias) i(Vdd) @n.xvco.xstage6.nloadp[vdssat]
.tran 2p 7n

.meas tran three_periods trig par('v(outp)-v(outn)') val=0 rise=1 td=3n targ par('v(outp)-v(outn)') val=0 rise=4 td=3n
.meas tran f_ghz param='3/three_periods/1e9'
.meas tran out_high max v(outp) from=3n to=7n
.meas tran out_low min v(outp) from=3n to=7n
.meas tran swing param='out_high-out_low'
.meas tran load_vsd param='vdd-out_low'
.meas tran load_vdsat min @n.xvco.xstage6.nloadp[vdssat] from=3n to=7n
.meas tran pbias avg v(xvco.pbias) from=3n to=7n
.meas tran supply avg i(Vdd) from=3n to=7n
.meas tran power_mw param='-supply*vdd*1e3'

* converter output as a fraction of the supply, 1 when the ring's swing is enough for it
.meas tran c2c_high max v(clk_div) from=3n to=7n
.meas tran c2c_low min v(clk_div) from=3n to=7n
.meas tran c2c_toggle param='(c2c_high-c2c_low)/vdd'
.end
