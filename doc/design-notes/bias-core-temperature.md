# Bias core over temperature, passives and mismatch

The bias core now makes its current as the sum of two terms on the filter's resistor
type. A weak-inversion NMOS pair of ratio 8 puts n·VT·ln 8 across Rptat, which rises in
proportion to absolute temperature. A PMOS lvt device held at a fixed current puts its
source-gate voltage across Rctat, which falls by about 0.7 mV/K. With the two currents
nearly equal at tt, the slopes cancel, and because both are a voltage over the same
resistor type the sum follows 1/R. Every copy of the sum runs at 0.04 uA a fin over 0.1 V
of source degeneration, so a threshold shift moves a copy by the shift over about
0.13 V rather than by gm/ID times the shift.

## How the core works

The pair (Nptat_diode, 256 fins, and Nptat_wide, 2048 fins, over Rptat) sits under a 1:1
PMOS mirror (Nptat_load, Nptat_mirror). Nptat_copy puts a third copy of that current into
the sum node. Nctat_feed draws half the sum from the node drive, which sets the current of
the reference device Nctat_ref (128 fins, 0.08 uA a fin). Nctat_drive closes a local loop
that holds the voltage across Rctat at Nctat_ref's source-gate voltage and passes the
Rctat current into the sum node. The diode Nsum carries both terms, and Nout_cp and
Nout_vco copy it at the same density.

| device | model | fins | current at tt | role |
|---|---|---|---|---|
| Nptat_load, Nptat_mirror, Nptat_copy | pmos_rvt | 256 each | 10.3 uA | 1:1 mirror over 12.95 kOhm each |
| Nptat_diode | nmos_rvt | 256 | 10.3 uA | pair, weak inversion |
| Nptat_wide | nmos_rvt | 2048 | 10.3 uA | pair over Rptat, 5.56 kOhm |
| Nctat_ref | pmos_lvt | 128 | 10.2 uA | falling term across Rctat, 17.29 kOhm |
| Nctat_drive | pmos_lvt | 64 | 10.0 uA | passes the Rctat current into the sum |
| Nctat_feed | nmos_rvt | 256 | 10.2 uA | half the sum into Nctat_ref |
| Nsum | nmos_rvt | 512 | 20.3 uA | sum diode over 4.794 kOhm |
| Nout_cp | nmos_rvt | 128 | 5.14 uA | into the pump's reference diode |
| Nout_vco | nmos_rvt | 1996 | 78.5 uA | into the oscillator's reference diode |
| Nhead | pmos_rvt | 64 | 52 uA | supply header, off with pd high |
| Nsw_cp, Nsw_vco | nmos_rvt | 64, 128 | | drain switches, off with pd high |

`sizing/size_bias.py` gives the fins from the matching budget and, with `--resistors`, the
resistors. The share of the falling term follows from the slopes as 0.45 of the sum, and
the corner sweep put the flattest Icp·R at 0.495. The pair gets 256 and 2048 fins for a
pair offset of 1 mV sigma, and the pump copy 128 fins for 1.2 % sigma against a sum of
four times its fins. The outputs keep the currents that the pump's DAC and the
oscillator's band map were measured with (5.14 uA and 78.5 uA at tt).

Headroom is tightest at ss 0.665 V -40 C. There the oscillator's 16-fin reference diode
leaves 0.23 V on iref_vco, of which the degeneration takes 0.1 V and the drain switch
7 mV, which leaves Nout_vco 0.12 V, enough in weak inversion. Nctat_ref is lvt so that the
sum node (0.37 V) fits under the source of Nctat_drive (0.44 V). Nctat_drive then runs
with 65 mV across it, which its loop allows for.

