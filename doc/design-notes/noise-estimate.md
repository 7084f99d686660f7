# Jitter estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the
jitter of pohaku-ring is an estimate. We take the oscillator's sensitivities from
transient runs of the schematic, the device noise from `.noise`, and put the two together
through the loop model's linear gain. The bench is `noise` (`model/noise_bench.py`, tests
in `tests/test_noise_bench.py`), run as `signoff sim signoff/pll.toml noise --corner C`.
Every figure it prints is an estimate from the schematic's device noise (model).

## How the estimate is made

The bench first finds the band and Vdiff that give 4.8 GHz at its corner, with the loop
bench's own preset search, and takes Kvco there. The pump code is the one that the
product runs after start-up on nominal devices. The bench reads the auto codes from the RTL,
which hold the band's trim, and hands that trim and the count difference of the preset
search's own frequencies at the taps (±0.1 V, started at N = 16) to the calibration's
`calibrated_icp`, the function that the model bench uses. It prints the code, the count
difference and the auto code it replaces. It then measures the pump current a code step,
the PFD reset overlap and the V2I pole as the model bench does, and builds `LoopGain` with
R = 17.5 kOhm × res_factor, C1 = 5.7 pF × cap_factor, C2 = C1/21 and the sampling delay
plus the divider delay it measures itself.

The bench reads the ring's structure from `vco.sp` and the cell netlist: the six
`vco_cell` instances, the nets they share with the `vco_bias` instance (today pbias,
tail and pband0 to pband2, the cells' bias nets), the ring's nodes and the tapped stage.
A new cell or a wider ring therefore needs no change to the bench, only to the table of
noise lines below when devices are added or renamed. A cell pin that is neither a supply, a
ring input or output, nor a net of vco_bias fails the bench, because it would have no
sensitivity and no noise line.

**Bias operating point.** An operating point of bias and vco_bias, loaded by the six
cells with their inputs held at vdd and vdd − 0.25 V (steered, so they do not oscillate),
gives every node of the bias. The bench's own transients (ISF, sensitivities, edges and
output path) start from these voltages with `.ic`, so a filtered bias node starts charged
instead of spending microseconds charging from zero under `uic`.

**Ring ISF.** One transient of the vco with its bias, both c2c copies and div2 (trap, 200
points a cycle) carries 38 triangular charge kicks of 3 ps, four cycles apart: 20 of
+0.4 fC into vco_p spread over one cycle, 6 of −0.4 fC, 6 of +0.8 fC and 6 of +0.4 fC into
vco_n. The kicks were 0.1 fC on the ring one unit wide; on the ring four units wide that
left the negative kicks' spread at 0.31 of the rms at tt against the 0.25 check, because the
phase step fell toward the fit's few fs of residual. Every rising and falling crossing of vco_p − vco_n is fitted at once as a line in
the cycle count plus one step a kick, leaving out 1.5 cycles after each kick while the
amplitude recovers. The step gives the phase change a charge, and Γ(θ) = 2π Δt/T ·
q_max/q with q_max the node capacitance times the single-ended swing. The bench fails if
the negative or doubled kicks do not follow the main ones (slope against the main ISF
must be positive, and the spread at most 0.25 of its rms), or if the vco_n kicks do not
match the vco_p ISF half a cycle on within 0.35. At tt the three slopes were 1.009, 0.997
and 1.009.

**Ring devices, thermal.** At 24 phases of an unkicked cycle every ring node and every
cell bias net is held at its transient voltage, and `.noise` gives the noise current into
the tapped stage's two outputs, each weighted by the ISF at that phase (vco_n takes the
vco_p ISF half a cycle on). The white part, averaged over the cycle and multiplied by the
six stages, is the ring's white frequency noise. Points k and k + 12 are one point by the
ring's symmetry, so the 24 points are 12 independent ones, and the bench prints the ring's
share from every other point beside the full figure to show the average has settled. This
is the cyclostationary treatment of Hajimiri and Lee, "A General Theory of Phase Noise in
Electrical Oscillators".

**Ring devices, flicker.** Flicker is slow, so we treat it as a threshold fluctuation. A
±5 mV `delvtrand` on one vco_cell device in all six stages gives df/dVt of one device,
and each conducting device of the stage, alone at its terminal voltages of the 24 phases,
gives its gate-referred flicker from `.noise` (flicker current over gm², summed over the
cycle). The n-side devices take their p twin's df/dVt.

**Bias lines.** The bias reaches the ring only through the cells' bias nets, so we split
it into the ring's sensitivity to each net and the noise voltage on each net.

