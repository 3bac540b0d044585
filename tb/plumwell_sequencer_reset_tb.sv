// Reset test of the synthesised sequencer: no output may be unknown once RSTN has been low

`timescale 1ns/1ps

module plumwell_sequencer_reset_check #(parameter int CORNER = 0) ();

  logic        CLK, RSTN, CEN, WEN, TRIM;
  logic [3:0]  A;
  logic [15:0] D;
  wire         DEC_EN, WL_EN, SAE, PCH_N, WE;
  wire  [3:0]  AQ;
  wire  [15:0] DQ;

  plumwell_sequencer dut (
    .CLK(CLK), .RSTN(RSTN), .CEN(CEN), .WEN(WEN), .TRIM(TRIM), .A(A), .D(D),
    .DEC_EN(DEC_EN), .WL_EN(WL_EN), .SAE(SAE), .PCH_N(PCH_N), .WE(WE), .AQ(AQ), .DQ(DQ)
  );

  string corner_name;
  string sdf_file;
  initial begin
    case (CORNER)
      0: corner_name = "tt_025C_1v80";
      1: corner_name = "ss_n40C_1v60";
      default: corner_name = "ff_n40C_1v95";
    endcase
    if (!$value$plusargs("sdf_dir=%s", sdf_file))
      $fatal(1, "no +sdf_dir given");
    sdf_file = {sdf_file, "/", corner_name, ".sdf"};
    $sdf_annotate(sdf_file, dut);
  end

  // Output bits seen unknown, and seen away from their reset level while RSTN was low
  logic [24:0] outputs;
  logic [24:0] unknown_seen, wrong_seen;
  bit sampling, in_reset, done;
  int unknown_outputs, wrong_levels, samples;

  assign outputs = {DEC_EN, WL_EN, SAE, PCH_N, WE, AQ, DQ};

  initial begin
    unknown_seen = '0;
    wrong_seen = '0;
    sampling = 0;
    in_reset = 0;
    samples = 0;
    forever begin
      #0.1;
      if (sampling) begin
        samples++;
        for (int index = 0; index < 25; index++) begin
          if ($isunknown(outputs[index])) unknown_seen[index] = 1;
          if (in_reset && outputs[index] !== 1'b0) wrong_seen[index] = 1;
        end
      end
    end
  end

  task automatic clock(input int cycles);
    repeat (cycles) begin
      #2.5 CLK = 1;
      #4.5 CLK = 0;
    end
  endtask

  initial begin
    done = 0;

    // power-up: reset low, every input unknown, CLK included
    RSTN = 0;
    {CLK, CEN, WEN, TRIM} = 'x;
    A = 'x;
    D = 'x;
    #5;
    sampling = 1;
    in_reset = 1;
    #10;

    // CLK running in reset while the requests stay unknown
    CLK = 0;
    clock(3);
    CLK = 'x;
    #5;
    CLK = 0;
    #5;

    // release with CLK low and an idle request, then idle and access cycles
    in_reset = 0;
    CEN = 1;
    WEN = 1;
    TRIM = 0;
    A = 4'h3;
    D = 16'h1234;
    #2.5;
    RSTN = 1;
    clock(2);
    CEN = 0;
    WEN = 0;
    clock(1);
    WEN = 1;
    clock(1);
    CEN = 1;
    clock(1);

    // reset again in the middle of an access, with the inputs going unknown at once
    CEN = 0;
    #2.5 CLK = 1;
    #2.0;
    RSTN = 0;
    in_reset = 0;
    {CEN, WEN, TRIM} = 'x;
    A = 'x;
    D = 'x;
    #2.5 CLK = 0;
    #5;
    in_reset = 1;
    clock(2);
    #5;

    sampling = 0;
    unknown_outputs = $countones(unknown_seen);
    wrong_levels = $countones(wrong_seen);
    done = 1;
  end

endmodule


module plumwell_sequencer_reset_tb;

  genvar corner;
  generate
    for (corner = 0; corner < 3; corner++) begin : g_corner
      plumwell_sequencer_reset_check #(.CORNER(corner)) check ();
    end
  endgenerate

  initial begin
    #10000;
    $fatal(1, "the reset test did not finish within 10 us");
  end

  initial begin
    wait (g_corner[0].check.done && g_corner[1].check.done && g_corner[2].check.done);
    if (g_corner[0].check.samples == 0)
      $fatal(1, "no output was sampled");
    $display("unknown_outputs = %0d", g_corner[0].check.unknown_outputs + g_corner[1].check.unknown_outputs
                                      + g_corner[2].check.unknown_outputs);
    $display("outputs_off_reset_level = %0d", g_corner[0].check.wrong_levels + g_corner[1].check.wrong_levels
                                              + g_corner[2].check.wrong_levels);
    $finish;
  end

endmodule
