# Noise bench: which nodes time the divided edge

The divider line of the jitter estimate adds the edge jitter of every node that switches
on the divided edge. The first version took every node that crossed vdd/2 within half a
VCO cycle of that edge. At tt it picked the output converter (`xc2c_out`, outside the
loop), analog nodes of the converters (the amplifier's tail node `source` crossed vdd/2
slowly and gave up to 1.5 ns on its own), the second crossing of the converter nodes half
a cycle later, and slow keeper nodes of divm (12 to 18 ps each). It also read the node
voltages as `v(net)`, while `wrdata all` names them bare, and stopped on a KeyError.

Only nodes that can time the edge are now counted. A node must swing at least vdd/2, is
taken at its first crossing of its own mid-swing between the ring's crossing and the PFD's
DN edge, and must swing faster than the whole path takes, since a slower node cannot set
the edge time. The output converter and its load are left out. At tt this leaves 21 nodes
of c2c_div, div2, divm and the PFD's DN side, with 1.57 ps rms for the divided edge and
0.57 ps of jitter at the output after the loop (run of the noise bench at tt, schematic
noise, model loop).
