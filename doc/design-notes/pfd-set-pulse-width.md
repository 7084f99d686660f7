# PFD set pulse too short

Each PFD state is set by a two-device NMOS stack gated by the clock and by the clock
through one 1-fin rvt inverter, so the stack conducts only for that inverter's delay after
a rising edge. In the first `pfd_reset` run at tt, with 3-fin set devices and a 1-fin
split inverter, UP never rose and DN stayed high for the whole run. The probe showed the
state node pulled down to 0.28 V while the pulse lasted, but the split inverter had only
reached 0.15 V when the pulse ended, so the keeper pulled the state back up.

We made the set devices 6 fins, which also slows the pulse inverter through their larger
gate load, and the split inverter 2 fins, so it turns the keeper over before the pulse
ends. The state node now falls to 0.12 V with the pulse still at half the supply.
