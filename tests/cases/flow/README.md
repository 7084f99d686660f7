# Flow bench test inputs

These files were written for `tests/test_flow.py` in the form that the flow gives.
`sta_slow.log` and `sta_fast.log` are cut from the output of `flow/slack.tcl` on a routed
pll_ctrl (slow and fast Liberty), and `sta_negative_ns.log` is the same form in ns with a
negative setup slack. `route.log` is cut from the detailed router's log, and `route_left.log`
ends with 5 violations after a lower count. `drc.lyrdb` is a KLayout report database with a rule from each part of the ASAP7 deck among
its categories (one under the deck's blank name and one under a doubled name) and nine
markers: three in the top cell (one inside a placed AND3x1, one across the edge between it
and the BUFx2 beside it, one ending on the BUFx2's far edge), two in the TIEHIx1 variants and
one in the DFFASRHQNx1, one in a TIEHIx1 variant but beyond its outline, one in a via cell
and one in an AND3x1 variant, a cell without a listed reason. `placed.def` places those
cells (one TIEHIx1 flipped, two upright) and a tap cell that `cells.lef` does not size, and
`cells.lef` gives the four cells' sizes as the platform's LEF does.
