# Pump gain, held and pulsed

The loop model takes the pump current from an operating point with UP held high, at code
32 (`blocks.pump_current`, 16.10 uA at tt). In lock the loop sees something else: the
slope of the net charge of one cycle against the edge offset, which the `pump` bench reads
at ±15 ps. Before the change below the two disagreed, the slope being 13.10 uA at tt on
nominal devices, 0.814 of the held current (design review, F3; pump bench on commit
fcc2795). The plan asks for agreement within 5 % at every corner, and the model bench now
prints both on nominal devices as `icp_steady_ua` and `icp_pulsed_ua`.

## Cause

The correction of the common mode balances the charge that the sources and the sinks move
in a cycle, not their currents. The sinks already switched between the output and a dump,
so their drains stayed near their level in a pulse. The sources had no dump, so between
pulses each source drain (upm, dnm) rose to vdd and the source turned off. At every pulse
that node fell to FST plus the switch drop and gave its charge to the output, and the
correction turned the sources down until their charge per cycle matched the sinks'. The
slope is set by the current at the end of the longer pulse, which is the mean of source
and sink current, so it read low by half the sources' shortfall.

## Fix

Each source now spills into a dump between pulses as the sinks do (Nup_spill, Ndn_spill, a
4-fin PMOS to ground that holds upm and dnm near 0.4 V, about their level in a pulse). The
sources stay on and only switch, so the correction leaves them at the sinks' current.

The first try drove the spill devices from UP and DN. The PFD's UP has a 1-fin driver and
rose over about 25 ps with the extra gate, so the source's dump let go some 8 ps before its
switch closed (upm rose to 0.52 V), and the sink's dump, on UPB, let go before its switch on
UP had closed (unm fell to 0.17 V). Both gaps gave a packet of charge, and the slope read
14.18 uA against 16.10 uA held (0.881). So every switch and dump of a side now takes its
timing from UPB or DNB, the stronger output, and from one 1-fin inverter of it inside the
pump (up_phase, dn_phase). UP and DN load only the lock detector, and UPB and DNB each
drive 10 fins of gate instead of 8.

| pump at code 32, nominal devices (uA) | tt | ss | ff |
|---|---|---|---|
| held, before and after (`blocks.pump_current`) | 16.10 | 13.47 | 20.22 |
| pulsed, sources off between pulses | 13.10 | | 16.38 |
| pulsed, spill on UP | 14.18 | | |
| pulsed, spill and sink switch from a 2-fin inverter of UPB | 16.60 | 13.82 | 20.91 |
| pulsed, the same from a 1-fin inverter (adopted) | 16.52 | | 20.74 |

The first pulsed row comes from the pump bench on commit fcc2795. The other pulsed rows
come from the pump bench's functions run on its nominal seed alone in a working folder
(working tree, schematic, with the bench's 76-fin stand-in for the V2I and its earlier time
grid), and the held row from `blocks.pump_current` in the same folder. The held current does
not move, since with UP held the spilling DN source only shares pb with the UP source.

The spill costs the supply 2 x 16 uA at code 32 (about 22 uW at tt) and nothing on FST or
SLW: with UP and DN both low, the charge switches see UPB and DNB high and the discharge
switches see up_phase and dn_phase low, so no pump branch is on at either output.

## Figures with the fix

| figure at code 32 (schematic) | tt | ss | ff |
|---|---|---|---|
| held current, `icp_steady_ua` (uA) | 16.10 | 13.47 | 20.22 |
| pulsed slope on nominal devices, `icp_nominal_ua` of the pump bench (uA) | 16.35 | 13.76 | 20.72 |
| pulsed over held | 1.016 | 1.021 | 1.025 |
| sigma of the pulsed slope over 30 seeds, `icp_sigma_pct` (%) | 3.38 | 2.96 | 3.85 |
| least and greatest seed, of nominal (%) | 92.03 to 110.40 | 94.18 to 107.53 | 89.71 to 110.64 |
| static phase error, worst of 30 seeds, `spe_max_ps` (ps) | 5.63 | 5.67 | 6.08 |
| settled common mode, least and greatest against vdd/2 (mV) | -62.7 to +44.5 | -55.3 to +42.0 | -66.9 to +50.4 |

The pump bench ran on commit 149670e at every corner, with the vco_bias cell as the load,
and the held current comes from `blocks.pump_current` as above. The model bench on commit
149670e measures both itself at each corner:

| model bench on commit 149670e (schematic through the model) | tt | ss | ff |
|---|---|---|---|
| `icp_steady_ua` (uA) | 16.099 | 13.473 | 20.219 |
| `icp_pulsed_ua` (uA) | 16.354 | 13.755 | 20.722 |
| bandwidth_low, least fc (MHz) | 7.119 | 7.610 | 7.321 |
| bandwidth_high, greatest fc (MHz) | 12.627 | 13.603 | 12.169 |
| phase_margin, least (degrees, at least 55) | 53.40 | 53.15 | 53.31 |
| lock_from_reset (us) | 2.633 | 2.703 | 2.430 |
| relock (us) | 0.997 | 1.110 | 0.897 |
| CPU (s) | 347 | 311 | 344 |

So the two gains agree within 2.5 % at every corner. Before the change the model bench at tt
on commit fcc2795 read 7.038 and 12.724 MHz and 53.24 degrees, so the margin is still short of
55 degrees. The model still takes the held current, which is now within 2.5 % of what the
loop sees, and the pulsed measurement adds about 17 s to the bench at tt.

The mismatch seeds are not the seeds of the earlier runs, because the four new devices of
each side shift every later draw in the cell. The sigma of the pulsed slope is now under the
plan's 4 % at every corner (3.98 / 3.75 / 4.26 % before, on commit fcc2795 and the working
tree of the pump's merge), and the worst static phase error moves from 5.49 to 5.63 ps at tt
and from 5.37 to 6.08 ps at ff, far inside the 40 ps row.

The whole loop at tt on commit 51c4f0e (`signoff sim signoff/pll.toml loop --corner
tt_0p70v_25c`, schematic) locks in 300 ns (240 ns in CI's run of commit 58bef45), with a
reference spur of -77.01 dBc (-75.36), 8.840 mW of supply power (8.819), a largest gap to
the model of 5.20 % of the step (3.14 %) and 1,849 s of CPU (1,975 s). The loop now runs
on a pump whose pulsed gain is about a quarter higher than before. The largest gap to the
model grew from 3.14 to 5.20 % of the step, at reference edge 5, which we have not traced
further, and every row of the loop bench is still met.
