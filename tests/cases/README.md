# Test inputs

`wrdata_rc.txt` is generated: it holds the header and the first 40 rows that ngspice
writes when it runs `wrdata_rc.sp` (`ngspice -b wrdata_rc.sp`, then
`head -n 41 wrdata_full.txt > wrdata_rc.txt`). The reader's tests use it as a real
ngspice output with a 15 ps reference edge.

`divider_output_low.patch` is a deliberate bug for the divider ratio bench: it ties the
bench's divider output low through 100 Ω. `tests/test_divider_bench.py` applies it to a
copy of the bench in a temporary folder and requires that run to fail.

`sweeps/` holds two small signoff output folders for the wire-load study, written by
hand in the form that `signoff sim` gives (`spec/values.csv`, the printed summary in
`cwire_0p30.stdout`, one run's `command.log`), and a deck run's `run.log` and `post.log`.
In the 0.3 fF folder the loop fails at ss, so `lock_every_corner` has no line in
`values.csv` at either corner.

`duty/seed13_ff_start.txt` is the duty bench's run of seed 13 at ff_0p735v_m40c (band 7,
Vdiff +0.2 V, from uic) as ngspice wrote it, with clk_vco left out. Its ring is still
starting at 1 ns, so the duty measurement must read it as not settled there and give
4.739 GHz from 1.25 ns.

`bias_mismatch_seed01.log` is the ngspice log of seed 1 of the bias mismatch bench at tt,
copied unchanged from `signoff sim signoff/pll.toml bias_mismatch --corner tt_0p70v_25c`.
The reader's tests take its two printed currents as the known answer.
