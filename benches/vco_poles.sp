vco bias bandwidth: Vdiff to the tail bias and to the load gate
.include ../cells/bias.sp
.include ../cells/vco_bias.sp
.include ../cells/vco_cell.sp

.param band=5
.param bit2='floor(band/4)' bit1='floor(band/2)-2*floor(band/4)' bit0='band-2*floor(band/2)'

Vdd vdd 0 {vdd}
Vpd pd 0 0

* control through 1 kOhm, the small signal split between FST and SLW
Vfst fst_in 0 dc {vdd/2} ac 0.5
Rfst fst_in fst 1k
Vslw slw_in 0 dc {vdd/2} ac 0.5 180
Rslw slw_in slw 1k
Vband0 band0_in 0 {vdd*bit0}
Rband0 band0_in band0 1k
Vband1 band1_in 0 {vdd*bit1}
Rband1 band1_in band1 1k
Vband2 band2_in 0 {vdd*bit2}
Rband2 band2_in band2 1k

Xbias vdd 0 0 iref_cp iref bias
Vcp iref_cp_in 0 {vdd/2}
Rcp iref_cp_in iref_cp 1k
Xvco_bias vdd 0 pd fst slw band0 band1 band2 iref pbias pband0 pband1 pband2 tail vco_bias

* Six stages held steered stand in for the ring, which has no stable operating point.
Vhigh high_in 0 {vdd}
Rhigh high_in high 1k
Vlow low_in 0 {vdd-0.25}
Rlow low_in low 1k
Xstage1 vdd 0 high low p1 n1 pbias tail pband0 pband1 pband2 vco_cell
Xstage2 vdd 0 high low p2 n2 pbias tail pband0 pband1 pband2 vco_cell
Xstage3 vdd 0 high low p3 n3 pbias tail pband0 pband1 pband2 vco_cell
Xstage4 vdd 0 high low p4 n4 pbias tail pband0 pband1 pband2 vco_cell
Xstage5 vdd 0 high low p5 n5 pbias tail pband0 pband1 pband2 vco_cell
Xstage6 vdd 0 high low p6 n6 pbias tail pband0 pband1 pband2 vco_cell

.ac dec 40 1e6 1e11

* Batch .meas ac reads only the real part, so the pole comes from a single-pole fit:
* Re H(f) / H(0) = 1 / (1 + (f/fp)^2), taken at 1.5 GHz.
.meas ac tail_dc find v(tail) at=1e6
.meas ac tail_re find v(tail) at=1.5e9
.meas ac tail_pole_ghz param='1.5/sqrt(tail_dc/tail_re-1)'
.meas ac pbias_dc find v(pbias) at=1e6
.meas ac pbias_re find v(pbias) at=1.5e9
.meas ac pbias_pole_ghz param='1.5/sqrt(pbias_dc/pbias_re-1)'
.end
