* Behavioural stand-ins for closing the loop before the transistor vco and divider (bench-only)

* vco: quadrature oscillator fitted at tt to the transistor vco bench (band 5 at 4.82 GHz, 0.45 GHz a band, 2.4 GHz/V)
.subckt vco vdd vss pd fst slw band0 band1 band2 iref outp outn
.param f_base=2.57e9 f_band=0.45e9 kvco=2.4e9 swing=0.21
Bband code vss V = (v(band0) > v(vdd) / 2) + 2 * (v(band1) > v(vdd) / 2) + 4 * (v(band2) > v(vdd) / 2)
Bomega omega vss V = 6.2832 * (f_base + f_band * v(code) + kvco * (v(fst) - v(slw)))
* amplitude held at 1 by the (1 - r^2) terms
Bx vss x I = 1e-12 * (-v(omega) * v(y) + 2e9 * (1 - v(x) * v(x) - v(y) * v(y)) * v(x))
Cx x vss 1e-12
By vss y I = 1e-12 * (v(omega) * v(x) + 2e9 * (1 - v(x) * v(x) - v(y) * v(y)) * v(y))
Cy y vss 1e-12
Bp outp vss V = v(vdd) - swing / 2 + swing / 2 * v(x)
Bn outn vss V = v(vdd) - swing / 2 - swing / 2 * v(x)
Riref vdd iref 35k
.ic v(x)=1 v(y)=0
.ends vco

* divider: XSPICE frequency divider with 1 ps bridges; the ratio is fixed by divide_ratio
.subckt divider vdd vss clk rst m0 m1 m2 out
.param divide_ratio=16
Bclk clk_logic vss V = v(clk) > v(vdd) / 2 ? 1 : 0
Aadc [clk_logic] [clk_digital] to_digital
Adiv clk_digital out_digital divide
Adac [out_digital] [out_ideal] to_analog
Rout out_ideal out 200
.model to_digital adc_bridge (in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
.model divide d_fdiv (div_factor={divide_ratio} high_cycles={divide_ratio / 2} i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.model to_analog dac_bridge (out_low=0 out_high=0.7 t_rise=15e-12 t_fall=15e-12)
.ends divider
