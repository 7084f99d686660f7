divider ratio, clock-to-output delay and power at one ratio code m_code
.include ../cells/div2.sp
.include ../cells/divm.sp
.include ../cells/divider.sp

.param vdd=0.7 cwire=0.15e-15 res_factor=1 cap_factor=1
.param fclk=4.8e9 m_code=7
.param tclk={1/fclk} vhalf={vdd/2}
.param m0={m_code-2*floor(m_code/2)} m1={floor(m_code/2)-2*floor(m_code/4)} m2={floor(m_code/4)}

* out rises on clock edges first_edge + 2*(m_code+1)*n, measured at n = 1 and 2
.param first_edge=4
.param edge1={first_edge+2*(m_code+1)} edge2={first_edge+4*(m_code+1)}
.param tstop={(edge2+3)*tclk}

Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* clock through a converter-sized inverter, clk rises just after each k*tclk
Vsrc src 0 pulse({vdd} 0 0 15p 15p {tclk/2-15p} {tclk})
Ndrvp clk src vdrv vdrv pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
Ndrvn clk src 0 0 nmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07
Cw_clk clk 0 {cwire}

* reset released half a cycle before first_edge, ratio pins static
Vrst rst_src 0 pwl(0 {vdd} {(first_edge-0.5)*tclk} {vdd} {(first_edge-0.5)*tclk+15p} 0)
Rrst rst_src rst 1k
Vm0 m0_src 0 {vdd*m0}
Vm1 m1_src 0 {vdd*m1}
Vm2 m2_src 0 {vdd*m2}
Rm0 m0_src m0 1k
Rm1 m1_src m1 1k
Rm2 m2_src m2 1k

Xdut vdd 0 clk rst m0 m1 m2 out divider

* PFD and lock detector clock inputs, 8 fins of gate
Nlp lo out vdrv vdrv pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
Nln lo out 0 0 nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
Cw_out out 0 {cwire}
Cw_lo lo 0 {cwire}

* No operating point: with div2 in the deck it does not converge at ff, so rst
* sets the state during the first cycles instead.
.option method=trap
.tran 1p {tstop} 0 1p uic

* Edge times come out of integrals over fixed windows, so neither figure can fail.
* The period is the window less out's low time before rise 1 and its high time after
* rise 2. Out is low for at least two clock cycles before a rise and high for at least
* two after it at every ratio. The delay is out's low time less clk's low time, both
* counted from a quarter cycle before the clock edge.
.func high(x) {u(x-vhalf)}
.meas tran period_ps integ par('1e12*(1 - (time<(edge1+2)*tclk)*(1-high(v(out))) - (time>(edge2-1)*tclk)*high(v(out)))')
+ from={(edge1-1)*tclk} to={(edge2+2)*tclk}
.meas tran delay_ps integ par('1e12*(1 - high(v(out)) - (time<(edge1+0.25)*tclk)*(1-high(v(clk))))')
+ from={(edge1-0.25)*tclk} to={(edge1+2)*tclk}
.meas tran power avg par('-vdd*i(vdd)') from={edge1*tclk} to={edge2*tclk}
.end
