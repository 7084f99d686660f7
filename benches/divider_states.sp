divm from each of its 16 flop states at ratio codes m = 3 to 7
.include ../cells/divm.sp

* divm's clock with the ring at the top of band 7 at ss (6.4 GHz), halved by div2
.param fclk=3.2e9 m_code=7
.param tclk={1/fclk}
.csparam fclk_run={fclk}
.param m0={m_code-2*floor(m_code/2)} m1={floor(m_code/2)-2*floor(m_code/4)} m2={floor(m_code/4)}

Vdd vdd 0 {vdd}

* A sine through a shared inverter gives src with no breakpoints to cut the time step,
* and clk rises near each (k + 1.25)*tclk. The sine holds at 0 V for its first cycle. Nodes
* without .ic start at 0 V under uic, and with the first rise at 0.25*tclk the feedback gate
* of some copies had not pulled next up through its four PMOS in series by then, so they
* left from another state than their own.
Vsine sine 0 sin({vdd/2} {vdd/2} {fclk} {tclk} 0 -90)
Nsrcp src sine vdd vdd pmos_lvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=5e-07 pdej=5e-07
Nsrcn src sine 0 0 nmos_lvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=5e-07 pdej=5e-07
Cw_src src 0 {cwire}

* ratio pins static, as pll_ctrl holds them between resets
Vm0 m0 0 {vdd*m0}
Vm1 m1 0 {vdd*m1}
Vm2 m2 0 {vdd*m2}

* One copy: divm clocked through div2's output inverter, out into the PFD and lock
* detector clock inputs (8 fins of gate), rst held low.
.subckt start vdd src m0 m1 m2 clk out
Nckp clk src vdd vdd pmos_lvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07
Nckn clk src 0 0 nmos_lvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07
Xdivm vdd 0 clk 0 m0 m1 m2 out divm
Nlp lo out vdd vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
Nln lo out 0 0 nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
Cw_clk clk 0 {cwire}
Cw_out out 0 {cwire}
Cw_lo lo 0 {cwire}
.ends start

* copy s starts with out, q1, q2, q3 at bits 3 to 0 of s
X0 vdd src m0 m1 m2 clk0 out0 start
X1 vdd src m0 m1 m2 clk1 out1 start
X2 vdd src m0 m1 m2 clk2 out2 start
X3 vdd src m0 m1 m2 clk3 out3 start
X4 vdd src m0 m1 m2 clk4 out4 start
X5 vdd src m0 m1 m2 clk5 out5 start
X6 vdd src m0 m1 m2 clk6 out6 start
X7 vdd src m0 m1 m2 clk7 out7 start
X8 vdd src m0 m1 m2 clk8 out8 start
X9 vdd src m0 m1 m2 clk9 out9 start
X10 vdd src m0 m1 m2 clk10 out10 start
X11 vdd src m0 m1 m2 clk11 out11 start
X12 vdd src m0 m1 m2 clk12 out12 start
X13 vdd src m0 m1 m2 clk13 out13 start
X14 vdd src m0 m1 m2 clk14 out14 start
X15 vdd src m0 m1 m2 clk15 out15 start

