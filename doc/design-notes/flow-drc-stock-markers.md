# Flow: markers of the KLayout deck on the routed block

The first routed pll_ctrl had no violation left by the detailed router, but the platform's
KLayout deck marked 108 places on `6_final.gds` in 13 rules, and those rules were waived by
name. The deck runs hierarchically, so a marker in a cell or a via array stands for every
placement of it, and flat the 108 were 3,116. Most of them were not the kit's. On
commit a8dbd1e (`signoff sim signoff/pll.toml flow --out build/signoff/i14flow.flow.base`)
the 96 markers were 30 in the layout of four kit cells and 66 elsewhere: 5 in the supply
grid's via arrays, 11 GATE.S.1 in the top cell and 50 on signal routes.

We now count every marker as a violation unless the deck reports it in the layout of a kit
cell that `flow/flow.py` lists with its reason (`KIT_CELLS`), and its box lies inside that
cell's outline. A marker in the top cell counts even when it lies over one kit cell, because
a route, the grid or a neighbouring cell takes part in it. The deck, its rules and its run
are unchanged.

## Supply grid

The deck wants a via cut as wide as the wire above it, across that wire (V2.M3.AUX.2,
V4.M5.AUX.2, V5.M6.AUX.2). The platform's grid put two 24 nm V4 cuts in the middle of a
120 nm M5 stripe and three V2 cuts on a 90 nm M3 pad, of which only the two at the pad's
ends pass. `flow/pdn.tcl`, the project's copy of the platform's grid script, fixes both:

- M5 stripes of 216 nm, the width of the kit's bar via (M5_M4widePWR0p864), whose one cut
  spans the stripe.
- `add_pdn_connect -layers {M2 M5} -cut_pitch {0.180 0.180}`, which leaves one V2 cut at
  each end of the 198 nm M3 pad.
- No M6. The deck looks for V5 on a vertical edge of M6, and a horizontal M6 stripe has one
  only at its ends, so it marks every V5 of the grid, the kit's own wide via
  (M6_M5widePWR1p152) included. The block's supply pins are its M5 stripes.

On the floorplan of that run, pdngen with this script and the deck gave no grid marker
(the grid alone, streamed with the cells and checked by the full deck).

## Signal routes

Each attempt was run by `flow/flow.py --work <folder>` on the working tree with the new grid
and the RTL of a8dbd1e. Markers counted, by rule:

| run | settings added | GATE.S.1 | M1.S.2 | M1.S.6 | V1.S.4 | M4.S.3/4/5 | V5.M6.AUX.2 | total |
|---|---|---|---|---|---|---|---|---|
| A1 | grid only | 11 | 15 | 9 | 4 | 16 | 0 | 55 |
| A2 | vias inside the M1 pins | 11 | 0 | 7 | 7 | 16 | 0 | 41 |
| B1 | A2, no half adders, OAI21x1, AOI21x1 and AO31x2 kept out | 0 | 0 | 0 | 1 | 16 | 1 | 18 |
| B2 | B1, M4 capacity at half in global routing | 0 | 0 | 0 | 1 | 14 | 1 | 16 |
| C1 | B2, routing up to M5 | 0 | 0 | 0 | 6 | 32 | 0 | 38 |
| C2 | B1, routing up to M4 | 0 | 0 | 0 | 2 | 16 | 0 | 18 |

M1.S.2 came from V1 pads that ran past a pin's end and left a notch, which the via-in-pin
setting stops. M1.S.6 came from V1 at the end of one pin of OAI21x1, AOI21x1 and AO31x2,
19 nm corner to corner from the next pin. The V1.S.4 pairs were mostly on HAxp5, which the
platform's adder map uses although its own list excludes `*xp*` cells. Without the adder
map the worst setup slack rose from 0.0785 to 0.2813 ns (A2 and B1, slow, 50/50) and the
core from 485.4 to 567.1 um² at the same 40 % utilisation. The 11 GATE.S.1 markers were one
FILLERxp5 between two BUFx2 in the top row, and went with the placement of B1.

