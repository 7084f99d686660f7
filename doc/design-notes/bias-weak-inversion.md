# Bias current followed temperature, not 1/R

The constant-gm bias sets the pump current, and the plan counts on Icp·R staying flat over
the corners. The first loop measured Icp·R at +27 % at ss and -17 % at ff. The first core
was an NMOS pair (a 2-fin diode at 5 uA and a 16-fin device over 14.7 kOhm), which put
the diode at gm/ID 18, close to weak inversion. There a constant-gm core gives
I = n·VT·ln(K)/R, so the current goes as T/R, and 398 K against 298 K is +34 %.

Running the pair at a higher current density moves it towards I ∝ 1/(β·R²), where
mobility falls with temperature and partly cancels the resistor. The output copies must
still come in whole fins at 5 uA (iref_cp) and 20 uA (iref_vco), which caps the density of
an NMOS core at 5 uA a fin. We therefore turned the core over. The PMOS pair now sets the
current (a 1-fin diode and a 4-fin device over the resistor to vdd), and the NMOS side is a
1:1 mirror of free density, so its 4-fin diode gives the outputs as 1 and 4 fins. Start-up
and power-down are the same circuits on the swapped nodes, and the instance count is
unchanged (16).

An operating-point sweep of the core into the two reference diodes (schematic, every
corner at its own res_factor) gave I·res_factor against tt as follows.

| core | current a fin at tt | ss | ff |
|---|---|---|---|
| NMOS, 2-fin diode, ratio 8, 14.7 kOhm (first design) | 2.5 uA | 1.29 | 0.82 |
| NMOS, 1-fin diode, ratio 4, 14.7 kOhm | 4.2 uA | 1.28 | 0.82 |
| NMOS, 1-fin diode, ratio 4, 8 kOhm | 9 uA | 1.02 | 0.89 |
| PMOS, 1-fin diode, ratio 4, 7 kOhm | 17 uA | 1.04 | 0.84 |
| PMOS, 1-fin diode, ratio 4, 5.5 kOhm | 21 uA | 0.95 | 0.95 |
| PMOS, 1-fin diode, ratio 4, 6.0 kOhm | 20 uA | 0.98 | 0.91 |
| PMOS, 1-fin diode, ratio 6, 7.4 kOhm | 20 uA | 0.99 | 0.88 |
| PMOS, 1-fin diode, ratio 8, 8.6 kOhm | 20 uA | 1.01 | 0.85 |

We took ratio 4 and 5.9 kOhm, which gives 5 uA at tt. The bias_tc bench
(`signoff sim signoff/pll.toml bias_tc --corner C`) then gave:

| corner | iref_cp (uA) | iref_vco (uA) | Icp·R against tt | bias power (uW) |
|---|---|---|---|---|
| tt | 5.14 | 20.02 | 1 | 26.7 |
| ss | 4.17 | 16.16 | 0.973 | 19.5 |
| ff | 5.87 | 22.95 | 0.913 | 33.0 |

The first design drew 7.6 uW at tt. The oscillator's reference now follows 1/R as well,
so the ring runs about 20 % slower at ss than before, which the band plan has to cover.
