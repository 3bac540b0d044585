# Sequencer synthesis to sky130_fd_sc_hd at the typical Liberty corner
yosys -import
set liberty $::env(LIBERTY)
set out build
if {[info exists ::env(SEQUENCER_BUILD)]} {
  set out $::env(SEQUENCER_BUILD)
}

read_liberty -lib $liberty
read_slang rtl/plumwell_sequencer.sv
hierarchy -top plumwell_sequencer
synth -top plumwell_sequencer -flatten
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
opt_clean -purge
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
tee -o $out/plumwell_sequencer.stat stat -liberty $liberty
write_json $out/plumwell_sequencer.json
write_verilog -noattr $out/plumwell_sequencer.v

# Icarus finds no instance in an SDF path through an escaped name such as \g_data[3].u_latch, so the
# copy for gate-level simulation gives the generate blocks' cells and nets plain names
yosys rename -hide c:*.* w:*.*
write_verilog -noattr $out/plumwell_sequencer_sim.v
