# Lock detector operating point at ff

With the sample delay raised from six to seven stacked stages, `lockdet_delay` at ff
(0.735 V, -40 C) failed its operating point: every gmin and source stepping method gave
up and no time point was computed. The six-stage version had converged at the same
corner, so the failure sits close to the edge rather than in one particular node.

The deck holds four latches, each with a mid-supply metastable point, and many stack
midpoints and model-internal nodes that are tied to the rest of the circuit only by the
leakage of off devices, which is tiny at -40 C. Raising `itl1` and `gminsteps`, or adding
`cshunt`, did not help.

`.option rshunt=1e12` fixed it. It adds 1 pS from every node to ground, which is 0.7 pA
at the supply and far below any current in these blocks. Every PFD and lock detector
bench now carries it. A deck that includes these cells at ff will likely need the same
option.
