# Converter input swing

The crossings judge the oscillator on its swing as well as its frequency, because a ring
with a frequency but no swing gives the divider nothing (see the note on the ring swing at
fast-hot). To put a number on "enough swing" we drove c2c alone with the ring's waveform
and read its output.

The deck is `sweeps/c2c_swing.sp`, a design-time bench of `sweeps/crossings.toml`. Each
input is a 6 GHz sine through 300 ohm, about a stage's load at its balance point, centred
70 mV under vdd where the ring's outputs sit. `swing` is the peak-to-peak of one input,
the same measure as `swing` in `vco_tune`. The output drives a 4-fin inverter.

| corner | 20 mV | 40 mV | 60 mV | 70 mV | 80 mV | 100 mV | 120 mV |
|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 0.37 | 1.00 | 1.01 | 1.01 | 1.02 | 1.02 | |
| ff_0p665v_125c | 0.00 | 0.01 | 0.45 | 0.98 | 1.01 | 1.01 | |
| ss_0p665v_125c | | 0.02 | 0.83 | 1.00 | 1.01 | | |
| ff_0p735v_m40c | | 0.02 | 0.85 | 1.00 | 1.01 | | |
| ss_0p665v_m40c | | 0.00 | 0.01 | 0.01 | 0.01 | 0.30 | 1.02 |

(c2c output swing as a share of vdd, `signoff sim sweeps/crossings.toml c2c_swing --at
swing=...`, schematic; ss_0p665v_125c and ss_0p665v_125c_rc_low gave the same figures, as
did the two ff -40 C corners.)

The converter switches fully from about 30 mV at tt, from 70 mV at fast-hot and at the
sign-off corners, and only from 120 mV at slow-cold. Its amplifier output sits low and the
first inverter's trip point is raised (see the note on the converter's duty cycle), so a
small input swing leaves the output stuck high, and at -40 C on ss devices the gap is
widest. Half of tt's ring swing in band 7 (160 mV) is 80 mV, which is about what the
converter needs at every corner but slow-cold.

The crossings therefore check two things at each of the four `vco_tune` points: the ring's
swing is at least half of tt's at the same point, and the converter on the real ring
switches over at least 0.9 of vdd (`c2c_toggle`). The second check covers slow-cold, where
the ring swings 122 mV in band 0 at -0.2 V and the converter still switches at 1.07 GHz.
At 6 GHz that margin would be gone, so slow-cold is the corner to watch if the converter
or the swing reference changes.
