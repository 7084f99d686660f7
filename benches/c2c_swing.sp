c2c output against the ring swing at its input, for the usable-swing check of the crossings
.include ../cells/c2c.sp

* swing is the peak-to-peak of each input alone, centred 70 mV under vdd as the ring's
* outputs sit at their balance point
.param swing=0.08 fring=6e9 centre={vdd-0.07}

Vdd vdd 0 {vdd}

* ring outputs through the load resistance of a stage
Vp ring_p 0 sin({centre} {swing/2} {fring})
Vn ring_n 0 sin({centre} {-swing/2} {fring})
Rp ring_p inp 300
Rn ring_n inn 300

* converter into the 4-fin inverter of the next stage
Xc2c vdd 0 inp inn clk c2c
Nload_p load clk vdd vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
Nload_n load clk 0 0 nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
Cw_load load 0 {cwire}

.option method=trap
.tran 1p 3n

* converter output over the last 1.5 ns, as a fraction of the supply
.meas tran out_high max v(clk) from=1.5n to=3n
.meas tran out_low min v(clk) from=1.5n to=3n
.meas tran toggle param='(out_high-out_low)/vdd'
.end
