* noise bench check: the generator of noise_rc.txt
* Rf_one's thermal noise through a 100 kHz RC into 2 GHz/V, a bias core resistor into 0.1 GHz/V and a
* ring resistor into 0.05 GHz/V, summed as the bias deck sums its nets.
.subckt vco_bias line
Rf_one line 0 1meg
Cf_one line 0 1.5915494p
.ends
.subckt vco line side
Xbias line vco_bias
Rstage side 0 10k
Cstage side 0 1p
.ends
.subckt bias out
Rb out 0 20k
Cb out 0 1p
.ends
Xvco line side vco
Xbias core bias
Vnoise_in noise_in 0 dc 0 ac 1
Bfrequency obs_frequency 0 v=(2e9)*v(line)+(1e8)*v(core)+(5e7)*v(side)
.temp 27
.control
set wr_singlescale
set wr_vecnames
noise v(obs_frequency) Vnoise_in dec 10 1e3 1e9 1
setplot noise1
wrdata noise_rc.txt all
.endc
.end
