// Model bench: the transistor access bench's read sequence on the model, and the model's figures at one point
// (+vdd_v, +temp_c, +vfbb_v, +vrbb_v), printed as name = value.

`timescale 1ns/1ps

module plumwell_model_bench;

  localparam real FIRST_EDGE_NS = 10.0;
  localparam real HIGH_NS = 10.0;
  localparam real LOW_NS = 10.0;
  localparam real SETUP_NS = 1.0;

  logic        CLK = 1'b0, RSTN = 1'b0, CEN = 1'b1, WEN = 1'b1, TRIM = 1'b0;
  logic [3:0]  A = '0;
  logic [15:0] D = '0;
  wire  [15:0] Q;

  real vdd_v = 1.8;
  real temp_c = 27.0;
  real vfbb_v = 0.33;
  real vrbb_v = -0.3;
  int  wrong_bits = 0;
  real read_ns = -1.0;
  real wake_ns = -1.0;
  real rs_time, clock_time;

  plumwell_model dut (.CLK, .RSTN, .CEN, .WEN, .TRIM, .A, .D, .Q);

  task automatic access(input bit write, input logic [3:0] address, input logic [15:0] data, input int index);
    #(FIRST_EDGE_NS + index * (HIGH_NS + LOW_NS) - SETUP_NS - $realtime);
    CEN = 1'b0;
    WEN = !write;
    A = address;
    D = data;
    #(SETUP_NS) CLK = 1'b1;
    #(HIGH_NS) CLK = 1'b0;
  endtask

  task automatic check(input logic [15:0] expected);
    logic [15:0] difference;
    difference = Q ^ expected;
    for (int bit_index = 0; bit_index < 16; bit_index++)
      if (difference[bit_index] !== 1'b0)
        wrong_bits++;
  endtask

  // Wake of the addressed row, from its select
  always @(posedge dut.RS[12]) rs_time = $realtime;
  always @(posedge dut.WELLS_AWAKE[12]) wake_ns = $realtime - rs_time;

  initial begin
    void'($value$plusargs("vdd_v=%f", vdd_v));
    void'($value$plusargs("temp_c=%f", temp_c));
    void'($value$plusargs("vfbb_v=%f", vfbb_v));
    void'($value$plusargs("vrbb_v=%f", vrbb_v));

    #5 RSTN = 1'b1;
    access(1, 4'd3, 16'h5555, 0);
    access(1, 4'd12, 16'hAAAA, 1);
    access(0, 4'd3, 16'h0000, 2);
    check(16'h5555);

    // the read that toggles every bit gives the access time
    fork
      access(0, 4'd12, 16'h0000, 3);
      begin
        #(FIRST_EDGE_NS + 3 * (HIGH_NS + LOW_NS) - $realtime);
        clock_time = $realtime;
        fork
          begin
            @(Q);
            read_ns = $realtime - clock_time;
          end
          #(HIGH_NS + LOW_NS);
        join_any
        disable fork;
      end
    join
    #(LOW_NS);
    check(16'hAAAA);

    $display("model_read_ns = %.4f", read_ns);
    $display("model_wrong_bits = %0d", wrong_bits);
    $display("model_split_at_sae_mv = %.2f", dut.core.split_at_sae_mv);
    $display("model_wake_ns = %.4f", wake_ns);
    $display("model_cell_channel_pw = %.5g", dut.cell_channel_pw(vdd_v, vrbb_v, temp_c));
    $display("model_cell_junction_pw = %.5g", dut.cell_junction_pw(vdd_v, vrbb_v, temp_c));
    $display("model_controller_pw = %.5g", dut.controller_pw(vdd_v, vrbb_v, temp_c));
    $display("model_well_diode_pw = %.5g", dut.diode_pw(vdd_v, vrbb_v, temp_c));
    $display("model_biased_array_pw = %.5g", dut.biased_array_pw(vdd_v, vrbb_v, temp_c));
    $display("model_baseline_array_pw = %.5g", dut.baseline_array_pw(vdd_v, temp_c));
    $display("model_leakage_ratio = %.5g", dut.leakage_ratio(vdd_v, vrbb_v, temp_c));
    $display("model_hold_snm_mv = %.2f", dut.hold_snm(vdd_v, vrbb_v));
    $display("model_read_snm_mv = %.2f", dut.read_snm(vdd_v, vfbb_v));
    $finish;
  end

  initial begin
    #1000;
    $display("plumwell_model_bench: the sequence did not end within 1000 ns");
    $fatal(1);
  end

endmodule
