# Lock detector sample delay

The first estimate of a stacked stage took the stage as an inverter with a fanout of
six stacked fins (tau times 21, 27 ps at tt) and gave six stages. `lockdet_delay` at tt
then measured 131 ps from the clock edge to the flop's clock, against the 150 ps aimed
for, so a stage was 19.5 ps, about three FO4 delays of slvt (6.5 ps each). The sizing
script now takes a stage of three devices in series as three FO4 delays. That gives
seven stages and a measured 145 ps at tt. An odd number of stages inverts the clock, so
the first clock buffer takes the clock and the second makes its complement.

The stacked stages were later replaced by one 1-fin rvt inverter into a 200-fin gate,
which measured 151 ps at tt (see the note on the delay stack at ff).
