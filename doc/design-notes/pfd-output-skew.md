# PFD output skew

UP is taken from the state node through an always-on pass gate and one inverter, and
UPB through two inverters, so the two paths have the same depth. With a 2-fin pass gate
(the size of the output inverter) the first `pfd_reset` run at tt gave UPB 3.1 ps late
on the rising edge of UP and 3.8 ps late on its falling edge, just over the 3 ps budget.
The pass gate was the faster of the two first stages, because the split inverter also
drives the keeper.

A 1-fin pass gate slows the UP path to match, and the skew fell to 1.2 ps and 1.6 ps.
Later, when the keepers became single devices, the sizing rule cut the split inverter
to 1 fin and the skew jumped to 4.8 ps. The split inverter is now sized at the output
fanout (2 fins), which brought the skew back to 1.2 ps and 1.6 ps at tt.

The pass gate went away when the flops were replaced by pulse-set states. UP is now
matched by the device flavour of its one inverter instead (see the note on the skew with
the lock detector attached).