The flow kept the settings of B1. What was left were M4 pads of stacked vias (VIA34 and VIA45,
40 and 46 nm long) that overlap a wire end on the next track by 1 to 20 nm. M4.S.5 asks for
44 nm of parallel run there, and the platform's technology LEF gives the router no such rule,
so no router setting of the table removed them. One or two V1.S.4 pairs stayed on NAND2x1
pins. On commit 5456c61 (the pump code over 9 cycles) the flow bench counted 17 markers:
14 M4.S.5, 2 V1.S.4 over NAND2x1 and one V5.M6.AUX.2 in the router's VIA56.

## The deck's spacings in the technology LEF

The router can only keep a spacing that the LEF states, so `flow/asap7_tech_pll.lef` is the
platform's `asap7_tech_1x_201209.lef` with the deck's numbers added, and `flow/config.mk`
points `TECH_LEF` at it (with `override`, because the platform sets it with `=`). Its first
lines say what was changed. The deck's rules, from the platform's `asap7.lydrc`:

| rule | deck | LEF before | our LEF |
|---|---|---|---|
| M4.S.5 | M4 on adjacent tracks (24 nm apart) with less than 44 nm of parallel run | 24 nm at any run | 47 nm below 44 nm of parallel run, 24 nm from 44 nm on |
| M4.S.3 | 40 nm from tip to tip on adjacent tracks | no rule the router kept | the same entry, which is 40 nm across a corner of the 24 nm gap |
| V1.S.4 | 27 nm corner to corner between a V1 with a 5 nm M2 end cap and one without | 18 nm between cuts | 27 nm between cuts |

The router applies the first entry of the table to shapes that do not overlap, as a distance
across the corner (run D1 below shows it). A first entry of 25 nm therefore stops every
overlap shorter than 44 nm, but lets tips on adjacent tracks come within 7 nm of each other.
With 47 nm, two tips on adjacent tracks need 40.4 nm between them, which keeps M4.S.3. V5
of the router is kept out by routing signals up to M5 only (`MAX_ROUTING_LAYER = M5`), so
V5.M6.AUX.2 cannot arise.

Runs on the RTL of commit 5456c61, markers counted by rule, and the worst slack over the slow
and fast corners and the three reference duties:

| run | settings | M4.S.5 | M4.S.3 | V1.S.4 | V5.M6.AUX.2 | total | setup (ns) | hold (ns) |
|---|---|---|---|---|---|---|---|---|
| base | B1, routes up to M7 | 14 | 0 | 2 | 1 | 17 | 0.3884 | 0.0193 |
| D1 | M4 25 nm below 44 nm of run, routes up to M5 | 0 | 4 | 3 | 0 | 7 | 0.3862 | 0.0191 |
| D2 | D1, V1 27 nm | 0 | 4 | 0 | 0 | 4 | 0.3860 | 0.0192 |
| D3 | D2, M4 47 nm below 44 nm of run | 0 | 0 | 0 | 0 | 0 | 0.3863 | 0.0192 |

The base run is `signoff sim signoff/pll.toml flow --out build/signoff/glogic.flow` on commit
5456c61. D1 is `flow/flow.py --work build/gflow.b` on a copy of commit 0732edd with V1 at the
platform's 18 nm. D2 is `signoff sim signoff/pll.toml flow --out build/signoff/gflow.a` on
commit 0732edd, and D3 the same with `--out build/signoff/gflow.c` on commit 1d9d616.
Every run left no violation to the detailed router and kept a core of 1,148.17 um².

| run | cells | CPU (s) | wall (s) |
|---|---|---|---|
| D1 | 4,242 | 2,162 | 1,727 |
| D2 | 4,242 | 2,150 | 1,675 |
| D3 | 4,242 | 2,103 | 1,604 |

