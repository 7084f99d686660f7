# Loop gain over the corners

The model bench's linear analysis takes fc and the phase margin at every even N, in the
band that lock uses at that N, with R and C each at 0.8, 1.0 and 1.2 of nominal. The
pump current and the band curves are measured on transistors at each of the three
resistor values, because the bias and the V2I follow the filter's resistor type. With
the default pump code icp = 2N, no set of circuits measured so far has met both the
6 MHz floor and the 55 degree margin at every corner.

| run (model on measured blocks, icp = 2N) | tt | ss | ff |
|---|---|---|---|
| first circuits: least fc (MHz) | 6.38 | 5.29 | 5.53 |
| first circuits: greatest fc (MHz) | 11.42 | 8.57 | 12.89 |
| first circuits: least phase margin (deg) | 57.19 | 57.02 | 55.70 |
| ring and V2I reworked at ss: least fc (MHz) | 7.57 | 6.61 | 5.74 |
| ring and V2I reworked at ss: greatest fc (MHz) | 14.42 | 10.57 | 13.37 |
| ring and V2I reworked at ss: least phase margin (deg) | 53.46 | 57.29 | 55.05 |
| V2I amplifier in lvt, lock detector thresholds measured: least fc (MHz) | 7.66 | 6.93 | 5.74 |
| same: greatest fc (MHz) | 14.56 | 11.00 | 13.37 |
| same: least phase margin (deg) | 53.27 | 56.60 | 55.05 |

Each figure is from `signoff sim signoff/pll.toml model --corner C`. The first set ran
with the V2I pole taken as 1.5 GHz, the later ones with the pole measured (5.4, 3.9 and
6.8 GHz at tt, ss and ff). The worst cases of the last set are N 16, band 5, R x1.2,
C x1.2 (tt), N 16, band 5, R x1.0, C x1.2 (ss) and N 16, band 7, R x1.2, C x1.2 (ff)
for the least fc, and N 8, band 0 with R x0.8 and C x1.2 (tt and ff) or R x1.2 and
C x1.2 (ss) for the least margin.

Two things spread the loop gain. The fine gain falls from the bottom band to the top one
and is steep at negative Vdiff in band 0. In the second and third sets at tt, N = 8 with R x0.8
locks in band 0 at Vdiff -110 mV, where Kvco is 5.8 GHz/V, so fc reaches 14.0 MHz, well
above the point of greatest margin, and the margin falls to 53.3 degrees. At the other
end the bands follow the bias current, which follows 1/R. At ff with R x1.2 every band
runs about 18 % slower than with R x1.0, so N = 16 needs band 7 at Vdiff +168 mV, with
Icp x R at 7.0 mV a code (8.9 at tt), and fc falls to 5.7 MHz.

A fixed code cannot know the band's gain at the corner. The fix is the start-up
loop-gain measurement of the plan, which scales icp by the chosen band's measured Kvco.
The bench prints what that gives as a line that is not a row, with icp = 2N x 3 GHz/V /
Kvco (rounded, at most 63):

| last set, icp scaled at start-up | tt | ss | ff |
|---|---|---|---|
| fc (MHz) | 7.45 to 8.32 | 6.28 to 8.17 | 6.14 to 7.93 |
| least phase margin (deg) | 58.73 | 58.00 | 59.15 |

Those meet both rows at every corner, so the logic must take the loop gain out at
start-up. The per-band trim table below takes out the part that is the same at every
corner, and the start-up measurement stays the way to remove what is left.

## Per-band pump trims

