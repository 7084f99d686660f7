# Ring loads at the edge of triode (review finding R3)

The ring loads are PMOS devices whose gate (pbias) the replica sets so that a fully
steered stage drops the swing. They should stay in triode over the whole swing, so that
the replica's swing holds in the ring. The vco bench prints, for each band, the least
margin Vdsat − Vsd of the tapped stage's load over Vdiff = ±0.2 V and both common modes,
with Vsd taken at the lowest point of the output and Vdsat averaged over the window.

Before the loop-gain work the loads ran at Vsg 0.45 V. The vco_tune runs at ff gave a
margin of −28 mV in band 0 at Vdiff = −0.2 V (Vsd 0.159 V against Vdsat 0.131 V), and band
5 also left triode there. To give the replica amplifier 0.1 V of headroom in band 7 at ss
(see the note on the loop gain at ss), the loads were made twice as wide, so they now run
at Vsg near 0.36 V with less overdrive. The margins became:

| corner | band 0 | band 4 | band 7 |
|---|---|---|---|
| tt | −17 | −3 | +7 |
| ss | +25 | +43 | +60 |
| ff | −42 | −33 | −28 |

(mV, vco bench, schematic). At ff every band leaves triode at the peak of its swing by up
to 42 mV, and at tt the low bands by up to 17 mV. The ring still oscillates in every
band at every corner, with a swing of 0.14 to 0.21 V, but the load then acts partly as a
current source, and the swing is no longer set by the replica alone.

The two needs pull the load gate in opposite directions. The triode margin wants a large
overdrive, so a low pbias, at ff where the mobility is high. The replica amplifier's
NMOS output device needs pbias at least 0.1 V above its tail, which sits near the replica
level minus a Vgs, at ss where the mobility is low. A fixed load width cannot satisfy both
with this amplifier. What is left is an amplifier whose output can swing lower (a folded
stage, or a level-shifted replica level), which costs instances in the loop run, so it is
open.

Since then the amplifier pair went to lvt, which left 0.15 to 0.16 V of headroom. An
operating point with that pair and the loads back at 4 fins a step gave 0.10 V of headroom
in band 7 at ss and about 20 mV more triode margin at ff, so even that would leave ff out
of triode by some 20 mV.