- Sensitivity: a copy of `vco.sp` in the run folder wires every cell's bias pins to nets of
  their own (cell_pbias, cell_tail and so on), each driven from an ideal source at the net's
  mean over the cycle. Steps of ±2 mV on one source at a time give df/dV of that net. Only
  the cells' side is cut, so the replica and the tail diode, which hang on the same nets,
  do not answer the step. Their answer to the bias's own noise is in the noise run. Cut off
  from the cells, bias and vco_bias drive nothing that the ring sees, so these decks leave
  them out, which halves their cost and moved the ring's frequency by 1 ppm at tt.
  Every sensitivity run, these and the threshold shifts, times cycles 5 to 17 of the ring
  from the bias's operating point. Against cycles 10 to 22, every slope above 0.5 MHz/mV
  moved by less than 0.05 % at each corner.
- Noise: one `.noise` run of bias and vco_bias with every node free, loaded by the steered
  cells, whose output is a behavioural source Σ (df/dV)·(v(net) − mean). Its output noise is
  the ring's frequency noise in Hz/√Hz, with every correlation between the nets kept and
  every filter capacitor in place. A summary point at every frequency makes ngspice keep
  each device's own spectrum (10 points a decade from 1 kHz to 1 GHz).
- Lines: the devices' spectra are added into lines by a table of patterns on the instance
  path (`NOISE_GROUPS` at the top of the bench). A device must match exactly one row, or the
  bench fails and names it. The ring's own devices are left out, because the ring share
  counts them. The bench also fails if a device's parts do not add up to its total, or the
  devices to the output noise, so none is lost or read twice.

Each line's frequency-noise spectrum enters the loop as S_f/f² at the oscillator, with a
power law between the measured points so that a filter's pole is followed. The bench
prints every line, their sum (`jitter_bias_ps`) and the sum over vco_bias's devices
(`jitter_vco_bias_ps`). The operating point of the noise run must match the ring's cycle
means of the bias nets, and the bench prints both.

| line | devices |
|---|---|
| `jitter_bias_core_ps` | every device of bias (xbias), and the 20 kOhm stand-in for the pump's reference |
| `jitter_replica_ps` | Nrtail, Nrpair, Nrload and its fingers |
| `jitter_swing_reference_ps` | Nupper, Nlower0, Nlower1 |
| `jitter_v2i_ps` | Nv2ip, Nv2in, Rdegen, the sinks, Nmirror, Ndump, Nfine, Nnsource, Nndiode |
| `jitter_tail_diode_ps` | Ntail of vco_bias |
| `jitter_band_dac_ps` | Nref and the DAC steps and switches |
| `jitter_replica_amplifier_ps` | Notap, Notan, Notamirror, Notaload, Notatail |
| `jitter_finger_gates_ps` | Npass and Noff of each band bit |
| `jitter_power_down_ps` | the power-down inverter and park devices |
| `jitter_logic_drivers_ps` | the 2 kOhm stand-ins for the flip-flops that hold band and pd |
| `jitter_rf_<name>_ps` | each filter resistor Rf_<name> of vco_bias, on a line of its own |

**Pump.** bias and cp with UP and DN both on, FST and SLW held at the lock point, give the
differential noise current into the filter. In lock the branches conduct only during the
reset overlap, so the white part is weighted by the overlap duty and the flicker part by
its square, and the current is referred to the PFD input through 2π/Icp.

**Filter resistor.** 4kTR of R = 17.5 kOhm × res_factor reaches Vdiff through C2 against
the series R-C1 branch and the V2I pole, and goes to the output through Kvco.

**Dividers and reference input.** A transient of the vco, both converters, the divider at
N = 16 and the PFD gives every node's crossing. The nodes that swing at least vdd/2 and
switch between the ring's crossing and the PFD's DN edge (the divided edge), or between
the reference edge and UP (the reference edge), are each frozen at their switching point
with every node held. `.noise` and a 1 GHz `.ac` then give the white noise current into
the node and its capacitance, and a node's edge jitter is the noise charge gathered while
it swings half its swing, over C times its slew. A node that takes longer to swing than
the whole path is left out, since it cannot time the edge. The edge jitters add in power
and are sampled once a reference cycle.

**Output path.** The same frozen-node method runs on the output converter (xc2c_out) and
outbuf, with outbuf enabled on the VCO clock and loaded by 10 fF and a kit BUFx4 as in the
duty bench. Every node of the two blocks that swings at least vdd/2 and switches each way
once a cycle is frozen at its last rise and at its last fall. The local clocks of outbuf's
synchronizer and gate latches (clkb, muxb, muxd) only clock static data and are left out.
An output rise takes one transition of each node and an output fall the other, so the
output's edge jitter is the power sum over all transitions divided by two. The path is
outside the loop, so nothing shapes it. Its white edge jitter, sampled once a 4.8 GHz
cycle, spreads flat from 0 to 2.4 GHz, so the band from 10 kHz to 150 MHz holds
(150 MHz − 10 kHz)/2.4 GHz, about a sixteenth, of its variance (`jitter_output_ps`).

