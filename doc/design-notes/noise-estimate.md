# Jitter estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the
jitter of pohaku-ring is an estimate. We take the oscillator's sensitivities from
transient runs of the schematic, the device noise from `.noise` at frozen bias points, and
put the two together through the loop model's linear gain. The bench is `noise`
(`model/noise_bench.py`, tests in `tests/test_noise_bench.py`), run as
`signoff sim signoff/pll.toml noise --corner C`. Every figure it prints is labelled as an
estimate from the schematic's device noise (model).

## How the estimate is made

The bench first finds the band and Vdiff that give 4.8 GHz at its corner, with the loop
bench's own preset search, and takes Kvco there. It reads the pump code that `pll_ctrl`
sets at N = 16 in that band from the RTL, measures the pump current a code step, the PFD
reset overlap and the V2I pole as the model bench does, and builds `LoopGain` with
R = 17.5 kOhm × res_factor, C1 = 5.7 pF × cap_factor, C2 = C1/21 and the sampling delay
plus the divider delay it measures itself.

**Ring ISF.** One transient of the vco with its bias, both c2c copies and div2 (trap, 200
points a cycle) carries 38 triangular charge kicks of 3 ps, four cycles apart: 20 of
+0.1 fC into vco_p spread over one cycle, 6 of -0.1 fC, 6 of +0.2 fC and 6 of +0.1 fC into
vco_n. Every rising and falling crossing of vco_p - vco_n is fitted at once as a line in
the cycle count plus one step a kick, leaving out 1.5 cycles after each kick while the
amplitude recovers. The step gives the phase change a charge, and Γ(θ) = 2π Δt/T ·
q_max/q with q_max the node capacitance times the single-ended swing. The bench fails if
the negative or doubled kicks do not follow the main ones (slope against the main ISF
must be positive, and the spread at most 0.25 of its rms), or if the vco_n kicks do not
match the vco_p ISF half a cycle on within 0.35. At tt the three slopes were 0.999, 0.999
and 1.017.

**Ring devices, thermal.** At 12 phases of an unkicked cycle every ring node, tail, pbias
and iref_vco is held at its transient voltage, and `.noise` gives the noise current into
the tapped stage's two outputs, each weighted by the ISF at that phase (vco_n takes the
vco_p ISF half a cycle on). The white part, averaged over the cycle and multiplied by the
six stages, is the ring's white frequency noise. This is the cyclostationary treatment of
Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators".

**Ring devices, flicker.** Flicker is slow, so we treat it as a threshold fluctuation. A
±5 mV `delvtrand` on one vco_cell device in all six stages gives df/dVt of one device,
and each conducting device of the stage, alone at its terminal voltages of the 12 phases,
gives its gate-referred flicker from `.noise` (flicker current over gm², summed over the
cycle). The n-side devices take their p twin's df/dVt.

**Bias and vco_bias.** A ±0.5 uA current into the tail net, into pbias and into iref_vco
gives df/dI of each. With those three nets held, `.noise` gives the short-circuit noise
current into each, and the held-net currents weighted by df/dI give the frequency noise.
The bias line is the current into iref_vco (bias.sp's output and the mirror diode it
feeds), the vco_bias line the currents into tail and pbias (the V2I, the band DAC, the
tail diode and the replica amplifier). Both lines enter the budget as `jitter_bias_ps`,
and the bench prints each (`jitter_bias_block_ps`, `jitter_vco_bias_ps`).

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

**Closed loop.** The reference, pump, divider and PFD lines pass through N·G/(1+G), the
ring, bias and resistor lines through 1/(1+G). The single-sideband phase noise of each is
integrated from 10 kHz to 150 MHz, and the shares add in power to `jitter_ps`. The
integration is tested against the closed form for white frequency noise through a type II
loop.

## What it leaves out

The reference oscillator's own phase noise is the customer's and is not included. The
PFD's input stage on the reference side is. The c2c converter's amplifier counts with the
divider, and its second copy (the output path) is left out because it is outside the loop.
The kit's model cards set no noise parameters, so BSIM-CMG's default thermal and flicker
noise apply. Supply noise, flicker in the dividers and the pump's switching transients are
left out. The ring's decks hold the band finger gates (see the note on the finger gates),
so the thermal noise of the pass gates that copy pbias to the fingers is left out too. It
is not small: a tt run with the finger gates free gave a ring share of 4.44 ps against
3.79 ps, so the pass gates carry about 2.3 ps in power at tt. The
ring's flicker assumes a threshold-like fluctuation with a gate-referred level that does not
change over the cycle.

## Figures

| figure | tt | ss | ff |
|---|---|---|---|
| jitter_ps, 10 kHz to 150 MHz (estimate) | 14.21 | 14.61 | 17.13 |
| ring devices, jitter_vco_ps | 3.82 | 5.60 | 3.32 |
| bias and vco_bias, jitter_bias_ps | 13.64 | 13.43 | 16.78 |
| of which vco_bias (tail and pbias) | 9.03 | 10.81 | 8.01 |
| of which bias (iref_vco) | 10.23 | 7.97 | 14.75 |
| pump, jitter_pump_ps | 0.14 | 0.17 | 0.13 |
| filter resistor, jitter_resistor_ps | 0.84 | 0.87 | 0.77 |
| dividers and PFD DN side, jitter_divider_ps | 0.57 | 0.76 | 0.61 |
| PFD reference side, jitter_reference_ps | 0.18 | 0.30 | 0.11 |
| gamma_rms | 0.518 | 0.697 | 0.456 |
| free-running vco and bias at 1 MHz, pn_vco_1mhz_dbc | -61.69 | -62.57 | -59.27 |
| fc (MHz) | 8.80 | 7.70 | 10.02 |
| band, Vdiff (mV), Kvco (GHz/V) at 4.8 GHz | 4, +18.5, 3.41 | 6, -32.3, 2.65 | 4, -42.3, 4.10 |
| icp code from pll_ctrl, pump current (uA) | 31, 15.76 | 36, 15.11 | 31, 18.13 |
| cpu_s | 207 | 236 | 203 |

These come from `signoff sim signoff/pll.toml noise --corner C` on the cells of the
working tree with the whole-cell replica, the 8-fin swing divider and the 80 uA reference
copy (schematic noise, model loop; runs `build/work/jitter/a3_tt`, `a3_ss`, `a3_ff`).
Before those changes the estimate was 19.19 / 22.36 / 20.81 ps, and the note on the
jitter attempts gives each step. The estimate still misses the specification's 5 ps at
every corner. The worst corner is now ff, where the bias core's noise reaches the ring
through iref_vco. The plot below is the phase noise by source at the worst corner
(`model/noise_bench.py --plot` on the three run folders).

![Phase noise by source at ff](../plots/phase_noise_ff_0p735v_m40c.png)
