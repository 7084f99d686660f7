# divm: short first period after reset

In the first divider_ratio run at tt (m = 3), period_ps read 1578 ps instead of 1667 ps.
The waveforms showed the second out edge three divm clock cycles after the first one
instead of four. Reset cleared every flop, so the counter sat at 0 with out low. That
state is not on the counting cycle, because out is always high when the count is 0 in
normal running. The first out edge therefore came one cycle early.

The c0 flop is now set by rst, so reset holds the count at 1 with out low, which is the
state just before a rising edge. Out rises on the first divm clock after rst falls, and
every period from there is m + 1.
