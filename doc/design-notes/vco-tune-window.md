# vco_tune window too short for the slowest point

At ff in band 0 with Vdiff = -0.2 V the ring ran at about 1.1 GHz, and the f_ghz
measurement failed ("out of interval") because five periods did not fit between 3 and
7 ns. The bench now times three periods in the same window, which covers rings down to
about 1 GHz without a longer run.
