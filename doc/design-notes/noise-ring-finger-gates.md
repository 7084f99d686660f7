# Noise bench: a band finger gate left floating at ff

The ring's noise decks hold every ring node, tail, pbias and iref_vco at the voltages of
one phase of the cycle. At ff_0p735v_m40c the deck of the eighth phase failed with
"singular matrix: check nodes xvco.pband2 and vdd#branch" (run of
`signoff sim signoff/pll.toml noise --corner ff_0p735v_m40c`). In band 4 the finger gate
pband2 is reached only through the pass gate from pbias and the off PMOS to vdd, and
nothing else in the frozen deck sets it, so the operating point had no unique solution.

The decks now hold the three finger gates as well, at the transient's own voltages. The
thermal noise of the pass gates is then left out of the ring's share, which the estimate's
note states.
