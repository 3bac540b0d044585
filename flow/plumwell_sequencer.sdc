# Plumwell sequencer constraints, at the fastest access cycle of the pin table
current_design plumwell_sequencer

# An access times itself with the delay cells inside the high phase of CLK, so STA has no self-timed path
# to close. What it checks is the capture of the inputs (clock gate, input latches), the reset's gating of
# the clock, and the reopening of the latches. The shortest phases of the pin table (4.5 ns high,
# 2.5 ns low) make the 7 ns period.
create_clock -name CLK -period 7.0 -waveform {0 4.5} [get_ports CLK]

# Requests, address and data are set up 1 ns before the rising edge, as in the benches' stimulus. STA
# closes the input latches through the slowest input of the NOR that makes their gate (the release
# delay), although CLK, which rises first, always closes them, so it asks for about 2.5 ns more hold
# than the circuit needs. The inputs are held 3 ns after the rising edge, inside the 6 ns of the benches.
set request_ports [get_ports {CEN WEN A[*] D[*]}]
set_input_delay -clock CLK -max 6.0 $request_ports
set_input_delay -clock CLK -min 3.0 $request_ports

# RSTN gates the clock gate's output and clears the latches, so it may change only while CLK is low
# (at least 0.5 ns after the falling edge, once the gated clock is low, and 1 ns before the rising one)
set_input_delay -clock CLK -clock_fall -max 1.5 [get_ports RSTN]
set_input_delay -clock CLK -clock_fall -min 0.5 [get_ports RSTN]

# The latches' reset is RSTN OR DEC_EN. DEC_EN comes from the gated clock, which RSTN masks, so it can
# rise only while RSTN is already high and never releases the reset itself. Only RSTN does.
set_false_path -through [get_pins u_clock_gate/GCLK] -rise_to [get_pins -hierarchical */RESET_B]

# For the same reason RSTN itself never reaches the release delay: it changes only while CLK is low,
# when the gated clock that it masks is low as well.
set_false_path -from [get_ports RSTN] -through [get_pins u_release/A]

# TRIM is a static setting that selects the wake-up tap; both of its settings are timed as clock paths
set_false_path -from [get_ports TRIM]

# Latched address and data must settle before the access uses them: the address at the predecoders
# (inverter, NAND2 and inverter, about 0.35 ns at ss) before DEC_EN reaches the row NANDs, about 1.2 ns
# after the rising edge at the slow corner, and the data before WE, later still. We ask for both 0.5 ns
# after the rising edge. This times the latches' reopening, which follows the release delay after CLK falls.
set_output_delay -clock CLK -max -0.5 [get_ports {AQ[*] DQ[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports CLK]

# A nominal 20 fF on every output. The real loads, the decoder and the 16 columns, are in the macro's
# transistor benches, which time the strobes.
set_load 0.02 [all_outputs]

# 5% on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
