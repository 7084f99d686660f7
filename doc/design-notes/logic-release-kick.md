# Divider reset at loop release

The first sequencer reset the divider for four cycles at every release of preset (after the
search, at a band step and at a DIV write) and released div_rst, preset and hold on the
same reference edge, so that the first divided edge would come one period after the
reference edge. In the logic bench (relock_n14_n16_ss, model at ss) the PFD saw that
reference edge with no divided edge behind it, so UP stayed high for 3.32 ns and Vdiff
jumped from 0 to +0.12 V in the first cycle of every release. The four-cycle preset also
did nothing useful at a band step: it discharges C2 at once but C1 only through R, with a
time constant near 140 ns at tt, so Vdiff came back to the rail after the release.

We now release preset and hold with the divider running, which gives the PFD an ordinary
random start phase, and a band step or a DIV write keeps the control where it is and waits
a whole slew again. The divider is reset only when the reference returns after a loss.
There it starts one cycle before hold drops, so that its first edge meets the next
reference edge (the oscillator has held its frequency, and the 60 ps divider delay puts
the edge just after the reference edge). With this, ref_stop_tt relocks 0.25 us after
the reference returns and lock from reset at tt takes 1.06 us.
