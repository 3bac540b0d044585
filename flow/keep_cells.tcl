source [file join [file dirname [info script]] kept_cells.tcl]
foreach instance [kept_cells] {
  set_dont_touch $instance
}
puts "keep_cells: [llength [kept_cells]] instances kept"
