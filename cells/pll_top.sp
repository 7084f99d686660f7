* pohaku-ring top level
.subckt pll_top vdd vss ref_in pd preset tapp tapn hold icp0 icp1 icp2 icp3 icp4 icp5 band0 band1 band2 m0 m1 m2
+ div_rst bypass out_en osc_off clk_out div_out early late

* bias and phase detection
xbias vdd vss pd iref_cp iref_vco bias
xpfd vdd vss ref_in div_out hold up upb dn dnb pfd
xlockdet vdd vss ref_in div_out up dn early late lockdet

* pump and filter
xcp vdd vss pd up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 preset tapp tapn iref_cp fst slw cp
xlpf vdd vss fst slw lpf

* oscillator and its two converters
xvco vdd vss pd fst slw band0 band1 band2 iref_vco vco_p vco_n vco
xc2c_div vdd vss vco_p vco_n clk_div c2c
xc2c_out vdd vss vco_p vco_n clk_vco c2c

* feedback divider and output
xdivider vdd vss clk_div div_rst m0 m1 m2 div_out divider
xoutbuf vdd vss clk_vco ref_in bypass out_en osc_off clk_out outbuf

* wire load
Cw_iref_cp iref_cp vss {cwire}
Cw_iref_vco iref_vco vss {cwire}
Cw_up up vss {cwire}
Cw_upb upb vss {cwire}
Cw_dn dn vss {cwire}
Cw_dnb dnb vss {cwire}
Cw_fst fst vss {cwire}
Cw_slw slw vss {cwire}
Cw_vco_p vco_p vss {cwire}
Cw_vco_n vco_n vss {cwire}
Cw_clk_div clk_div vss {cwire}
Cw_clk_vco clk_vco vss {cwire}
.ends pll_top
