# pll_ctrl timing constraints (ASAP7 units: ps, fF)

# clocks
set ref_period 3333
create_clock -name ref_in -period $ref_period [get_ports ref_in]

# The reference's Gray count and the synchronisers run on the falling edge of ref_in, so
# their paths to and from the rest of the logic get half a period.

# The flow bench also times the routed block with the reference's high time at 45 % and
# 55 % of the period (FLOW_REF_DUTY), because the SoC does not promise a 50 % duty.
if {[info exists ::env(FLOW_REF_DUTY)]} {
    set ref_high [expr {$::env(FLOW_REF_DUTY) * $ref_period}]
    create_clock -name ref_in -period $ref_period -waveform [list 0 $ref_high] [get_ports ref_in]
}

# The oscillator reaches 7.02 GHz in band 7 at the fast corner and the band search can
# divide it by 8, so div_out can run at 877 MHz. We time its domain at 909 MHz.
set div_period 1100
create_clock -name div_out -period $div_period [get_ports div_out]

set_clock_uncertainty 20 [all_clocks]

# derates of the sign-off timing
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2.0 [all_outputs]

# APB and reset, from flops on PCLK in the SoC
set apb_inputs [get_ports {PSEL PENABLE PWRITE PADDR[*] PWDATA[*] rst_n}]
set_input_delay -clock ref_in -max 1000 $apb_inputs
set_input_delay -clock ref_in -min 50 $apb_inputs

# The lock detector samples late 150 ps after the reference edge and early 150 ps after
# the divided edge (about 250 ps at the slow corner).
set_input_delay -clock ref_in -max 300 [get_ports late]
set_input_delay -clock ref_in -min 100 [get_ports late]
set_input_delay -clock div_out -max 300 [get_ports early]
set_input_delay -clock div_out -min 100 [get_ports early]

# APB read data and the lock status, to flops on PCLK in the SoC
set soc_outputs [get_ports {PRDATA[*] PREADY PSLVERR locked}]
set_output_delay -clock ref_in -max 1000 $soc_outputs
set_output_delay -clock ref_in -min 0 $soc_outputs

# Controls of the analog macro. hold must reach the PFD before the next reference edge,
# and the band, pump and divider settings only need to settle within the cycle.
set macro_outputs [get_ports {pd preset hold icp[*] band[*] m[*] div_rst bypass out_en osc_off}]
set_output_delay -clock ref_in -max 1000 $macro_outputs
set_output_delay -clock ref_in -min 0 $macro_outputs

# Every crossing between ref_in and div_out goes through a two-flop synchroniser: the two
# Gray counts, early and late, the reference-loss flag and the divided-clock resets. We
# keep a bound of one divided period on them, so that the Gray bits arrive within a count
# of each other, and drop their hold checks.
set_max_delay -ignore_clock_latency $div_period -from [get_clocks ref_in] -to [get_clocks div_out]
set_max_delay -ignore_clock_latency $div_period -from [get_clocks div_out] -to [get_clocks ref_in]
set_false_path -hold -from [get_clocks ref_in] -to [get_clocks div_out]
set_false_path -hold -from [get_clocks div_out] -to [get_clocks ref_in]

# rst_n is asynchronous. Each clock domain, and the reference-loss detector, releases its
# flops from a two-flop reset synchroniser, so rst_n is cut into those synchronisers only.
# A flop that rst_n reached directly would still be timed against the APB input delay.
set reset_synchronisers [get_cells -quiet {ref_reset_meta* ref_reset_n* div_reset_meta* div_reset_n* detector_meta* detector_reset_n*}]
set_false_path -from [get_ports rst_n] -to [get_pins -of_objects $reset_synchronisers -filter "direction == input"]

# The reference-loss flag reaches hold and locked through a gate. It rises only after the
# reference has stopped and falls while the sequencer still holds hold high and locked low,
# so it has no reference edge to meet.
set_false_path -from [get_clocks div_out] -to [get_ports {hold locked}]
