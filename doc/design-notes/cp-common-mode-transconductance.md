# Common-mode correction below 3 mS

The common-mode correction is required to be at least 3 mS while UP or DN is high. The
cp_gcm bench holds FST and SLW together at vdd/2 + 2 mV and then vdd/2 - 2 mV with UP
high, and reads 0.59 mS at tt, 0.39 mS at ss and 0.79 mS at ff.

The sense devices run above threshold, at a gm/ID near 8, because weak inversion
misreads the common mode (see the note on the common-mode sense). A transconductance of
3 mS at that gm/ID needs about 375 uA in the adders that feed the source reference,
against the 130 uA each that they carry now. Part of the adders' current is also lost in
their own output conductance at the reference node. This is still open. We expect a class-AB
stage between the sense and the adders to give the gain without the standing current,
but it has not been tried.

Even so, the correction keeps the common mode of the cp_cm pulse train (50 UP-only pulses
of 500 ps) within 15 mV of vdd/2 at tt and 19 mV at ss, so the common mode does not walk
away as in finding R7.
