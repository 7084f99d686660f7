# The bias preset's operating point at ff

Every bench that starts the oscillator with `uic` takes the bias core's and vco_bias's
nodes from one operating point of the two (`pll.bias_preset`). At ff that operating point
twice failed to solve, each time stopping a bench in a sign-off run:

| run | where | what ngspice said |
|---|---|---|
| sign-off of commit 4366692 | duty bench at ff, three mismatch seeds | DC solution failed; gmin and source stepping failed; "Transient op failed, timestep too small" |
| sign-off of commit 5804dc3 | loop and noise benches at ff, band 3 at Vdiff 0 (the third point of their band search) | the same, "trouble with node band0" and NaN node voltages |
| noise bench at ff on the first mend below | ring noise point 13 of 24 (ring held, bias free) | singular matrix at the V2I's pass devices, then gmin and source stepping failed |

Cause: the bias core's mirrors and the V2I's wide degenerated pair leave nodes of high
impedance between devices of very different sizes, and Newton's first steps from
ngspice's own start (every node at 0 V) land where the BSIM-CMG evaluation gives NaN. Which
point fails is a matter of that first step, not of the circuit: the same deck solved with
shunts of 1 Gohm or with none, and failed with shunts of 1 Tohm, with KLU, with gmin at
1e-15 and with more gmin and source steps. The probe was the preset of twelve points (bands
2 to 5 at Vdiff -0.1, 0 and +0.1 V) run through `signoff sim` at ff on commit 5804dc3,
schematic; two of them failed as the benches ran them.

First mend (commit 319bc1d): shunts of 1 Tohm on every node, which carry under a pA and
moved no node by a uV; the three duty seeds then solved, but two points of the twelve
above failed with them.

Second mend: the preset starts Newton from the nearest point it has already solved in the
same bench (a `.nodeset` of every bias node, this netlist first, then the nearest band and
Vdiff), and only without one, or if that fails, takes the plain operating point with shunts
of 1 Tohm, then none, then 1 Gohm. Each way gives the same point: iref_vco at band 3 and
Vdiff 0 came to 0.29992682 V with and without the nodeset and with and without shunts. All
twelve probe points then solved (the same probe on commit 3a80df9), in 8.9 CPU seconds
against 43.6 before, as a nodeset
takes about a fifth of the Newton iterations. A bench prints which way found each point
when the first did not, and a point that no way solves stops the bench with every attempt's
log. The noise bench's steered bias operating point, its 24 ring noise decks and its bias
noise deck take the same kind of nodeset (from the preset and from the steered point), and
ring point 13 then solved: the noise bench at ff gave 2.9084 ps (commit 2a2e6f9, estimate).
The unit tests of the preset check the order of the attempts, the choice of the
nearest point and the failure.

In CI's sign-off of commit ee6ff65 every bench that starts from the preset ran at every
corner. At ff three points of the duty bench's mismatch seeds found no solution from the
nodeset of another seed and were solved by the plain operating point with shunts of 1 Tohm,
and the noise bench's 24 ring points and steered bias all solved from their nodesets.
