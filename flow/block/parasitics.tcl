# OpenROAD, run by shwing/gates/block.py after the flow: per-corner parasitics of the routed block.
# Both corners are defined, each reads its own Liberty pair, and rc_corners.tcl gives each corner its
# own set_layer_rc values; estimate_parasitics -global_routing then writes one SPEF per corner
# (<base>_typ.spef, <base>_slow.spef) from the routes stored in the final database.
# Inputs (environment): SHWING_ODB SHWING_SDC SHWING_RC_TCL SHWING_TYP_LIBS SHWING_SLOW_LIBS
# SHWING_SPEF_BASE.
define_corners typ slow
foreach lib $::env(SHWING_TYP_LIBS) { read_liberty -corner typ $lib }
foreach lib $::env(SHWING_SLOW_LIBS) { read_liberty -corner slow $lib }
read_db $::env(SHWING_ODB)
read_sdc $::env(SHWING_SDC)
source $::env(SHWING_RC_TCL)
set_propagated_clock [all_clocks]
estimate_parasitics -global_routing -spef_file $::env(SHWING_SPEF_BASE).spef
puts "SHWING parasitics done"