In auto mode the logic now sets icp = round(2N × trim / 32 × scale / 16) with a fixed trim
for each band (halves rounded up, at most 63), so the code follows the fall of the fine
gain from band 0 to band 7. The trims started from the tt band curves at R x1.0 (the icp = 2N
run at tt): each band's Kvco was taken at the point where it meets (8 + 2b) x 300 MHz,
the target it serves at tt for bands 0 to 4 and the same rule carried on past N = 16 for
bands 5 to 7, which serve N = 16 at ss and with R x1.2. The trim is 32 x 3.3 GHz/V over that
Kvco. The level was swept from 2.8 to 3.6 GHz/V in steps of 0.05 in the linear analysis of the
three corners' measured blocks (the icp = 2N runs in the table below). At 3.25 the
least fc at ff was 5.72 MHz, and at 3.6 band 0's margin at tt (N 8, R x0.8, C x1.2, where
Kvco is 5.8 GHz/V) fell to 56.7 degrees, so we took 3.3.

| band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt Kvco at its lock point (GHz/V) | 4.64 | 4.30 | 3.99 | 3.69 | 3.40 | 3.14 | 2.91 | 2.75 |
| 32 x 3.3 GHz/V / Kvco | 22.7 | 24.5 | 26.5 | 28.6 | 31.0 | 33.6 | 36.3 | 38.5 |
| first table | 23 | 25 | 26 | 29 | 31 | 34 | 36 | 38 |
| table in the RTL | 23 | 27 | 27 | 30 | 31 | 33 | 36 | 38 |

On the committed circuits the first table left ff at a least fc of 6.16 MHz (N 8, band 1,
R x1.2, C x1.2), where the N = 8 code of band 1 rounds to 13, and a bench run made while
the bias and pump netlists in the tree were being changed gave 5.99 MHz in the same case.
Band 1 and band 2 went up to 27 (code 14 at N = 8), band 3 up by 1 for N 10 at ff with
R x1.2, and band 5 down by 1 for N 14 at ff with C x1.2, which had the least margin in that
run. With the final table, trim x Kvco at the tt lock points lies between 4 % below and
8 % above its mean over the bands.

| model on measured blocks | tt | ss | ff |
|---|---|---|---|
| icp = 2N: least fc (MHz) | 7.66 | 6.93 | 5.74 |
| icp = 2N: greatest fc (MHz) | 14.56 | 11.00 | 13.37 |
| icp = 2N: least phase margin (deg) | 53.27 | 56.60 | 55.05 |
| first table: least fc (MHz) | 7.34 | 6.74 | 6.16 |
| first table: greatest fc (MHz) | 11.18 | 8.46 | 10.26 |
| first table: least phase margin (deg) | 57.80 | 58.79 | 58.98 |
| final table: least fc (MHz) | 7.46 | 6.91 | 6.59 |
| final table: greatest fc (MHz) | 11.18 | 8.68 | 10.26 |
| final table: least phase margin (deg) | 57.67 | 58.94 | 58.98 |
| final table: lock_us, relock_us | 1.237, 0.967 | 1.267, 1.120 | 1.147, 0.850 |
| final table: bench CPU (s) | 348 | 321 | 411 |

The icp = 2N and final rows are the bench's own figures (`signoff sim signoff/pll.toml model
--corner C`, the final ones with `--out build/signoff/pll.sim.model_C`). Both sets of runs
measured the same band curves and pump currents, and the first-table row is the same linear
analysis (model/linear.py) on the blocks that the icp = 2N runs printed. The analog area is 640 um2 at every
corner.

The worst cases of the final table are N 8, band 0, R x1.2, C x1.2 at tt, N 12, band 2,
R x1.0, C x1.2 at ss and N 8, band 1, R x1.2, C x1.2 at ff for the least fc, and N 12,
band 3, R x1.2, C x1.2 at tt, N 14, band 3, R x0.8, C x0.8 at ss and N 8, band 0, R x0.8,
C x1.2 at ff for the least margin. A per-band table cannot follow the corner, so the margins
left are modest (2.7 degrees and 0.59 MHz), and the start-up loop-gain measurement of the
plan is still the way to widen them.

The bench's linear analysis no longer assumes 2N. It runs the RTL through the logic
bench's runner with a pump_codes case, which reads the icp in use from STATUS under the band
override at every even N and band, and it analyses each case at the code the logic gives
for that N and band. The table lives in the RTL alone, and the registers case of the logic
bench checks it entry by entry.
