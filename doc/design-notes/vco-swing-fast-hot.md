# Ring swing at fast-hot low supply

At the crossing of ff devices with 125 C and 0.665 V (`ff_0p665v_125c`, passives -20 %),
`vco_tune` in band 7 at Vdiff +0.2 V printed 7.33 GHz, but the ring hardly swings there.
The output moves between 0.588 V and 0.596 V, 8 mV where tt gives 160 mV at the same point,
and the converter behind it never switches. The crossings counted only frequency, so this
point passed.

## What the ring does

We ran `vco_tune` at that crossing in bands 4 to 7 (`--at band=... --at vdiff=...`,
schematic). "c2c output" is the swing of `clk_div` as a share of vdd, a new figure of the
bench (`c2c_toggle`).

| band | Vdiff (V) | f (GHz) | ring swing (mV) | c2c output |
|---|---|---|---|---|
| 4 | 0 | 5.09 | 147 | 1.02 |
| 5 | 0 | 5.60 | 132 | 1.02 |
| 6 | -0.2 | 5.43 | 120 | 1.02 |
| 6 | 0 | 6.14 | 108 | 1.02 |
| 6 | +0.2 | 6.76 | 90 | 1.01 |
| 7 | -0.2 | 6.03 | 92 | 1.01 |
| 7 | 0 | 6.79 | 58 | 0.22 |
| 7 | +0.2 | 7.33 | 8 | 0.0004 |

Band 7 at Vdiff 0 and above gives the divider no usable edges. The swing falls as the
tail current rises, while the replica still does its job: in band 7 at +0.2 V it sits
6 mV under its reference (0.4275 V against 0.4337 V) and pbias is 0.343 V. The tail
devices keep 0.36 V of Vds against a Vdsat of 0.20 V, so the tail is not the cause either.

## Cause

A six-stage differential ring needs a small-signal gain of at least 1/cos 30° = 1.155 a
stage at its balance point to start and hold a large swing. We measured that gain in an
operating point of one `vco_cell` biased by `vco_bias` and the bias cell, with its inputs
±1 mV around the output level of a second cell whose inputs are tied to its own outputs
(a scratch deck, not committed):

| corner | band 7, -0.2 V | band 7, 0 | band 7, +0.2 V | band 4, 0 |
|---|---|---|---|---|
| tt, 0.7 V, 25 C | 1.32 | | 1.27 | 1.48 |
| ff, 0.665 V, 125 C | 1.19 | 1.16 | 1.14 | 1.31 |
| ff, 0.735 V, -40 C | | | 1.31 | |
| ss, 0.665 V, 125 C | | | 1.23 | |

At fast-hot low supply the gain in band 7 is at or under 1.155, and the swing collapses
with it. Two things add up there. The pair carries about 310 uA a side at 125 C, so its
gm/ID is only about 12. The replica sets a drop of vdd - vref, which is 0.23 V at 0.665 V,
and at that drop the load's Vsd is close to its Vdsat (0.23 V). A load near the edge of
triode has a much lower resistance at the balance point (0.07 V of Vsd) than its
large-signal drop suggests, so the stage gain is nearer 0.08·gm/ID than the 0.12·gm/ID a
linear load would give.

## Can the loop get there

The band search starts in band 4 at Vdiff 0. At this crossing band 4 gives 5.09 GHz,
above every target of the specification (at most 4.8 GHz), so the first step clears bit 2
and the search goes on in bands 0 to 3. Band 6 would only be visited for a target above
5.09 GHz, and band 7 only for one above 6.14 GHz, where band 6 still swings 108 mV. Band
steps in tracking move one band at a time from the searched band, so they stay well
below band 7 for targets up to 4.8 GHz.

The trap is still there for a ring that does get to band 7 at Vdiff 0 or above, for
example through the band override register. With no divided edges the search counts 0 and
keeps the bit, and the PFD pumps Vdiff up, which flattens the ring further. So the loop
cannot leave that state by itself in band 7.

## Fix we would make

Make the pair wider. With the pair at 80 fins instead of 60, the stage gain at fast-hot in
band 7 at +0.2 V becomes 1.30 (1.46 at tt, 1.40 at ss 125 C). In the `vco_tune` deck with
the pair at 80 fins in a scratch copy of the cells, band 7 at +0.2 V gave 153 mV of swing
at 6.79 GHz at fast-hot, and 184 mV at 6.56 GHz at tt (6.69 GHz with 60 fins). The 2 %
lower frequency leaves the top end at ss near 5.6 GHz, still above 4.8 GHz. The extra gate
load moves every band, so the band capacitors, the pump trims per band and the model's
maps must follow.

A lower swing reference (one NMOS under the tap instead of two) also raised the gain, to
1.70, but it moves the replica amplifier's headroom at ss, which is what set the present
reference (see the note on the loop gain at ss), so we would not take it first.

Until then, the crossings report this point as a miss, and the controller must never be
left in band 7 by the override at this corner. The vco cells were not changed here.
