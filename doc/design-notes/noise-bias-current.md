# Jitter estimate misses 5 ps on bias current noise

The first jitter estimate of pohaku-ring is 19.2 ps at tt, 22.4 ps at ss and 20.8 ps at
ff against the specification's 5 ps (noise bench, schematic noise, model loop). Almost all
of it is the bias line, as the second reading of the design review feared (case C3). The
ring's own devices give 3.3 to 5.6 ps, and the pump, resistor, dividers and reference
input together stay under 1.2 ps at every corner.

| share (ps) | tt | ss | ff |
|---|---|---|---|
| bias and vco_bias | 18.79 | 21.60 | 20.52 |
| of which vco_bias (noise into tail and pbias) | 14.91 | 19.24 | 13.45 |
| of which bias (noise into iref_vco) | 11.43 | 9.82 | 15.50 |
| ring devices | 3.79 | 5.65 | 3.30 |
| resistor | 0.84 | 0.87 | 0.77 |
| dividers and PFD DN side | 0.57 | 0.76 | 0.60 |
| reference side of the PFD | 0.18 | 0.30 | 0.11 |
| pump | 0.14 | 0.17 | 0.13 |
| total | 19.19 | 22.36 | 20.81 |

The cause is the ring's current sensitivity. The oscillator's frequency follows its tail
current, and that current is set by a 40 uA tail diode (20 uA of V2I and 20 uA of band
DAC in band 4). A current into the tail net moves the frequency by 86 MHz/uA at tt, and a
current into iref_vco by -139 MHz/uA. The devices around those nets (mirror diodes, DAC
sources, the V2I and its sinks, the replica amplifier) each carry some 20 uA with a noise
current of a few pA/√Hz, which gives white frequency noise near 800 Hz/√Hz from vco_bias
and 640 Hz/√Hz from bias at tt, with flicker corners near 1 MHz. The free-running
oscillator with its bias is at -58 dBc/Hz at 1 MHz, against about -76 dBc/Hz for the
ring's own white noise. A loop of 7.7 to 10 MHz cannot remove that much. Relative current
noise falls only as the square root of the current, so more bias current alone would
cost far too much power.

We have not changed the circuits here. The fix needs a low-pass filter between the
reference current and the ring, below about 100 kHz, on the paths that do not carry the
loop's control: the gates of the band DAC sources and of the V2I's sinks, and the iref
mirror. The V2I's mirror and Nfine carry the loop's fine control and cannot be filtered,
so their noise has to fall relative to the tail current, for example with a larger share
of the tail current from the filtered DAC and a V2I that steers a smaller, degenerated
current. The replica amplifier's output (pbias) needs the same look. The noise bench
prints `jitter_vco_bias_ps` and `jitter_bias_block_ps` to follow each part (since replaced by one line a device group, `jitter_bias_core_ps` among them).

Such a filter needs a start-up of its own. A pole near 100 kHz has a time constant of about
1.6 us, far longer than the controller's bias wait of 32 reference cycles (107 ns), and
every bench that starts the loop from preset voltages would also have to start the filter
capacitors charged. So the filter comes with a switch that shorts its resistor during the
bias wait, driven by the sequencer, or with a longer wait that still fits the 3 us of lock
from reset. The filter, larger reference currents at a lower mirror ratio, and a longer
cell tail all move Kvco and the band map, so the per-band pump trims and every loop row
must be measured again after each of them.

The ring's own share also misses the plan's 2 ps for the oscillator (3.8 ps at tt, 5.6
ps at ss, 3.3 ps at ff, and more with the finger pass gates counted), with the cell
tail's flicker as the largest flicker source (45 % at tt, 50 % at ss and ff). The plan's tools for that are to starve the ring lightly, to set its range by
bands, and to use twice the minimum length (two devices in series) for the tail where
speed allows.

The note on the jitter attempts records the changes made since this first measurement.
