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
start-up. Until it does, the rows stay missed where the table says so.
