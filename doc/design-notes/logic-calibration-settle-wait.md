# The calibration's settle wait against the taps' settling

pll_ctrl waits 32 reference cycles after each tap switches before it counts divided edges
for 128 cycles. The pump's taps settle to within 2 mV in 46 cycles at tt and 66 at ss for
the larger step, from +vdd/7 to -vdd/7, so the wait is shorter than the settling, and a
longer wait was tried. Waits of 40, 70 and 40 cycles took the logic bench's
`cal_tap_error_ss` case to a lock from reset of 3.347 us against 3 us (logic bench on the
working tree of the calibration's merge), so the wait went back to 32.

What the count needs is not a settled Vdiff at the start of the window but the mean Vdiff
over the window, because the divided edges integrate the oscillator's frequency over it.
The `cp_taps` bench now averages Vdiff over the two windows the sequencer counts in (32 to
160 cycles after each tap switches) and prints how far their difference lies from the
difference of the settled taps.

| figure (schematic, `signoff sim signoff/pll.toml cp_taps --corner C` on the working tree of this note) | tt | ss | ff |
|---|---|---|---|
| count_error_pct | -0.56 | -1.12 | -0.19 |
| settling to 2 mV, tapp to tapn (cycles) | 46 | 66 | 30 |

The tail left after the wait is a decaying exponential of about 21 mV at ss, and its mean
over 128 cycles is about 1 % of the 184 mV between the taps. One count of the difference is
3 to 4 % of Kvco, so the tail moves the pump code by less than a third of a count's step and
the wait stays at 32 cycles. The logic bench's model plant settles its taps through R and C1
with a time constant near 140 ns at tt, slower than the transistors, so its cases with the
count error are the harder ones.
