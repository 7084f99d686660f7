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

## Run length from the measured lock

The bench no longer runs a fixed 1.5 us. It drives ngspice in pipe mode and pauses the
transient at a stop time, writes the waveforms so far, and places the next stop from
them. The first pause is 500 ns after the first reference edge. From the waveforms the
bench finds the lock edge on the phase alone (30 settled edges are enough to place it)
and sets the stop to the lock edge plus 90 reference cycles plus the 300 ns spur and
power window, or extends the run by 150 ns when there is no lock edge yet. At the stop
the whole lock test runs on the whole run, and the run goes on if the lock edge has
moved. The run never goes past 2 us.

The oscillator measurement that finds the preset also got cheaper. It measures the vco
at the loop's own time step (50 points a 4.8 GHz cycle) over eight cycles in a 4.5 ns
run, and walks from band 5 towards the target, so it measures two or three bands at
Vdiff = 0 instead of eight. The output buffer is no longer in its load. An inverter with
the buffer's 8 NMOS and 8 PMOS fins of clock gate loads the output converter instead.
The preset now costs 16 to 24 s of CPU against about 9 minutes before. The loop model's
block measurements (pump current, PFD reset and divider delay) add about 25 s.

The whole-loop deck saves only the six vectors that the report reads, and uses KLU in
place of the default sparse solver. The 10 ns start of the loop took 26.4 s of
analysis with KLU and 42.8 s with the sparse solver in a first pair of runs, but 35 to
44 s either way in a second pair on a busier machine, so the gain is not clear.

## Attempts at 30 minutes a corner

| attempt | corner | run | CPU |
|---|---|---|---|
| first loop, fixed 1.5 us, eight-band preset with the output buffer | tt, ss, ff | `.ci/run` on commit 47e4a03 | 3,639 s, 3,523 s, 3,734 s |
| run length from the measured lock, two- or three-band preset without the output buffer, KLU | tt | `signoff sim signoff/pll.toml loop --corner tt_0p70v_25c` (cells of 05:33 UTC, 502 instances with the kit buffer) | 2,996 s (883 ns run, lock 256.7 ns) |
| the same | ss | `signoff sim signoff/pll.toml loop --corner ss_0p665v_125c` | 3,203 s (980 ns run, lock 360.0 ns) |
| the same, cells of 06:27 UTC (497 instances with the kit buffer) | tt | `signoff sim signoff/pll.toml loop --corner tt_0p70v_25c` | 2,351 s (880 ns run, lock 253.3 ns) |
| the same, cells of 06:27 UTC (497 instances with the kit buffer) | ff | `signoff sim signoff/pll.toml loop --corner ff_0p735v_m40c` | 2,178 s (777 ns run, lock 176.7 ns) |
| run ends 110 reference cycles after the lock edge, spur and power window inside the hold | tt, ss, ff | `.ci/run` on commit ac89ead | 1,740 s, 1,826 s, 1,566 s (650, 720 and 546 ns runs) |

The run length came down from 1.5 us to 0.88 and 0.98 us, and the preset from about
9 minutes to under half a minute, but the CPU a time point went up. The first 503 ns of
the loop took 1,744 s at tt, which is 14.4 ms a point against about 9 ms in the first
loop's sign-off run. Up to five engineers' runs share the machine's eight cores, and
the cost of a point follows that load (the same 10 ns deck took 26 to 44 s). So the
whole-transistor run stays at 36 to 53 minutes a corner here.

A run that ends 90 cycles after the lock edge, with the 300 ns spur and power window
inside the hold, would have been about 560 ns at tt and 670 ns at ss. At the cost a
point measured above, that is still about 33 and 36 minutes. Shrinking the output
buffer, the largest of our own blocks at 130 of the 487 instances, would save at most a
quarter of the cost even if it vanished, because the count of instances and not their
size sets the cost. Every recorded run therefore stays over 30 minutes a corner, and
the specification's pair of runs (a settling run with the behavioural oscillator
and dividers fitted at the corner, and ten reference cycles on transistors started in
lock) is the way to bring the loop check under 30 minutes.

## Fourth attempt

The 90 held cycles and the 300 ns spur and power window are both 300 ns long, so the
window can lie inside the hold instead of after it. The run now stops 110 reference cycles
after the lock edge that the partial run finds. The 20 spare cycles cover a lock edge that
the whole run places a little later, and the lock test on the whole run still extends the
run if the edge has moved. In the sign-off run of commit ac89ead, with the machine running
little else, a time point cost about 9 ms again, and the loop bench took 1,740 s at tt,
1,826 s at ss and 1,566 s at ff. ss stays 26 s over 30 minutes, so the item stays listed.
The three corners' lock, spur, power and agreement figures all held.

