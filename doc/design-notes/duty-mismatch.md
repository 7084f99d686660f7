# Output duty cycle over mismatch

The `duty` bench (model/duty_bench.py) measures the duty cycle of clk_out at 4.8 GHz on
the schematic. It runs the transistor vco with its bias, both c2c copies (c2c_div into
div2, c2c_out into outbuf) and outbuf, with outbuf loaded by 10 fF and the kit's BUFx4
as on the chip. FST and SLW come from sources through 1 kOhm with the filter's 100 fF to
ground on each node, the band bits and the static controls through 2 kOhm, and ref_in is
held low through 100 Ohm. outbuf runs with bypass = 0, out_en = 1 and osc_off = 0. The
ring starts a quarter swing apart and outbuf starts with the VCO clock already selected,
so a run spends no time on start-up.

Every FinFET of the simulated blocks gets delvtrand = sigma_vt1/sqrt(nfin) times a draw
from numpy's default_rng(seed), seeds 1 to 30, in netlist order (pump_bench's
mismatch_netlist). ngspice gives every instance of a subcircuit the same parameters, so
the bench writes one copy of vco_cell for each of the six stages and one copy of c2c for
each converter, and each draws its own shifts. Note that the draws follow the netlist
order, so adding a FinFET to a cell reshuffles every seed. Seed 2 at tt read 48.56 % in
an early run and 53.57 % once the power-down devices had been added to vco_bias and vco.
A figure belongs to the netlist it was run on.

Each seed is retuned to 4.8 GHz before it is measured (see the note on the duty bench's
operating point). The duty cycle is the high time over the period at vdd/2, summed over
the whole cycles between the first rise after 0.7 ns and the last rise (at least 10
cycles, 11 in a normal run). The window opened at 1 ns until the runs started the bias at
its operating point. In the sign-off run of commit 7e4fe79, opening it at 0.7 ns moved the
seeds' duty cycles by 0.02 % at most, and the least and greatest by 0.006 % at most, at
every corner. From 0.5 ns they still fell by up to 0.03 % at ss. A run fails if clk_out does not toggle, if any cycle is
more than 10 % off the median period, or if the mean period of the second half of the
window differs from the first half's by more than 0.5 %. Odd cycles that open the window
and appear nowhere else are the ring still starting, and such a run is repeated with its
window 1 ns later, as a drifting one is (see below for the stop at ff that this fixed).

## Figures

| figure | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---|---|---|
| min_pct (seed) | 46.623 (9) | 40.520 (9) | 49.315 (9) |
| max_pct (seed) | 56.145 (29) | 50.428 (29) | 60.890 (29) |
| mean_pct | 51.453 | 45.635 | 54.818 |
| sigma_pct | 2.133 | 2.320 | 2.733 |
| nominal_pct | 50.778 | 44.532 | 54.459 |
| nominal band, Vdiff (mV), f_ghz | 4, +17.62, 4.7972 | 6, -32.52, 4.7993 | 4, -42.63, 4.7988 |
| off-target seeds | 21 | none | 3, 6, 13, 21 |
| seeds with no clock | none | none | none |
| f_error_max_pct | 0.899 | 0.972 | 0.901 |
| cpu_s | 493.4 | 498.6 | 656.3 |

All figures are schematic, from `signoff sim signoff/pll.toml duty --corner C` on the
working tree of commit 41c0615 with the bench as it stands. The specification's window
is 48 to 52 % (stretch rows), so only the ss high row and the ff low row hold. nominal_pct
is the same deck with no mismatch at the nominal ring's 4.8 GHz point. An off-target seed
is measured at the top of its range (band 7, Vdiff +0.2 V) and counts in the extremes. At
ff the high extreme is seed 29 (band 2 at Vdiff -142 mV), and the off-target seeds top
out at 3.642, 3.657, 4.739 and 2.688 GHz. No seed lost clk_out at its own 4.8 GHz
point at any corner.

The time step is 1/50 of the 4.8 GHz period (4.2 ps) with trap. The `duty_step` bench
reran seed 9 at tt at four times as many points: it read 46.471 % against
46.507 %, so the step moves the figure by 0.036 %.

## Why it misses

