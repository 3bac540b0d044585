# The clock tree step clones the inverters that drive clock loads and moves those loads over, which a
# kept load refuses. The kept cells are released for that step alone, and POST_CTS_TCL keeps them again.
source [file join [file dirname [info script]] kept_cells.tcl]
foreach instance [kept_cells] {
  unset_dont_touch $instance
}
