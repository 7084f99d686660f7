# Power-down of the analog macro

With pd high the macro should draw nothing but leakage, and every node should sit at a
level that some device holds. The controller raises pd only in S_OFF, together with
div_rst, osc_off, preset and hold, so the cells may count on those as well. The fix
re-drives gates that sat at a rail and adds shunt switches that are off while pd is low.
Nothing new touches FST or SLW, and no series switch sits in a signal or bias path.

## What stayed on

Before the change pd only stopped the bias. The `power_down` bench on the cells as they
were (copied into a scratch tree) drew 293.9 uA at tt with the reference held low. We
split the supply by block in a copy of that run:

| block | static current at tt (uA) | why |
|---|---|---|
| c2c, each copy | 75.7 | pbias floated at 0.68 V, so the ring loads pulled both ring outputs high and the self-biased pair ran |
| cp | 112.9 | the mid-supply diode pair held vdd/2, preset put FST and SLW there, and the whole common-mode sense ran at its normal current |
| vco (vco_bias and ring) | 29.6 | the swing reference divider, and the ring tails left partly on with their gate node at 0.11 V |
| bias, pfd, lock detector, divider, output buffer | under 0.1 | |

## The fix

Nine FinFETs were added and two gates were moved. With pd low every new device is off,
and every moved gate sits at the same level as before.

| cell | change | effect with pd high |
|---|---|---|
| cp | inverter for pdb (Npd_inv_p, Npd_inv_n) and the gate of Nmid_high moved from vdd to pdb | the mid-supply pair stops |
| cp | Npark_vmid, vmid to vss on pd | vmid, and through preset FST and SLW, go to ground, so every sense device is off |
| vco_bias | gate of Nupper moved from vss to pd | the swing reference divider stops and vref goes to ground |
| vco_bias | inverter for pdb and Npark_pbias, pbias to vdd on pdb | every ring load is off |
| vco_bias | Npark_tail, tail to vss on pd | every ring tail, the replica tail and the tail diode are off |
| vco | Npark_outp and Npark_n5, outp and n5 to vss on pd | outp is held low and outn floats up by load leakage |

The ring output pair is parked on purpose with outp low and outn high. Each c2c then has
its Ninp off, so its mirror diode carries no current, its load copies none and its tail
is fully on. Ninn, with outn on its gate, pulls the amplifier output to ground, and the
converter output is a clean low. With both inputs low, the amplifier output would sit
wherever the leakage of Nload and Ninn balance, and under mismatch that can be the first
inverter's trip point. The second park device on n5 is needed because stage 6 would
otherwise pull outn down through its own pair into the outp switch.

A low converter output also suits the divider. div2 then has its clock low, its first
stage drives a and the precharge holds b, so no dynamic node floats. divm expects its
clock low under reset anyway. The output buffer's latches are static with osc_off set,
and hold keeps the PFD and its pulse gates cleared. The lock detector's flags are static
latches. With the reference held low, every one of these blocks draws well under 0.1 uA
at tt, so nothing there needed mending.

## Results

From `signoff sim signoff/pll.toml power_down --corner C` on the schematic, with N = 16,
band 7 and icp = 38 (every finger gate through its pass device), the controls through
2 kOhm and the reference through 100 Ohm with 20 ps edges:

| figure | tt | ss | ff | before, tt |
|---|---|---|---|---|
| supply current, reference held low (uA) | 0.760 | 10.90 | 0.377 | 293.9 |
| supply current, reference at 300 MHz (uA) | 3.26 | 13.21 | 3.43 | 298.7 |
| pbias (V) | 0.700 | 0.665 | 0.735 | 0.679 |
| outp, outn (V) | 0.001, 0.665 | 0.023, 0.650 | 0.000, 0.494 | 0.680, 0.658 |
| both c2c outputs (V) | 0.000 | 0.000 | 0.000 | 0.700 |
| vmid, FST and SLW (V) | 0.000 | 0.000 | 0.000 | 0.350 |
| CPU of the bench (s) | 120 | 121 | 132 | 120 |

What remains at ss is leakage at 125 C, most of it in the ring (7.8 uA), whose slvt
loads leak into the park switches and the tails. The c2c copies take 1.0 uA each, the
PFD 0.4 uA, the pump 0.3 uA and the lock detector 0.2 uA (per-block split of the ss
run). With the reference running at tt, the extra 2.5 uA is the switching of the lock
detector's sample delay (2.4 uA) and of the reference side of the output buffer (0.1 uA),
which the reference itself drives. At ff outn is still rising by leakage at the end of
the 100 ns hold (0.49 V), which is already enough to hold both converter outputs low.

## Normal operation

pd low leaves every bias point where it was. The park devices add a little junction
capacitance to two of the twelve ring nodes, which moves the ring by about 0.02 %.

| figure at tt | before | after | bench |
|---|---|---|---|
| lowest frequency (GHz) | 1.76478 | 1.76439 | `vco` |
| highest frequency (GHz) | 6.66543 | 6.66380 | `vco` |
| least band overlap (%) | 64.279 | 64.266 | `vco` |
| Kvco at 4.8 GHz (GHz/V) | 3.4446 | 3.4428 | `vco` |
| Vdiff for 4.8 GHz (mV) | 17.75 | 18.11 | `vco` |
| replica headroom (V) | 0.152351 | 0.152352 | `vco` |
| static phase error, worst of 30 seeds (ps) | 7.098 | 7.098 | `pump` |
| Vdiff drift in hold (uV/ns) | -0.00149 | -0.0015 | `pump` |
| common mode after the 5.2 us lock (mV) | -3.405 | -3.405 | `cp_lock_cm` |
| Vdiff under preset and hold, largest (uV) | 0.110 | 0.110 | `cp_preset_hold` |

The Vdiff for 4.8 GHz moves by 0.36 mV, which is the 0.02 % frequency shift divided by
Kvco. The before column comes from the same benches run on a copy of the cells without
the change.

## Waking up

FST and SLW now start from ground, so preset must bring them back to vdd/2 before the
band search counts. S_BIAS lasted 32 reference cycles (107 ns) when this was measured; it is 64
(213 ns) since the oscillator bias gained its filters. The `cp_wake` bench drops
pd with preset and hold set and the V2I gates as load. FST is within 2 mV of vdd/2
13.9 ns after pd falls at tt, 23.2 ns at ss and 7.3 ns at ff, and at the end of S_BIAS
it is within 0.08 mV of vdd/2 and Vdiff within 1 uV at every corner.

## How the bench starts

The first version started the transient from an operating point. ngspice found none for
the cells as they were, found one at ss and at tt only for some of our revisions, and
found none at ff (-40 C) with gmin stepping, source stepping, `rshunt=1e9`, larger
iteration limits or a full `.nodeset` from the tt solution. At ss one operating point
also put the lock detector's late flag latch on its metastable point, which drew 3.8 uA
that no real latch keeps. Where it converged, the operating point agreed with the
transient (10.99 against 10.90 uA at ss).

The bench now powers the macro up from zero with `uic`, ramping the supplies and the
controls over 1 ns, and holds the reference low for 100 ns before measuring. A 200 ps
ramp failed at ff on the first time step after the ramp. At ff the first reference edge
also aborted the run with a 10 ps step limit, and the run completes with 5 ps.
