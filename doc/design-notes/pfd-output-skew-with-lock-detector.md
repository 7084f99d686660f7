# PFD output skew with the lock detector attached

UP is driven from the state node by one inverter and UPB by two, so the single UP stage
is made slower to match. With a 1-fin rvt UP inverter, `pfd_reset` at tt gave UP 0.7 ps
late on its rising edge and 1.7 ps late on its falling edge, but the bench then loaded
UP and DN with the pump switches alone. With the new lock detector attached, whose set
device (2 fins) sat on DN next to its 1-fin data inverter, UP was 2.9 ps and 3.6 ps late
at tt, over the 3 ps budget.

Two changes fixed it. The lock detector now takes UP and DN into one 1-fin inverter only
and makes the other data polarity with a second inverter, so it loads each output with
2 fins as before. The UP inverter is now lvt, between rvt (UP 2.8 ps and 4.0 ps late at
ss, with the 2-fin load) and slvt (UP 1.8 ps and 2.2 ps early at ss). `pfd_reset` now
carries the lock detector's input as gate load on UP and DN, so it measures the skew the
loop will see.
