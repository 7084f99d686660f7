# Reference loss and holdover

When the reference stops, the next divided edge sets DN and nothing clears it, so Vdiff
fell by Icp·R = 0.28 V in about 10 ns and the oscillator ran down (finding D3). The logic
now raises hold after 4 divided cycles without a reference edge, and hold clears the PFD
(see the note on the PFD hold input), so the pump idles and the control holds.

The `cp_refloss` bench runs bias, pfd, cp, lpf and lockdet with the divided clock at
300 MHz throughout and the reference stopped after three edges, and raises hold 100 ps
after the fourth divided edge without a reference. FST and SLW carry the V2I pair biased
as in vco_bias, so its gate leakage is counted.

| figure (schematic, `signoff sim signoff/pll.toml cp_refloss --corner C` on commit 3a80df9) | tt | ss | ff |
|---|---|---|---|
| Vdiff 50 ns after hold, from 0 before the loss | -26.1 mV | -18.3 mV | -40.9 mV |
| Vdiff drift over the next 200 ns | +0.019 uV/ns | +0.48 uV/ns | +0.0003 uV/ns |
| common mode 50 ns after hold, from vdd/2 | -28.2 mV | -17.6 mV | -34.5 mV |
| common-mode drift over the next 200 ns | +0.14 uV/ns | +19.1 uV/ns | -0.07 uV/ns |
| DN under hold, largest | 0.45 mV | 0.49 mV | 0.45 mV |
| CPU | 119 s | 94 s | 103 s |

Vdiff holds, but the four DN cycles before hold leave their charge on the filter, and
while DN alone is on, FST and SLW are pulled Icp·R apart across the filter resistor, so
the common mode settles 18 to 35 mV low before hold freezes it (most at ff, where the
pump current is largest). Raising hold after fewer
divided cycles would shrink both.

At ss 125 C the common mode, not Vdiff, sets the holdover time. The pump's own off-state
leakage lifts it by about 19 uV/ns (`cp_idle`, with no V2I on FST and SLW, gives
18.8 uV/ns). From the 18 mV low start of this bench the common mode reaches vdd/2 +
25 mV after about 2.2 us, and from a locked common mode near vdd/2 after about 1.2 us.
At tt the drift is 0.14 uV/ns, so the control holds for far longer than any relock.
