# Integration test inputs

`model_bench_ee6ff65.json` holds figures typed from the model bench's linear analysis table,
as its `about` field says, for the known answers of `tests/test_integration.py`.

`trace_lock.json` and `trace_ref_stop.json` are short traces written by hand in the form that
`tb/cocotb_cases.py` writes under `LOGIC_TRACE`, one row a reference cycle. In the first, reset
is released at cycle 2 and the locked pin rises at cycle 10. In the second, the reference stops
at cycle 6, hold rises at cycle 8, the reference returns at cycle 10 and the locked pin rises
again at cycle 16.
