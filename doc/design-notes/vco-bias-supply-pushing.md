# Oscillator bias against supply steps

The band DAC's current steps and the nbias copy are PMOS devices whose gates sit on the
filtered iref line (irefl) of vco_bias. Their sources are on vdd, so what must hold still
against the supply is their source-gate voltage. The filter capacitor Cf_iref went from
irefl to vss, so above the filter's corner (640 kOhm and 5 pF, about 50 kHz) it held the
gate against ground, and a supply step landed whole on every copy's Vsg. The design review
found this (finding F2): on the noise bench's oscillator deck at tt, with band 3, Vdiff 0
and vdd stepped by 7 mV while the filtered nodes held, the ring moved by +17.6 MHz/mV, five
times its fine gain, and by +14.2 and +23.9 MHz/mV at ss (band 4) and ff (band 3).

## Fix

Cf_iref now goes from irefl to vdd, so a fast supply step moves the copies' gates with their
sources. Cf_nbias stays on vss, because nbias drives NMOS sinks whose sources are on vss.
Every other cell was searched for a filter of the same kind (a capacitor holding a PMOS gate
line to vss, or an NMOS gate line to vdd), and none was found:

| cell | capacitors other than wire load | reference |
|---|---|---|
| vco_bias | Cf_iref on the PMOS copies' gate line | vdd (was vss) |
| vco_bias | Cf_nbias on the NMOS sinks' gate line | vss, right |
| vco_bias | Csettle on the settle timer | vss, a timing node with no bias copy on it |
| lpf | Cground_fst and Cground_slw on FST and SLW, the V2I's NMOS gates | vss, right |
| lpf | Czero and Cpole between FST and SLW | differential |
| vco, lockdet | MOS capacitors on the ring's outputs and on the sample delays | vss, signal and timing nodes |
| bias, cp, c2c, outbuf, pfd, div2, divm | none | |

With the capacitor to vdd the fast pushing fell to about -1.2 MHz/mV at tt, but band 7 at
ff still read -1.70 MHz/mV against the budget of 1.5 (first table below). What was left
came from the oscillator itself: stepping only the supply of the vco (the ring and
vco_bias) gave -1.69 of it, so the bias core, the converters and div2 add almost nothing.
Inside the vco the swing reference decides it. The cells' low level is vref, which the
divider set at about 0.62 of vdd, so a supply step grew the swing by 0.38 of the step, a
little more than the ring's current grows. With the divider's top held while the rest
stepped (the swing growing by the whole step), band 7 at ff read -12.3 MHz/mV and band 0
-5.5 MHz/mV. Both bands put the zero near a divider share of 0.73 of vdd. These splits ran on
copies of the vco bench's supply deck at ff with the cells of commit 4734ef3 (schematic).

So the divider now takes 0.66 of vdd (0.357 kOhm over 0.793 kOhm), and a 32-fin sink from
nbias (Nlower, 91 uA at tt) pulls vref back to its old level across the divider's 270 Ohm.
vref moved by +0.5 mV at tt, +1.3 mV at ff and -0.8 mV at ss, and the ring's frequency by at
most 0.3 %. We did not go all the way to 0.73, because the pushing at ss in band 7 already
sat at +0.1 MHz/mV and moves up with the share as well. The sink carries nbias's noise onto
vref, which counts in the noise bench's swing_reference line.

## Starting a run with uic

Under `uic` a node without `.ic` enters every capacitor's initial charge at 0 V, vdd
included. With Cf_iref to vdd that left the whole supply across it at the start, and irefl
jumped to about 0.98 V as vdd came up in the first time step, turning off the DAC and the
nbias copy for microseconds. `pll.bias_preset` therefore gives every supply net of the deck
its own `.ic` (vdd by default, vring and vpump in the vco bench), and the noise bench adds
vdd to its preset from its operating point. On the vco bench's supply deck at tt, band 3,
irefl read 0.2794 V 10 ps into the run against its operating point of 0.2787 V, and 0.9784 V
without the supplies' `.ic` (cells of commit 92f89ec, schematic).

Every bench that starts vco_bias under `uic` takes its preset from `bias_preset` (the loop
and its oscillator decks, the model bench's block decks, the duty, ring spread and start-up
benches, and the vco bench) or from the noise bench's own preset. `bias_settle` starts from
an operating point, and `power_down` and the second copy in `bias_settle` ramp their supplies
from 0 V, where an uncharged capacitor is right.

## Measurement

