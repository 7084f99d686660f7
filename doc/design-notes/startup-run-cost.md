# Start-up run too slow at tt

The start-up bench (`model/startup.py`, bench `startup`) runs pll_top on transistors from
power-up with pll_ctrl's RTL in the loop through d_cosim and Icarus. It was planned from the
loop bench's cost of about 2.6 CPU s per simulated ns, which puts the 2.7 us from power-up to
lock plus the 90-cycle hold near two CPU hours a corner. At ss it runs close to that. At tt it
runs about ten times slower, so a tt run cannot reach lock in a working day.

## How the run starts

Every node starts at 0 V and the supply ramps over 1 ns, with no operating point and no `.ic`,
because the whole loop has none that ngspice finds and a power-up has no preset. pll_ctrl's reset
holds pd, preset, hold, div_rst and osc_off high. rst_n is released a quarter period after the
first reference edge (5.667 ns), and from there the RTL runs its own sequence: the reset
synchroniser, the bias wait, the band search, the tap counts and the release. pd falls at
18.2 ns in the present RTL.

## What the runs cost

| run | corner | simulated | CPU | Newton iterations a point |
|---|---|---|---|---|
| 12 ns of the powered-down macro, no d_cosim (controls from fixed sources) | tt | 6 ns | 125 s | 20.6 |
| the bench's first deck, four reset cycles, to 12 ns (pd high throughout; working tree before commit 17bbb73) | tt | 12 ns | 333 s | 24.0 |
| the deck of commit 17bbb73 (one reset cycle), 20 to 80 ns (bias wait, pd low) | tt | 60 ns | not taken | 23.3 |
| `signoff sim signoff/pll.toml startup --corner ss_0p665v_125c` on commit 061f18d | ss | 742 ns at 26.7 CPU minutes | 1,602 s | |
| the same at tt | tt | under 230 ns at 26.8 CPU minutes | 1,606 s | |

The first row shows that the cost is the circuit's and not the co-simulation's, since it has no
XSPICE device. The loop bench, which starts the bias from its operating point, takes about four
iterations a point. Here every bias node starts at 0 V, and at tt the run keeps needing about 23
iterations a point well after pd has fallen, through the bias wait. At ss (125 C) the run takes
about 2.2 CPU s a simulated ns. The likely cause is that at 25 C the nodes that only leakage
holds (the parked ring outputs, and the bias core's and filters' high-impedance nodes while they
charge) are nearly floating, so Newton needs many steps to meet its current tolerance. This is a
cost of the simulation, and the circuit's behaviour at tt is not in doubt from it.

## Fix, not yet tried

Three ways are open, from the least to the most change to the start:

- Find which nodes take the iterations (the nodes with the largest Newton updates at a sample
  of time points) and give them a shunt of 1 Tohm or more, as the bias preset does, which
  carries under 1 pA.
- Start the bias core and vco_bias from their operating point with pd low, as the loop bench
  does, and keep the RTL's own sequence from the release of rst_n. The run would then no longer
  show the power-up itself, which `bias_settle` and `cp_wake` cover.
- Run the bias wait from power-up once, save its state, and start the search from it.

The ss run of commit 061f18d was still counting bands at 742 ns when it was stopped, and the tt
run was in the bias wait, so neither gave a lock time.
