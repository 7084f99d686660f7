# Pump current over mismatch

The loop gain follows the pump current, and the pump current passes through a chain of
copies: the bias core sets 20 uA in its wide branch, Nout_cp copies a quarter of it into
the pump's reference diode Nin, the code DAC copies 0.5 uA a step into the sink reference
Nref, and Nref is copied 1:1 into the UP and DN sinks. The `pump` bench reads the current
the loop sees from the slope of the net charge of the sixth cycle against the edge offset
(±15 ps) and prints its extremes over the 30 seeds as `icp_min_ua` and `icp_max_ua`. At
icp = 32 the nominal is 16 uA (16.3 uA in cp_current, 17.8 uA as the bench's slope at tt).
The aim was ±15 % over the seeds.

## What failed

With the first sizing the slope spread from 5.6 to 39 uA at tt (schematic, `signoff sim
signoff/pll.toml pump --corner tt_0p70v_25c`). To find the devices we used an operating
point of bias and cp in a working folder, with code 32, UP held on, Vdiff held at zero by
a floating source so that the common mode settles under its own correction, and each
FinFET shifted by one sigma (sigma_vt1/sqrt(nfin)) in turn. The largest shares were:

| device | fins | current change at +1 sigma |
|---|---|---|
| bias Nout_cp | 1 | +19.1 % |
| bias Nb_load | 4 | -16.7 % |
| cp Nup_sink | 4 | +11.4 % |
| cp Nin | 10 | -10.5 % |
| cp Nref | 4 | -10.3 % |
| bias Nb_diode | 1 | -7.1 % |
| cp Ndac5 | 32 | +6.5 % |
| bias Nb_mirror | 4 | +5.6 % |
| bias Nb_wide | 4 | +4.0 % |

The same operating point over 100 seeds (numpy default_rng, the bench's rule) gave a
sigma of 30.9 %, 26.5 % from the bias alone and 18.9 % from the cp alone. The bias
mirror ran at 5 uA a fin (gm/ID 12 to 22), where a copy's error is gm/ID times the
threshold step, and the DAC copies ran at 0.5 uA a fin with 1 and 10 fins.

## Attempts

1. NMOS side of the bias scaled by 8 and 32 at the 1:1 mirror, outputs in proportion. The
   copies matched better, but the core current rose by 30 %, because the 4-fin mirror had
   been in triode at p1 and that had set the core's temperature slope. With the resistor
   retuned to 7.5 kOhm for 5 uA, Icp·R went to 1.20 at ss and 0.77 at ff (bias_tc deck in
   the working folder), so this was dropped.
2. NMOS diode of 256 fins in weak inversion, the mirror at twice the diode (512 fins), so
   it stays in triode at p1 with the 1-fin PMOS diode near 28 uA, and 12.1 kOhm. The
   outputs are 64 and 256 fins. The operating-point sigma of the bias alone fell from
   26.5 % to 7.7 %, and Icp·R moved to 1.029 at ss and 0.932 at ff (table below). The
   bias draws 33.5 uW at tt against 26.7 uW, because the diode branch carries more.
3. DAC unit of 4 fins (Ndac5 128 fins) and Nin of 43 fins. At 4 fins a unit the copies
   sit deeper in weak inversion and ran 7 % high at ten units in the diode (17.4 uA at code
   32), because the DAC drains sit above the diode's, so the diode takes 43 fins rather
   than 40. The cp-alone sigma fell from 18.9 % to 16.2 %, and bias and cp together from
   30.9 % to 18.0 %.

| bench, corner | first sizing | attempt 2 | attempts 2 and 3 |
|---|---|---|---|
| pump tt, icp min to max over 30 seeds | 5.60 to 38.99 uA | 8.38 to 33.47 uA | 8.76 to 32.51 uA |
| pump tt, sigma of icp | 39.4 % | 30.2 % | 28.8 % |
| pump ss, icp min to max | 7.38 to 27.26 uA | | 8.75 to 25.46 uA |
| pump ff, icp min to max | 2.6 to 52 uA (earlier run) | | 10.16 to 37.24 uA |
| pump tt / ss / ff, spe_max_ps | 7.10 / 6.39 / 8.81 | 6.55 | 6.80 / 5.86 / 6.76 |
| bias_tc iref_cp tt / ss / ff | 5.14 / 4.17 / 5.87 uA | 5.15 / 4.42 / 6.00 uA | same |
| bias_tc Icp·R ss / ff against tt | 0.973 / 0.913 | 1.029 / 0.932 | same |
| bias_tc power tt | 26.7 uW | 33.5 uW | same |
| cp_current icp_up tt / ss / ff | 16.27 / 13.43 / 18.71 uA | | 16.32 / 14.27 / 19.21 uA |

All figures are schematic, from `signoff sim signoff/pll.toml BENCH --corner C` with the
sizes of each attempt in the cells. The hold drift did not move (-0.0015 uV/ns at tt,
-0.034 at ss, -0.0010 at ff), and start-up from vdd at zero with `uic` reached the
operating point within 20 ns at every corner.

The cells stay at the first sizing. Attempts 2 and 3 cut the bias's share to a third,
but the spread stays far beyond ±15 %, and they cost 25 % more bias power (45 uW at ff),
raise iref_vco at ss by 3.9 % and move the pump's Icp·R at ss from 0.991 to 1.049 of tt
(cp_current). They are worth taking together with the pump changes below, not alone.

## What is left

With attempts 2 and 3 the spread is still -51 to +83 % at tt against the 17.8 uA slope
of nominal devices. Splitting seeds by cell at tt, on the same sizes, shows that the
bias then moves the slope by -3 to +19 % and the cp by -49 to +79 %:

| seed | all | bias alone | cp alone | pfd alone |
|---|---|---|---|---|
| 10 | 8.76 uA | 17.24 uA | 9.07 uA | 17.62 uA |
| 27 | 31.99 uA | 19.60 uA | 30.20 uA | 17.83 uA |
| 29 | 32.51 uA | 18.06 uA | 31.79 uA | 17.65 uA |
| 2 | 30.39 uA | 21.20 uA | 26.45 uA | 17.79 uA |

Within the cp, the common-mode sense and correction devices alone take seed 29 to
28.1 uA and seed 10 to 9.3 uA, and the pump branches (Nref, the sinks and the source
reference) take seed 29 to 22.2 uA. The first share belongs to the bench's start. Every
run starts with FST and SLW at vdd/2, a sense offset then drives the correction, and
because the correction acts only while UP or DN is high the common mode is far from
settled after six cycles (seed 29 with only the sense devices mismatched sat at
409 mV). The correction current adds to the sources, so it shows up in the slope. Run for 40 cycles, seed 29 with only the sense
devices mismatched settles at 434 mV and gives 18.5 uA against 18.1 uA nominal. With
every cell mismatched, 40 cycles give 16.6, 23.2, 23.3 and 26.4 uA for seeds 10, 27, 29
and 2, which is about -8 to +45 %.

So two things must change in the pump itself, beyond the bias and the DAC. The bench
should measure each seed from its own settled common mode, and the 4-fin sink reference
and sinks, whose 1:1 copy errs by about 11 % a sigma, need a longer effective channel
or a larger share of the pump's area to reach ±15 %.

## Degenerated copies, an attempt not adopted

For the plan's 4 % we degenerated the code DAC and its reference diode by about 150 mV
(Nin 40 fins, a 4-fin DAC unit) and the sink reference, both sinks and Nmir by about 60 mV,
with resistors of the filter's type, and widened the sinks to 128 fins. The pump bench was
changed to start each seed from its own operating point with UP and DN on and to read the
slope over four cycles from the common mode it settles to. The figures below were made in a
working tree that was not committed, so they name no commit.

| figure | tt | ss | ff |
|---|---|---|---|
| current sigma at icp = 32, operating point with UP on (%) | 2.45 | 2.28 | 2.56 |
| the same, cell before the attempt (%) | 15.7 | | |
| pulsed slope sigma over 30 seeds, pump bench (%) | 6.34 | 5.35 | not run |

At the operating point the shares at tt were 1.55 % from the bias, 1.18 % from the DAC and
1.50 % from the sinks. In the pulsed bench the seeds' currents follow their common mode,
which the sense devices' mismatch spreads by about ±45 mV, and the 128-fin sink drains
recharge from the filter at each pulse unless two small devices keep them drawing current
between pulses. Seeds 13 and 19 at tt still read 16 to 18 % low. The cause of the pulsed
spread was not found, so the cell keeps its committed sizing and the row stays on the
pending list.
