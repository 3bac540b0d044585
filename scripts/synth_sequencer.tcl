# Sequencer synthesis to sky130_fd_sc_hd at the typical Liberty corner
yosys -import
set liberty $::env(LIBERTY)

read_liberty -lib $liberty
read_slang rtl/plumwell_sequencer.sv
hierarchy -top plumwell_sequencer
synth -top plumwell_sequencer -flatten
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
opt_clean -purge
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
tee -o build/plumwell_sequencer.stat stat -liberty $liberty
write_json build/plumwell_sequencer.json
write_verilog -noattr build/plumwell_sequencer.v