A start-up pulls st high through two 1-fin PMOS gated by the sum node, and the kick
device then pulls the PMOS gates down and the pair's gate up. Once the pair carries
current, Nst_sense (a quarter of the pair's diode) pulls st to within 60 mV of ground at
every corner, which holds the kick's gate 110 mV or more below its source. The falling
term's loop can run on its own through the sum node, but the sense watches the pair, so a
core whose pair is off is kicked all the same. With pd high, Nhead disconnects the whole core from vdd, the drain switches
open both outputs, and the pair's gate, the sum node and st are held at ground.

## Why the old core was replaced

The constant-gm core ran its 4-fin mirrors at gm/ID 12 and copied them by 1:4 and 4:1,
and its current followed neither 1/R nor temperature closely. Its Icp·R fell to 0.731 of
tt with ff devices at -40 C and passives at +20 %, so the loop bandwidth there would
leave its row. Under the specification's mismatch its outputs spread by 31 % and 22 %
sigma at tt.

## Results

Icp·R is iref_cp times res_factor over its value at tt, from `signoff sim
signoff/pll.toml bias_tc --corner C` and `signoff sim sweeps/crossings.toml bias_tc
--corner C` (schematic). The new figures are from the working tree of branch bias-core on
commit 41c0615, the old ones from the same bench on that commit's cells in a scratch copy.

| corner | old iref_cp (uA) | old Icp·R | new iref_cp (uA) | new Icp·R | new iref_vco (uA) |
|---|---|---|---|---|---|
| tt 0.7 V 25 C, R 1.0 | 5.142 | 1 | 5.141 | 1 | 78.56 |
| ss 0.665 V 125 C, R 1.2 | 4.171 | 0.973 | 4.213 | 0.983 | 63.80 |
| ff 0.735 V -40 C, R 0.8 | 5.871 | 0.913 | 6.512 | 1.013 | 99.98 |
| ss 0.665 V -40 C, R 1.2 | 3.368 | 0.786 | 4.231 | 0.988 | 64.87 |
| ff 0.665 V 125 C, R 0.8 | 6.481 | 1.008 | 6.411 | 0.998 | 97.02 |
| ff 0.735 V -40 C, R 1.2 | 3.131 | 0.731 | 4.268 | 0.996 | 65.67 |
| ss 0.665 V 125 C, R 0.8 | 5.132 | 0.798 | 6.490 | 1.010 | 96.98 |

At tt, supply alone moves Icp·R by -1.6 % at 0.665 V and +1.6 % at 0.735 V (operating
points in a working folder). iref_vco now follows 1/R as well, so at ff it is 10.7 %
above the old 90.3 uA and at ss 1.4 % above the old 62.9 uA. The ring's range at the
crossings follows it. The top of band 7 at Vdiff +0.2 V is now 6.11, 5.78 and 6.48 GHz at
ss -40 C, ff with passives at +20 % and ss with passives at -20 %, against 5.88, 4.89 and
6.20 GHz in the corner crossings report of commit 8256699 (`sweeps/crossings.py --only
"vco_bias and vco_cell"` on the working tree, report written to the build folder). The
verdicts are unchanged: the ring works at every crossing but fast and hot at low supply,
where band 7 at +0.2 V loses its swing with either core.

The bias_mismatch bench (`signoff sim signoff/pll.toml bias_mismatch --corner C`) gives
each FinFET of the core a threshold shift of 15 mV over the square root of its fins from
numpy's default generator seeded 1 to 30, and reads both outputs into nominal reference
diodes at their operating point. Sigma is in % of the nominal current.

| figure | tt | ss | ff |
|---|---|---|---|
| iref_cp sigma, new (%) | 1.67 | 1.64 | 1.68 |
| iref_vco sigma, new (%) | 1.06 | 1.05 | 1.04 |
| iref_cp extremes, new (uA) | 5.02 to 5.45 | 4.11 to 4.46 | 6.35 to 6.90 |
| iref_cp sigma, old (%) | 31.3 | 21.7 | no operating point for seed 23 |
| iref_vco sigma, old (%) | 21.7 | 11.9 | |

One sigma of each device's own shift moves iref_cp by 1.0 % (Nout_cp), 0.74 % (the pair's
diode), 0.54 % (Nsum), 0.39 % (Nptat_load), 0.37 % (Nctat_ref), 0.30 % (Nptat_copy) and
0.27 % (Nptat_wide), from single-device runs at tt in a working folder.

Around the core, on the schematic (tt unless the row says otherwise):

