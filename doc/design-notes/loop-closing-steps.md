# Closing the loop

The loop was first closed with the behavioural oscillator and divider of
`benches/behavioural.sp` around the transistor bias, pfd, lockdet, cp, lpf, converters
and output buffer (bench `loop_stand_in_vco_divider`). The oscillator model is fitted
at tt to the transistor vco bench (band 5 at 4.82 GHz, 0.45 GHz a band, 2.4 GHz/V).

The first attempt stopped in the oscillator measurement: a `.meas` on a differential
vector (`v(vco_p,vco_n)`) is not accepted in ngspice, and the window was too short for
band 0. The measure now times the crossing of the two outputs over eight cycles in a
12 ns run. It then stopped on the kit buffer's netlist (see the note on the kit
buffer).

With those mended, a 300 ns run at tt started 1,010 ps early at the first reference
edge, overshot to +217 ps after 60 ns and settled towards +26 ps with a tail of about
100 ns; Vdiff came to within 1 mV of its final value in 100 ns. The common mode of FST
and SLW stayed between 0.313 and 0.338 V.

Swapping in the transistor oscillator and divider broke the operating point of the
whole loop (see the note on the operating point), so the run now starts with `uic`.
After that swap a 300 ns run at tt behaved as the stand-in one did: -1,010 ps at the
first reference edge, +226 ps at the overshoot, and 40 ps at 300 ns, still settling
with a tail of about 145 ns. The common mode stayed between 0.309 and 0.341 V and the
supply power during acquisition was 1.9 mW. Neither 300 ns run is long enough to
declare lock, which needs 90 reference cycles of hold after the lock edge.
