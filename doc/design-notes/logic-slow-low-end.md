# Lock at N = 8 with the slow band map

lock_n8_ss ends in cal_fail in the logic bench. The nominal ss band map in the loop model
(band steps of 0.31 GHz, band 6 at 4.87 GHz with Vdiff at 0) puts band 0 at 2.80 GHz with
Vdiff at −0.2 V, so no band reaches 2.4 GHz. The sequencer does what it should: band 0
shows early for 16 cycles after the slew wait, no step below band 0 exists, the full
search runs again and ends at band 0, and cal_fail is set with preset held.

The cause is the oscillator's band range at ss, which the vco bench is to measure. The
case stays in as a listed miss, and it will pass without a change in the logic once the
model's ss map comes from a vco that covers 2.4 GHz.

## Result with the measured band maps

`loop_model.nominal` now loads the parameters that the model bench measured on the mended
circuits (model/parameters/, written by model/save_parameters.py). The ss map reaches
1.64 GHz in band 0 at Vdiff −0.2 V, and lock_n8_ss locks in band 0 after 1.17 us with no
change in the sequencer (logic bench, `signoff sim signoff/pll.toml logic --corner
tt_0p70v_25c`).
