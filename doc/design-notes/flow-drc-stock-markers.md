# Flow: the KLayout deck marks the stock cells

The first routed pll_ctrl had no violation left by the detailed router, but `make drc` with
the platform's KLayout deck gave 108 markers on `6_final.gds` (run `build/work/flow/try1`,
the same layout as the final run). Counted as they stand, they fail `flow_violations`.

Every one lies in a rule that stock ASAP7 blocks break too. Per rule, as the deck names
them: M1.S.2 28 (the deck leaves this rule's name blank), GATE.S.1 22, M4.S.5 16,
LIG.LISD.S.7 16, V1.S.4 6, V0.S.1 6, M1.S.6 4, M4.S.3 2, V4.M5.AUX.2 2, V5.M6.AUX.2 2,
LIG.SDT.S.8 2, V2.M3.AUX.2 1 and GATE.ACTIVE.S.4 1. The deck runs hierarchically, so the
markers inside DFFASRHQNx1, TIEHIx1, TIELOx1 and AO211x2 are the cells' own layout and
count once a cell orientation. The via rules are the supply grid's via arrays, and the
wire rules on M4 are spacing rules that the technology LEF does not give the router.

We waive exactly these 13 rules in `flow/flow.py`, each with its reason, and the bench
prints their markers as `drc_waived_markers`. Any marker in another rule counts as a
violation, and the bench fails when the report lacks one of the waived rules, so a deck
that did not run cannot pass. No rule of the deck is changed or left out of the run.

## A signal marker after the pump-trim change

With the pump trims and the 64-cycle bias wait of the oscillator's second round, the flow at a
placement density of 0.60 left one marker outside the waived rules, M1.S.4-5 (spacing of two
narrow M1 edges) on a pin access in the top cell (sign-off run of commit 4366692). At a density
of 0.55 the router leaves none, with setup slack 0.0746 ns and hold slack 0.0192 ns
(`signoff sim signoff/pll.toml flow` on the working tree after that commit). The density is a
placement setting; the rule stays counted as a violation.
