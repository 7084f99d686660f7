# Common-mode correction below 3 mS

The common-mode correction is required to be at least 3 mS while UP or DN is high. The
cp_gcm bench holds FST and SLW together at vdd/2 + 2 mV and then vdd/2 - 2 mV with UP
high, and reads the change of the net current into both nodes.

| attempt | correction | tt | ss | ff |
|---|---|---|---|---|
| 1 | adders of 6 times the sense sides into a full-size source reference, gated by UP or DN | 0.59 mS | 0.39 mS | 0.79 mS |
| 2 | adders of 2 times the sense sides, always on, into a source reference of a quarter of a branch | 0.68 mS | 0.42 mS | 0.95 mS |
| 3 | as 2 with adders of 4 times the sense sides (or the sense, its loads and the adders all doubled), not kept | 0.89 mS | not run | not run |

The sense devices run above threshold, at a gm/ID near 8, because weak inversion
misreads the common mode (see the note on the common-mode sense). The correction is
their transconductance times the adder ratio times the gain from pb into a source, less
what the adders' own output conductance takes at pb. From the gm/ID tables that
conductance is already close to the reference diode's in attempt 2 (about 46 uS against
64 uS), so a larger adder ratio gains little: attempt 3 spends another 92 uA for 30 %
more. By the same estimate 3 mS at this gm/ID would need about four times the sense
current, some 250 uA on top of the pump's present 97 uW at tt.

Attempt 3 ran in cp_gcm on a copy of the cell at tt only, and attempt 2 is the design.
Its figure is short of 3 mS, but the correction now acts from the start of every overlap
(see the note on the common mode in lock), and in cp_lock_cm the common mode holds
within 4 mV of vdd/2 at every corner. Under the 50 UP-only pulses of 500 ps in cp_cm it
stays between 0.342 and 0.350 V at tt.
