# PUMP write with scale 0

PUMP.scale multiplies the auto pump code in sixteenths, and every value from 0 to 31 was
taken. With scale 0 the uncalibrated code is round(N × trim / 16 × 0 / 16) = 0, so the pump
delivers no current, and the calibrated code is clamped to 1 (with a positive count
difference held). The loop can then never lock,
yet the write got no error response, and the design review (F9) found it from the gain
arithmetic.

pll_ctrl now answers a PUMP write that sets auto (bit 6) with a scale of 0 with PSLVERR and
leaves the register unchanged, as it does for its other refused writes. In manual mode the
scale does not reach icp, and a write such as PUMP = 13 (manual code 13, scale 0) is still
taken, because firmware that only wants a manual code need not fill in the scale. A later
write that sets auto carries its own scale, so the code cannot reach 0 that way either.

The registers case of the logic bench writes scale 0 with auto set, once with calibration
enabled and once without, after the reset values are in place. Each write must answer
PSLVERR, and 10 cycles later PUMP must still read 0x3060 and icp must still carry the auto
code of band 0 at N = 16 (26). The mutant `pump_scale_zero_taken` removes the check, and the
case then fails on the first write (PSLVERR = 0 for 0x2040). The logic bench on commit
a906dd6 passed 41 of 41 cases.
