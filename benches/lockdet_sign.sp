PFD driving the lock detector, flags for a divided edge early, late or near
.include ../cells/pfd.sp
.include ../cells/lockdet.sp

* offset delays the divided edge after the reference edge
.param period=3.333n offset=-500p
* start puts both flags at 0 or 1 before the first edge, so a run shows each flag being written
.param start=0
.param tfirst=2.5n tsample={tfirst+4.5*period}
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
Xlock vdd 0 ref div up dn early late lockdet

* pump switch gates on every output
Nup_ln 0 up 0 0 nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
Nup_lp vdd up vdd vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
Nupb_ln 0 upb 0 0 nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
Nupb_lp vdd upb vdd vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
Ndn_ln 0 dn 0 0 nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
Ndn_lp vdd dn vdd vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
Ndnb_ln 0 dnb 0 0 nmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
Ndnb_lp vdd dnb vdd vdd pmos_rvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07

* logic inputs on the flags
Nearly_lp vdd early vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Nearly_ln 0 early 0 0 nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Nlate_lp vdd late vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Nlate_ln 0 late 0 0 nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07

* flag latches before the first edge
.ic v(early)={start*vdd} v(xlock.early_flagb)={(1-start)*vdd} v(late)={start*vdd} v(xlock.late_flagb)={(1-start)*vdd}

.tran 1p {tsample+10p} 0 5p uic

* flags as a fraction of the supply, half a period after the fourth reference edge
.meas tran early find par('v(early)/vdd') at={tsample}
.meas tran late find par('v(late)/vdd') at={tsample}

* flags before the first edge, still at start after the ramp
.meas tran early_before find par('v(early)/vdd') at={tfirst-550p}
.meas tran late_before find par('v(late)/vdd') at={tfirst-550p}

.end
