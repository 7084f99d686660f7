# Duty bench: one operating point does not hold 4.8 GHz under mismatch

The duty bench first found the 4.8 GHz point of the nominal ring (band 4, Vdiff +17.7 mV
at tt) and ran every mismatch seed there. The seeds then ran far from 4.8 GHz, so their
duty cycles were not the figure the row asks for. In the short first run of each seed at
that point, the final `duty` run at tt (schematic, `signoff sim signoff/pll.toml duty
--corner tt_0p70v_25c`) measured 2.13 GHz (seed 3) to 6.36 GHz (seed 14). Between the
first two runs of each retuned seed in that run, the duty cycle moved by 0.02 to 0.07 %
for each 1 % of frequency (0.18 % once), so a ring 30 % off could move the figure by
1 to 2 %.

We now retune each seed, as the band search and the loop would. A first run at the
nominal point, 0.6 to 2.8 ns, gives the seed's speed as its frequency over the nominal
curve's. The nominal band curves (Vdiff -0.2, 0 and +0.2 V, all eight bands, from the
model's band measurement) divided by that speed place the seed's band and Vdiff, with the
Vdiff nearest zero as the loop's preset would choose. Up to three steps along the slope
then bring the seed within 1 % of 4.8 GHz, the first on the nominal slope scaled by the
speed and the next ones on the secant of the seed's own runs. At tt most seeds need one
placement run and one step. The largest frequency error left is 0.64 %, which moves the
duty cycle by about 0.05 %.

A seed that sits at an end of a band's control range with 4.8 GHz still beyond it moves
to the next band, and one at the end of band 7 (or band 0) cannot reach 4.8 GHz at all.
It is measured there, flagged in its line, named in the `off-target seeds` line and
counted in `off_target_seeds`. At tt these are seeds 3, 6 and 21, which top out at 4.12,
4.58 and 3.38 GHz in band 7 at +0.2 V. So about one part in ten cannot run at 4.8 GHz,
which is an oscillator range problem beyond the duty rows (the `vco` bench's f_high row
is judged on nominal devices only). The note on the oscillator range under mismatch
splits that spread by device.

## Slow seeds at ff

The first ff run failed. Seeds 3 and 21 ran at about 0.9 GHz at the nominal point (band
4, Vdiff -42.5 mV), which gave two ring cycles in the 0.6 to 2.8 ns window, and seed 13
had not settled in its measured window (period drift -1.24 %). In that run seed 13's
converters toggled only from about 1.1 ns, so its first measured cycles (227 and 214 ps
against 212.8 ps) were still part of the start.

The bench now treats each of these as a measurement. A seed whose ring gives fewer than
three cycles (or less than 50 mV of differential swing) in the first window is timed
again at the top of the range, band 7 at +0.2 V, from 0.6 to 7.6 ns, which is long enough
for 0.5 GHz. A seed that is short of 4.8 GHz there is measured in that same run when it
holds 10 settled cycles after 1 ns (down to about 1.5 GHz), and otherwise its speed
places it as usual. A measured run with fewer than 10 whole cycles is rerun twice as
long, and one still drifting by more than 0.5 % is rerun with its window 1 ns later, up
to two reruns. A seed that needed the later window keeps it for its next runs. A seed whose ring is slower than 0.5 GHz even at the top, or whose
clk_out does not toggle at its point, is counted in `stopped_seeds` and named in the
`seeds with no clock` line, and its duty cycle is left out of the extremes. The bench
fails only when ngspice fails, a waveform cannot be read, or a seed's cycles are
irregular, and it prints `cpu_s` on failure as well.

## Earlier failures

Three smaller failures came up on the way. The first run took its frequency from clk_out
at first. Slow seed 3 at tt still drifted by 0.59 % between the two halves of its window
after 0.6 ns, and seed 12 at ss stopped both converters at the nominal point (see the
note on the duty cycle over mismatch), so the first run now times the ring's own
differential output, with no drift limit, and only the measured runs keep the 0.5 %
limit. At ff a first run at 30 points a cycle (6.9 ps) stopped on "Timestep too small"
for seed 2, as the vco bench did at 9 ps, so every run now takes 50 points a cycle
(4.2 ps).
