# OpenSTA (sta), run by shwing/gates/block.py: read the block's SDC against the block's own Verilog
# and write it back as OpenSTA understood it (every value resolved), for the check against SPEC 2.7.
# Inputs (environment): SHWING_LIBS SHWING_NETLIST SHWING_TOP SHWING_SDC SHWING_SDC_OUT.
foreach lib $::env(SHWING_LIBS) { read_liberty $lib }
read_verilog $::env(SHWING_NETLIST)
link_design $::env(SHWING_TOP)
read_sdc $::env(SHWING_SDC)
write_sdc -no_timestamp -digits 6 $::env(SHWING_SDC_OUT)
puts "SHWING end"
