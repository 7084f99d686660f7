# Swing reference divider is steep

The replica amplifier compares the replica output with a tap on a chain of one-fin
devices (PMOS above, NMOS below). In the first operating-point runs at tt, 3 over 6
devices gave 0.488 V and 4 over 6 gave 0.366 V, so one device moved the swing by
0.12 V. The replica also could not follow a 0.488 V reference and stopped at 0.474 V.

We took 5 over 9 devices (0.453 V, a static swing of 0.25 V). The tap still depends on
the ratio of PMOS to NMOS resistance, so it should be watched at ss and ff.

To save instances the chain was later replaced by one slvt PMOS over two slvt NMOS, all
fully on, which taps 0.656 of vdd at tt (0.620 at ss, 0.675 at ff) against 0.647 (0.606,
0.674) for the chain.
