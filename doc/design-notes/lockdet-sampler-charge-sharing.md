# Lock detector sampler charge sharing

The first sampler put the two window devices (clock, and the clock through a slow
inverter) under a node shared by the set device (gate on DN) and the clear device (gate
on DN inverted), as in a sense-amplifier flop. In `lockdet_sign` at tt the latch node
dipped to 0.48 V at a divided edge far from any window. With the window shut, the shared
node is left at ground by the clear branch, and when DN rises the set device connects it
to the high latch node. The two capacitances are about equal, so the latch came close
to flipping on every cycle.

Each branch now has its own stack with the window devices on top (clock, then the closing
signal, then the data device). The node under the top device is only connected to the
latch while the window is open, so a data edge outside the window can no longer reach
the latch.
