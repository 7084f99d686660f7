# Kvco taps on the pump's preset

The start-up count measures Kvco with the pump idle, so the preset must hold Vdiff at +0.1 V
and then at -0.1 V with the common mode at vdd/2. We move the preset gates' far side off vmid
onto two reference nodes, fst_ref and slw_ref, each tied to vmid through 312.5 Ω. A tap pulls
one reference up and the other down through arms of six times that resistance, to a head and
a foot that conduct only while preset is high and pd is low. The step is a ratio of resistors
of the filter's type, vdd/7, so it moves with neither R nor mismatch and the count sees Kvco alone (Icp·R is
the bias's job). With preset low no new device touches FST or SLW, and with no tap the arms
carry no current, so Vdiff is 0 as before.

| port | asserted | effect while preset is high |
|---|---|---|
| tapp | high | Vdiff = +vdd/7 |
| tapn | high | Vdiff = -vdd/7 |

Both high never occurs. A tap draws about 160 uA at tt, only while it is on. The taps add 11 FinFETs and 6 resistors
to the cell.

## Settling

The tap's step reaches FST and SLW at once, but C1 (5.7 pF) charges through the filter
resistor, and its current through the preset's own resistance keeps Vdiff off its final value
until C1 has followed. The error left is about Rs/(Rs + R) of the step, decaying with
(Rs + R)·C1, where Rs is the differential resistance of the preset gates and the tap arms. So
the preset gates are now 64 fins (0.2 kΩ) and the arms low. Their open leakage at ss 125 C stays
under 0.3 nA a side.

| figure (schematic, `signoff sim signoff/pll.toml cp_taps --corner C`) | tt | ss | ff |
|---|---|---|---|
| held Vdiff at tapp (mV) | +100.21 | +92.20 | +106.57 |
| held Vdiff at tapn (mV) | -100.21 | -92.20 | -106.57 |
| common mode at either tap, from vdd/2 (mV) | +0.81 | -4.84 | +3.69 |
| common mode with no tap, from vdd/2 (mV) | +0.03 | +6.41 | 0.00 |
| settling to 2 mV, no tap to tapp (ns, cycles of 3.33 ns) | 80.8, 25 | 112.5, 34 | 52.4, 16 |
| settling to 2 mV, tapp to tapn (ns, cycles) | 153.1, 46 | 216.9, 66 | 98.7, 30 |
| settling to 2 mV, tapn to no tap (ns, cycles) | 91.5, 28 | 127.8, 39 | 59.2, 18 |
| open preset gate, channel leakage with FST at vdd/2 + 0.1 V (pA) | 0.32 | 294 | 0.02 |
| open preset gate, channel leakage with SLW at vdd/2 - 0.1 V (pA) | 0.35 | 108 | 0.02 |
| CPU (s) | 8.8 | 7.9 | 9.1 |

The step follows vdd/7 within 3 % (95.0 mV at ss, 105.0 mV at ff), the rest being the tap
switches' resistance, so the calibration's arithmetic should take the printed step of its
corner rather than 0.1 V. The slowest settling is tapp to tapn at ss, 66 reference cycles, so the
count's settle wait must be at least that. The common mode with no tap at ss is vmid's own
offset, as before.

## Power-down

In power-down preset is high, so the head would be on and the open raising switches would
leak from vdd into the parked vmid (0.88 uA more at ss 125 C than the cell without taps,
`power_down` at ss). A series PMOS gated by pd (Ntap_awake) now opens that path. What is
left is junction leakage of the wider preset gates into the parked nodes: 76.31 uA at ss
against 76.09 uA without the taps (`signoff sim signoff/pll.toml power_down --corner
ss_0p665v_125c`, schematic, 159 s of CPU for each).

## Attempts at the settling time

Each row is the same bench at the corner named, with the gates and arms listed.

| preset gates | arm to vmid | tapp to tapn, tt | tapp to tapn, ss |
|---|---|---|---|
| 4 fins (3.5 kΩ) | 2.5 kΩ | 156 cycles | not run |
| 16 fins | 1.25 kΩ | 97 cycles | 141 cycles |
| 32 fins | 625 Ω | 69 cycles | 98 cycles |
| 64 fins | 312.5 Ω | 46 cycles | 66 cycles |

A wait of the 32 cycles first assumed would need Rs of a few hundred ohms at ss, which would take
preset gates whose open leakage passes 1 nA at ss 125 C.
