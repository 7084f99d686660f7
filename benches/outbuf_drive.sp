outbuf: power, edges, delay and duty cycle at 4.8 GHz into the output load
.include ../cells/outbuf.sp
.param tclk={1/4.8e9} tref={1/300e6}
.option method=trap

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* clocks behind c2c-sized inverters
Vclk_src clk_src 0 PULSE(0 {vdd} 0 15p 15p {tclk/2-15p} {tclk})
Nclk_n clk clk_src 0 0 nmos_rvt l=20n nfin=2
Nclk_p clk clk_src vbench vbench pmos_rvt l=20n nfin=3
Vref_src ref_src 0 PULSE({vdd} 0 50p 15p 15p {tref/2-15p} {tref})
Nref_n ref ref_src 0 0 nmos_rvt l=20n nfin=2
Nref_p ref ref_src vbench vbench pmos_rvt l=20n nfin=3

* VCO clock selected and enabled
Vsel sel_src 0 0
Rsel sel_src bypass 1k
Roff sel_src osc_off 1k
Ven en_src 0 {vdd}
Ren en_src out_en 1k

Xdut vdd 0 clk ref bypass out_en osc_off out outbuf

* 10 fF and a BUFx4 input
Cload out 0 10f
Nload_n load_x out 0 0 nmos_rvt l=20n nfin=2
Nload_p load_x out vbench vbench pmos_rvt l=20n nfin=2
Cload_x load_x 0 1f

* Start with the VCO clock selected and enabled. The run skips the operating point,
* because below about -20 C it fails with NaN on the latches of outbuf.
.ic v(xdut.cm1)={vdd} v(xdut.cs1)=0 v(xdut.cm2)={vdd} v(xdut.cs2)=0
.ic v(xdut.rm1)=0 v(xdut.rs1)={vdd} v(xdut.rm2)=0 v(xdut.rs2)={vdd}
.ic v(xdut.ga)={vdd} v(xdut.gb)=0

.tran 1p 4.3n 0 2p uic

* power over one reference period, the rest from one clock edge after 3 ns
* Each crossing is searched from the one before it, so the figures cannot pair
* edges of different cycles.
.control
run
rusage all
let vsupply = v(vdd)[0]
let half = vsupply / 2
let low = 0.2 * vsupply
let high = 0.8 * vsupply
meas tran supply avg i(vdd) from=0.8333n to=4.1667n > /dev/null
meas tran clk_up when v(clk)=$&half rise=1 td=3n > /dev/null
meas tran clk_down when v(clk)=$&half fall=1 td=$&clk_up > /dev/null
meas tran clk_next when v(clk)=$&half rise=1 td=$&clk_down > /dev/null
meas tran out_up when v(out)=$&half rise=1 td=$&clk_up > /dev/null
meas tran out_down when v(out)=$&half fall=1 td=$&out_up > /dev/null
meas tran out_next when v(out)=$&half rise=1 td=$&out_down > /dev/null
meas tran rise_start when v(out)=$&low rise=1 td=$&clk_up > /dev/null
meas tran rise_end when v(out)=$&high rise=1 td=$&rise_start > /dev/null
meas tran fall_start when v(out)=$&high fall=1 td=$&rise_end > /dev/null
meas tran fall_end when v(out)=$&low fall=1 td=$&fall_start > /dev/null
let power_uw = -supply * vsupply * 1e6
let rise_ps = (rise_end - rise_start) * 1e12
let fall_ps = (fall_end - fall_start) * 1e12
let delay_ps = (out_up - clk_up) * 1e12
let duty_pct = 100 * (out_down - out_up) / (out_next - out_up)
let duty_shift_pct = duty_pct - 100 * (clk_down - clk_up) / (clk_next - clk_up)
echo "power_uw = $&power_uw"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "delay_ps = $&delay_ps"
echo "duty_pct = $&duty_pct"
echo "duty_shift_pct = $&duty_shift_pct"
.endc
.end
