# Flow bench test inputs

These files were written for `tests/test_flow.py` in the form that the flow gives.
`sta_slow.log` and `sta_fast.log` are cut from the output of `flow/slack.tcl` on a routed
pll_ctrl (slow and fast Liberty), and `sta_negative_ns.log` is the same form in ns with a
negative setup slack. `route.log` is cut from the detailed router's log, and `route_left.log`
ends with 5 violations after a lower count. `drc.lyrdb` is a KLayout report database with
every waived rule of the ASAP7 deck among its categories, four markers in waived rules
(one under the deck's blank name and one under a doubled name) and two in M2.S.1.
