# Lock that was not lock

The first loop bench took the phase error at each reference edge from the nearest
divided edge and dropped every reference edge that had no divided edge within half a
period. Nothing looked at the output frequency. Two waveforms that are not lock both
printed lock_ns = 310 that way: a divided clock that stops at 1 us (the edges after it
were simply dropped), and a loop locked at 4.2 GHz because its divider counts 14 (the
divided edges sit on the reference edges, so the phase looks settled).

The lock test in `model/measure.py` now has three parts, and all must hold.

| check | rule |
|---|---|
| edge count | every reference edge from the lock edge to the end of the run has exactly one divided rising edge within half a reference period either side |
| phase | each of those divided edges lies within 10 ps of the settled offset (the mean of the last 30 edges), for at least 90 reference cycles |
| frequency | clk_out over the last 300 ns runs at N × 300 MHz within 100 ppm, from its first and last counted rising edges in that window |

A reference edge whose window runs past the end of the run is not judged, so a divided
edge that is merely not due yet cannot void the hold. The bench prints the frequency
error as `freq_error_ppm` whether or not the loop locked.

The unit tests in `tests/test_measure.py` build both failing cases as waveforms
(a divided clock that stops at 1 us, and a 14 × 300 MHz carrier with locked divided
edges) and require no lock from each. The report's tests in `tests/test_loop_report.py`
run the same two cases through the bench's report.
