* wrdata format check: the generator of wrdata_rc.txt
Vref ref 0 pulse(0 0.7 0 15p 15p 1.65n 3.333n)
R1 ref div 1k
C1 div 0 1p
.option method=trap
.control
set wr_singlescale
set wr_vecnames
tran 10p 10n
wrdata wrdata_full.txt v(ref) v(div) i(vref)
.endc
.end
