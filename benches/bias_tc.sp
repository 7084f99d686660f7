Bias output currents and supply power at the corner
.include ../cells/bias.sp

.option method=trap
Vdd vdd 0 {vdd}

* power-down low through 1 kOhm
Vpd_drive pds 0 0
Rpd pds pd 1k

Xbias vdd 0 pd iref_cp iref_vco bias

* consumers' reference diodes, fed from their own supply so the bias power stands alone
Vload_cp vload_cp 0 {vdd}
Vload_vco vload_vco 0 {vdd}
Ncp_ref iref_cp iref_cp vload_cp vload_cp pmos_rvt l=20n nfin=10 asej=9.18e-15 adej=9.18e-15 psej=3.38e-07 pdej=3.38e-07
Nvco_ref iref_vco iref_vco vload_vco vload_vco pmos_rvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=2.84e-07 pdej=2.84e-07

.tran 10p 20n

.meas tran iref_cp_ua avg par('-1e6*i(vload_cp)') from=15n to=20n
.meas tran iref_vco_ua avg par('-1e6*i(vload_vco)') from=15n to=20n
.meas tran power_uw avg par('-1e6*vdd*i(vdd)') from=15n to=20n
.end
