# routed logic at one corner: slack, electrical limits, antennas, cells
foreach name {STA_CORNER STA_LIB STA_RESULTS STA_SDC} {
    if {![info exists ::env($name)]} {
        puts "sta.tcl: $name is not set"
        exit 1
    }
}
set results $::env(STA_RESULTS)

read_db $results/6_final.odb
read_liberty $::env(STA_LIB)
read_sdc $::env(STA_SDC)
# The flow extracts once, with the platform's nominal rules, so both corners
# share those parasitics.
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

puts "== corner $::env(STA_CORNER)"

puts "== setup"
report_checks -path_delay max -format end -group_path_count 5 -digits 4
puts "== hold"
report_checks -path_delay min -format end -group_path_count 5 -digits 4

# the sampler into the synchroniser flop
puts "== sampler"
set sampler [get_cells *u_sampler]
if {[llength $sampler] != 1} {
    puts "sta.tcl: [llength $sampler] cells named u_sampler"
    exit 1
}
puts "master [get_property $sampler ref_name]"
report_checks -path_delay min -from [get_pins [get_full_name $sampler]/CLK] \
    -format end -digits 4

puts "== electrical"
puts "max_slew [sta::max_slew_violation_count]"
puts "max_capacitance [sta::max_capacitance_violation_count]"
report_check_types -max_fanout -violators

puts "== constraints"
check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock \
    -no_input_delay -loops -generated_clocks

puts "== antennas"
check_antennas

puts "== area"
report_design_area
report_cell_usage
puts "== end"
