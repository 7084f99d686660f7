# Ring stage gain too low to oscillate

The first ring (30-fin pair, 12-fin base load, load gate held at 0.15 to 0.2 V, band 4,
tt) sat at its balanced operating point near 0.63 V and never started. A triode load
has a smaller small-signal resistance at the crossing than its large-signal value
(swing over current), so the stage gain is only about 0.1 times the pair's gm/ID. At
gm/ID near 10 that is below the 1.15 a six-stage ring needs.

We raised the pair to gm/ID 18 (60 fins at 180 uA a side). The ring then started at
both load gate voltages tried (0.2 and 0.25 V), and the larger pair costs nothing in speed because each
output carries a MOS capacitor anyway.
