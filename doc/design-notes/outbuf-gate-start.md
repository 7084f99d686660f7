# Late first output pulse after power-up

In the first cut of `benches/outbuf_stopped.sp` the frequency measure failed at tt
because the output had only two rising edges after 3 ns in a 10.3 ns run. The reference
side was enabled at the first reference falling edge, but the output started one
reference period later.

The cause is the out_en gate. Its two latches start disabled at the operating point, and
they are clocked by the selected clock, so out_en reaches the output only after a full
cycle of that clock. With a 300 MHz reference this takes up to 3.3 ns. This is the
intended behaviour, since the gate must never pass a partial pulse. The testbench now
starts the gate closed on purpose and runs for 13.6 ns, so that two full reference
periods are measured.
