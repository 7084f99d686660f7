# PFD hold input

During the band search the preset switches hold FST and SLW at vdd/2 while the divided
clock runs at whatever frequency the band gives. With the PFD free, the pump fought the
preset: 16 uA through the 3.5 kOhm preset switches held Vdiff up to 0.11 V away from 0, so
every band within about 0.3 GHz of the target counted exactly 64 (finding D5). When the
reference stops, the next divided edge sets DN and nothing clears it (finding D3).

The PFD now has a `hold` input, driven by the logic, that keeps both states clear. Two
gates take it:

| gate | normal operation | hold high |
|---|---|---|
| pulse inverter of each side, now a NOR of the clock and hold | set pulse as before | pulse node held low, so the set stack stays off |
| last stage of the reset chain, now a NOR of delay2 and hold | clears both states after the overlap | rstb held low, so both clear devices stay on |

The pulse NOR blocks the set stack, so a clock edge under hold cannot start a fight with
the clear devices. Releasing hold while a clock is high sets nothing either, because the
pulse node stays low until that clock falls. The series devices of both NOR gates sit in
pull-ups that only end a pulse or release the reset, so the set edge and the clear edge
keep their old paths.

In `pfd_hold` (hold over three reference edges, released while the reference is high,
then raised while DN is set) UP and DN stay below 1.2 mV under hold and UPB and DNB within
1 mV of vdd at tt, ss and ff. Raising hold clears a set DN in 35 ps at tt, 46 ps at ss and
28 ps at ff. `pfd_reset` gives a clock-to-output delay of 12.36 ps at tt (12.38 ps before
the change) and an overlap of 36.75 ps at tt, 49.9 ps at ss and 27.75 ps at ff, the same as
before the change.

With preset and hold both high and the divided clock at 270 MHz against the 300 MHz
reference (`cp_preset_hold`, 100 ns), Vdiff stays within 0.12 uV of 0 at tt, ss and ff,
and UP and DN stay below 1.3 mV, so the band search counts the band at Vdiff = 0 and
the pump takes no part.
