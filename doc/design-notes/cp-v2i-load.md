# The V2I as the pump's load

FST and SLW drive the V2I pair in vco_bias (Nv2ip and Nv2in, 1,274 slvt fins each). The
pump benches had loaded them with a 76-fin stand-in biased at 20 uA, a seventeenth of the
real gate, and the filter took no account of the V2I's own capacitance across FST and SLW
(design review, F6). The benches `pump`, `cp_taps`, `cp_refloss` and `cp_lock_cm` now
instance the vco_bias cell itself as the next stage, with the bias cell's iref_vco output
as its reference, so the pair is biased by its own sinks at 338 uA a side as in the loop.
The band bits are held low through the logic's 2 kOhm, because they only steer the band
DAC into the ring's tail line. The pump bench draws no mismatch on vco_bias, so that each
seed keeps the threshold shifts of bias, pfd, cp and lpf that the model bench draws.

## Input capacitance

`v2i_input` runs bias, vco_bias and six stages held steered at the lock common mode of
vdd/2, with a 1 V differential AC signal split between FST and SLW at 10 MHz. The post
script `model/v2i_input.py` prints the capacitance across FST and SLW that draws the same
differential current (`v2i_cin_diff_ff`). Capacitance from either input to ground counts
as the series pair of the two, as the filter's ground capacitors do.

| figure (schematic, `v2i_input` on commit 5c9319a) | tt | ss | ff |
|---|---|---|---|
| `v2i_cin_diff_ff` (fF) | 10.98 | 11.00 | 11.14 |

The source of each input device follows its gate through the degeneration, so the
differential capacitance is well below the gate's own. Cpole in `cells/lpf.sp` now leaves
out 11 fF, so that Cpole, the ground pair (50 fF) and the V2I add up to C1/21 = 271.4 fF
at tt. The model keeps C2 = C1/21 (`C1_NOMINAL / SPACING` in the model bench, and
`5.7e-12 * cap_factor / 21` in the loop script), which now matches the circuit exactly at
tt. Because the V2I's part does not scale with cap_factor, the circuit's C2 is 0.7 % below
the model's at ss and 1.1 % above it at ff.

## Hold and reference loss on the real load

The gate of the real pair leaks about seventeen times as much as the stand-in's, and the
hold drift of the pump bench (UP and DN both low, Vdiff at 0.1 V) and the held step of
`cp_refloss` were measured again on it.

| figure (schematic) | tt | ss | ff |
|---|---|---|---|
| Vdiff drift in hold, `hold_drift_uv_per_ns` of the pump bench (uV/ns) | -0.0050 | -0.0149 | -0.0074 |
| common-mode drift in hold, `hold_cm_drift_uv_per_ns` (uV/ns) | -0.26 | -0.17 | -0.55 |
| held Vdiff step on reference loss, `held_step_mv` (mV) | -4.72 | -3.36 | -7.39 |
| held frequency error, `held_error_pct` (%) | -0.33 | -0.19 | -0.59 |
| Vdiff drift over the 200 ns after hold (uV/ns) | -0.008 | +0.145 | +0.037 |
| common mode 50 ns after hold, from vdd/2 (mV) | -8.4 | -2.3 | -11.1 |
| CPU of `cp_refloss` (s) | 210 | 133 | 214 |

The pump bench ran on commit 149670e, `cp_refloss` on commit 51c4f0e at tt and on commit
149670e at ss and ff (the two share their cells). With the stand-in the hold drift was
-0.0015 / -0.034 / -0.0010 uV/ns and the held step -4.67 / -3.29 / -7.39 mV, so the
held step moves by about 2 % at most and the frequency error stays far inside the plan's 1 %.
The hold drift stays below 0.02 uV/ns at every corner, so over a 1 us hold Vdiff moves by
less than 20 uV.

`cp_taps` at tt reads the same held taps (+-100.21 mV), common mode and settling as before
(80.8, 153.1 and 91.5 ns), and its CPU rose from 8.8 to 20.3 s.

`cp_wake` and `cp_preset_hold` now take the same load. At tt on commit 149670e FST comes
within 2 mV of vdd/2 17.9 ns after pd falls (13.9 ns before), and at the end of S_BIAS it
lies 0.012 mV from vdd/2 with Vdiff at -3.6 uV (within 1 uV before). Under preset and
hold Vdiff stays within 5.2 uV of 0 over 100 ns (0.12 uV before), which we have not traced further; the wide pair's gate is
the only change on FST and SLW. The CPU of the two is 47 and 36 s. Both
are far inside what the band search and the count can see. These benches have not been run
at ss and ff on the real load.

## cp_lock_cm on the real load

`cp_lock_cm` runs both clocks in phase for 5.2 us. On the real load it stopped at tt on a
time step too small at 148.7 ns, about 50 ps after a reference edge. On the same deck over
the first 400 ns, the pump with the stand-in load ran through (57 s), and the pump before
the spill devices ran through on the real load (131 s). With a longest step of 5 ps the real
load ran through the first 200 ns, but that took 116 s, so the whole 5.2 us would cost about
50 CPU minutes. The pump bench's settling runs, also at zero offset, stopped in the same way
at ff on 11 of 31 seeds and each ran on a retry with the nominal nodesets or a 5 ps step. The
bench is left on the real load and has not been run through on these cells; a way around the
stop, for instance time points forced around each edge as in the pump bench, is still to be
found.