| figure | old core | new core | bench |
|---|---|---|---|
| pump current at code 32 (uA) | 16.265 | 16.263 | `cp_current` |
| pump current at ss / ff (uA) | 13.43 / 18.71 | 13.55 / 20.54 | `cp_current` |
| pump slope over 30 seeds, min to max (uA) | 6.38 to 33.62 | 8.82 to 25.24 | `pump` |
| its sigma, icp_sigma_pct (%) | 34.97 | 24.03 | `pump` |
| static phase error, worst seed (ps) | 8.66 | 7.70 | `pump` (limit 40) |
| core power (uW) | 26.7 | 36.7 | `bias_tc` |
| macro supply with pd high, reference low (uA) | 0.789 | 0.817 | `power_down` |
| the same at ss 125 C (uA) | 11.22 | 11.50 | `power_down` |
| the same with the reference running, tt / ss (uA) | 3.28 / 13.52 | 3.30 / 13.81 | `power_down` |
| least and greatest fc (MHz) | 7.465, 11.174 | 6.446, 11.19 | `model` |
| least phase margin (deg) | 57.66 | 57.77 | `model` |
| lock from reset, relock (us) | 1.240, 0.967 | 1.243, 1.000 | `model` |
| Kvco at N = 14, band 4, R and C at 1.2 (GHz/V) | 3.167 | 2.501 | `model` |

The pump bench draws its shifts through the netlist in order, so a core with more FinFETs
moves every later draw. Its old-core column therefore comes from the old cell padded with
seven isolated 1-fin devices, which gives the PFD and the pump the same draws as the new
core. The old cell without padding gave 7.10 ps. The old figures are the same benches on the
old cell in the scratch copy, and the old model figures agree with the release run of
commit 8525941.

The core's noise into both reference diodes fell at every frequency. A `.noise` run of the
core into the two diodes at tt (working folder) gave the voltage on iref_vco at 0.19 of the
old core's at 1 kHz, 0.29 at 100 kHz, 0.58 at 1 MHz and 0.79 at 10 MHz, and on iref_cp
0.21, 0.37, 0.70 and 0.87. These include the diodes' own noise.

## Attempt 1: leakage in power-down

The first version parked the PMOS gates at vdd and the NMOS gates at ground, as the old
core did. At ss 125 C its wide devices then leaked 1.66 uA and the outputs 0.72 uA
(operating point in a working folder), against 13 nA for the old core. The header took the
core's own leakage to 23 nA at tt and 75 nA at ss (`bias_tc`, pd_supply_ua), but the
macro's supply with pd high still rose from 0.789 to 1.037 uA at tt (`power_down`), although
the core drew only 33 nA there. The oscillator's bias copies the 29 nA that Nout_vco leaks
into its reference diode to its tails, which it parks at ground in power-down. The drain
switches stop the outputs' leakage from reaching the consumers, and the macro is back to
0.817 uA.

## Hazard: the core needs about 10 ns to settle

The new core carries about 0.2 pF of gate on nodes of several kilohms, so from a supply
step with every node at zero it reaches its current after 1 ns, overshoots by 8 % at tt
(17 to 20 % at 125 C) near 2 ns, and is within 1 % after 6 ns and 0.1 % after 10 ns. The
old core settled within 0.5 ns. On the chip the sequencer's bias wait was 107 ns (now 213 ns), and
bias_tc shows iref_cp within 1 % 3.6 ns after the supply ramp and 5.1 ns after pd falls at
ss -40 C. Benches that start the oscillator with `uic` and measure within the first
nanoseconds read the core while it settles. With this core the noise bench at tt stops at
its sensitivity check (a kick of the other sign or twice the size moved the phase the
wrong way). The model bench measures each band in one 7.8 ns transient that steps Vdiff
from -0.2 V to +0.2 V. In band 4 at R 1.0 it reads 4.214 GHz at -0.2 V and 5.386 GHz at
+0.2 V against 3.975 and 5.373 GHz with the old core, so the early points run fast on the
overshoot and Kvco reads 10 to 20 % low. That is the drop of the least fc above (6.45 MHz
at N = 14, band 4, R and C at 1.2, where the old core gave 8.00 MHz). Those benches must
preset the bias from an operating point, as the oscillator's filtered nodes will need
anyway. A core of a quarter of the fins settles within 0.4 % after 1 ns, but its outputs
spread twice as much.

Fix: every bench that starts the oscillator with `uic` now presets bias's own nodes, iref_vco and
the oscillator bias's filtered nodes from one operating point of bias and vco_bias with the stages
held steered (`bias_preset` in `model/pll.py`; the noise bench takes its own operating point of
every bias node). The core then starts at its settled current, and the band curves and the noise
bench's checks read as before the change (see the note on the oscillator bias for the figures).
