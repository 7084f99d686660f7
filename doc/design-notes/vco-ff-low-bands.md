# Low bands at ff with FST at its lowest

The vco_tune runs at ff (0.735 V, -40 C, res_factor 0.8) failed at Vdiff = -0.2 V in
band 0 and band 2 (the transient operating point did not converge), and band 1 ran at
only 1.68 GHz with its load out of triode (Vsd 0.162 V against Vdsat 0.135 V). At
Vdiff = +0.2 V the same bands ran normally.

An operating-point run of vco_bias with six steered stages and a 25 uA reference (what
the bias cell gave at ff at the time) showed the cause. With FST at 0.2675 V the V2I's
FST source sits at 0.117 V, so its sink drops to 19.4 uA of 24 uA, and the 11.3 uA
through the degeneration leaves only 8.1 uA on the FST side. The ring tail then falls
to under half of the band centre. Sinks of 14 lvt fins raised this only to 9.9 uA.

We moved one of the four base steps out of the V2I into a fixed 5 uA source on the tail
diode (Nfloor) and cut the sinks to 15 uA. The degeneration is unchanged, so the slope
stays, but the followers run at a lower current and the FST source sits higher. In the
same operating-point sweep (band 0, reference now 19.6 uA at ff) the tail diode current
over Vdiff = -0.2, 0 and +0.2 V became:

| Corner | 20 uA V2I, no floor (uA) | 15 uA V2I and floor (uA) |
|---|---|---|
| tt | 8.6, 16.9, 24.1 | 9.4, 17.1, 24.2 |
| ss | 11.7, 17.1, 20.9 | 12.4, 17.5, 21.8 |
| ff | 6.1, 17.9, 28.7 | 7.5, 18.0, 28.0 |

The FST sink at ff now loses 4 % at Vdiff = -0.2 V instead of 10 %, at a source voltage
of 0.147 V. With the smaller oscillator the ff runs at Vdiff = -0.2 V converge, and
band 0 runs at 1.20 GHz. The load still leaves triode there (Vsd 0.159 V against Vdsat
0.131 V in band 0), because the replica has to lift pbias to 0.41 V at so small a tail.
That part is still open.

The floor has since gone again. With the 8-fin slvt V2I mirror and 24 kOhm of degeneration (see
the note on the loop gain at ss), sinks of 7 fins at 20 uA keep the V2I's span within
10 % over a common mode of vdd/2 ± 50 mV at every corner, where the 15 uA sinks lost 21 %
at tt at vdd/2 - 50 mV, and the base of the band is the V2I alone once more.
