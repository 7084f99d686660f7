PFD under hold: no output while hold is high, release, and clearing a set state
.include ../cells/pfd.sp

* the divided edge lags by 1 ns, so every cycle sets UP for 1 ns
.param period=3.333n offset=1n tfirst=2n
* Hold is on from the start over three reference edges and released 0.3 ns after one of them, while the
* reference is high. The next divided edge then leads, so DN is set from 1 ns after each reference edge
* to the next one, and hold is raised again 1 ns into the third of these DN pulses.
.param release={tfirst+2*period+0.3n} again={tfirst+4*period+2n}
.option method=trap minbreak=1e-15 rshunt=1e12
Vdd vdd 0 {vdd}

* clock sources behind inverters
Vref ref_src 0 pulse({vdd} 0 {tfirst} 15p 15p {period/2-15p} {period})
Vdiv div_src 0 pulse({vdd} 0 {tfirst+offset} 15p 15p {period/2-15p} {period})
Nref_p ref ref_src vdd vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
Nref_n ref ref_src 0 0 nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
Ndiv_p div div_src vdd vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
Ndiv_n div div_src 0 0 nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07

* hold from the logic through its output resistance, with a 20 ps edge
Vhold hold_drive 0 pwl(0 {vdd} {release} {vdd} {release+20p} 0 {again} 0 {again+20p} {vdd})
Rhold hold_drive hold 2k

Xpfd vdd 0 ref div hold up upb dn dnb pfd

* pump switch gates on every output
Nup_ln 0 up 0 0 nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
Nup_lp vdd up vdd vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
Nupb_ln 0 upb 0 0 nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
Nupb_lp vdd upb vdd vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
Ndn_ln 0 dn 0 0 nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
Ndn_lp vdd dn vdd vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
Ndnb_ln 0 dnb 0 0 nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
Ndnb_lp vdd dnb vdd vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07

* lock detector data inverters on UP and DN
Nup_lock_n 0 up 0 0 nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nup_lock_p vdd up vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ndn_lock_n 0 dn 0 0 nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ndn_lock_p vdd dn vdd vdd pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08

.tran 1p {tfirst+5.5*period}

* outputs under the first hold
.meas tran up_hold_max_mv max par('1e3*v(up)') from=1n to={release}
.meas tran dn_hold_max_mv max par('1e3*v(dn)') from=1n to={release}
.meas tran upb_hold_min_mv min par('1e3*v(upb)') from=1n to={release}
.meas tran dnb_hold_min_mv min par('1e3*v(dnb)') from=1n to={release}

* no set at the release, then the overlap on UP and the period less the offset plus the overlap on DN
.param half={vdd/2}
.meas tran up_release_max_mv max par('1e3*v(up)') from={release} to={tfirst+3*period-20p}
.meas tran up_after_ps integ par('1e12*u(v(up)-half)') from={tfirst+3*period-20p} to={tfirst+4*period-20p}
.meas tran dn_after_ps integ par('1e12*u(v(dn)-half)') from={tfirst+3*period-20p} to={tfirst+4*period-20p}

* hold raised while DN is set clears it, and nothing follows until the run ends
.meas tran dn_clear trig v(hold) val={half} rise=1 td={again-10p} targ v(dn) val={half} fall=1 td={again-10p}
.meas tran dn_clear_ps param='1e12*dn_clear'
.meas tran up_late_max_mv max par('1e3*v(up)') from={again+0.2n} to={tfirst+5.5*period}
.meas tran dn_late_max_mv max par('1e3*v(dn)') from={again+0.2n} to={tfirst+5.5*period}
.end
