# Repeated time stamps in wrdata files

The first version of `read_waveforms` rejected any file where time did not strictly
increase. We checked it on a real ngspice file: a 400 ns transient of a phase-modulated
4.8 GHz carrier with pulse sources at 300 MHz, trap integration and a 4 ps maximum step,
written by `wrdata` with `wr_singlescale` and `wr_vecnames`. The reader refused the file.
It held 144 rows whose time stamp equalled the one before, all in short runs just after
the pulse sources' corners.

After a breakpoint ngspice takes steps down to about 1e-21 s. At wrdata's default of eight
digits after the decimal point these steps print as the same time (for example
3.16649970e-08 sixteen times in a row). With `set numdgt=15` the same run printed no repeats,
but at 1.5 us even fifteen digits resolve only about 1e-21 s, so repeats can still occur late
in a long loop run.

The reader now raises only when time goes backwards, and it keeps the last row of every
run of equal time stamps. The voltages within such a run differed by at most 2.6 uV in
that file, so nothing downstream changes. A unit test covers the merge, and a file whose
rows all share one time stamp still raises.
