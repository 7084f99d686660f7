# Tap step in the model's calibration

The start-up count measures Kvco as the frequency difference between the preset's two taps.
The model bench used to read that difference from its band table at exactly +0.1 and
-0.1 V, as if the taps held a 0.2 V chord at every corner. The taps are vdd/7 through arms
that are partly MOS resistance, so the step moves with the supply and with the switches. At
ss the circuit counts about 8 % fewer edges than the old model assumed, and the calibration
then sets icp about 8.7 % higher (design review, F4).

The model bench now measures the step at its own corner. Two operating points of the idle
pump under preset, one with tapp and one with tapn raised, drive the loop filter and the
V2I (vco_bias with its six stages held steered, as the V2I pole's run does) and print
v(fst) and v(slw). The calibrated analysis reads each band's cubic through its five table
points at those two voltages, so the count, the pump code and fc follow the step that the
circuit really holds. The logic cases get the same figure: the loop parameters that the
model bench hands to the logic bench carry `tap_volts`, half the measured step, which the
per-cycle model uses for the preset's pull towards each tap. The two operating points cost
about 3 CPU seconds a corner.

| figure (`signoff sim signoff/pll.toml model --corner C`, schematic) | tt | ss | ff |
|---|---|---|---|
| Vdiff held by tapp and tapn (mV) | ±100.21 | ±92.20 | ±106.57 |
| tap step, `tap_step_mv` | 200.42 | 184.41 | 213.15 |

The runs are on commit 2c96d20 at tt and 81a7b3e at ss and ff, and the same figures came on
commits 88d8d90 (tt), 2cff032 (ss) and a4ba4cb (ff). The held Vdiff agrees with `cp_taps`,
which settles the same circuit in a transient (the note on the Kvco taps on the pump's preset).

Because fc follows Icp·Kvco and the count divides icp by Kvco times the step, the
calibrated fc goes as one over the step. A step 8 % short at ss therefore raises every
calibrated fc at ss by about 8.7 %, and a step 6.3 % long at ff lowers it by about 6 %.
The RTL cannot see the corner, so that spread stays in the calibration unless the taps'
arms are made resistive.
