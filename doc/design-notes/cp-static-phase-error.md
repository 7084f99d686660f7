# Static phase error over mismatch

The `pump` bench runs bias, pfd, cp and lpf with both clocks from pulse sources through
100 Ohm into 4-fin inverters, the lock detector's input inverters on UP and DN, and the
V2I pair (76-fin slvt, biased as in vco_bias) on FST and SLW. Every FinFET of the cells
gets delvtrand = sigma_vt1/sqrt(nfin) times a normal draw from
numpy.random.default_rng(seed), seeds 1 to 30. For each seed the divided edge is put
15 ps before and 15 ps after the reference edge, and the differential charge of the
fourth cycle is integrated from zero-volt ammeters in series with the pump's outputs. The
static phase error is the offset where the line through the two charges crosses zero.

Each seed starts from its own common mode, because the correction acts only during the
pulses and a start at vdd/2 is still settling after six cycles. An operating point with
UP and DN held on and Vdiff held at zero gives the level where the correction balances,
a four-cycle run at zero offset from there gives the level per cycle, and the limit of
those samples (Aitken's extrapolation of the last three) starts both offset runs. The
nominal devices run the same way as seed 0, and the spread of the pump current is taken
against them. PWL corners every 2 ps from 20 ps before to 150 ps after each reference
edge force enough time points inside the pulses (see the note on pump current over
mismatch).

The table below comes from the bench before these changes.

| corner | worst of 30 seeds | sigma | Vdiff drift with UP = DN = 0, nominal | CPU |
|---|---|---|---|---|
| tt | -7.10 ps | 2.77 ps | -0.0015 uV/ns | 277 s |
| ss | -6.39 ps | 2.68 ps | -0.034 uV/ns | 264 s |
| ff | +8.81 ps | 3.29 ps | -0.0010 uV/ns | 318 s |

The figures are schematic, from `signoff sim signoff/pll.toml pump --corner C`, untrimmed.
The slope of the charge against the offset is the pump current seen by the loop, and it
spreads far more than the zero crossing does: 5.6 to 39 uA at tt, 7.4 to 27 uA at ss and
2.6 to 52 uA at ff over the 30 seeds, for 16 uA nominal. That moves the loop gain under
mismatch by more than the plan's budget allows. Seed 21 at tt, the lowest, gives 5.6 uA
with every cell mismatched, 8.0 uA with the bias alone mismatched, 16.1 uA with the pump
alone and 17.7 uA with the PFD alone, against 17.8 uA on nominal devices. So the
constant-gm bias, whose devices have 1 to 4 fins, sets most of the spread.
