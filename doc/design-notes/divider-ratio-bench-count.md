# Divider ratio bench that could not fail

The first `divider_ratio` bench took the period and the delay from integrals of out's
high time over fixed windows. Those integrals give the expected 3333 ps at m = 7 for a
working divider, but also for an output stuck low or high and for ratios of 14 or 18,
and m = 4 and 6 were never run.

The bench now runs every ratio code from m = 3 to m = 7 (N = 8 to 16, N/2 = 4 to 8) in
one deck. For each code it counts out's rising edges, sample by sample, in the window
from half a ratio after the reset edge to half a ratio after three more periods, and
times the first and third of them. The figures of a code are printed only if the count
is exactly three and the two periods span exactly 2 (m + 1) clock cycles. Otherwise the
bench echoes a figure that does not exist, which is an ngspice error, so the run is
void. A missing edge, an extra edge or a wrong ratio all end that way.

`tests/test_divider_bench.py` runs the bench at m = 7 and tt through `signoff sim` in a
copy of the cells, the configuration and the bench, once as it is (3333.3 ps) and once
with `tests/cases/divider_output_low.patch`, which ties the output low. The patched run
must fail, and it does (no rise is counted and the measures find nothing).

At tt the bench printed periods of exactly 2 (m + 1) clock cycles for m = 3 to 7
(1666.67 to 3333.33 ps) and delays of 62.4 to 63.3 ps
(`signoff sim signoff/pll.toml divider_ratio --corner tt_0p70v_25c`, schematic).

## Count compared as a float

With the clock period taken from fclk, a run at tt and 7.1 GHz voided itself at m = 4
although it had three rises and periods of exactly 10 clock cycles. The count is the mean
of the rise samples times their number, which came out a rounding step under 3, and the
test was `count eq 3`. The count is now compared to 3 within a half, which still fails a
count of 2 or 4, and the same run gives periods of 1126.8 to 2253.5 ps at m = 3 to 7
(`signoff sim signoff/pll.toml divider_ratio --corner tt_0p70v_25c --at fclk=7.1e9` on
the cells of commit 69416b8, schematic).
