# Test case: OpenROAD's antenna check on a tiny design (tests/test_lef.py writes the DEF): reads the kit's
# technology and cell LEFs, the LEF under test and the DEF, then runs check_antennas with its per-net report.
# Run: openroad -exit -no_init antenna_openroad.tcl, with TECH_LEF, KIT_LEF, CELL_LEF and DEF set.
read_lef $::env(TECH_LEF)
read_lef $::env(KIT_LEF)
read_lef $::env(CELL_LEF)
read_def $::env(DEF)
check_antennas -verbose
puts "SHWING-DONE"
