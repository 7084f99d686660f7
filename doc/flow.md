# Layout of pll_ctrl

The controller is the one block of pohaku-ring that is placed and routed. `flow/flow.py`
runs the stock OpenROAD-flow-scripts (ORFS) asap7 platform from `$FLOW_HOME` on
`rtl/pll_ctrl.sv` with the settings in `flow/config.mk`, the constraints in
`flow/constraint.sdc` and the project's supply grid script `flow/pdn.tcl`, through synthesis
(Yosys with the slang front end), floorplan, placement, clock tree, global and detailed
routing and fill to `6_final.gds`. It then runs the platform's KLayout DRC deck on that GDS
and times the routed design at each Liberty corner and reference duty. Every output goes
under the work folder (`build/flow` for `make flow`, the run folder under `build/` for the
bench), which is emptied first.

Synthesis uses the slow library (`CORNER = WC`), because the platform's default is the fast
one. Repair sees both corners (`CORNERS = slow fast` with the platform's WC and BC NLDM
lists) with 20 ps of setup and hold margin. ABC aims at 1100 ps, the period of div_out.
The core is placed at 40 % utilisation with 2 um around it, at a placement density of 0.55.
Detailed placement pads every cell by one site on each side, so two cells are never less than
two sites apart. A single free site between two cells in the top or bottom row, filled by
FILLERxp5 or left empty, is marked GATE.S.1 by the deck, because the filler's one gate is
0.5 nm shorter than those of BUFx2 and many other cells, and no row beyond it covers the
difference. The note on the flow's DRC markers shows the case.

A few settings keep the router off shapes that the KLayout deck marks but the technology LEF
does not describe. Vias of the detailed router must land inside the M1 pins, so that no via
pad runs past a pin's end. The half adder map is switched off, because the platform maps half
adders to HAxp5, a cell that its own list excludes and whose pins got V1 pairs too close
together. OAI21x1, AOI21x1 and AO31x2 are kept out with the platform's own list, because the
router landed V1 at the end of one of their pins 19 nm from the next pin.

The platform's technology LEF also lacks three spacings of the deck, so the flow reads the
project's copy, `flow/asap7_tech_pll.lef` (`TECH_LEF`), which adds them:

| layer | spacing in our LEF | deck rules it keeps |
|---|---|---|
| M4 | 47 nm below 44 nm of parallel run, 24 nm from 44 nm on | M4.S.5 (44 nm of parallel run on adjacent tracks), M4.S.3 (40 nm from tip to tip on adjacent tracks) |
| V1 | 27 nm between cuts | V1.S.4 (27 nm corner to corner) |

The router reads the first M4 entry as a distance across the corner for shapes that do not
overlap, and 47 nm across the 24 nm track gap leaves 40.4 nm between the tips. Signals are
routed up to M5 (`MAX_ROUTING_LAYER`), because the deck marks V5 under the M6 pad of the
router's VIA56 (V5.M6.AUX.2). The design note on the flow's DRC markers gives each attempt
with its marker counts.

## Supply grid

`flow/pdn.tcl` is the platform's M1-M2-M5-M6 grid script with three changes, so that every via
cut of the grid is as wide as the wire above it, as the deck asks:

| setting | value | reason |
|---|---|---|
| M1 and M2 rails | 18 nm at a pitch of 0.54 um, on the cell rows | as the platform |
| M5 stripes | 216 nm wide, 5.4 um pitch | the width of the kit's bar via M5_M4widePWR0p864, whose one cut spans the stripe |
| M2 to M5 connection | cut pitch 180 nm | one V2 cut at each end of the 198 nm M3 pad |
| M6 | none | the deck marks every V5 under a horizontal M6 stripe, so the block's supply pins are its M5 stripes |

## Clocks and exceptions

| clock | period (ps) | source |
|---|---|---|
| ref_in | 3333 | the 300 MHz reference, also the APB's PCLK |
| div_out | 1100 | the divided oscillator |