Two things set the figure. First, the converter's nominal duty
cycle moves with the corner, from 44.6 % at ss to 50.8 % at tt and 54.5 % at ff. The
first inverter's 12 to 1 ratio places its trip point at the amplifier's mid swing at
tt only (see the note on the converter's duty cycle), and the amplifier's low level and
the inverter's ratio shift differently at the other corners. Second, mismatch spreads
the figure by a sigma of 2.1 % at tt, 2.3 % at ss and 2.7 % at ff, so even with the nominal figure
at 50 % about four seeds in ten would fall outside 48 to 52 %. The benches `duty_c2c`,
`duty_outbuf` and `duty_ring` keep the same draws on one block alone (`--only`), to split
the spread between the converter, outbuf and the ring with its bias. They have not been
run yet.

We did not change the cells here. What would fix it is a duty-cycle corrector after
c2c_out. clk_out and its complement, each averaged by an RC well below 300 MHz, drive a
small differential pair that trims the first inverter's trip point (for example a
starved pull-up in parallel with Nfirstp), so the loop holds the average at vdd/2 at
every corner and seed. A loop gain of 20 would bring a 6 % error to 0.3 %. The other way
is to take both outputs of the ring through two converters into a cross-coupled pair, so
that the edges come from the differential zero crossings, which are symmetric by
construction. The corrector is smaller, because it needs one integrator and no second
full-rate path into outbuf.

In the first ss run of the bench, seed 12 at the nominal point (band 6, Vdiff -34 mV)
ran with only 30 mV of differential swing (that deck rerun with the ring's outputs
saved), too little for either converter to toggle. The same seed ran normally in band 4,
where the final ss run measured it (41.009 %). The replica tail Nrtail carries that
collapse (see the note on the oscillator range under mismatch), and a part in that
state gives no clock in the upper bands.

## The bench stopped at ff after the bias change

In the release run of commit 8525941 and in CI's run of b967972 the duty bench failed at
ff, because seed 13 showed one cycle 1.17 times the median period. The ring does not skip.
Seed 13 is slow (its ring runs at 3.186 GHz at the nominal point), so its speed placed it
straight at the top of the range, band 7 at +0.2 V. Under uic the bias starts from zero,
and this seed's ring took about 1.2 ns to get going there. Its periods from the start were
491.6, 239.1, 212.4, 211.2 ps and then 211.0 to 211.1 ps to the end of the run. The
window opened at 1 ns, so its first clk_out cycle (247.6 ps from 1.049 ns, the ring's
239 ps cycle seen through the converter) was still part of the start. The drift check
would have moved the window later, but the irregular-cycle check ran first and failed
the run. The failure first came with the whole-cell replica of commit 9ab38a8. Before it,
the same seed's start showed up as drift (see the note on the duty bench's operating
point), which the drift check already handled.

The bench now reads odd cycles that open the window, with every later cycle regular, as a
ring that has not settled, and reruns with the window 1 ns later. An odd cycle anywhere
else still fails the run, and the rerun must be regular over its whole window. Seed 13
then gives 4.739 GHz and 56.607 % from 2 ns, short of 4.8 GHz by 1.3 %, so it is an
off-target seed. The rerun costs one run of 4.68 ns at ff. The unit tests build a
clock of that shape (4.739 GHz, the cycle that opens the window from 1 ns lasting 1.17
periods), which must read as still starting from 1 ns and give 4.739 GHz from 1.25 ns.

## The ring's range over the seeds

The duty bench can also measure the oscillator's range under the same draws. It does so in
the design-time bench duty_range (the duty bench with `--range`), because no row reads the
range and its runs take about 29 % of the seeds' solver iterations. Every seed's ring is
timed at three points: the nominal point (the band and Vdiff of the nominal ring for
4.8 GHz), the top of the range (band 7, Vdiff +0.2 V) and the bottom (band 0, Vdiff
-0.2 V). These runs time the ring's differential output, not clk_out. They use the same
deck with outbuf and its load replaced by a kit-sized inverter on c2c_out, as in the vco
bench. The ring's load is the same, and a time point costs about half as much.

