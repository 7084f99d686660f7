# Reference loss and holdover

When the reference stops, the next divided edge sets DN and nothing clears it, so Vdiff
fell by Icp·R = 0.28 V in about 10 ns and the oscillator ran down (finding D3). `pll_ctrl`
raises hold when it sees the loss, and hold clears the PFD (see the note on the PFD hold
input), so the pump idles and the control holds. Hold now rises at the first falling
divided edge that has seen no rising reference edge since the one before, which in lock
lies half a reference period after the missing edge. DN therefore pumps alone for about
half a period, and the filter keeps the charge of that one pulse as a step in Vdiff.

## The bench

`cp_refloss` runs bias, pfd, cp, lpf and lockdet at code 32 with the divided clock at
300 MHz throughout and the reference stopped after three edges. Hold rises 100 ps after
the falling divided edge half a period after the first missing reference edge, the 100 ps
standing for the logic's flop and output. FST and SLW carry the V2I pair biased as in
vco_bias, so its gate leakage is counted.

The post script `model/refloss.py` reads the deck's log and prints the held step
(`held_step_mv`, Vdiff 50 ns after hold less Vdiff half a period after the last reference
edge) and the frequency error that the step gives (`held_error_pct`, in per cent of
4.8 GHz). Kvco is the slope at the lock point of the band of lock at N = 16, found on the
corner's band curves in the loop parameters (`model/parameters/`, measured on the schematic
by the model bench) in the same way as the model bench finds it. A log without both Vdiff
figures, with a figure printed twice or with a failed run fails the script. The bench
entry in the sign-off configuration still names `model/deck_cpu.py` as its post script, so
for the runs below `model/refloss.py` was run by hand on each run folder:

```
signoff sim signoff/pll.toml cp_refloss --corner C --out build/signoff/gnoise.refloss.C
SIGNOFF_DIR=build/signoff/gnoise.refloss.C/spec/cp_refloss/C SIGNOFF_CORNER=C build/venv/bin/python model/refloss.py
```

| figure (schematic, deck of commit 874d73b) | tt | ss | ff |
|---|---|---|---|
| held Vdiff step, `held_step_mv` (mV) | -4.67 | -3.29 | -7.39 |
| band of lock at N = 16, Kvco there (GHz/V) | 4, 3.36 | 5, 2.75 | 3, 3.81 |
| held frequency error at code 32, `held_error_pct` (%) | -0.33 | -0.19 | -0.59 |
| Vdiff drift over the next 200 ns (uV/ns) | +0.008 | +0.15 | +0.0005 |
| common mode 50 ns after hold, from vdd/2 (mV) | -8.2 | -2.3 | -10.4 |
| common-mode drift over the next 200 ns (uV/ns) | -0.13 | +18.0 | -0.55 |
| DN under hold, largest (mV) | 1.24 | 1.33 | 1.28 |
| CPU (s) | 135 | 122 | 119 |

The held frequency stays within the plan's 1 % of its locked value at every corner. The
logic bench's reference-stop cases give -0.38 / -0.27 / -0.54 % around the loop model,
which is close to these figures. Note that the step is the charge of one DN pulse on the
filter, so it scales with the pump code. The start-up calibration sets 36, 44 and 29 at
N = 16 on nominal devices at tt, ss and ff (noise bench of commit 24f3bf2, see the note on
the jitter estimate), which gives about -0.37, -0.26 and -0.53 %. At ff the error would
reach 1 % only above code 54.

## Earlier version

Before the logic's fast hold the bench raised hold 100 ps after the fourth divided edge
without a reference, and DN pumped alone for four cycles (commit 3a80df9).

| figure (schematic, commit 3a80df9) | tt | ss | ff |
|---|---|---|---|
| Vdiff 50 ns after hold, from 0 before the loss | -26.1 mV | -18.3 mV | -40.9 mV |
| common mode 50 ns after hold, from vdd/2 | -28.2 mV | -17.6 mV | -34.5 mV |
| CPU | 119 s | 94 s | 103 s |

At the Kvco above those steps are about -1.8, -1.0 and -3.3 % of 4.8 GHz. While DN alone
is on, FST and SLW are pulled Icp·R apart across the filter resistor, so the common mode
also settled 18 to 35 mV low before hold froze it. With one pulse it settles 2 to 10 mV
low.

## Holdover at ss

At ss 125 C the common mode, not Vdiff, sets the holdover time. The pump's own off-state
leakage lifts it by about 18 uV/ns (`cp_idle`, with no V2I on FST and SLW, gives
18.8 uV/ns). From the 2.3 mV low start of this bench the common mode reaches vdd/2 +
25 mV after about 1.5 us, and from a locked common mode near vdd/2 after about 1.4 us.
At tt and ff it drifts by less than 1 uV/ns, so the control holds for far longer than any
relock.
