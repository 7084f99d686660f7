# The loop bench's hold on FST and SLW at the start

The loop bench starts the whole PLL with `uic`, the bias nodes preset from an operating
point. With the second-round oscillator bias, the first loop runs at tt and ss (schematic,
commit 05a69e6) locked, but the loop model's agreement with the transistor phase error was
21.9 and 30.2 % against its limit, where it had been near 2 % before.

Cause: the V2I's input pair, 1274 fins a side, has internal nodes (the fins' source and
drain junctions inside the subcircuit) that `.ic` cannot reach. Under `uic` they start at
0 V, and their charging in the first picoseconds pulled FST and SLW by up to 0.2 V through
the pair's gate capacitance. The loop then started from a Vdiff far from the preset, and
the model, which starts from the preset, ran a different transient.

Fix: the bench holds FST and SLW at the preset through switches of 1 ohm until 1.5 ns,
before the divider leaves reset at 2 ns, and then opens them to 1 Tohm. On the chip the
sequencer's preset does the same: pll_ctrl holds preset high from reset through the bias
wait and the band search, so the pump's preset switches hold both lines while the V2I
comes up. In the sign-off run of commit 4366692 the agreement was 1.91, 2.58 and
1.43 % (tt, ss, ff, schematic and model), and lock 253, 330 and 180 ns.
