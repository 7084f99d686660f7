# Slew time of the band-fit test at ss

The plan's fit test waits 300 ns (90 cycles) after the loop closes and then steps the
band when one lock detector flag is held for 16 cycles. In the logic bench case
relock_n14_n16_ss (model at ss, N from 14 to 16, band 4 kept) bands 4 and 5 were rejected
correctly, but band 6 was entered with Vdiff at +0.2 V, 6 % fast. The ss loop, with the
first loop's Kvco of 1.08 GHz/V, swung to −0.14 V and showed early for about 130 cycles,
so the fit test rejected band 6 as well. The full search then chose band 6 again and the
relock took 2.25 us, against the specification's 2 us. With the flag run reset on every
missed flag a second fault showed: a band 7 % short slips a cycle every 14 periods and
drops its flag for a cycle each time, so the 16-cycle run was reached late or not at all.

Two changes fixed it. The slew wait is 150 cycles (500 ns), which covers a start from
either rail in a band that fits at ss. The flag run now ends only after 8 quiet cycles,
so slips no longer restart it. The same case then took bands 4, 5 and 6 and relocked in
1.64 us, and the band-edge cases 0.4 % and 1.3 % short still step after one slew wait.
If the oscillator's gain at ss is restored (finding D1), the wait can come down.
