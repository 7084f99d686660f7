outbuf: reference at the output with the VCO clock stuck low or high and osc_off set
.include ../cells/outbuf.sp
.param tref={1/300e6}
.option method=trap

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* stuck clocks behind c2c-sized inverters
Vhigh high_src 0 {vdd}
Nlow_n clk_low high_src 0 0 nmos_rvt l=20n nfin=2
Nlow_p clk_low high_src vbench vbench pmos_rvt l=20n nfin=3
Vlow low_src 0 0
Nhigh_n clk_high low_src 0 0 nmos_rvt l=20n nfin=2
Nhigh_p clk_high low_src vbench vbench pmos_rvt l=20n nfin=3

Vref_src ref_src 0 PULSE({vdd} 0 50p 15p 15p {tref/2-15p} {tref})
Nref_n ref ref_src 0 0 nmos_rvt l=20n nfin=2
Nref_p ref ref_src vbench vbench pmos_rvt l=20n nfin=3

* bypass and osc_off set, out_en on
Vset set_src 0 {vdd}
Rsel set_src bypass 1k
Roff set_src osc_off 1k
Ren set_src out_en 1k

Xlow vdd 0 clk_low ref bypass out_en osc_off out_low outbuf
Xhigh vdd 0 clk_high ref bypass out_en osc_off out_high outbuf

* 10 fF and a BUFx4 input on each
Cload_low out_low 0 10f
Nload_low_n load_low out_low 0 0 nmos_rvt l=20n nfin=2
Nload_low_p load_low out_low vbench vbench pmos_rvt l=20n nfin=2
Cload_low_x load_low 0 1f
Cload_high out_high 0 10f
Nload_high_n load_high out_high 0 0 nmos_rvt l=20n nfin=2
Nload_high_p load_high out_high vbench vbench pmos_rvt l=20n nfin=2
Cload_high_x load_high 0 1f

* Start with the VCO side enabled, the reference side off and the gate closed, the
* state a stopped VCO can leave behind. osc_off must clear it. The run skips the
* operating point, because below about -20 C it fails with NaN on the latches.
.ic v(xlow.cm1)={vdd} v(xlow.cs1)=0 v(xlow.cm2)={vdd} v(xlow.cs2)=0
.ic v(xlow.rm1)=0 v(xlow.rs1)={vdd} v(xlow.rm2)=0 v(xlow.rs2)={vdd}
.ic v(xlow.ga)=0 v(xlow.gb)={vdd}
.ic v(xhigh.cm1)={vdd} v(xhigh.cs1)=0 v(xhigh.cm2)={vdd} v(xhigh.cs2)=0
.ic v(xhigh.rm1)=0 v(xhigh.rs1)={vdd} v(xhigh.rm2)=0 v(xhigh.rs2)={vdd}
.ic v(xhigh.ga)=0 v(xhigh.gb)={vdd}

.tran 1p 13.6n 0 5p uic

* frequency over two reference periods
.control
run
rusage all
let half = v(vdd)[0] / 2
meas tran low_span trig v(out_low) val=$&half rise=1 td=3n targ v(out_low) val=$&half rise=3 td=3n > /dev/null
meas tran high_span trig v(out_high) val=$&half rise=1 td=3n targ v(out_high) val=$&half rise=3 td=3n > /dev/null
let freq_clk_low = 2 / low_span
let freq_clk_high = 2 / high_span
echo "freq_clk_low = $&freq_clk_low"
echo "freq_clk_high = $&freq_clk_high"
.endc
.end
