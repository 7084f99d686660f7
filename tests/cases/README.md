# Test inputs

`wrdata_rc.sp` and `noise_rc.sp` are small decks whose ngspice output the readers' tests
take as real ngspice output: the `ngspice_outputs` fixture in `tests/conftest.py` runs both
once a session, with ten digits as the benches write them, and keeps the header and first
40 rows of the transient (a 15 ps reference edge) and the whole noise spectrum.

`divider_output_low.patch` is a deliberate bug for the divider ratio bench: it ties the
bench's divider output low through 100 Ω. `tests/test_divider_bench.py` applies it to a
copy of the bench in a temporary folder and requires that run to fail.

`sweeps/` holds two small signoff output folders for the wire-load study, written by
hand in the form that `signoff sim` gives (`spec/values.csv`, the printed summary in
`cwire_0p30.stdout`, one run's `command.log`), and a deck run's `run.log` and `post.log`.
In the 0.3 fF folder the loop fails at ss, so `lock_every_corner` has no line in
`values.csv` at either corner.

`bias_mismatch_seed01.log` is the ngspice log of seed 1 of the bias mismatch bench at tt,
copied unchanged from `signoff sim signoff/pll.toml bias_mismatch --corner tt_0p70v_25c`.
The reader's tests take its two printed currents as the known answer.

`refloss_tt.log` is the ngspice log of `cp_refloss` at tt with hold raised at the logic's
time, copied unchanged from `signoff sim signoff/pll.toml cp_refloss --corner tt_0p70v_25c`.
The held-step reader's tests take its Vdiff before the loss and under hold as the known
answer, and damage copies of it.

`datasheet/` holds a small sign-off output folder written by hand in the form that
`signoff run` gives (`report.json` with the verdict and the spec, lock and faults checks,
`spec/values.csv` and two benches' `command.log`), the commit file beside it and a short
template with every place of the datasheet's own. In it static_phase_error is missed at ff
and stands on the pending list, so the verdict is OPEN.
