# Reference-stop case counted an edge of the last running cycle

The start-up timing run at ff (`tb/startup_timing.py`, logic around the model) failed the
reference-stop case: the testbench counted 9 divided edges before hold rose, against its
limit of 8. At ff the model's divided edge lies 0.03 fs ahead of the reference edge and
rounds onto the instant of the first missing reference edge. The testbench drove that edge
just after it had taken its count, so the edge of the last running cycle was counted as one
after the stop. The RTL raised hold on the same divided edge at every corner.

The testbench now drives every event up to the first missing reference edge before it
starts to count. The logic bench still gives 23 cases and no failure, and the start-up
timing run gives hold after 7, 7 and 8 reference cycles and a relock 0.253 us after the
reference returns at every corner (`make integration` on commit f975298).
