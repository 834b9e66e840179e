# Routed timing of the column logic at one library corner, alone in its session
set results $::env(FLOW_RESULTS)
set libraries [dict create \
    slow sg13g2_stdcell_slow_1p08V_125C.lib \
    fast sg13g2_stdcell_fast_1p32V_m40C.lib]
set corner $::env(FLOW_CORNER)
if {![dict exists $libraries $corner]} { error "unknown corner $corner" }

read_liberty $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/[dict get $libraries $corner]
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# an unconstrained or unclocked endpoint would leave its paths out of the slack
sta::redirect_string_begin
check_setup -verbose
set problems [sta::redirect_string_end]
if {[string trim $problems] ne ""} { error "check_setup: $problems" }

sta::redirect_file_begin $::env(FLOW_REPORT)
puts "corner $corner"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4
report_design_area
report_cell_usage
report_parasitic_annotation -report_unannotated
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
sta::redirect_file_end
