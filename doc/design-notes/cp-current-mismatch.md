# Pump current over mismatch

The loop gain follows the pump current, and the pump current passes through a chain of
copies: the bias core sets 20 uA in its wide branch, Nout_cp copies a quarter of it into
the pump's reference diode Nin, the code DAC copies 0.5 uA a step into the sink reference
Nref, and Nref is copied 1:1 into the UP and DN sinks. The `pump` bench reads the current
the loop sees from the slope of the net charge of one cycle against the edge offset
(±15 ps). It prints the sigma over the 30 seeds as `icp_sigma_pct` and the extremes as
`icp_min_ua` and `icp_max_ua`, and as `icp_least_pct` and `icp_greatest_pct` of the
nominal devices' slope (`icp_nominal_ua`). At icp = 32 the nominal is 16 uA. The first aim
was ±15 % over the seeds, and the plan now asks for a sigma of at most 4 % at every corner.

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

## Degenerated copies

For the plan's 4 % we degenerated the code DAC and its reference diode by about 150 mV
(Nin 40 fins, a 4-fin DAC unit) and the sink reference, both sinks and Nmir by about 60 mV,
with resistors of the filter's type, and widened the sinks to 128 fins. Two 4-fin dump
devices (Nup_dump, Ndn_dump) keep the wide sinks drawing current from vdd between pulses,
because otherwise their drains fall to ground and recharge from the filter at each pulse.
The pump bench was changed to start each seed from its own operating point with UP and DN
on, and to read the slope over four cycles from the common mode it settles to.

At the operating point with UP on, the current's sigma at icp = 32 fell from 15.7 % to
2.45 / 2.28 / 2.56 % at tt / ss / ff, with 1.55 % from the bias, 1.18 % from the DAC and
1.50 % from the sinks at tt. In the pulsed bench it stayed at 7.32 % at tt (11.49 to
15.26 uA against 14.04 uA nominal), and seeds 13, 19 and 20 read 16 to 18 % low. These
figures come from the working tree before the cascodes below (schematic, `signoff sim
signoff/pll.toml pump --corner tt_0p70v_25c`). Earlier runs of the same cells gave 6.34 %
at tt and 5.35 % at ss, with the seeds' spread taken about their mean.

## Cause of the pulsed spread

Over the 30 seeds the pulsed slope followed the common mode that each seed settles to,
with a correlation of 0.74 and 0.2 % of current per mV. The settled common mode spread
from -42 to +55 mV about vdd/2. We split the low seeds by device group, with the other
devices nominal (same seeds, same draws, tt, working tree):

| seed | all | cp alone | bias alone | sense and correction alone | sinks and references alone | sources and Npref alone | DAC alone | switches and dumps alone |
|---|---|---|---|---|---|---|---|---|
| 13 | 11.81 uA | 11.64 uA | 14.23 uA | 12.21 uA at 307 mV | 13.95 uA | 14.14 uA | 13.75 uA | 13.84 uA |
| 19 | 11.49 uA | 12.03 uA | 13.82 uA | 13.16 uA at 328 mV | 13.34 uA | 14.03 uA | 14.43 uA | 13.19 uA |
| 20 | 11.77 uA | 12.47 uA | 13.90 uA | 12.44 uA at 311 mV | 14.05 uA | 14.00 uA | 13.92 uA | 14.12 uA |
| 12 | 14.43 uA | 14.89 uA | 13.85 uA | 14.99 uA at 404 mV | 13.85 uA | 14.03 uA | 14.20 uA | |

The nominal slope was 14.04 uA at a common mode of 354 mV. The sense devices alone,
which only move the common mode, gave most of the spread. The unbuffered sources hardly
mattered, because the correction sets their current.

The correction balances the charge that the sources and the sinks move in a cycle, not
their currents. At every pulse a switched node steps from its idle level to the output's
level less the switch drop, and its capacitance gives or takes C·ΔV. The idle levels are
fixed (vdd at the source drains, vdd less a dump device's Vgs at the sinks'), while the
levels during a pulse follow the common mode. A seed whose common mode sits low therefore
loses more of its sink charge to the 128-fin drain, the correction turns its sources down
to match, and the slope, which the last 15 ps of the pulse set, falls with them. With
pulses of 30 to 50 ps the charge of a pulse is only about 0.6 fC, so about 2.5 fF on the
switched nodes gives the 0.2 % per mV that we saw. Mismatch of the 4-fin switches and
dumps moves the same steps, which is why that group alone took seed 19 down by 6 %.

