# Common-mode sense read the larger control node

The first common-mode sense was a tailed pair of SLVT devices in weak inversion, with FST
and SLW on two parallel gates against vdd/2 on the other side. In the first cp_current
run at tt, with FST and SLW held at vdd/2 + 0.1 V and vdd/2 - 0.1 V, the source current
into FST fell to 0.4 nA. In weak inversion the summed current is exponential in each gate
voltage, so the sense follows the larger of the two nodes and reads the common mode about
80 mV high.

We now use one SLVT fin per control node with its source at ground and no tail. At
vdd/2 it runs above threshold, where its current is nearly linear in the gate voltage,
so the summed current tracks the mean. At Vdiff = +0.2 V the settled common mode
sits 14 mV lower than at Vdiff = 0, and the pump current holds within 5 % at tt.
