# Loop run far slower than planned

The plan expected the 1.5 us whole-loop run to take about 12 minutes a corner, from a
figure of 1.8 ms of CPU per time point for 400 FinFETs. The first transistor runs were
several times slower than that.

The cost is in the device evaluation. In a 300 ns run at tt with the behavioural
oscillator and divider in place of the transistor ones (about 400 FinFETs left), ngspice
took 9,893 Newton iterations for 2,436 time points in the first 10 ns, about four a
point, and 26 of its 29 s went into loading the matrix. That is about 6 us per FinFET
instance per iteration, whatever the instance's size or state, so the run time follows
the number of instances and not their fins. A ring of 404 inverter FinFETs gave the same
figure, and neither `bypass=1` nor a looser `reltol`, `abstol` and `vntol` cut the count
of iterations by more than about a tenth.

The first whole loop had about 760 instances, which put a 1.5 us run near two hours a
corner. We therefore cut the instance count of the blocks that had grown past their
function, keeping their ports and behaviour. A 300 ns run at tt of an intermediate
netlist of about 600 instances (the new oscillator and divm, the first lock detector)
took 1,462 s of CPU.

| block | instances before | after |
|---|---|---|
| vco (parent, vco_bias, six vco_cell) | 188 | 116 |
| divm | 150 | 61 |
| lockdet | 132 | 42 |
| pfd | 48 | 36 |

The loop now has 496 instances of our own and the kit buffer's 10 on its output. In the
sign-off run of `.ci/run` on commit 47e4a03 the loop bench took 3,639 s of CPU at tt,
3,523 s at ss and 3,734 s at ff (about 9 minutes of each is the oscillator measurement
that finds the preset), and the whole sign-off took 62 minutes on eight cores. That is
still about twice the 30 minutes a corner that the specification aims at. The output
buffer (130 instances) and the pump (56) are the next to shrink, and the oscillator
measurement can drop the output buffer from its load.
