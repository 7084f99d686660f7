# What the loop sees in lock

The loop model runs on the pump's steady current (16.10 uA at code 32, tt), the band curve
of the preset's own VCO runs and the filter as drawn. The design review (F3) found that the
lock trajectory of the transistor loop does not follow it in its tail: the transistors cross
zero near reference edge 83 and undershoot by a few ps, where the model decays slowly from
above. We ran the loop bench once and a phase step in lock three times at tt, and fitted the model
to each run offline, with no further simulation.

| run (schematic, tt) | commit | what it shows | CPU (s) |
|---|---|---|---|
| `loop`, 1 ns start | 374f571 | lock 240 ns, step_error_pct 3.14, the review's tail | 1,756 |
| `loop_step`, started 30 ps off lock | 513b7f5 | the start's own settling mixed into the response | 1,524 |
| `loop_step`, 30 ps step 250 ns into the run | 2cff032 | the small-signal response in lock | 1,838 |
| `loop_step_early`, the reference's edges 30 ps earlier | 81a7b3e | the step of the other sign | 1,714 |

## The tail of the large step

Each candidate below was put into the per-cycle model alone, the model started from the
transistor run's band, Vdiff and first phase error, and the gap measured as an rms over
reference edges 30 to 90 and over the whole run (164 edges).

| model change | rms gap, edges 30 to 90 (ps) | rms gap, all edges (ps) |
|---|---|---|
| none | 7.23 | 8.44 |
| pump current x0.8 (the pulsed slope) | 21.05 | 33.81 |
| pump current or Kvco x1.1 | 8.76 | 9.34 |
| C2 x1.1 (the V2I's input capacitance) | 7.18 | 9.87 |
| C1 x0.9 | 4.90 | 6.87 |
| R x0.9 | 8.78 | 16.12 |
| loop delay +200 ps | 7.19 | 8.72 |
| the transistors' common mode fed in, 1.0 GHz/V to the VCO | 1.34 | 2.33 |

Kvco at the lock point is not the cause at tt. The loop sits at -36.6 mV in band 4, where
the segment of the model's curve (3.385 GHz/V) and the slope of a parabola through the
three points (3.349 GHz/V) differ by 1 %. C2 and the delay hardly move the tail, and the
pump's pulsed slope makes it much worse. What does fit is the control's common mode. The
1 ns step pulls it 12 mV below its settled 353.2 mV, and it recovers with a time constant
of about 30 reference cycles, so the VCO's common-mode gain adds a slow frequency ramp just
where the tail runs. With the transistor run's common mode averaged over each cycle and
fed to the model through a gain of 1.0 to 1.1 GHz/V (both fitted), and the pump at its
steady current, the gap falls from 8.44 to 2.3 ps rms. The model bench now measures that
gain at each corner from two ring runs with the common mode 10 mV either side of vdd/2
(`vco_kcm_ghz_per_v`): 0.881, 0.733 and 0.831 GHz/V at tt, ss and ff (commits 2c96d20 and 81a7b3e),
about a quarter of Kvco. The per-cycle model does not yet carry the common mode,
since its dynamics are the pump's and have no block measurement in the model bench.

## A small step in lock

The first step run started 30 ps off lock, and its common mode rose 3.2 mV from the
preset's vdd/2 over the first 20 edges. That settling looks like extra loop gain, so the fit
gave 1.71 times the model's fc. The second run starts on the divided edge and moves the
reference's edges 30 ps later 250 ns in. The linear loop of the model's parameters (16.10
uA, 3.385 GHz/V, R, C1, C2, the V2I pole, half a period plus the divider's 100 ps of delay)
is then scaled in Icp·Kvco until its response fits the 120 edges after the step, with the
step, an offset of Vdiff and a constant fitted by least squares at each scale.

| figure (`signoff sim signoff/pll.toml loop_step --corner tt_0p70v_25c`, commit 2cff032) | transistors | per-cycle model |
|---|---|---|
| fitted loop gain over the model's | 1.233 | 0.998 |
| fitted fc (MHz) | 10.791 | 8.904 |
| rms residual of the fit (ps) | 0.36 | 0.43 |
| overshoot after the step, from the offset before it (ps) | +7.23 (edge 89) | +11.91 (edge 90) |

So the transistor loop in lock runs about 1.2 times faster than the model (fc ratio 1.212)
after a step that leaves the divided edge early, against the plan's 10 %. The figure holds when the fit is changed: over the first 60, 90 or
120 edges, and with or without a ramp, the scale stays within 1.19 to 1.24 whenever the
fitted step comes out within 1 ps of its true 30 ps. The step also pulls the common mode
2.35 mV down within four edges, which recovers over about 15 edges. Fed in as above at 0.5
to 1.5 GHz/V, that common mode does not explain the faster response, so the cause is still
open. The pulsed slope of the pump (0.814 of the steady current) points the other way.

The step of the other sign settles the question of whether the gain depends on the error's
sign. With the reference's edges 30 ps earlier, so that the divided edge is late and UP
pulses correct it, the same fit gives a loop gain of 0.646 of the model's, fc 5.972 against
9.202 MHz (step_fc_ratio 0.649, rms residual 0.55 ps over 119 edges, `signoff sim
signoff/pll.toml loop_step_early --corner tt_0p70v_25c`). The model itself fits 1.035 on
that side. So the pump and VCO together have a phase detector gain that is about 1.23 times
the model's when DN widens and 0.65 times when UP widens. Their mean, 0.94, is what a small
error of both signs around lock sees, and it lies within the plan's 10 % of the model,
while a step of one sign does not. The asymmetry matches a push of the common mode that has
the same sign for every pulse: the 30 ps step pulls the common mode down whichever pulse
widens (2.35 mV for DN, 1.83 mV for UP), and a lower common mode slows the VCO, which helps a DN correction and works
against an UP one. The pump's sources, which turn on more slowly than its sinks (the
pulsed slope), are the likely origin, so the fix belongs to the pump. Until then the linear
analysis keeps the model's gain, which the mean of the two sides supports.

## What changed in the model

The loop bench takes a step of under 100 ps from lock and prints the fitted fc of the
transistors and of the model (`step_fc_mhz_transistor`, `step_fc_mhz_model`,
`step_fc_ratio`), as the design-time bench `loop_step` (about 1,840 CPU s at tt, run by
`make loop_step`, which records it in doc/runs). The model bench measures the VCO's
common-mode gain. `loop_step_early` is the same with the step's sign reversed (about 1,710 CPU s).
The linear analysis still uses the model's gain, and the check of either sign stands on
the pending list.
