* feedback divider, TSPC divide-by-2 ahead of the programmable counter
.subckt divider vdd vss clk rst m0 m1 m2 out
Xdiv2 vdd vss clk rst half half_b div2
Xdivm vdd vss half rst m0 m1 m2 out divm
Cw_half half vss {cwire}
Cw_half_b half_b vss {cwire}
.ends divider
