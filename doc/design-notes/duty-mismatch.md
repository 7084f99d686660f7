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
the whole cycles between the first rise after 1 ns and the last rise (at least 10
cycles, 11 in a normal run). A run fails if clk_out does not toggle, if any cycle is
more than 10 % off the median period, or if the mean period of the second half of the
window differs from the first half's by more than 0.5 %.

## Figures

| corner | min_pct (seed) | max_pct (seed) | mean_pct | sigma_pct | nominal_pct | off-target seeds | seeds with no clock | cpu_s |
|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 46.507 (9) | 57.520 (29) | 51.199 | 2.373 | 50.760 | 3, 6, 21 | none | 421.5 |
| ss_0p665v_125c | 38.646 (24) | 50.747 (29) | 45.245 | 2.796 | 44.578 | 3, 20, 21, 23 | none | 340.2 |
| ff_0p735v_m40c | 48.690 (9) | 77.900 (29) | 56.068 | 6.769 | 54.541 | 3, 6, 21 | none | 495.2 |

All figures are schematic, from `signoff sim signoff/pll.toml duty --corner C` on the
committed cells. The specification's window is 48 to 52 % (stretch rows). nominal_pct is
the same deck with no mismatch at the nominal ring's 4.8 GHz point. An off-target seed is
measured at the top of its range (band 7, Vdiff +0.2 V) and counts in the extremes.
The tt and ss figures are the same as in the bench's first runs, because the cells had
not changed between them.

The first ff run failed on seeds 3, 13 and 21 (see the note on the duty bench's operating
point). In the final run seeds 3 and 21 ran at about 0.9 GHz at the nominal point, were
timed again at the top of the range and were measured there (2.623 and 1.725 GHz), and
seed 13 was measured with its window 1 ns later. No seed lost its clock at any corner.
At ff the high extreme comes from seeds 29, 24 and 12 (77.9, 75.3 and 70.4 %), which the
retune placed low in their ranges (band 1 at Vdiff -200 mV, band 5 at -136 mV, band 2
at -83 mV). The bench's CPU is over the 8 minutes we aim for at ff (495 s), because the
slow seeds need long runs.

The time step is 1/50 of the 4.8 GHz period (4.2 ps) with trap. The `duty_step` bench
reran seed 9 at tt at four times as many points: it read 46.471 % against
46.507 %, so the step moves the figure by 0.036 %.

## Why it misses

Two things set the figure. First, the converter's nominal duty
cycle moves with the corner, from 44.6 % at ss to 50.8 % at tt and 54.5 % at ff. The
first inverter's 12 to 1 ratio places its trip point at the amplifier's mid swing at
tt only (see the note on the converter's duty cycle), and the amplifier's low level and
the inverter's ratio shift differently at the other corners. Second, mismatch spreads
the figure by a sigma of 2.4 % at tt and 2.8 % at ss, so even with the nominal figure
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

## The bench stops at ff after the bias change

In the release run of commit 8525941 and in CI's run of b967972 the duty bench failed at
ff: seed 13 showed one cycle 1.17 times the median period, which the bench refuses to read
as a duty cycle, so signoff recorded no duty figure there. The other 29 seeds gave 49.3 to
60.9 %. The failure came with the whole-cell replica of commit 9ab38a8 (see the note on the
jitter attempts); the bench's refusal is kept, since an irregular cycle is not a duty cycle.
We have not found the cause yet. The stretch rows stay on the pending list.
