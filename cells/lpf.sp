* differential second-order loop filter
.subckt lpf vdd vss fst slw

* zero
Rzero fst zero {17.5e3*res_factor}
Czero zero slw {5.7e-12*cap_factor}

* pole, C2 = Czero/21 counting the series pair of ground capacitors and the V2I's 11 fF across FST and SLW at tt
Cpole fst slw {(5.7e-12/21 - 50e-15 - 11e-15)*cap_factor}
Cground_fst fst vss {100e-15*cap_factor}
Cground_slw slw vss {100e-15*cap_factor}

* wire load
Cw_zero zero vss {cwire}
.ends lpf
