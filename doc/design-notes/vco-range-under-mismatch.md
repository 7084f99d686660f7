# Oscillator range under mismatch

The ring's frequency is set by its tail current and by the load resistance that the
replica loop chooses for the swing. Every tail current is a copy of iref_vco from the
constant-gm bias, through the reference mirror, the V2I and the band DAC into the tail
diode, and the cell tails are nine times the tail diode. The replica is a sixth of a cell
with its tail on the same gate, and its amplifier sets pbias so that the replica output
sits at vref, near vdd - 0.25 V. Both chains are built of small devices, and with
mismatch the ring at the nominal 4.8 GHz point ran from 2.13 to 6.36 GHz at tt (the
`duty` bench's first run of each seed). Seeds 3, 6 and 21 cannot reach 4.8 GHz even in
band 7 at Vdiff +0.2 V, and seed 12 at ss ran with 30 mV of swing in an early run.

## How the spread was split

The `ring_spread` bench (model/ring_spread.py) runs the duty bench's deck for one seed
with delvtrand kept on one group of devices only. The draws are those of the whole
netlist, so a group alone carries exactly the shifts it has in the full seed. Each run
times the ring's differential output from 1 ns to 3.2 ns and averages the tail diode
current, the first stage's tail current, pbias and vref over the same window. The
`ring_spread_devices` bench does the same for single devices of the bias core and the
replica. Both are design-time benches and no row reads them.

## Groups at tt

Frequency ratio against the nominal ring at the nominal point (band 4, Vdiff +17.7 mV,
4.797 GHz, swing 177 mV, tail diode 36.9 uA), from `signoff sim signoff/pll.toml
ring_spread --corner tt_0p70v_25c` on the schematic:

| group | seed 3 | seed 6 | seed 12 | seed 21 |
|---|---|---|---|---|
| every device | 0.445 | 0.600 | 1.158 | 0.477 |
| bias core and outputs | 0.864 | 0.856 | 0.918 | 0.530 |
| replica (Nrtail, Nrpair, Nrload*) | 0.767 | 0.848 | 1.191 | 0.936 |
| reference mirror (Nref, Nnsource, Nndiode) | 0.940 | 0.984 | 0.983 | 0.957 |
| tail diode | 0.958 | 0.957 | 1.026 | 1.057 |
| V2I mirror | 0.965 | 0.995 | 1.026 | 0.962 |
| V2I pair and sinks | 0.990 | 0.974 | 0.979 | 1.050 |
| swing reference | 0.973 | 1.026 | 1.028 | 1.020 |
| replica amplifier | 1.014 | 0.985 | 1.001 | 0.986 |
| band DAC | 0.986 | 1.007 | 0.997 | 1.000 |
| ring cells | 0.995 | 0.980 | 1.003 | 0.999 |

The band gates, the power-down devices, the ring's load capacitors and the converters
move the frequency by less than 0.3 %. The groups' ratios multiply to 0.551, 0.661,
1.139 and 0.510 for seeds 3, 6, 12 and 21, against 0.445, 0.600, 1.158 and 0.477 with
every device together. The shifts compound somewhat more than they would if they added
in log, so the sigma below is on the low side.

Two groups carry the spread. The bias core moves every tail current together (seed 21:
tail diode 15.7 uA against 36.9 uA, stage tail 148 uA against 333 uA), and the replica
moves the swing (seed 3: 264 mV, seed 12: 121 mV, against 177 mV) and the frequency
against it. At the top of the range (band 7, Vdiff +0.2 V, 6.674 GHz nominal) the replica
of seed 12 alone takes the swing down to 35 mV, and with every device mismatched the ring
of seed 12 stops there (17 mV). That is the swing collapse seen at ss.

## Groups at ss

The same bench at ss (`signoff sim signoff/pll.toml ring_spread --corner
ss_0p665v_125c`) has its nominal point in band 6 at Vdiff -33.6 mV (4.797 GHz, swing
160 mV, tail diode 34.5 uA), and the top of the range is only 5.705 GHz:

| group | seed 3 | seed 6 | seed 12 | seed 21 |
|---|---|---|---|---|
| every device | 0.710 | 0.843 | 1.146 | 0.751 |
| bias core and outputs | 0.958 | 1.013 | 0.930 | 0.803 |
| replica | 0.864 | 0.905 | 1.179 | 0.925 |
| reference mirror | 0.959 | 0.985 | 0.986 | 0.965 |
| tail diode | 0.969 | 0.969 | 1.019 | 1.041 |
| swing reference | 0.968 | 1.037 | 1.038 | 1.024 |
| V2I mirror | 0.980 | 0.997 | 1.015 | 0.978 |
| V2I pair and sinks | 0.993 | 0.983 | 0.987 | 1.031 |
| replica amplifier | 1.017 | 0.983 | 1.002 | 0.985 |
| ring cells | 0.993 | 0.982 | 0.999 | 1.007 |

The bias core moves less when hot (seed 21: 0.803 against 0.530 at tt), because its
devices run at a lower gm/ID at 125 C. The replica's share is about the same, and it
now leads for every seed but 21. Seed 12 runs with 42 mV of swing at the nominal point
(70 mV with the replica alone) and stops at the top of the range (15 mV with every
device, 46 mV with the replica alone). The ring is already short of range at ss, so even
the 0.84 to 0.88 of seed 6 leaves it at 5.0 GHz at the top, and seeds 3, 20, 21 and 23
cannot reach 4.8 GHz in the duty bench.

## Devices at tt

Frequency ratio at the nominal point with one device mismatched, from `signoff sim
signoff/pll.toml ring_spread_devices --corner tt_0p70v_25c`, with the device's own
threshold shift in parentheses:

| device | fins | seed 3 | seed 6 | seed 12 | seed 21 | change per mV |
|---|---|---|---|---|---|---|
| bias Nb_load | 4 | 1.050 (-4.3) | 1.013 (-1.0) | 0.923 (+5.4) | 0.786 (+12.6) | -1.2 to -1.7 % |
| bias Nb_mirror | 4 | 1.017 (+3.1) | 0.751 (-19.1) | 1.028 (+5.6) | 0.862 (-13.4) | +0.5 to +1.3 % |
| bias Nout_vco | 4 | 0.987 (-1.6) | 1.078 (+10.1) | 0.928 (-9.0) | 0.952 (-6.0) | +0.8 % |
| bias Nb_diode | 1 | 0.878 (+30.6) | 0.951 (+15.8) | 1.000 (-0.1) | 0.986 (+5.4) | -0.3 to -0.4 % |
| bias Nb_wide | 4 | 0.914 (-19.2) | 1.042 (+13.3) | 1.026 (+7.8) | 1.036 (+11.3) | +0.3 to +0.45 % |
| replica Nrtail | 6 | 0.814 (-10.2) | 1.004 (+0.2) | 1.192 (+11.1) | 0.934 (-3.7) | +1.8 % |
| replica Nrload | 4 | 0.956 (+5.3) | 0.871 (+15.0) | 1.035 (-4.3) | 0.938 (+7.4) | -0.85 % |
| replica Nrload2 | 4 | 0.998 (+0.2) | 0.975 (+3.0) | 0.963 (+4.5) | 1.063 (-7.8) | -0.8 % |

Nrpair and the start-up devices move nothing, and Nrload0 and Nrload1 are off in band 4
(their shares appear in bands with bits 0 and 1 set). Shifts are in mV.

Multiplying each sensitivity by the device's sigma (sigma_vt1/sqrt(nfin)) gives the
share of each device in the frequency spread:

| device | sigma of Vt | share of frequency, one sigma |
|---|---|---|
| bias Nb_load | 7.5 mV | 11 % |
| replica Nrtail | 6.1 mV | 11 % |
| bias Nb_mirror | 7.5 mV | 7.5 % |
| replica Nrload, Nrload2 | 7.5 mV | 6 % each |
| bias Nout_vco | 7.5 mV | 6 % |
| bias Nb_diode | 15 mV | 5 % |
| bias Nb_wide | 7.5 mV | 3 % |

With the smaller groups above (about 3 to 4 % each) these add to a sigma of about 22 %.
The range above 4.8 GHz is 39 % at tt (6.674 GHz at the top), which is 1.8 sigma.

Two things make these devices so strong. The bias mirror's NMOS pair and Nout_vco run at
5 uA a fin (gm/ID about 12), where a copy errs by gm/ID times the threshold step, and the
beta multiplier turns the pair's offset into a core current error as well. The replica
tail is a 6-fin copy of the 36-fin cell tail, so a replica current error of gm/ID times
its shift (about 0.9 % a mV) sets the load resistance of every cell. We measured twice
that, because the replica holds its load at a 0.25 V drop, deep in triode, while the ring
runs around a smaller drop, where the load's small-signal conductance moves about twice
as much for the same change in pbias. The ring is also gain-limited rather than fully
steered (177 mV of swing against 0.25 V), so the swing follows the load resistance
steeply and vanishes when the stage gain nears 1/cos(30 degrees).

## Fix

We have not changed the cells. To keep 4.8 GHz in reach over the seeds with some margin
at ss (where the top of the range is only 19 % above 4.8 GHz), the frequency sigma should
come down from 22 % to about 6 %. The two leading shares must fall by three to four
each, and the next ones by two.

1. Bias core. Attempt 2 of the note on pump current over mismatch (NMOS diode of 256 fins,
   mirror of 512 fins, outputs of 64 and 256 fins, 12.1 kOhm) cut the bias-alone sigma of
   the pump current from 26.5 % to 7.7 %. The same change serves the ring, where the bias
   share (Nb_load, Nb_mirror, Nout_vco, Nb_diode, Nb_wide) is sqrt(11² + 7.5² + 6² + 5² +
   3²) = 16 %, and would bring it to about 16 × 7.7 / 26.5 = 4.7 %.
2. Replica at half a cell instead of a sixth. Nrtail goes from 6 to 18 fins, Nrpair from
   10 to 30, Nrload from 4 to 12 and the fingers from 1, 2 and 4 to 3, 6 and 12. The
   sigma of Nrtail falls by sqrt(3), so its share goes from 11 % to 6.4 %, and the load
   shares from 6 % to 3.5 %. The replica then draws three times its current (165 uA
   against 55 uA in band 4), 8 % of the ring's 2 mA.
3. Replica load drop. A replica that carries half its tail current at half the drop
   (0.125 V, where a steered cell's load sits on average) sees the load near the ring's
   own operating point. We expect that to halve the replica's leverage on the cell loads,
   which would take the Nrtail share to about 3.2 % and the load shares to about 1.8 %. The
   static swing then no longer reads 0.25 V, so the tap of the swing reference must move
   with it, and the ring's own gain margin must be checked again in every band.

With all three, the estimate is sqrt(4.7² + 3.2² + 2 × 1.8² + 4 × 3.5²) = 9 %, which
puts the top of the range 4.3 sigma above 4.8 GHz at tt but only 2.1 sigma at ss. The
last term (reference mirror, tail diode, V2I and swing reference at 3 to 4 % each) then
leads, so reaching 6 % also needs those four halved. For the tail diode that means a
reference current raised with the mirror ratio lowered: 16 fins carrying four times its
current (about 148 uA in band 4), so that a cell tail is 2.25 times the diode rather than
nine, at the cost of 110 uA. The reference mirror takes the same step, and the swing
divider needs four fins a device.

## After the second round

The bias core now runs its mirrors at low gm/ID with many fins and copies near 1:1 (about
1.7 % of spread on its own outputs), the tail diode is three quarters of a cell tail, and the
replica is three cells wide. The duty bench's mismatch run prints the ring's sigma at the
nominal point and the seeds that cannot reach the range: a sigma of 3.64 / 2.55 / 5.17 % at tt / ss / ff and no
seed short of 2.4 or 4.8 GHz (sign-off run of commit 4366692 at tt and ss, the duty bench on the
working tree after it at ff; schematic). The band 0 bottom needed a change of its own: with the band's
base at 3 steps of the DAC one seed of 30 at ff stopped at 2.41 GHz at band 0, Vdiff −0.2 V,
so the base is now 2.5 steps (see the note on the oscillator bias for noise and matching).
