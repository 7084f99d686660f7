# Fine range half of the plan

With the first V2I (10 uA a side, 32 kOhm degeneration, ±5 uA at Vdiff ±0.2 V) the
vco_tune runs at tt gave 4.11 to 4.73 GHz in band 4 and 2.18 to 2.84 GHz in band 0,
about 1.5 GHz/V instead of the planned 3 GHz/V. The frequency rises more slowly than the
tail current, because the replica lets the swing grow with the current (0.20 to 0.24 V
in band 0).

We doubled the V2I's transconductance (20 uA a side, 16 kOhm), which also supplies the
four base steps, so the band DAC lost its fixed part. Band 4 then spans 3.59 to
4.89 GHz.

The V2I was later cut to 15 uA a side, with a fixed 5 uA source taking one of the base
steps, to give the FST sink more headroom at ff (see the note on the low bands at ff).

For the loop gain at ss the degeneration went to 24 kOhm and the sinks back to 20 uA (see
the note on the loop gain at ss). The vco bench at tt now gives 3.1 to 4.3 GHz/V over the
bands, falling with the band, because the ring's frequency grows more slowly than its
tail current.
