# The RTL's delay cells, clock gate and drivers, which no step may size or remove, and the gates whose
# pin order the RTL sets for their stack nodes, which no step may swap
proc kept_cells {} {
  set kept {}
  foreach master {
    sky130_fd_sc_hd__dlclkp_2
    sky130_fd_sc_hd__nand4_1
    sky130_fd_sc_hd__inv_2
    sky130_fd_sc_hd__and2_1
    sky130_fd_sc_hd__nor2_2
    sky130_fd_sc_hd__nor2b_4
    sky130_fd_sc_hd__mux2i_1
    sky130_fd_sc_hd__clkdlybuf4s15_1
    sky130_fd_sc_hd__buf_4
    sky130_fd_sc_hd__buf_8
    sky130_fd_sc_hd__buf_2
    sky130_fd_sc_hd__a21o_4
    sky130_fd_sc_hd__and2_4
    sky130_fd_sc_hd__nor2_4
    sky130_fd_sc_hd__or2_4
    sky130_fd_sc_hd__and3_2
  } {
    set instances [get_cells -quiet -filter "ref_name == $master" *]
    if { [llength $instances] == 0 } {
      error "kept_cells: no instance of $master in the sequencer"
    }
    lappend kept {*}$instances
  }
  return $kept
}