In D1 the M4.S.5 markers went, and the router met the new rule by leaving tips on adjacent
tracks 13 nm apart, which the deck marks as M4.S.3 (two pairs, over AO32x1 and XNOR2x2). The
three V1.S.4 pairs were diagonal neighbours on the 36 nm M1 and M2 grids, 25.5 nm corner to
corner, and the 27 nm cut spacing removed them in D2 without a router violation. D2 still had
the two M4.S.3 pairs 13 nm apart, over AO221x1 and OA211x2.

With 47 nm in D3 the deck marked nothing outside the kit cells, so `flow_violations` is met. The slack moved by less than 3 ps from the base
run, and the markers inside kit cells are the same as before (AO211x2 2, DFFASRHQNx1 8,
TIEHIx1 10 and TIELOx1 10 in the cell). The flow keeps the settings of D3.

## GATE.S.1 in the top row

Once the controller reset the divider on every change of m, the flow bench counted 11
GATE.S.1 markers in the top cell and nothing else (CI's run of commit 6b06802: setup
0.3906 ns, hold 0.0173 ns, 4,266 cells), so `flow_violations` went onto the pending list.
Run A1 had the same count, and its 11 markers lay around one FILLERxp5 between two BUFx2 in
the top row.

The deck's GATE.S.1 marks any projected gap between gates below 100 nm that is not exactly
34 nm wide, and cuts the fins out of the marker. Every kit cell puts its gates on the 54 nm
pitch, so cells in abutment keep the pitch across their boundary. The gates of BUFx2 and 57
other cells of the library run from −5 to 275.5 nm in the cell, but FILLERxp5 has a single
gate that ends at 275 nm. Where a row has another row beyond it, the gates of the two rows
overlap and merge, and the difference disappears. Where a row ends the core, the deck sees
the two BUFx2 gates 88 nm apart over the 0.5 nm by which the filler's gate is shorter, and
marks the whole gap. The ten fins of a row cut that marker into 11 pieces. A site left empty
gives the same gap. The wider fillers and the decaps bring two or more gates, which puts the
next longer gates at least 142 nm apart.

We checked this with the platform's deck on five small layouts of kit cells, made with
KLayout's Python module. BUFx2, FILLERxp5 and BUFx2 in a row with nothing above gave 11
GATE.S.1 markers in the top cell. With an empty site in place of the filler it gave one,
with FILLER (two sites) or FILLER and FILLERxp5 (three sites) none, and with a row of BUFx2
above the FILLERxp5 none.

A placement therefore must not leave a single free site between two cells in an edge row.
Whether one is left changes with every change of the netlist, which is why the markers came
and went with the RTL. The flow now pads every cell by one site on each side in detailed
placement (`CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1`). ORFS applies that padding in each
legalisation (detailed placement, the repair after placement, CTS and the repair after
global routing), so two cells are never less than two sites apart. The improvement pass
after detailed placement keeps it too, and its log finds no padding violation after it. The
fill list is still the platform's, and FILLERxp5 is still used, but never between two
logic cells. Global placement and the target density are unchanged.

| run | settings | GATE.S.1 | other markers outside kit cells | setup (ns) | hold (ns) | cells | core (um²) |
|---|---|---|---|---|---|---|---|
| CI, commit 6b06802 | D3 | 11 | 0 | 0.3906 | 0.0173 | 4,266 | not recorded |
| E1 | D3, one site of padding in detailed placement | 0 | 0 | 0.3871 | 0.0181 | 4,335 | 1,166.55 |

E1 is `signoff sim signoff/pll.toml flow --out build/signoff/flow2` on commit a906dd6, whose
RTL also refuses a PUMP write of auto mode with scale 0. Its slack is the same at every
reference duty, and the detailed router left no violation. In its `6_final.def` the core has
126 rows, and two neighbouring logic cells are at least two sites apart in every row (1,462
gaps of exactly two). The markers inside kit
cells are as before (AO211x2 2, DFFASRHQNx1 8, TIEHIx1 10 and TIELOx1 10 in the cell). The
bench took 1,866 s of CPU and 1,502 s of wall time with two cores.
