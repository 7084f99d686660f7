# Inputs of the behavioural model's tests

`known_band_map.json` is a parameter file in the form of `model/parameters/tt.json` whose band b
runs at 2.0 + 0.5 b GHz at Vdiff = 0, with 1.5 GHz/V below and 2.5 GHz/V above. The tests
generate an include from it, and from a copy with the bands in reverse order, and read the
frequencies back from the model.

`probe_pll_top.sv` drives pll_top without pll_ctrl: the band curve on a grid, the oscillator and
divider at preset, the loop closed at a chosen band and icp from a known divider phase, hold and
preset after a pull, and the output switch, gate, divider hold and power-down.

`relock_n16_n12_{tt,ss,ff}.json` are logic bench cases with the sequence of `tb_soc.sv`, so that
its lock and relock times can be compared with the loop model's.