The vco bench steps every supply of its deck (the bias, the ring and the pump's reference
diode, and the set band bits) by 1 % in bands 0, 3 and 7 at Vdiff 0, FST and SLW held. One
run starts from the bias's operating point at vdd and steps up, the other starts from the
operating point at 1.01 vdd and steps down. Each reads the frequency over six periods of the
band's low end before the step, and again from 1 ns after it, while the filters (3.2 us)
hold their charge. At tt in band 3 the ring had settled within 0.6 ns of its start and
0.5 ns of the step. The fast pushing is the mean of the two steps' changes, which cancels a
drift that both runs share, and the static pushing compares the two runs before their steps.
The worst of the three bands, sign kept, is printed as `pushing_fast_mhz_per_mv` and
`pushing_static_mhz_per_mv`, and the row `supply_pushing_fast` holds the first within
±1.5 MHz/mV (the project's own row, to be locked at the next review). The six runs add about
16 % to the bench's time points.

The noise bench runs the same pair of steps on its own oscillator deck at the lock point and
prints `jitter_supply_ps`, the rms jitter that 1 mV rms of white supply noise to 150 MHz
gives from 10 kHz to 150 MHz through the loop's high-pass. The pushing is static below the
filters' corner and fast above it. It is an estimate, printed beside `jitter_ps` and not
added to it. At 1.5 MHz/mV and a loop of 9 MHz it comes to about 1.7 ps, against about
18 ps at the 17.6 MHz/mV of the capacitor to vss.

## Figures

Fast and static pushing in MHz/mV, from the vco bench (schematic):

| corner | cells | fast, bands 0 / 3 / 7 | static, bands 0 / 3 / 7 |
|---|---|---|---|
| tt | Cf_iref to vdd, commit 4734ef3 | -0.71 / -1.12 / -1.19 | +0.97 / +1.00 / +1.34 |
| ss | Cf_iref to vdd, commit 4734ef3 | -0.63 / -0.76 / +0.11 | +1.10 / +1.45 / +2.70 |
| ff | Cf_iref to vdd, commit 4734ef3 | -0.80 / -1.29 / -1.70 | +1.04 / +0.95 / +0.93 |
| tt | divider at 0.66 of vdd with Nlower, commit cb5e23f | -0.52 / -0.80 / -0.75 | +1.01 / +1.07 / +1.41 |
| ss | divider at 0.66 of vdd with Nlower, commit cb5e23f | -0.47 / -0.43 / +0.71 | +1.14 / +1.51 / +2.82 |
| ff | divider at 0.66 of vdd with Nlower, commit cb5e23f | -0.56 / -0.93 / -1.20 | +1.09 / +1.02 / +1.04 |

The worst fast figure is now -1.20 MHz/mV (ff, band 7), so `supply_pushing_fast` holds at
every corner. The static pushing is positive everywhere and largest in band 7 at ss, where
it reaches +2.82 MHz/mV. It acts only below the filters' corner of about 50 kHz, deep inside
the loop's bandwidth.

The rest of the oscillator moved little between the two runs of the vco bench on commits
4734ef3 and cb5e23f: the lowest frequency is 1.334 / 1.369 / 1.383 GHz at tt / ss / ff
(1.332 / 1.371 / 1.375 before), the highest 7.080 / 6.380 / 7.709 GHz (7.072 / 6.396 /
7.686), and the least overlap 54.0 / 49.2 / 57.3 % (54.0 / 49.1 / 57.4). The ring loads'
triode margin at ff gained 0.9 to 1.5 mV.

The noise bench at tt (commit cb5e23f, band 4 at Vdiff -37.3 mV) reads -0.84 MHz/mV fast and
+1.13 MHz/mV static on its own deck, and estimates jitter_supply_ps at 1.11 ps for 1 mV rms of
supply noise. On commit 4734ef3, with Cf_iref to vdd alone, it read -1.18 and +1.08 MHz/mV and
1.54 ps. Its jitter_ps is 3.32 ps (3.29 ps before), with the swing reference's line at
0.41 ps (0.37 ps) from Nlower's noise; the start-up calibration's pump code also went from 36
to 35, because the count difference at the taps moved by one (schematic device noise through
the loop model, an estimate).

On transistors the whole loop at tt still locks in 240 ns, with a spur of -74.25 dBc, 8.852 mW
and 3.51 % from the model (loop bench on commit 59b618c, schematic), against 240 ns,
-74.9 dBc, 8.819 mW and 3.41 % with Cf_iref to vdd alone (commit 92f89ec). The 33 uW
more is about what the swing reference's larger current from vdd accounts for. `bias_settle` at tt releases the filters 142.5 ns after pd falls
and leaves every filtered node within 0.055 mV of its operating point at the end of the
bias wait (commit 59b618c), as before the change.

## Settle timer at slow and cold

The timer drives its two inverters from a ramp of 5 MOhm and 40 fF with no hysteresis
(finding F9). At ss devices, 0.665 V and -40 C (`signoff sim sweeps/crossings.toml
bias_settle --corner ss_0p665v_m40c`, commits 4734ef3 and 59b618c, schematic) settle falls
once, 204.0 ns after pd, in both copies: the first and last fall of settle coincide
(settle_chatter_ns = 0). Every filtered node is then within 0.041 mV of its operating point
at the end of the 213.3 ns bias wait, so nothing was changed. The release comes only 9 ns
before the wait ends at that corner, which leaves little room if the timer slows further.
