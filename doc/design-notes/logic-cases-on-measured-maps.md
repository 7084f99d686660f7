# Logic cases on the measured band maps

When the loop model's nominal parameters moved from the first loop's typed-in figures to
the model bench's measurements, four logic cases failed (logic bench,
`signoff sim signoff/pll.toml logic --corner tt_0p70v_25c`, 4 failures of 23):

| case | failure |
|---|---|
| band_top_short_0p4_tt, band_top_short_1p3_tt | ended in band 2, expected 4; no band step |
| band_bottom_short_1p3_tt | band step missing, closed in band 3 only |
| top_band_ff | ended in band 6, expected 7 |

None of them was a fault in the logic. Each case moves or scales the band that the
search keeps, and the band numbers were written for the typed-in maps. On the measured tt
map N = 12 locks in band 2 and N = 14 in band 3 (band 3 and 4 before), so the moved band
was no longer the kept one and the sequencer closed the loop in an untouched band. At ff
the measured bands run faster, so a scale of 0.83 left band 7's centre above 4.8 GHz and
the search stopped at band 6.

Each case now moves the band that the measured map keeps (band 2 for the relock from
N = 12 to 14, band 3 for the relock from N = 14 to 12), with the same shortfalls of 0.4 %
and 1.3 %, and top_band_ff scales the ff map by 0.72, which puts band 7's centre at
4.59 GHz and its top at 5.06 GHz. The same run then passed all 23 cases. The count in
count_above_128_ff's first trial is now about 166 edges, still past a 7-bit total.

## The second-round oscillator's maps

The model parameters regenerated from the sign-off run of commit 4366692 carry the
oscillator four unit cells wide, and two cases failed in the next sign-off (CI's sign-off
of commit 5804dc3, logic bench, 2 failures of 23): override_band5_tt found no lock within 6 us in band 5, and
top_band_ff ended in band 6. Again neither was the logic's fault. On the new tt map band 5
runs from 4.83 GHz at -0.2 V, above the 4.8 GHz target, so an override to it cannot lock;
at ff a scale of 0.72 left band 7's centre at 5.12 GHz, farther from 4.8 GHz than band 6's
4.72 GHz, and the search rightly chose band 6.

The override case now takes band 3, the band below the one the search takes at N = 16
(3.57 to 4.95 GHz at tt), and top_band_ff scales the ff map by 0.65, which puts band 7's
centre at 4.62 GHz and its top at 5.00 GHz. The logic bench then passed all 23 cases (`signoff sim signoff/pll.toml logic --corner
tt_0p70v_25c` on commit 3a80df9, logic around the model).

Cause of the repeat: nothing tied a case's band number to the map it runs on. The unit
test of the cases' premises (tests/test_logic_case_premises.py) now checks, on the
committed maps, that every lock case's expected band holds its target between the control
limits, and that for a searched band its centre lies nearest the target. Both old cases
fail it, so a regenerated map that moves the bands under a case now fails the unit tests,
naming the case, before any sign-off runs.
