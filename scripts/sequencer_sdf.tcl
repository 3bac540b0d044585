# SDF of the synthesised sequencer at one Liberty corner, for gate-level simulation
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design plumwell_sequencer

# Loads of the decoder, the 16 columns and the 16 sense amplifiers, estimated as in the sequencer's block deck
set_load 0.200 [get_ports {PCH_N SAE}]
set_load 0.100 [get_ports WE]
set_load 0.010 [get_ports {DEC_EN WL_EN AQ[*]}]
set_load 0.005 [get_ports {DQ[*]}]
set_input_transition 0.1 [all_inputs]

write_sdf -divider . -include_typ -no_timestamp $::env(SDF)
