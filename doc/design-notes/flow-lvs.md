# Flow: make lvs fails as installed

`make lvs` on the routed pll_ctrl (run `build/work/flow/try1`) stopped in the CDL step
with `can't read "::env(CDL_FILE)": no such variable`. The asap7 platform of this ORFS
sets neither `CDL_FILE` nor `KLAYOUT_LVS_FILE`, so there is no netlist of the cells and
no LVS deck to run.

We leave LVS out of the flow bench rather than supply a netlist or deck of our own, and
`doc/flow.md` says so. The bench's `violations` holds the detailed router's count and the
KLayout DRC markers only.
