Bias output currents, supply power and start-up at the corner
.include ../cells/bias.sp

.option method=trap

* supplies ramp from zero, so the first core starts as at power-on
Vdd vdd 0 pwl(0 0 1n {vdd})
Vload_cp vload_cp 0 pwl(0 0 1n {vdd})
Vload_vco vload_vco 0 pwl(0 0 1n {vdd})

* power-down low through 1 kOhm
Vpd_drive pds 0 0
Rpd pds pd 1k

Xbias vdd 0 pd iref_cp iref_vco bias

* consumers' reference diodes, fed from their own supply so the bias power stands alone
Ncp_ref iref_cp iref_cp vload_cp vload_cp pmos_rvt l=20n nfin=10 asej=9.18e-15 adej=9.18e-15 psej=3.38e-07 pdej=3.38e-07
Nvco_ref iref_vco iref_vco vload_vco vload_vco pmos_rvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=5e-07 pdej=5e-07

* second core, held in power-down until pd falls at 20 ns
Vdd_wake vdd_wake 0 pwl(0 0 1n {vdd})
Vpd_wake pdw_drive 0 pwl(0 0 1n {vdd} 20n {vdd} 20.1n 0)
Rpd_wake pdw_drive pd_wake 1k
Xwake vdd_wake 0 pd_wake wake_cp wake_vco bias
Vwake_load_cp wake_load_cp 0 pwl(0 0 1n {vdd})
Vwake_load_vco wake_load_vco 0 pwl(0 0 1n {vdd})
Nwake_cp_ref wake_cp wake_cp wake_load_cp wake_load_cp pmos_rvt l=20n nfin=10 asej=9.18e-15 adej=9.18e-15 psej=3.38e-07 pdej=3.38e-07
Nwake_vco_ref wake_vco wake_vco wake_load_vco wake_load_vco pmos_rvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=5e-07 pdej=5e-07

.tran 10p 60n 0 20p uic

.meas tran iref_cp_ua avg par('-1e6*i(vload_cp)') from=50n to=60n
.meas tran iref_vco_ua avg par('-1e6*i(vload_vco)') from=50n to=60n
.meas tran power_uw avg par('-1e6*vdd*i(vdd)') from=50n to=60n
.meas tran pd_supply_ua avg par('-1e6*i(vdd_wake)') from=15n to=20n
.meas tran wake_cp_ua avg par('-1e6*i(vwake_load_cp)') from=50n to=60n
.meas tran wake_vco_ua avg par('-1e6*i(vwake_load_vco)') from=50n to=60n
.end