## Fifth attempt

Each pause already judges the lock edge again on the whole run so far and goes on when the
edge has moved, so the 20 spare cycles bought nothing but run length. With two spare
cycles, which only cover the rounding of the stop time, and the power-down devices in the
cells, `signoff sim signoff/pll.toml loop --corner ss_0p665v_125c` on the working tree of
commit 9832d47 ran to 659.8 ns in three segments (the lock edge moved once, so the last
segment was the 30 ns minimum) and took 1,395 s of CPU, with lock at 333.3 ns, the spur at
-93.08 dBc, 1.576 mW and 2.19 % against the model. The machine ran four other benches at
the time.

In the sign-off run of a whole `.ci/run` in a clean clone of commit 14c9ce4 the loop bench
took 1,647 s at tt (run to 589.8 ns), 1,719 s at ss (659.8 ns) and 1,443 s at ff
(503.1 ns, where the first segment already held the lock and its 92 cycles), so every
corner is under 30 minutes with every analog block on transistors. The lock times
(253.3, 333.3 and 176.7 ns), the ss spur (-93.08 dBc), the tt power (1.847 mW) and the
agreement with the model (4.63, 2.19 and 4.44 %) held, and the output ran within 15.08,
23.16 and 9.38 ppm of 4.8 GHz over the last 300 ns.

Two more whole `.ci/run` passes on the same circuits and bench gave the same figures but
not the same CPU: 1,556, 1,625 and 1,426 s on commit 2e780e1, and 1,806, 1,838 and 1,603 s
on commit dd86e4d, with nothing else running on the machine that we started. A time point
costs what the host gives it, so the ss run stands within about 10 % of the
specification's 30 minutes and went over it once in three sign-off runs. The item stays on
the pending list with the three runs' figures, and the pair of runs remains the fallback
if a host cannot hold it.

## Stops without overshoot

The pause after a moved lock edge still ran at least 30 ns, so in the sign-off run of commit
7e4fe79 every corner ran past the lock edge and its 92 cycles: 626.5 ns at tt against the
606.5 ns needed, 726.5 ns at ss against 706.5 ns, and 533.1 ns at ff against 516.4 ns. The
start run that places the first reference edge also ran a fixed 8 ns, while the divider's
first edge after its reset comes at 2.08 to 2.16 ns. The bench now stops exactly 92 cycles
after the lock edge found at each pause, and the start run pauses 0.5 ns after the
divider's release and every 0.5 ns after that, and ends at the first pause that holds the
edge. Both decks are unchanged, so the waveforms are the same up to each stop.

`signoff sim signoff/pll.toml loop --corner tt_0p70v_25c` on commit 77bc8bf (schematic) ran
the start to 2.5 ns and the loop to 606.5 ns in three segments, with 147,778 time points and
604,103 iterations against 152,651 and 623,961 before. It took 3,596 s of CPU against
3,826 s for the same bench on commit 7e4fe79 on a host of the same speed (the first
segment took 2,883 and 2,909 s). The same bench at ff_0p735v_m40c on commit 48e32c3 ran the
loop to 516.4 ns in two segments, with 125,833 time points against 129,892, and took
2,821 s on a host faster than that of the run before (its first segment took 2,673 s
against 3,074 s). The ss figures below come from the sign-off waveforms of commit 7e4fe79,
cut at the new stop and put through the bench's own stop rule and report. The same cut of
the tt and ff waveforms gives the figures of both runs, the tt spur apart (-76.01 dBc),
whose window ends one time step later in the run.

| figure | tt, before | tt, after | ss, before | ss, after | ff, before | ff, after |
|---|---|---|---|---|---|---|
| run end (ns) | 626.5 | 606.5 | 726.5 | 706.5 | 533.1 | 516.4 |
| lock_ns | 296.7 | 296.7 | 400.0 | 396.7 | 206.7 | 206.7 |
| freq_error_ppm | 23.40 | 30.93 | 27.25 | 31.48 | 22.43 | 30.23 |
| spur_dbc | -77.55 | -75.94 | -77.04 | -74.98 | -83.41 | -80.89 |
| power_mw | 8.873 | 8.873 | 7.457 | 7.457 | 11.147 | 11.147 |
| step_error_pct | 5.54 | 5.54 | 5.28 | 5.28 | 3.66 | 3.66 |

The common mode of FST and SLW does not change. The window of the last 300 ns now starts
two cycles after the lock edge, where it used to start eight, so it holds a little more of
the last few ps of settling. That is why the frequency error is 4 to 8 ppm larger and the
spur 1.5 to 2.5 dB higher. The settled offset is the mean of the last 30 edges, and at ss
it moves enough in the 20 ns less to put the lock edge one cycle earlier.
