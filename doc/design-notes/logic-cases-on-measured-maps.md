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
