# After the tree (SKIP_CTS_REPAIR_TIMING = 1): undo the tree, keep the RTL's cells again, then repair

# CLK has two sinks side by side, the clock gate and the latch gate's NOR, and the tree's two levels of
# clkbuf_8 only added about 0.5 ns at the slow corner to every access. remove_buffers leaves the last one
# in place as a port buffer, so the tree is taken out in the database.
set block [ord::get_db_block]
set tree 0
foreach instance [$block getInsts] {
  if { ![string match clkbuf_*_CLK [$instance getName]] } {
    continue
  }
  set input [[$instance findITerm A] getNet]
  set output [[$instance findITerm X] getNet]
  foreach iterm [$output getITerms] {
    if { [$iterm getInst] != $instance } {
      $iterm disconnect
      $iterm connect $input
    }
  }
  odb::dbInst_destroy $instance
  odb::dbNet_destroy $output
  incr tree
}
puts "post_cts: took out the $tree buffers of the tree on CLK"

source [file join [file dirname [info script]] keep_cells.tcl]

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
