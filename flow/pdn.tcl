# Supply grid of pll_ctrl, from the asap7 platform's grid_strategy-M1-M2-M5-M6.tcl

# global connections
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VDD$} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VDDPE$}
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VDDCE$}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VSS$} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VSSE$}
global_connect

# voltage domain
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# The KLayout deck wants every via cut as wide as the wire above it across that wire
# (V2.M3.AUX.2, V4.M5.AUX.2, V5.M6.AUX.2). Its V5 check looks for the cut on a vertical
# edge of M6, which a horizontal M6 stripe has only at its ends, so the grid stops at M5
# and the block's supply pins are its M5 stripes.
define_pdn_grid -name {top} -voltage_domains {CORE} -pins {M5}

# rails
add_pdn_stripe -grid {top} -layer {M1} -width {0.018} -pitch {0.54} -offset {0} -followpins
add_pdn_stripe -grid {top} -layer {M2} -width {0.018} -pitch {0.54} -offset {0} -followpins

# M5 stripes 216 nm wide, the width of the kit's bar via M5_M4widePWR0p864, whose one V4
# cut then spans the stripe. The 120 nm stripe of the platform got two 24 nm cuts in its
# middle instead.
add_pdn_stripe -grid {top} -layer {M5} -width {0.216} -spacing {0.072} -pitch {5.4} -offset {0.300}

# The M2 to M5 stack puts its V2 cuts in a row on an M3 pad 198 nm long, and the deck
# accepts only the cuts that reach an end of the pad. A cut pitch of 180 nm leaves one cut
# at each end.
add_pdn_connect -grid {top} -layers {M1 M2}
add_pdn_connect -grid {top} -layers {M2 M5} -cut_pitch {0.180 0.180}
