PFD reset overlap, pulse widths and output edge skew
.include ../cells/pfd.sp

* offset delays the divided edge after the reference edge
.param period=3.333n offset=0
.param tfirst=4n tmeas={tfirst+3*period}
* Coincident source edges aborted on a tiny time step without minbreak.
.option method=trap minbreak=1e-15

* Newton finds no operating point at -40 C from its zero start, although one exists, so
* the run powers up from zero (uic) with the supply ramped over 1 ns, as the chip does.
Vdd vdd 0 pwl(0 0 1n {vdd})

* clock sources behind inverters
Vref ref_src 0 pulse({vdd} 0 {tfirst} 15p 15p {period/2-15p} {period})
Vdiv div_src 0 pulse({vdd} 0 {tfirst+offset} 15p 15p {period/2-15p} {period})
Nref_p ref ref_src vdd vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
Nref_n ref ref_src 0 0 nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
Ndiv_p div div_src vdd vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
Ndiv_n div div_src 0 0 nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07

* hold low through the logic's output resistance
Vhold hold_drive 0 0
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

.tran 1p {tmeas+period} 0 1p uic

* fourth comparison, one period from each pulse's own edge
.param half={vdd/2} up_start={tmeas-20p} dn_start={tmeas+offset-20p} both_start={tmeas+max(offset,0)-20p}
.meas tran up_ps integ par('1e12*u(v(up)-half)') from={up_start} to={up_start+period-40p}
.meas tran dn_ps integ par('1e12*u(v(dn)-half)') from={dn_start} to={dn_start+period-40p}
.meas tran overlap_ps integ par('1e12*u(v(up)-half)*u(v(dn)-half)') from={both_start} to={both_start+period-40p}

* clock edge to output edge
.meas tran ref_to_up trig v(ref) val={half} rise=1 td={up_start} targ v(up) val={half} rise=1 td={up_start}
.meas tran div_to_dn trig v(div) val={half} rise=1 td={dn_start} targ v(dn) val={half} rise=1 td={dn_start}
.meas tran ref_to_up_ps param='1e12*ref_to_up'
.meas tran div_to_dn_ps param='1e12*div_to_dn'

* complementary edges, positive when the complement is late
.meas tran up_rise_skew trig v(up) val={half} rise=1 td={up_start} targ v(upb) val={half} fall=1 td={up_start}
.meas tran up_fall_skew trig v(up) val={half} fall=1 td={up_start} targ v(upb) val={half} rise=1 td={up_start}
.meas tran dn_rise_skew trig v(dn) val={half} rise=1 td={dn_start} targ v(dnb) val={half} fall=1 td={dn_start}
.meas tran dn_fall_skew trig v(dn) val={half} fall=1 td={dn_start} targ v(dnb) val={half} rise=1 td={dn_start}

.end
