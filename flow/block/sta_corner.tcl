# OpenSTA (sta), run by shwing/gates/block.py once per corner on the routed netlist: that corner's
# Liberty files (the kit's and ours), the block's SDC, and that corner's SPEF.
# Inputs (environment): SHWING_CORNER SHWING_LIBS SHWING_NETLIST SHWING_TOP SHWING_SDC SHWING_SPEF.
# Lines starting "SHWING " are read by the gate; the reports between them are read too.
puts "SHWING corner $::env(SHWING_CORNER)"
foreach lib $::env(SHWING_LIBS) {
  read_liberty $lib
  puts "SHWING liberty $lib"
}
read_verilog $::env(SHWING_NETLIST)
link_design $::env(SHWING_TOP)
read_sdc $::env(SHWING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SHWING_SPEF)
puts "SHWING spef $::env(SHWING_SPEF)"
puts "SHWING section annotation"
report_parasitic_annotation -report_unannotated

set ls_cells [get_cells -hier -filter "ref_name == ls_inv"]
set ls_out [get_pins -of_objects $ls_cells -filter "direction == output"]
puts "SHWING ls_inv_cells [llength $ls_cells]"
puts "SHWING clock_period [get_property [get_clocks core_clock] period]"

puts "SHWING section setup_through_ls_inv"
report_checks -path_delay max -through $ls_out -fields {slew cap input_pins} -digits 4
puts "SHWING section hold_through_ls_inv"
report_checks -path_delay min -through $ls_out -fields {slew cap input_pins} -digits 4
puts "SHWING section worst"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "SHWING setup_violations [sta::endpoint_violation_count max]"
puts "SHWING hold_violations [sta::endpoint_violation_count min]"
puts "SHWING max_slew_violations [sta::max_slew_violation_count]"
puts "SHWING max_cap_violations [sta::max_capacitance_violation_count]"
puts "SHWING max_slew_limit [sta::max_slew_check_limit]"
puts "SHWING max_slew_slack [sta::max_slew_check_slack]"
puts "SHWING end"
