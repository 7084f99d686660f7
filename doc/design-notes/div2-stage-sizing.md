# div2: too slow at ss after sizing from the tables

The hand-sized cut toggled up to 12 GHz at ss. We then sized every stage from the tables
for 10 ps at ss. The script gave one fin for the precharge and third-stage PMOS devices
and for the q inverter, and div2_range at ss failed at 11 and 12 GHz. At 12 GHz, s3 rose
35 ps after b fell. We put this down to what the C*V/I estimate leaves out, which is the
drain junctions on s3 and the keeper's NMOS, still on while b falls.

The sizing script now aims at 7 ps a stage. That gives two fins for those PMOS devices
and three for the second-stage stack, and div2 toggles at 13 GHz at ss (not at 14).

With q sized for the shift-register divm (21 fins of clock devices on q), div2_range at
ss toggles at 12 GHz and fails at 13 GHz.