**Closed loop.** The reference, pump, divider and PFD lines pass through N·G/(1+G), the
ring, bias and resistor lines through 1/(1+G), and the output path through nothing. The
single-sideband phase noise of each is integrated from 10 kHz to 150 MHz, and the shares
add in power to `jitter_ps`. The integration is tested against two closed forms: white
frequency noise through a type II loop, and a resistor's white noise through a one-pole RC
of 100 kHz into 2 GHz/V through a type I loop, the latter also read from a stored ngspice
run (`tests/cases/noise_rc.sp`) through the same reader and table as the bias deck.

`model/noise_bench.py --plot FOLDER...` draws the phase noise of every line at the worst
of the saved runs.

## What it leaves out

The reference oscillator's own phase noise is the customer's and is not included. The
PFD's input stage on the reference side is. The kit's model cards set no noise parameters,
so BSIM-CMG's default thermal and flicker noise apply. Supply noise, flicker in the
dividers and the output path, and the pump's switching transients are left out. The
ring's flicker assumes a threshold-like fluctuation with a gate-referred level that does
not change over the cycle. The bias lines take the ring's sensitivities at DC, which holds
while the bias nets move much slower than the ring's cycle. The lock-point search and the
block measurements that the bench shares with the loop and model benches (band curves, pump
current, PFD reset, V2I pole) still start the bias from zero, so with filtered bias lines
they need the same preset.

## Figures on the calibrated pump code

Once started, `pll_ctrl` runs the pump code of the start-up calibration, not the auto code.
At ss the calibration lowered band 5's trim from 40 to 37, so on the auto code the bench
put fc at 8.23 MHz and the estimate at 4.04 ps, over the plan's 4.0 ps (CI's sign-off run
of commit 4370d30). On the calibrated code the figures are these.

| figure (estimate) | tt | ss | ff |
|---|---|---|---|
| band, Kvco at 4.8 GHz (GHz/V) | 4, 3.35 | 5, 2.75 | 3, 3.82 |
| count difference at the taps, band's target | 34, 34.75 | 28, 33 | 42, 37 |
| pump code, calibrated (auto) | 36 (35) | 44 (37) | 29 (33) |
| fc (MHz) | 9.92 | 9.59 | 9.62 |
| jitter_ps, 10 kHz to 150 MHz | 3.27 | 3.83 | 3.06 |
| ring devices | 2.17 | 2.76 | 1.93 |
| bias of the oscillator, in all | 2.21 | 2.32 | 2.19 |
| of which the replica | 1.63 | 1.66 | 1.64 |
| of which the V2I | 0.86 | 0.86 | 0.88 |
| of which the tail diode | 0.81 | 0.88 | 0.74 |
| of which the band DAC | 0.56 | 0.62 | 0.47 |
| of which the swing reference | 0.37 | 0.53 | 0.32 |
| of which the replica amplifier | 0.35 | 0.55 | 0.28 |
| of which the iref and nbias filter resistors | 0.41, 0.28 | 0.33, 0.21 | 0.46, 0.40 |
| loop filter resistor | 0.78 | 0.81 | 0.73 |
| dividers and PFD, divided side | 0.61 | 0.84 | 0.51 |
| PFD, reference side | 0.20 | 0.34 | 0.11 |
| pump | 0.14 | 0.17 | 0.12 |
| output path | 0.26 | 0.38 | 0.23 |
| free-running phase noise at 1 MHz (dBc/Hz) | -74.1 | -74.4 | -73.2 |
| CPU of the bench (s) | 396 | 372 | 382 |

These come from `signoff sim signoff/pll.toml noise --corner C --out build/signoff/gnoise.noise.C`
with the bench of commit 24f3bf2 (schematic device noise and simulated sensitivities through
the loop model). The estimate now meets the plan's 4.0 ps at ss, with 0.17 ps to spare.
The higher code at ss raises fc by about a sixth, which moves more of the ring's and the
bias's noise under the loop's correction. At ff the calibration lowers the code, so fc
falls from 10.83 to 9.62 MHz and the estimate rises from 2.91 to 3.06 ps (against the same
run of commit 4370d30). The bias lines
still exceed their share of 2.0 ps at every corner, with the replica the largest of them,
and the loop filter's resistor at ss reads 0.81 ps against its 0.8.

The count difference comes from the bench's own tap frequencies, measured with the loop
bench's oscillator deck, so it can differ by a count from the model bench's band curves.
At ss the loop parameters of `model/parameters/` give the same 28 counts.

## Figures of the first estimate