## Cascoded sinks, adopted

An 8-fin cascode (Nup_cascode, Ndn_cascode) now sits between each wide sink and its
switch, with a replica (Nref_cascode) in the sink reference, so the 128-fin drain holds
still and only about 16 fins of drain move at each pulse. The cascode gate nbc comes from
one DAC unit (Ncas_feed, 0.5 uA) into a 1-fin diode over 400 kOhm of the filter's type,
so it sits at about 0.49 V at tt at every code, and the sinks keep about 70 mV above their
degeneration. Because the reference is a full replica of a sink branch, the copies stay
matched even where a sink is close to triode. The cascode costs headroom: the switched
node must stay about 60 mV above the sink drain, so at Vdiff = ±0.2 V the low control
node is at the edge of the cascode's saturation (see cp_current below).

With the cascodes the slope moved 0.09 % per mV of common mode instead of 0.2 %. In the
same runs we found that the bench's 10 ps step limit left only a few time points in each
pulse, which at ff spread the slope by up to 23 % (seed 24 read 21.36 uA with the limit
alone, 17.24 uA with a 2 ps limit and 17.04 uA with the grid below, against 16.5 uA
nominal). The bench now forces time points every 2 ps from 20 ps before to 150 ps after
each reference edge, through the corners of a PWL source on a resistor of its own.

| figure, cascoded sinks | tt | ss | ff |
|---|---|---|---|
| pump current sigma at icp = 32, pulsed, 30 seeds (%) | 3.98 | not run | 4.26 |
| least and greatest seed, of nominal (%) | 87.86 to 108.91 |  | 86.97 to 109.39 |
| nominal slope (uA) | 13.10 |  | 16.38 |
| settled common mode, least and greatest against vdd/2 (mV) | -70.2 to +49.7 |  | -74.2 to +51.4 |
| static phase error, worst of 30 seeds (ps) | 5.49 |  | 5.37 |
| CPU of the pump bench (s) | 581 |  | 957 |

These come from `signoff sim signoff/pll.toml pump --corner C` on commit fcc2795 (schematic).
Before the time grid, the same cells gave 4.01 % at tt, 3.89 % at ss (87.36 to 108.37 %,
static phase error 6.03 ps, 308 s) and 8.73 % at ff (working tree). The ss run with the
grid has not been made yet. The grid roughly doubles the bench's CPU, and ff also pays for
the retries with a finer step that its first edge needs.

The model bench at tt on commit fcc2795 (`signoff sim signoff/pll.toml model --corner
tt_0p70v_25c`, schematic through the model), which takes the pump seeds' currents from
operating points, now gives a least fc of 7.038 MHz (5.812 before), a greatest fc of
12.724 MHz, a bw_spread of 1.808 (2.749 before) and a least phase margin of 53.24 degrees
(47.23 before, limit 55). So bandwidth_low is met at tt and phase_margin is still missed.
At tt, cp_current on commit fcc2795 gives 16.10 uA for UP and for DN at Vdiff = 0 and
15.91 to 16.12 uA at Vdiff = ±0.2 V, so the cascodes' headroom costs at most 1.2 % at the
ends of the range there. The block benches cp_lock_cm, cp_taps, cp_idle and power_down,
cp_current at ss and ff, and the model bench at ss and ff have not been run on these cells
yet.

## Wider common-mode sense, not adopted

With every device of the common-mode sense and correction four times wider, the settled
common mode spread half as far (sigma 13.8 mV against 23.6 mV), and the pulsed sigma at tt
fell from 3.88 % to 3.44 % (same cells otherwise, before the time grid, working tree). The
sense devices are driven by FST and SLW rather than biased, so four times the fins draw
four times the current. The supply current of the pump bench's circuit (bias, pfd, cp, lpf
and the V2I inputs) with UP and DN on rose from 337 uA to 664 uA at tt, about 0.23 mW more,
so we kept the 1-fin sense.

## Later changes

The sources now spill into a dump between pulses, and the pump bench loads FST and SLW with
the vco_bias cell and forces its fine time points only inside the pulses. With these the
pulsed sigma at icp = 32 is 3.38 / 2.96 / 3.85 % at tt / ss / ff (pump bench on commit
149670e); see the notes on the pump's held and pulsed gain and on the cost of the pump bench.
