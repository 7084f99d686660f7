div2 toggle check and power at one clock frequency
.include ../cells/div2.sp

.param fclk=4.8e9
.param tclk={1/fclk} vhalf={vdd/2}
.param first_edge=4 from_cycle=6 cycles=24
.param tstop={(from_cycle+cycles+1)*tclk}

Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* clock through a converter-sized inverter, clk rises just after each k*tclk
Vsrc src 0 pulse({vdd} 0 0 15p 15p {tclk/2-15p} {tclk})
Ndrvp clk src vdrv vdrv pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
Ndrvn clk src 0 0 nmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07
Cw_clk clk 0 {cwire}

* reset released half a cycle before edge first_edge
Vrst rst_src 0 pwl(0 {vdd} {(first_edge-0.5)*tclk} {vdd} {(first_edge-0.5)*tclk+15p} 0)
Rrst rst_src rst 1k

Xdut vdd 0 clk rst q qb div2

* divm clock input on q (21 fins of clock devices and clock inverter), a small gate on qb
Nlqp lq q vdrv vdrv pmos_lvt l=20n nfin=11 asej=1.01e-14 adej=1.01e-14 psej=3.65e-07 pdej=3.65e-07
Nlqn lq q 0 0 nmos_lvt l=20n nfin=10 asej=9.18e-15 adej=9.18e-15 psej=3.38e-07 pdej=3.38e-07
Nlbp lb qb vdrv vdrv pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Nlbn lb qb 0 0 nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Cw_q q 0 {cwire}
Cw_qb qb 0 {cwire}
Cw_lq lq 0 {cwire}
Cw_lb lb 0 {cwire}

* No operating point: with div2 in the deck it does not converge at ff, so rst
* sets the state during the first cycles instead.
.option method=trap
.tran 1p {tstop} 0 1p uic

* q is sampled in the last 5 % of every clock cycle k, just before clock rise k + 1.
* It must be high when k - first_edge is even and low when it is odd, so a missed or
* extra toggle anywhere in the window, or a q edge later than the next clock edge,
* gives divides = 0.
.func cycle(t) {floor(t/tclk)}
.func late(t) {t/tclk - cycle(t) > 0.95}
.func q_expected(t) {1 - (cycle(t) - first_edge) + 2*floor((cycle(t) - first_edge)/2)}
.meas tran divides min par('1 - late(time)*abs(u(v(q)-vhalf) - q_expected(time))')
+ from={from_cycle*tclk} to={(from_cycle+cycles)*tclk}
.meas tran power avg par('-vdd*i(vdd)') from={from_cycle*tclk} to={(from_cycle+cycles)*tclk}
.end