| figure | tt | ss | ff |
|---|---|---|---|
| jitter_ps, 10 kHz to 150 MHz (estimate) | 14.14 | 14.34 | 17.12 |
| ring devices, jitter_vco_ps | 3.80 | 5.69 | 3.32 |
| the same from every other bias point (12 points) | 3.81 | 5.64 | 3.29 |
| bias lines together, jitter_bias_ps | 13.58 | 13.10 | 16.76 |
| of which vco_bias's devices, jitter_vco_bias_ps | 9.12 | 10.58 | 8.16 |
| bias core | 10.04 | 7.67 | 14.64 |
| replica | 4.61 | 5.79 | 4.48 |
| V2I | 5.65 | 5.50 | 5.03 |
| tail diode | 3.77 | 4.16 | 3.17 |
| band DAC | 2.97 | 3.40 | 2.76 |
| swing reference | 2.21 | 3.47 | 1.55 |
| replica amplifier | 1.50 | 2.71 | 1.06 |
| logic drivers (bench stand-ins) | 0.51 | 0.86 | 0.31 |
| finger gates | 0.03 | 0.13 | 0.02 |
| power-down devices | 0.00 | 0.02 | 0.00 |
| pump, jitter_pump_ps | 0.14 | 0.17 | 0.13 |
| filter resistor, jitter_resistor_ps | 0.84 | 0.87 | 0.77 |
| dividers and PFD DN side, jitter_divider_ps | 0.58 | 0.76 | 0.62 |
| PFD reference side, jitter_reference_ps | 0.18 | 0.30 | 0.11 |
| output path, jitter_output_ps | 0.26 | 0.40 | 0.27 |
| output path's edge jitter over all offsets (fs) | 1059 | 1588 | 1062 |
| gamma_rms | 0.262 | 0.272 | 0.287 |
| free-running vco and bias at 1 MHz, pn_vco_1mhz_dbc | -61.72 | -62.68 | -59.27 |
| fc (MHz) | 8.80 | 7.70 | 10.02 |
| band, Vdiff (mV), Kvco (GHz/V) at 4.8 GHz | 4, +18.5, 3.41 | 6, -32.3, 2.65 | 4, -42.3, 4.10 |
| df/dV of pbias, tail (MHz/mV), the cells alone | -40.0, -49.8 | -28.1, -41.2 | -60.9, -77.5 |
| cpu_s | 286 | 234 | 249 |

These come from `signoff sim signoff/pll.toml noise --corner C --out build/signoff/noiseA.noise.C`
on the cells of commit 41c0615 with this bench in the working tree (schematic device noise, model
loop). The same tt run took 252 to 286 s of CPU as the shared machine's load changed, against
257 s for the bench before this change. The estimate misses the specification's 5 ps at every corner, and the bias lines carry most
of it: the bias core at ff and tt, the replica, the V2I and the tail diode at ss. The filter
resistor lines (`jitter_rf_<name>_ps`) appear once vco_bias holds filter resistors.

The finger gates are small because the replica carries the same band fingers as a cell. A pass
gate's noise moves its finger gate, the replica's load moves with it, and the replica amplifier
moves pbias the other way until the replica's load, and with it every cell's load, is back where it
was. An earlier ring run with the finger gates free and pbias held showed about 2.3 ps in power at
tt, but holding pbias stopped the amplifier from answering.

gamma_rms takes the single-ended swing over the quiet cycles before the first kick (161 to 178 mV).
Before this change it took the swing over the whole run, start-up included (335 mV at tt), and
printed 0.518 / 0.697 / 0.456.

## The bias lines against held nodes

Until this change the bench held tail, pbias, the finger gates and iref_vco with sources
and weighted the short-circuit noise current into each by the ring's df/dI of that net,
fitted as A + B/f. A held node shorts any filter behind it, and a fit of A + B/f cannot
follow a low-pass, so that method could not credit a filter. On the present cells, which
filter nothing, the two methods agree within 3 % on the bias and within 2 % on the total.

| figure (ps) | held nodes, tt / ss / ff | this bench, tt / ss / ff |
|---|---|---|
| jitter_ps | 14.20 / 14.61 / 17.13 | 14.14 / 14.34 / 17.12 |
| bias lines | 13.64 / 13.43 / 16.78 | 13.58 / 13.10 / 16.76 |
| vco_bias | 9.03 / 10.81 / 8.01 | 9.12 / 10.58 / 8.16 |
| bias core | 10.23 / 7.97 / 14.75 (iref_vco line) | 10.04 / 7.67 / 14.64 |
| ring | 3.82 / 5.60 / 3.32 | 3.80 / 5.69 / 3.32 |

The held-node figures are the release run's. The lines are not cut the same way: the old
iref_vco line held the noise of Nref (vco_bias's reference diode) as well as the bias core's,
which now counts in the band DAC, and its vco_bias line left out the finger gates. At ff the new
bias spectrum is 1010 Hz/√Hz at 100 MHz, against √(883² + 480²) = 1005 Hz/√Hz from the two
held-node lines. The ring's share moves by up to 2 % with the preset bias and the 24 points.
