# Layout of pll_ctrl

The controller is the one block of pohaku-ring that is placed and routed. `flow/flow.py`
runs the stock OpenROAD-flow-scripts (ORFS) asap7 platform from `$FLOW_HOME` on
`rtl/pll_ctrl.sv` with the settings in `flow/config.mk` and the constraints in
`flow/constraint.sdc`, through synthesis (Yosys with the slang front end), floorplan,
placement, clock tree, global and detailed routing and fill to `6_final.gds`. It then runs
the platform's KLayout DRC deck on that GDS, and times the routed design once for each
Liberty corner. Every output goes under the work folder (`build/flow` for `make flow`, the
run folder under `build/` for the bench), which is emptied first.

Synthesis uses the slow library (`CORNER = WC`), because the platform's default is the fast
one. Repair sees both corners (`CORNERS = slow fast` with the platform's WC and BC NLDM
lists) with 20 ps of setup and hold margin. ABC aims at 1100 ps, the period of div_out.
The core is placed at 40 % utilisation, with 2 um around it.

## Clocks and exceptions

| clock | period (ps) | source |
|---|---|---|
| ref_in | 3333 | the 300 MHz reference, also the APB's PCLK |
| div_out | 1100 | the divided oscillator |

div_out is timed faster than it ever runs in lock. During the band search the oscillator
can reach 7.02 GHz (band 7 at the fast corner) and N can be 8, which gives 877 MHz, and we
round that up to 909 MHz. The reference's Gray count and the synchronisers of the divided
count and of early and late run on the falling edge of ref_in, so their paths to the rest
of the logic get half a period. Those half-cycle paths (the Gray-to-binary conversion of the
divided count into the sequencer) are the slowest in the block.

Every crossing between the two clocks goes through a two-flop synchroniser: the Gray count
in each direction, early, the reference-loss flag and the two reset synchronisers of the
div_out domain. The crossings keep a bound of one div_out period (`set_max_delay
-ignore_clock_latency`), so that the bits of a Gray count arrive within a count of each
other, and lose their hold checks. Two paths are cut completely:

- rst_n into the div_out domain, where it only clears the two reset synchronisers.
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

## Results

The bench `flow` prints the worst setup and hold slack over the slow and fast corners. Each
corner is read in its own OpenROAD session on `6_final.odb` with the flow's OpenRCX
parasitics (`6_final.spef`), the committed SDC, propagated clocks and the 5 % derate
(`flow/slack.tcl`). The violations are the detailed router's last count plus the KLayout
markers outside the waived rules (see below).

| figure | slow | fast | limit |
|---|---|---|---|
| worst setup slack (ns) | 0.0389 | 0.5684 | at least 0 |
| worst hold slack (ns) | 0.0276 | 0.0174 | at least 0 |

| figure | value |
|---|---|
| detailed-route violations | 0 |
| KLayout DRC markers outside the waived rules | 0 |
| KLayout DRC markers in waived rules (printed, not counted) | 108 |
| core area (um²) | 484.2 (22.0 um square, die 686.4 um²) |
| cells, without fill and taps | 1,973 (191 flip-flops, 21 clock buffers, 251 repair buffers) |
| CPU of the bench (s) | 730 |
| wall time with NUM_CORES=2 (s) | 522 |

These come from `signoff sim signoff/pll.toml flow --corner tt_0p70v_25c --out
build/work/flow/run2` on commit 9ab38a8 with `flow/` added in the working tree
(`rtl/pll_ctrl.sv` as committed). An earlier run on 723c25c, with the same RTL, gave the
same figures in 676 s of CPU and 490 s of wall time, and the flow bench in the release
sign-off run of commit 8525941 gave the same slacks at both corners, 1,973 cells and
484.2 um² in 798 s of CPU. Every figure here is from the layout of the logic. The worst setup path runs from the
falling-edge synchroniser of the divided Gray count through the Gray-to-binary conversion
and the count arithmetic into the sequencer state (slow). The worst hold path is the
removal check of the reference-loss detector's reset (fast). Detailed routing took 255 s
of the CPU and the KLayout deck 275 s. The deck asks for eight threads but averaged 1.1 cores here.

![Routed pll_ctrl, M1 to M7](plots/pll_ctrl_routed.png)

The picture is made by `flow/plot_layout.py` from that run's `6_final.gds` with the klayout
module of `$PYTHON_EXE` (`make flow` runs the flow into `build/flow` and then the script).

## Waived DRC markers

The platform's deck (`platforms/asap7/drc/asap7.lydrc`) marks 108 places on this block
although the router ends clean. They lie in 13 rules: inside the kit's own cells and at
their abutment, on the vias onto their pins, in two M4 spacing rules that the technology
LEF does not give the router, and in the via arrays of the stock supply grid. These 13
rules are waived in `flow/flow.py` (`WAIVED_RULES`, each with its reason), their markers
are printed as `drc_waived_markers`, and a marker in any other rule counts as a violation.
The bench also fails if the deck's report lacks a waived rule, so a deck that did not run
cannot pass. The note on the flow's DRC markers gives the count in each rule.

## LVS

`make lvs` of the flow fails as installed. The asap7 platform sets neither `CDL_FILE` nor
`KLAYOUT_LVS_FILE`, so the CDL step stops with `can't read "::env(CDL_FILE)": no such
variable`. The bench runs no LVS and counts none.

## Layout fault

`tests/faults/flow_ref_period.patch` types the reference period as 333.3 ps instead of
3333 ps in the SDC, and the `[[fault]]` entry expects `flow_setup_slack` to fail. On a
patched copy of `flow/` and `rtl/` the bench printed a setup slack of -2.3835 ns (slow) and
-1.5038 ns (fast), a hold slack of -0.0550 ns, 0 violations and 2,353 cells, after 1,014 s
of CPU and 695 s of wall time.
