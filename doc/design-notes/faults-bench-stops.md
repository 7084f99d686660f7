# Circuit faults that stopped a bench instead of failing a row

The first two circuit faults were the pump DAC's reference diode drawn with twice its fins
(meant to halve the pump current and fail bandwidth_low) and the band bus reversed at the
oscillator's tail DAC (meant to reorder the bands and fail band_overlap). On patched copies
at tt, `signoff sim` showed both rows missed (4.22 MHz and -25.6 %). In the release run of
commit 8525941, signoff counted neither: at ff the model bench's pump measurement found no
operating point with the larger diode, and with the reversed bus band 4 at Vdiff -0.2 V
stopped oscillating, so the vco bench exited with an error. A row with a corner that gives
no value is an error, not a failure, and a fault must turn a passing item into a failing one.

The cause is that both slips starved a branch. The reversed bus gave band 4 a 5 uA step
under the loads sized for 20 uA, so the swing fell below what a six-stage ring needs at the
fast corner. We replaced them with slips that keep every bench running:

| fault | slip | tt | ss | ff |
|---|---|---|---|---|
| sink_reference_fins | the pump's sink reference diode at 8 fins, twice its copies | 4.135 MHz | 3.877 MHz | 3.648 MHz |
| band_step_fins | the band DAC's bit 2 source at 8 fins, the fins of its switch | -57.3 % | -49.2 % | -38.9 % |

The figures are bandwidth_low and band_overlap from `signoff sim` of the model and vco
benches on patched copies of commit 8525941 (model and schematic). Both rows are missed at
every corner, and CI's sign-off of commit b967972 counted all three faults that run there.
A slip in the pump's source reference (Npref at 4 fins) was tried as well and not kept:
the common-mode correction makes up most of the lost source current, and bandwidth_low
stayed met at 7.447, 6.873 and 6.573 MHz.

## The band-step fault at ss with the second-round oscillator

In the sign-off run of commit 4366692 band_step_fins stopped the vco bench at ss instead of
failing band_overlap: with bit 2's source at 8 fins no band reached 4.8 GHz at ss, and the
bench's search for the 4.8 GHz point raised before it printed its rows. The fault was
right to leave 4.8 GHz out of reach; the bench was wrong to print nothing. The vco bench
now prints every row of its band sweep before it looks for 4.8 GHz, so a missing 4.8 GHz
point fails its own row. In CI's sign-off of commit ee6ff65 the fault was counted, with
band_overlap at -112.2 to -134.2 % over the three corners (schematic).
