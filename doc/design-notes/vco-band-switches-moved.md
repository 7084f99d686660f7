# Band switches moved into the bias

The load fingers of every ring stage still switch with the band, as review finding R3
asks, so the load width tracks the tail current. What moved is the pair of devices that
drives each finger's gate. Every cell used to carry its own pass and pull-up switch per
band bit (six FinFETs a cell), although all six cells switched exactly the same way. The
bias now makes the three gate lines once (pband0 to pband2, at pbias while the bit is
set and at vdd while it is clear) and passes them to the six cells and to the replica.
Each line is switched by 6-fin devices, one fin for every cell it drives, which keeps
the drive per cell as before. The vco_poles run at tt gave a tail pole of 3.39 GHz and
a pbias pole of 2.48 GHz (3.70 and 2.28 GHz before).

The reason is simulation time. With BSIM-CMG through OSDI every FinFET instance costs
about the same per Newton iteration whatever its size or state, and the loop run is
long, so the oscillator had to shrink from 188 instances. The savings were:

| Change | Instances before | Instances after |
|---|---|---|
| Finger gate switches, six cells to one set in vco_bias | 42 | 6 |
| Band DAC switches on the drain side, gated by the band bit directly (no inverters) | 12 | 6 |
| Swing reference divider, one slvt PMOS over two slvt NMOS | 14 | 3 |
| Ring load capacitors and c2c dummy gates lumped into one capacitor per output in vco | 32 | 12 |
| V2I floor source (see the note on the low bands at ff) | 0 | 1 |

The oscillator now has 116 instances (38 in vco_bias, 11 in each of the six vco_cell
and 12 in vco). A vco_tune run at tt (band 5, Vdiff = 0, with both converters and the
bias cell) took 10 to 12 s against 25 s before.

The c2c dummies were nmos_slvt devices with source, drain and bulk on vss, which is
exactly the structure of the ring's MOS capacitor. Folding them into the capacitor of
each untapped output (434 fins against 410 on the tapped stage) therefore keeps every
stage loaded alike. The divider taps 0.656, 0.620 and 0.675 of vdd at tt, ss and ff
(the chain of 14 gave 0.647, 0.606 and 0.674) but draws 28 uA at tt instead of 5 uA.