div_out is timed faster than it ever runs in lock. During the band search the oscillator
can reach 7.02 GHz (band 7 at the fast corner) and N can be 8, which gives 877 MHz, and we
round that up to 909 MHz. The reference's Gray count and the synchronisers of the divided
count and of early and late run on the falling edge of ref_in, so their paths to and from
the rest of the logic get part of a period. The SoC does not promise a 50 % duty, so the
bench times the routed block with the reference high for 50 %, 45 % and 55 % of the period
(`FLOW_REF_DUTY`, which the SDC turns into the clock's waveform).

Every crossing between the two clocks goes through a two-flop synchroniser: the Gray count
in each direction, early, the reference-loss flag and the reset synchronisers of the div_out
domain. The crossings keep a bound of one div_out period (`set_max_delay
-ignore_clock_latency`), so that the bits of a Gray count arrive within a count of each
other, and lose their hold checks. Two paths are cut completely:

- rst_n into the reset synchronisers of each domain, which release their flops.
- The reference-loss flag into hold and locked. It rises only after the reference has
  stopped, and it falls while the sequencer still holds hold high and locked low, so no
  reference edge depends on it.

| ports | clock | delay max / min (ps) | reason |
|---|---|---|---|
| PSEL, PENABLE, PWRITE, PADDR, PWDATA, rst_n | ref_in | 1000 / 50 | flops on PCLK in the SoC |
| late | ref_in | 300 / 100 | the lock detector samples 150 ps after the reference edge (about 250 ps at slow) |
| early | div_out | 300 / 100 | the same, after the divided edge |
| PRDATA, PREADY, PSLVERR, locked | ref_in | 1000 / 0 | flops on PCLK in the SoC |
| pd, preset, hold, icp, band, m, div_rst, bypass, out_en, osc_off | ref_in | 1000 / 0 | hold must reach the PFD before the next reference edge |

Inputs are driven by a BUFx2, outputs carry 2 fF, and both clocks have 20 ps of
uncertainty. The SDC sets the specification's derate (0.95 early, 1.05 late), so the flow
repairs against it too.

## DRC markers

The router's last violation count is taken from its log. The KLayout deck then runs on the
GDS, and every marker it reports counts as a violation, with no rule excused by name. The
one exception is a marker that the deck reports in the layout of a kit cell listed in
`flow/flow.py` (`KIT_CELLS`) and whose box lies inside that cell's outline. Such a marker is
the kit's own and is listed by cell, with its count in the cell and over every placement of
the cell, but not counted. A marker in the top cell counts even when it lies over one kit
cell, because a route, the grid or a neighbouring cell takes part in it. The bench also
fails if the deck's report lacks any of its rule groups, so a deck that did not run to its
end cannot pass.

The bench runs a copy of the platform's deck that it writes into the work folder, in which
the latch-up check (ACTIVE.LUP.1) reads flat copies of its layers. In the deck's deep mode
the 30 um sizing of that check leaves overlapping polygons in every cell, and checking them
against each other took about 870 s on the routed layout of commit e188146, against about
80 s flat. Its markers are the same either way and land in the top cell, where they count.
Every other check runs as the platform wrote it, and the bench fails if the platform's deck
no longer holds the two latch-up lines it expects.

| kit cell | reason of its markers |
|---|---|
| AO211x2_ASAP7_75t_R | GATE.ACTIVE.S.4, gate to active spacing in the cell's own layout |
| DFFASRHQNx1_ASAP7_75t_R | LIG.SDT.S.8, V0.S.1 and V1.S.4 between the cell's own shapes |
| TIEHIx1_ASAP7_75t_R | LIG.LISD.S.7 and V0.S.1 between the cell's own shapes |
| TIELOx1_ASAP7_75t_R | LIG.LISD.S.7 and V0.S.1 between the cell's own shapes |

## Results

The bench `flow` prints the worst setup and hold slack over the slow and fast corners at
each reference duty. Each corner and duty is read in its own OpenROAD session on
`6_final.odb` with the flow's OpenRCX parasitics (`6_final.spef`), the committed SDC,
propagated clocks and the 5 % derate (`flow/slack.tcl`). The figures below come from
`signoff sim signoff/pll.toml flow --out build/signoff/flow2` on commit a906dd6, the RTL that
resets the divider on every change of m and refuses a PUMP write of auto mode with scale 0,
and every one is from the layout of the logic.

| reference duty | setup slow (ns) | setup fast (ns) | hold slow (ns) | hold fast (ns) |
|---|---|---|---|---|
| 50/50 | 0.3871 | 0.4637 | 0.0378 | 0.0181 |
| 45/55 | 0.3871 | 0.4637 | 0.0378 | 0.0181 |
| 55/45 | 0.3871 | 0.4637 | 0.0378 | 0.0181 |

The duty does not move the worst paths. The worst setup path is the recovery check of the
loss detector's reset at a falling div_out edge (div_out, half of 1100 ps). The worst hold
path runs from a bit of the measured count difference into the pump code unit's copy of its
operands (ref_in, fast).

| figure | value |
|---|---|
| detailed-route violations | 0 |
| DRC markers outside kit cells, counted | 0 |
| DRC markers inside kit cells (in the cell, over its placements) | AO211x2 2, 11; DFFASRHQNx1 8, 1,388; TIEHIx1 10, 1,765; TIELOx1 10, 15 |
| core area (um²) | 1,166.55 |
| cells, without fill and taps | 4,335 |
| CPU of the bench (s) | 1,866 |
| wall time with NUM_CORES=2 (s) | 1,502 |

Without the padding the RTL of commit 6b06802 left 11 GATE.S.1 markers in the top cell (CI's
run of that commit), the count that one free site in the top row gives. With the platform's
technology LEF and routes up to M7 the RTL of commit 5456c61 left 17 markers (14 M4.S.5,
2 V1.S.4 and one V5.M6.AUX.2). The note on the flow's DRC markers gives each attempt.

In the earlier RTL the pump code's product and division were one combinational path, and
the block missed setup by 0.628 ns at the slow corner at every duty with 5,491 cells and a
core of 1,240 um² (CI's run of commit 4370d30). The design note on the pump code of pll_ctrl
in time gives the change.

![Routed pll_ctrl, M1 to M5](plots/pll_ctrl_routed.png)

The picture is made by `flow/plot_layout.py` from a run's `6_final.gds` with the klayout
module of `$PYTHON_EXE` (`make flow` runs the flow into `build/flow` and then the script).
The picture above is from the GDS of the bench run on commit a906dd6.

## LVS

`make lvs` of the flow fails as installed. The asap7 platform sets neither `CDL_FILE` nor
`KLAYOUT_LVS_FILE`, so the CDL step stops with `can't read "::env(CDL_FILE)": no such
variable`. The bench runs no LVS and counts none.

## Layout fault

`tests/faults/flow_ref_period.patch` types the reference period as 333.3 ps instead of
3333 ps in the SDC, and the `[[fault]]` entry expects `flow_setup_slack` to fail. On a
patched copy of an earlier `flow/` and `rtl/` the bench printed a setup slack of -2.3835 ns
(slow) and -1.5038 ns (fast), a hold slack of -0.0550 ns, 0 violations and 2,353 cells,
after 1,014 s of CPU and 695 s of wall time.
