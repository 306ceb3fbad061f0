# OpenROAD, run by shwing/gates/block.py: the routed block's netlist for LVS, written from the final
# database WITH the filler cells (write_cdl -include_fillers), and the count of instances per master.
# Inputs (environment): SHWING_ODB SHWING_CDL_MASTERS SHWING_CDL_OUT.
read_db $::env(SHWING_ODB)
write_cdl -include_fillers -masters $::env(SHWING_CDL_MASTERS) $::env(SHWING_CDL_OUT)
set counts [dict create]
foreach inst [[ord::get_db_block] getInsts] {
  dict incr counts [[$inst getMaster] getName]
}
dict for {master n} $counts {
  puts "SHWING master $master $n"
}
puts "SHWING end"
