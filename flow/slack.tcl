# Slack of the routed pll_ctrl at one Liberty corner, read by flow/flow.py

foreach library $::env(FLOW_LIBS) {
    read_liberty $library
}
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# the 5 % derate, also when the SDC leaves it out
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_units
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

# worst paths, for the log
report_checks -path_delay max -group_path_count 1 -fields {fanout slew cap}
report_checks -path_delay min -group_path_count 1 -fields {fanout slew cap}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# core and cells
set block [ord::get_db_block]
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
puts "core area [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}] um2"

set cells 0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {![$master isFiller] && [$master getType] ne "CORE_WELLTAP"} {
        incr cells
    }
}
puts "logic cells $cells"
