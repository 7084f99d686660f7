# Tap count and loop release of the calibration

The first version of the tap count released the loop straight from the −0.1 V tap, with the
divider running through the change from N = 8 to the programmed N. The logic bench passed
all 23 cases, but the SoC testbench on the behavioural pll_top no longer agreed with the
logic bench on lock from reset (`tests/test_behavioural.py`, relock_n16_n12 at each corner):
2.2799 against 2.3133 us at ss, where the test allows 0.02 us. Resetting the divider at the
end of the count as after a reference loss made it worse (tt 2.2566 against 2.337 us), and so
did a return to Vdiff = 0 before the release (ss 2.3566 against 2.413 us).

The cause was in the two plants, not in the logic. Lock after the release takes only 70 to
90 cycles, and it depends on the divider's phase at the release. The behavioural pll_top
counts whole oscillator edges and compares its count with a new m at once, while the loop
model counted from the reference edge itself and let the count in progress finish at the
old N. Before the calibration both started the divider together with the oscillator, so the
two phases agreed. The tap count resets the divider in mid-run and changes N twice, so they
no longer did.

The loop model's divider now compares its count with a new N at once and, after a reset,
counts from the oscillator's next rising edge, whose phase restarts when osc_off falls. The
logic keeps the return to Vdiff = 0 (state 14, 32 cycles with the divider at the programmed
N), so the loop closes from the same start as after the search. The SoC and the logic bench
then agree within 0.004 us on lock from reset at every corner (2.3566 against 2.353 us at tt
and ss, 2.3832 against 2.380 us at ff), and within 0.02 us on the relock.

Two smaller faults were found on the way. The clamp flag was first set in every cycle in which
the code in use was clamped, so in no_band_fits_tt it could not be cleared. It is now set when
the code in use becomes a clamped one. The registers case read CTRL as 0 right after reset,
because the bus answers only after the reference domain's reset synchroniser, so the
testbench now waits its two cycles.

In the model the taps settle through R and C1 with a time constant near 140 ns at tt, so
after the 32-cycle settle the counts read about 8 % below a settled ±0.1 V (32 counts in band
4 at tt against a target of 34.75), and icp comes out about that much high (38 against 35).
On transistors the tail left after the wait moves the count by about 1 % at most (see the note on the settle wait), so the wait stays at 32 cycles.
