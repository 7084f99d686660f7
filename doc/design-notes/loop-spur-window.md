# Spur and power window past the end of the run

The first sign-off run of the whole loop gave no figures at ss: the bench stopped with
"window 1.2031114526455331e-06 to 1.5031114526455332e-06 s lies outside the data". The
bench took the spur and power window from the stop time that it had asked ngspice for,
but wrdata prints time to ten digits, so the last point read back as 1.5031114526e-06,
a few femtoseconds short of the stop time. At tt and ff the rounding happened to fall
the other way and the run passed.

The window now ends at the last point of the run itself. A unit test of the loop report
builds a run whose last point lies just short of its nominal stop, with a known lock edge,
supply current and clean carrier, and checks the lock time, the power and the spur.
Reprocessing the ss waveforms of that first run gave lock after 723.3 ns, a spur of
-66.72 dBc and 1.751 mW.
