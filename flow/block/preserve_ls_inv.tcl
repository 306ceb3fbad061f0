# POST_SYNTH_TCL hook: mark every ls_inv instance dont_touch so that no repair, resize or buffer
# removal in the later steps deletes or swaps it. The flag is stored in the database (1_synth.odb).
# global_connect skips dont_touch instances, so the supply pins are connected first, with the same
# rules as the platform's pdn.tcl.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set n 0
foreach inst [[ord::get_db_block] getInsts] {
  if { [[$inst getMaster] getName] == "ls_inv" } {
    foreach pin {VDD VSS} {
      set iterm [$inst findITerm $pin]
      if { $iterm == "NULL" || [$iterm getNet] == "NULL" } {
        error "shwing: [$inst getName] pin $pin is not connected"
      }
    }
    set_dont_touch [get_cells [$inst getName]]
    incr n
  }
}
puts "shwing: set_dont_touch on $n ls_inv instances"
if { $n == 0 } {
  error "shwing: no ls_inv instance found after synthesis"
}
