c2c duty cycle and power, driven by the vco near 4.8 GHz
.include ../cells/bias.sp
.include ../cells/vco_bias.sp
.include ../cells/vco_cell.sp
.include $ROOT/cells/vco.sp
.include ../cells/c2c.sp

.param band=5 vdiff=0
.param bit2='floor(band/4)' bit1='floor(band/2)-2*floor(band/4)' bit0='band-2*floor(band/2)'

* supplies, the measured converter alone on Vdd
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

* oscillator with its reference current
Xbias vaux 0 0 iref_cp iref bias
Vcp iref_cp_in 0 {vdd/2}
Rcp iref_cp_in iref_cp 1k
Xvco vaux 0 pd fst slw band0 band1 band2 iref outp outn vco

* converters, each loaded by a 4-fin inverter
Xc2c vdd 0 outp outn clk c2c
Xc2c_other vaux 0 outp outn clk_other c2c
Nload_p load clk vaux vaux pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
Nload_n load clk 0 0 nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
Nload_other_p load_other clk_other vaux vaux pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
Nload_other_n load_other clk_other 0 0 nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07

* Hold one stage apart for the operating point, so the ring starts at once.
.ic v(xvco.p3)={vdd} v(xvco.n3)={vdd-0.25}

.option method=trap
.save v(clk) v(outp) v(outn) i(Vdd)
.tran 2p 6n

.meas tran period trig v(clk) val='vdd/2' rise=1 td=4n targ v(clk) val='vdd/2' rise=2 td=4n
.meas tran high_time trig v(clk) val='vdd/2' rise=1 td=4n targ v(clk) val='vdd/2' fall=1 td=4n
.meas tran f_ghz param='1/period/1e9'
.meas tran duty_pct param='100*(high_time>0 ? high_time : high_time+period)/period'
.meas tran supply avg i(Vdd) from=4n to=6n
.meas tran power_mw param='-supply*vdd*1e3'
.end
