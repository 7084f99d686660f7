pll_top powered down: supply current with the reference held low and running, and the parked levels
.include ../cells/bias.sp
.include ../cells/pfd.sp
.include ../cells/lockdet.sp
.include ../cells/cp.sp
.include ../cells/lpf.sp
.include ../cells/vco_bias.sp
.include ../cells/vco_cell.sp
.include ../cells/c2c.sp
.include ../cells/outbuf.sp
.include ../cells/div2.sp
.include ../cells/divm.sp
.include ../cells/vco.sp
.include ../cells/divider.sp
.include ../cells/pll_top.sp

* N = 16 at band 7 and its pump code, as a shutdown from lock leaves them. Band 7 takes every
* finger gate through its pass device, the hardest case for parking the loads.
.param period=3.333n tfirst=100n tstop={tfirst+12*period}
.param code=38 band=7 m=7
.option method=trap

* the macro alone on vdd
Vdd vdd 0 pwl(0 0 1n {vdd})
Vbench vbench 0 pwl(0 0 1n {vdd})

* controls as S_OFF drives them, through the logic's 2 kOhm
Vhigh high_drive 0 pwl(0 0 1n {vdd})
Vlow low_drive 0 0
Rpd high_drive pd 2k
Rpreset high_drive preset 2k
Rhold high_drive hold 2k
Rdiv_rst high_drive div_rst 2k
Rosc_off high_drive osc_off 2k
Rbypass low_drive bypass 2k
Rout_en low_drive out_en 2k

.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}
Vicp0 icp0_drive 0 {b0*vdd}
Vicp1 icp1_drive 0 {b1*vdd}
Vicp2 icp2_drive 0 {b2*vdd}
Vicp3 icp3_drive 0 {b3*vdd}
Vicp4 icp4_drive 0 {b4*vdd}
Vicp5 icp5_drive 0 {b5*vdd}
Ricp0 icp0_drive icp0 2k
Ricp1 icp1_drive icp1 2k
Ricp2 icp2_drive icp2 2k
Ricp3 icp3_drive icp3 2k
Ricp4 icp4_drive icp4 2k
Ricp5 icp5_drive icp5 2k

.param band0={band-2*floor(band/2)} band1={floor(band/2)-2*floor(band/4)} band2={floor(band/4)}
Vband0 band0_drive 0 {band0*vdd}
Vband1 band1_drive 0 {band1*vdd}
Vband2 band2_drive 0 {band2*vdd}
Rband0 band0_drive band0 2k
Rband1 band1_drive band1 2k
Rband2 band2_drive band2 2k

.param m0={m-2*floor(m/2)} m1={floor(m/2)-2*floor(m/4)} m2={floor(m/4)}
Vm0 m0_drive 0 {m0*vdd}
Vm1 m1_drive 0 {m1*vdd}
Vm2 m2_drive 0 {m2*vdd}
Rm0 m0_drive m0 2k
Rm1 m1_drive m1 2k
Rm2 m2_drive m2 2k

* reference low until tfirst, then 300 MHz through 100 Ohm
Vref ref_drive 0 pulse(0 {vdd} {tfirst} 20p 20p {period/2-20p} {period})
Rref ref_drive ref_in 100

Xpll vdd 0 ref_in pd preset 0 0 hold icp0 icp1 icp2 icp3 icp4 icp5 band0 band1 band2 m0 m1 m2
+ div_rst bypass out_en osc_off clk_out div_out early late pll_top

* output into 10 fF and a buffer input, the flags and div_out into one logic input each
Cload clk_out 0 10f
Nload_n load_out clk_out 0 0 nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Nload_p load_out clk_out vbench vbench pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Ndiv_n div_load div_out 0 0 nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ndiv_p div_load div_out vbench vbench pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nearly_n early_load early 0 0 nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nearly_p early_load early vbench vbench pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nlate_n late_load late 0 0 nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nlate_p late_load late vbench vbench pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08

* wire load on the bench's own nets
Cw_ref_in ref_in 0 {cwire}
Cw_clk_out clk_out 0 {cwire}
Cw_div_out div_out 0 {cwire}
Cw_early early 0 {cwire}
Cw_late late 0 {cwire}
Cw_load_out load_out 0 1f
Cw_div_load div_load 0 {cwire}
Cw_early_load early_load 0 {cwire}
Cw_late_load late_load 0 {cwire}

* No operating point converges for the whole macro at every corner, so the run powers up
* from zero (uic) with the supplies and controls ramped over 1 ns. The reference stays low
* for 100 ns, long enough for the nodes held only by leakage to settle at -40 C. At ff the
* first reference edge aborts the run with a 10 ps step limit, so the limit is 5 ps.
.option rshunt=1e12
.tran 1p {tstop} 0 5p uic

* static current before the first edge, then the average over ten reference periods
.meas tran idd_static avg i(Vdd) from={tfirst-20n} to={tfirst}
.meas tran idd_pd_ua param='-1e6*idd_static'
.meas tran idd_ref avg i(Vdd) from={tfirst+2*period} to={tstop}
.meas tran idd_pd_ref_ua param='-1e6*idd_ref'

* parked levels
.meas tran pbias_v find v(xpll.xvco.pbias) at={tfirst}
.meas tran vco_p_v find v(xpll.vco_p) at={tfirst}
.meas tran vco_n_v find v(xpll.vco_n) at={tfirst}
.meas tran clk_div_v find v(xpll.clk_div) at={tfirst}
.meas tran clk_vco_v find v(xpll.clk_vco) at={tfirst}
.meas tran vmid_v find v(xpll.xcp.vmid) at={tfirst}
.meas tran fst_v find v(xpll.fst) at={tfirst}
.meas tran slw_v find v(xpll.slw) at={tfirst}
.meas tran tail_v find v(xpll.xvco.tail) at={tfirst}
.meas tran clk_div_max_v max v(xpll.clk_div) from={tfirst} to={tstop}
.meas tran clk_div_min_v min v(xpll.clk_div) from={tfirst} to={tstop}
.end