* slaves hold these while clk is low, and each master follows its input
.ic v(out0)=0 v(x0.xdivm.q0b)={vdd} v(x0.xdivm.q1)=0 v(x0.xdivm.q2)=0 v(x0.xdivm.q3)=0
+ v(x0.xdivm.f1_m)={vdd} v(x0.xdivm.f2_m)={vdd} v(x0.xdivm.f3_m)={vdd} v(x0.lo)={vdd} v(clk0)=0
.ic v(out1)=0 v(x1.xdivm.q0b)={vdd} v(x1.xdivm.q1)=0 v(x1.xdivm.q2)=0 v(x1.xdivm.q3)={vdd}
+ v(x1.xdivm.f1_m)={vdd} v(x1.xdivm.f2_m)={vdd} v(x1.xdivm.f3_m)={vdd} v(x1.lo)={vdd} v(clk1)=0
.ic v(out2)=0 v(x2.xdivm.q0b)={vdd} v(x2.xdivm.q1)=0 v(x2.xdivm.q2)={vdd} v(x2.xdivm.q3)=0
+ v(x2.xdivm.f1_m)={vdd} v(x2.xdivm.f2_m)={vdd} v(x2.xdivm.f3_m)=0 v(x2.lo)={vdd} v(clk2)=0
.ic v(out3)=0 v(x3.xdivm.q0b)={vdd} v(x3.xdivm.q1)=0 v(x3.xdivm.q2)={vdd} v(x3.xdivm.q3)={vdd}
+ v(x3.xdivm.f1_m)={vdd} v(x3.xdivm.f2_m)={vdd} v(x3.xdivm.f3_m)=0 v(x3.lo)={vdd} v(clk3)=0
.ic v(out4)=0 v(x4.xdivm.q0b)={vdd} v(x4.xdivm.q1)={vdd} v(x4.xdivm.q2)=0 v(x4.xdivm.q3)=0
+ v(x4.xdivm.f1_m)={vdd} v(x4.xdivm.f2_m)=0 v(x4.xdivm.f3_m)={vdd} v(x4.lo)={vdd} v(clk4)=0
.ic v(out5)=0 v(x5.xdivm.q0b)={vdd} v(x5.xdivm.q1)={vdd} v(x5.xdivm.q2)=0 v(x5.xdivm.q3)={vdd}
+ v(x5.xdivm.f1_m)={vdd} v(x5.xdivm.f2_m)=0 v(x5.xdivm.f3_m)={vdd} v(x5.lo)={vdd} v(clk5)=0
.ic v(out6)=0 v(x6.xdivm.q0b)={vdd} v(x6.xdivm.q1)={vdd} v(x6.xdivm.q2)={vdd} v(x6.xdivm.q3)=0
+ v(x6.xdivm.f1_m)={vdd} v(x6.xdivm.f2_m)=0 v(x6.xdivm.f3_m)=0 v(x6.lo)={vdd} v(clk6)=0
.ic v(out7)=0 v(x7.xdivm.q0b)={vdd} v(x7.xdivm.q1)={vdd} v(x7.xdivm.q2)={vdd} v(x7.xdivm.q3)={vdd}
+ v(x7.xdivm.f1_m)={vdd} v(x7.xdivm.f2_m)=0 v(x7.xdivm.f3_m)=0 v(x7.lo)={vdd} v(clk7)=0
.ic v(out8)={vdd} v(x8.xdivm.q0b)=0 v(x8.xdivm.q1)=0 v(x8.xdivm.q2)=0 v(x8.xdivm.q3)=0
+ v(x8.xdivm.f1_m)=0 v(x8.xdivm.f2_m)={vdd} v(x8.xdivm.f3_m)={vdd} v(x8.lo)=0 v(clk8)=0
.ic v(out9)={vdd} v(x9.xdivm.q0b)=0 v(x9.xdivm.q1)=0 v(x9.xdivm.q2)=0 v(x9.xdivm.q3)={vdd}
+ v(x9.xdivm.f1_m)=0 v(x9.xdivm.f2_m)={vdd} v(x9.xdivm.f3_m)={vdd} v(x9.lo)=0 v(clk9)=0
.ic v(out10)={vdd} v(x10.xdivm.q0b)=0 v(x10.xdivm.q1)=0 v(x10.xdivm.q2)={vdd} v(x10.xdivm.q3)=0
+ v(x10.xdivm.f1_m)=0 v(x10.xdivm.f2_m)={vdd} v(x10.xdivm.f3_m)=0 v(x10.lo)=0 v(clk10)=0
.ic v(out11)={vdd} v(x11.xdivm.q0b)=0 v(x11.xdivm.q1)=0 v(x11.xdivm.q2)={vdd} v(x11.xdivm.q3)={vdd}
+ v(x11.xdivm.f1_m)=0 v(x11.xdivm.f2_m)={vdd} v(x11.xdivm.f3_m)=0 v(x11.lo)=0 v(clk11)=0
.ic v(out12)={vdd} v(x12.xdivm.q0b)=0 v(x12.xdivm.q1)={vdd} v(x12.xdivm.q2)=0 v(x12.xdivm.q3)=0
+ v(x12.xdivm.f1_m)=0 v(x12.xdivm.f2_m)=0 v(x12.xdivm.f3_m)={vdd} v(x12.lo)=0 v(clk12)=0
.ic v(out13)={vdd} v(x13.xdivm.q0b)=0 v(x13.xdivm.q1)={vdd} v(x13.xdivm.q2)=0 v(x13.xdivm.q3)={vdd}
+ v(x13.xdivm.f1_m)=0 v(x13.xdivm.f2_m)=0 v(x13.xdivm.f3_m)={vdd} v(x13.lo)=0 v(clk13)=0
.ic v(out14)={vdd} v(x14.xdivm.q0b)=0 v(x14.xdivm.q1)={vdd} v(x14.xdivm.q2)={vdd} v(x14.xdivm.q3)=0
+ v(x14.xdivm.f1_m)=0 v(x14.xdivm.f2_m)=0 v(x14.xdivm.f3_m)=0 v(x14.lo)=0 v(clk14)=0
.ic v(out15)={vdd} v(x15.xdivm.q0b)=0 v(x15.xdivm.q1)={vdd} v(x15.xdivm.q2)={vdd} v(x15.xdivm.q3)={vdd}
+ v(x15.xdivm.f1_m)=0 v(x15.xdivm.f2_m)=0 v(x15.xdivm.f3_m)=0 v(x15.lo)=0 v(clk15)=0
.ic v(vdd)={vdd} v(src)={vdd}

* KLU factors this matrix of 16 copies in under half the time of the default solver
.option method=trap klu

* After the held cycle, six clocks cover the longest way into the cycle (five, from the
* walk of the logic), and three periods of m + 1 clocks follow, in which the post script
* finds the clock of every rise of out. Steps are held to 7.5 ps, about 42 a clock. The devices' charges lie far below
* chgtol, so the truncation error never limits the step and edges are resolved only by this
* cap. At 10 ps the run at ff stopped at the first clock edge with a time step too small, and
* 7.5 ps moves the edges of out by less than 2 ps from a run at 5 ps.
.control
set wr_singlescale
set wr_vecnames
foreach m 3 4 5 6 7
  alterparam m_code = $m
  reset
  let tclk = 1 / fclk_run
  let stop = (1 + 6 + 3 * ($m + 1) + 0.75) * tclk
  tran 7.5p $&stop 0 7.5p uic
  rusage all
  wrdata states_m$m v(vdd) v(clk0) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8) v(out9) v(out10) v(out11) v(out12) v(out13) v(out14) v(out15)
  destroy all
end
.endc
.end