The nominal point comes from each seed's first run, which places the retune. It takes the
mean of the last three cycles of a run that holds four cycles at 3.2 GHz after 0.5 ns
(1.75 ns). Against the last three cycles before 3.2 ns, which the first run used to take,
every seed's speed moved by 2e-4 at most at each corner (the same run of commit 7e4fe79).
A ring slower than 3.2 GHz there is timed again over the last three cycles before 3.2 ns,
and a seed slower than 1.6 GHz there gets a run of its own long enough for 0.5 GHz. The top is taken from a duty run that the retune
already made there (an off-target seed), or from the run at the top that a slow seed's
placement makes. The rest are timed in one extra run a seed. It holds band 7 at +0.2 V
from the start and then switches to band 0 at -0.2 V, and it times the last two cycles of
each step. Each step is sized for 0.8 of the frequency that the seed's speed gives, with
one cycle to spare and 0.5 ns after the switch. In a probe of the bench's deck at ff, the
ring of seed 14 settled within 1 % in 0.66 ns after the switch from band 7 to band 0. A
step whose last two periods differ by more than 0.5 %, or that holds fewer than two
cycles, is timed again in a run of 7 ns at that point alone. If the ring still gives fewer
than two cycles there (slower than about 0.5 GHz), it counts as no clock, with frequency
0. If it still moves, its frequency is kept and its line names the drift.

`ring_sigma_pct` is the sigma over n - 1 of the seeds' frequencies at the nominal point,
in % of the nominal ring timed the same way (`ring_nominal_ghz`). A seed is short when its
top is below 4.8 GHz, or when its bottom gives no clock or stays above 2.4 GHz.
`f_top_min_ghz` is the least top and `f_bottom_max_ghz` the greatest bottom, with their
seeds. The seeds that are short are listed on the `short seeds` line, and each one's ends
are given on a line of its own.

| figure | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---|---|---|
| ring_nominal_ghz | 4.7967 | 4.7994 | 4.7988 |
| ring_sigma_pct (seeds) | 16.85 (30) | 9.01 (30) | 29.07 (30) |
| seeds_short | 4 | 0 | 12 |
| short at the top | 21 | none | 3, 6, 13, 21 |
| short at the bottom, above 2.4 GHz | 14, 27, 29 | none | 4, 7, 12, 14, 15, 17, 27, 29 |
| no clock at the bottom | none | none | 3, 6, 13, 21 |
| f_top_min_ghz (seed) | 4.133 (21) | 4.840 (3) | 2.688 (21) |
| f_bottom_max_ghz (seed) | 2.750 (29) | 2.314 (29) | 3.143 (27) |
| ring_points_still_moving | 0 | 0 | 1 |

From the same runs as the duty figures above (schematic). The nominal ring's own range is
1.701 to 6.681 GHz at tt and 1.704 to 7.031 GHz at ff on the bench's band curves. At ss the
spread is smallest, but seed 3 reaches only 4.840 GHz at the top, 0.8 % above 4.8 GHz.
The sigma at tt is below the estimate of about 22 % in the note on the oscillator range
under mismatch, which was made before the replica became a whole cell.

The ff column shows a failure that the duty rows never saw. Under mismatch the ring's
frequency spreads past both ends of the range. Fast seeds stay above 2.4 GHz at the bottom of band 0 (seed 27 at
3.143 GHz). Slow seeds have no clock there. In its 7 ns run at that point the ring of seed
13 crossed zero once (at 4.03 ns), and seeds 3, 6 and 21 did the same. In a probe of the
bench's deck at ff, seed 13 ran at 211 ps in band 7 and stopped within a cycle of the
switch to band 0 at -0.2 V, with vco_n held near vdd, and alone at that point for 10 ns it
crossed zero twice, 5.5 ns apart. Seeds 5, 10 and 24 still run there, at 0.915, 0.921 and
0.724 GHz, and seed 24 was still moving by 2.8 % a cycle at 7 ns. We take this to be the
stage tails of a slow seed at the bottom of band 0 leaving the ring's gain at or below
what six stages need to oscillate, which also explains the slow build-up of the swing near
that point. It is a finding on the ring and its bias, not on the bench. A loop that drives
a slow part to the bottom of band 0 during acquisition would stop its own clock. The sigma
is smallest at ss, as the note on the oscillator range under mismatch found for the bias
core, which moves less at 125 C. The bias redesign must bring the ff sigma down and keep a
slow seed's bottom of band 0 oscillating.

The range costs 30 extra runs of the ring alone and, at ff, five runs of 7 ns at the
bottom (seeds 6, 9, 10, 13 and 24). The first run of each seed now uses the same cheaper
deck, which pays for part of it. The bench took 493.4 / 498.6 / 656.3 s at tt / ss / ff,
against 500 / 382 / 570 s in the release run, so the range adds about 120 s at ss and
90 s at ff, and nothing at tt. The stretch rows stay on the pending list.
