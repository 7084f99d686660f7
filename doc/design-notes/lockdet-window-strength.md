# Lock detector window too weak

After the sampler branches became three-device stacks, `lockdet_sign` at tt gave both
flags high at 500 ps early and at 500 ps late. With the flags started opposite to the
expected value, the latch node went to 0.28 V in the early flag and to 0.66 V in the late
flag during the window and then recovered, so no write happened. Three stacked devices of
3 fins, with gates that are still rising or already falling, could not beat the 1-fin
rvt latch within the window.

The window devices are now sized so the stack, with its 2-fin data device, carries twice
the latch current (7 fins). Every write then completed at every corner.
`lockdet_sign` now starts both flags from a level set by the `start` parameter, so a run
shows that a flag is really written rather than left where the operating point put it.
