# pohaku-ring datasheet

pohaku-ring is an integer-N charge-pump PLL for ASAP7 at 0.7 V that multiplies a 300 MHz
reference by an even N from 8 to 16, giving 2.4 to 4.8 GHz. The analog macro `pll_top`
holds a tristate PFD with a hold input, a self-biased differential Type II charge pump
whose branches all turn off when UP and DN are both low, a differential passive filter, a
six-stage differential ring with eight bands, two CML-to-CMOS converters, a TSPC divide-by-2,
a programmable counter and a glitch-free output buffer. The controller `pll_ctrl`
(SystemVerilog on ref_in, with an APB slave) starts the loop, picks the band, sets the pump
current, declares lock and watches for loss of lock and of the reference.

The macro is designed before layout on the kit's predictive FinFET models. Only `pll_ctrl`
has a layout, placed and routed by the stock OpenROAD flow. The integration guide
(`doc/integration/README.md`) has the register map, the start-up sequence with its timing
at each corner, the packaged loop model and a behavioural model of the macro.

## Operating conditions

| condition | value |
|---|---|
| supply | 0.665 to 0.735 V (0.7 V nominal) |
| junction temperature | -40 to 125 C |
| reference | 300 MHz CMOS on ref_in |
| output | N × 300 MHz, N = 8, 10, 12, 14 or 16 |
| output load | 10 fF and a kit BUFx4 |
| corners of the figures | tt 0.70 V 25 C; ss 0.665 V 125 C with R and C at 1.2; ff 0.735 V -40 C with R and C at 0.8 |

Slow is hot on this kit, so the slow corner is taken at 125 C and the fast one at -40 C.
Every local net carries 0.15 fF of estimated wire load, and every FinFET its junction areas.

## Ports of the analog macro

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 0.7 V and ground |
| ref_in | in | 300 MHz reference, CMOS |
| clk_out | out | output clock, CMOS |
| div_out | out | divided clock, for the controller |
| early, late | out | lock detector flags: the divided edge leads or lags by more than the window |
| pd | in | power-down, 1 = off |
| preset | in | ties FST and SLW to vdd/2 |
| tapp, tapn | in | with preset, hold Vdiff at +vdd/7 or -vdd/7 for the Kvco count |
| hold | in | keeps the PFD clear, so the pump idles and the control holds |
| icp0 to icp5 | in | pump current, icp × 0.5 uA at nominal R up to code 41, less above (integration guide, Pump code) |
| band0 to band2 | in | oscillator band |
| m0 to m2 | in | divider setting, N = 2 (m + 1) |
| div_rst | in | holds the divider in reset |
| bypass | in | routes ref_in to clk_out |
| out_en | in | enables clk_out |
| osc_off | in | clears the output switch while the oscillator is stopped |

`pll_ctrl` drives every input of the macro except ref_in and the supplies. Its own ports
and registers are in the integration guide.

## Operating modes

| mode | how it is entered | what the macro does |
|---|---|---|
| off | reset, or CTRL.enable cleared | pd high, oscillator stopped, FST and SLW parked |
| start-up | CTRL.enable set | bias wait, preset, band search, the Kvco count at the preset's two taps, release, lock |
| locked | STATUS.lock set | clk_out at N × 300 MHz once out_en is set |
| relock | a write to DIV | the band is kept if it still fits, else a new search |
| holdover | the reference stops | hold raised at the first falling divided edge without a reference edge, STATUS.ref_lost set, relock on its return |
| bypass | CTRL.bypass set | ref_in on clk_out |
| band override | CTRL band override enable and value | the search is skipped and the given band is used |
| manual pump | PUMP.auto cleared | the pump code comes from PUMP.icp instead of 2N with the band's trim, scaled by the Kvco count |
| no calibration | PUMP calibration enable cleared | the Kvco count is skipped and the code is 2N with the band's trim |

## Figures

Every row of the specification at each corner where it is judged, from {{run}}. The
source says where the figure comes from: the schematic is the transistors before layout;
the model is the loop model with its parameters measured on the schematic at that corner;
the logic is the RTL in Icarus; the layout is `pll_ctrl` routed by the flow; an estimate
is computed from device footprints. The logic and layout figures come from one run each,
with no analog corner, so they stand in a column of their own. Jitter is an estimate from
simulated sensitivities and device noise, because ngspice has no periodic noise analysis
and its devices are silent in transient. A stretch row is printed and gates nothing, and a
reported row has no limit.
The margin is the distance inside the limit at the worst corner, negative where the row is
missed. Any figure can be repeated with `signoff sim signoff/pll.toml BENCH --corner C`,
where BENCH is the part of the row's figure before the dot in `signoff/pll.limits.toml`.

{{rows}}

The rows on the pending list are open items, each with its best figure and the design
notes that give the attempts made on it. {{verdict}} The duty rows are stretch rows and gate nothing. They are missed at
every corner. Each is the worst of 30 mismatch seeds at the output converter, whose nominal
duty moves with the corner (low at ss, high at ff) and whose input pair adds a spread under
mismatch, as the design note on duty under mismatch explains.

## Plots

The tuning curves (vco bench), the lock transient (loop bench, tt) and the phase noise by
source (noise bench, an estimate) were drawn from the runs of {{run}}, and the routed block
from that run's flow bench GDS.

![Tuning curves at the three corners (schematic)](plots/vco_tuning.png)

![Lock transient at tt, transistors against the loop model](plots/lock_tt_0p70v_25c.png)

![Phase noise by source at ss, the worst corner, an estimate](plots/phase_noise_ss_0p665v_125c.png)

![pll_ctrl routed by the flow](plots/pll_ctrl_routed.png)

## Power-down

With pd high the bias, the pump's mid-supply reference and common-mode sense, the swing
reference, every ring load and tail and both converters are off, and pbias, the ring
outputs, vmid, FST and SLW, the oscillator bias's iref line and nbias are parked. The controller raises pd, preset, hold, div_rst and
osc_off together in its off state, and the bench `power_down` holds the whole macro there.

| supply current with pd = 1 (uA, schematic) | tt | ss | ff |
|---|---|---|---|
| reference held low | 3.49 | 76.1 | 1.14 |
| reference running at 300 MHz | 5.45 | 69.4 | 4.04 |

From `signoff sim signoff/pll.toml power_down --corner C` on commit 4366692. What remains
is leakage, most of it at 125 C in the ring four units wide and the oscillator's larger bias
devices (0.789 / 11.22 / 0.389 uA before they were widened).

When pd falls, the oscillator bias's filter resistors stay shorted for about 140 ns (200 ns at
ss), and the sequencer's bias wait of 64 reference cycles (213 ns) covers it. The bench
`bias_settle` finds every filtered node within 0.11 mV of its operating point at the end of
the wait at every corner, after a power-down and after a supply ramp.

## Area

Area is reported and never binding. The analog estimate counts device footprints at a
27 nm fin pitch and a 54 nm gate pitch, and the loop filter's 6.12 pF and the oscillator
bias's 15 pF of filter capacitors at an assumed 10 fF/um²
(row area_analog above). The core area of `pll_ctrl` is the flow's routed core
(row area_logic above).

## CPU of the sign-off

CPU seconds of each bench in the same run, on the machine that ran it.

{{cpu}}
