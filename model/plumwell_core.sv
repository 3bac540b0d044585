// Plumwell core: decoder, row controllers and wells, 16 x 16 array and sense amplifiers, as a real-number model.
// Each step is an event delay fitted from a block simulation of the leaf at one corner. A read's bitline split
// grows at the cell's read current over the bitline capacitance from the moment the word line passes 10%,
// and the sense amplifier returns the stored word only if that split has reached its threshold when SAE
// rises, otherwise Q goes unknown. Any parameter can be set by a plusarg of its own name (+t_decoder_ns=0.2).

`timescale 1ns/1ps

module plumwell_core (
  input  logic        DEC_EN, WL_EN, SAE, PCH_N, WE,
  input  logic [3:0]  AQ,
  input  logic [15:0] DQ,
  output logic [15:0] Q,
  output logic [15:0] RS,           // row select of each row
  output logic [15:0] WL,           // word line above 10% of VDD
  output logic [15:0] WELLS_AWAKE,  // PWD within 30 mV of VSS and PWA at or above VFBB - 0.15 V
  output logic [15:0] WELLS_IDLE    // both wells back within 30 mV of VRBB
);

  localparam int ROWS = 16;

  // Defaults: `signoff sim signoff/plumwell.toml model --corner tt` on the circuit of commit 13a8e34 (1.8 V,
  // 27 C, extracted row), block decks written by python/plumwell/modelbench.py
  real t_decoder_ns                = 0.349;    // DEC_EN at 50% to RS at 50%
  real t_decoder_release_ns        = 0.3566;   // DEC_EN falling to RS falling
  real t_wake_ns                   = 0.7301;   // RS at 50% to the slower well at its access level
  real t_well_leave_ns             = 0.3871;   // RS at 50% to the wells leaving VRBB by 30 mV
  real t_release_ns                = 1.773;    // RS falling to both wells back within 30 mV of VRBB
  real t_wordline_ns               = 0.2665;   // WL_EN at 50% to WL at 10%
  real t_wordline_fall_ns          = 0.3979;   // WL_EN falling to WL below 10%
  real t_cell_ramp_ns              = 0.1732;   // WL at 10% to the cell's full read current
  real i_cell_read_ua              = 152.2;    // read current of one cell, wells at VFBB and VSS, bitline at VDD
  real c_bitline_ff                = 31.43;    // bitline with 16 cells, column and sense amplifier, from the split's slope
  real t_sense_ns                  = 0.4615;   // SAE at 50% to Q at 50%
  real v_sense_threshold_mv        = 50.0;     // least split resolved, the sense offset rows' bound on 3 sigma
  real vdd_v                       = 1.8;

  logic [15:0] memory [ROWS];
  real  word_line_time [ROWS];
  real  split_at_sae_mv;
  int   sense_count;

  initial begin
    void'($value$plusargs("t_decoder_ns=%f", t_decoder_ns));
    void'($value$plusargs("t_decoder_release_ns=%f", t_decoder_release_ns));
    void'($value$plusargs("t_wake_ns=%f", t_wake_ns));
    void'($value$plusargs("t_well_leave_ns=%f", t_well_leave_ns));
    void'($value$plusargs("t_release_ns=%f", t_release_ns));
    void'($value$plusargs("t_wordline_ns=%f", t_wordline_ns));
    void'($value$plusargs("t_wordline_fall_ns=%f", t_wordline_fall_ns));
    void'($value$plusargs("t_cell_ramp_ns=%f", t_cell_ramp_ns));
    void'($value$plusargs("i_cell_read_ua=%f", i_cell_read_ua));
    void'($value$plusargs("c_bitline_ff=%f", c_bitline_ff));
    void'($value$plusargs("t_sense_ns=%f", t_sense_ns));
    void'($value$plusargs("v_sense_threshold_mv=%f", v_sense_threshold_mv));
    void'($value$plusargs("vdd_v=%f", vdd_v));
    split_at_sae_mv = 0.0;
    sense_count = 0;
  end

  // Bitline split in mV after the word line has been above 10% for elapsed_ns (uA over fF is V/ns). The
  // cell current rises linearly over the word line's ramp and is steady after it.
  function automatic real bitline_split_mv(real elapsed_ns);
    real rate_mv_per_ns, split;
    rate_mv_per_ns = 1.0e3 * i_cell_read_ua / c_bitline_ff;
    if (elapsed_ns <= 0.0)
      split = 0.0;
    else if (elapsed_ns < t_cell_ramp_ns)
      split = rate_mv_per_ns * elapsed_ns * elapsed_ns / (2.0 * t_cell_ramp_ns);
    else
      split = rate_mv_per_ns * (elapsed_ns - t_cell_ramp_ns / 2.0);
    return split > 1.0e3 * vdd_v ? 1.0e3 * vdd_v : split;
  endfunction

  // Power-up state
  initial begin
    RS = '0;
    WL = '0;
    WELLS_AWAKE = '0;
    WELLS_IDLE = '1;
    Q = '0;
    for (int row = 0; row < ROWS; row++) begin
      memory[row] = 'x;
      word_line_time[row] = 0.0;
    end
  end

  genvar row;
  generate
    for (row = 0; row < ROWS; row++) begin : g_row

      // Decoder: row select
      always @(DEC_EN or AQ) begin
        if (DEC_EN === 1'b1 && AQ == row)
          RS[row] <= #(t_decoder_ns) 1'b1;
        else if (DEC_EN === 1'b1 && AQ != row)
          RS[row] <= #(t_decoder_release_ns) 1'b0;
        else if (DEC_EN === 1'b0)
          RS[row] <= #(t_decoder_release_ns) 1'b0;
        else
          RS[row] <= #(t_decoder_ns) 1'bx;
      end

      // Row controller and wells. The wells arrive only if the row select is still in the same state at
      // the end of the move, so a row selected again before its release is over never reads as idle, and
      // a short row select never leaves its wells awake.
      always @(posedge RS[row]) begin
        WELLS_IDLE[row] <= #(t_well_leave_ns) 1'b0;
        fork
          begin
            #(t_wake_ns);
            if (RS[row] === 1'b1)
              WELLS_AWAKE[row] = 1'b1;
          end
        join_none
      end

      always @(negedge RS[row]) begin
        WELLS_AWAKE[row] <= #(t_well_leave_ns) 1'b0;
        fork
          begin
            #(t_release_ns);
            if (RS[row] === 1'b0)
              WELLS_IDLE[row] = 1'b1;
          end
        join_none
      end

      // Decoder: word line, gated by the row select
      always @(WL_EN or RS[row]) begin
        if (WL_EN === 1'b1 && RS[row] === 1'b1)
          WL[row] <= #(t_wordline_ns) 1'b1;
        else if (WL_EN === 1'b0 || RS[row] === 1'b0)
          WL[row] <= #(t_wordline_fall_ns) 1'b0;
        else
          WL[row] <= #(t_wordline_ns) 1'bx;
      end

      always @(posedge WL[row])
        word_line_time[row] = $realtime;

      // Write while the word line and the write drivers are both on
      always @(WL[row] or WE or DQ) begin
        if (WL[row] === 1'b1 && WE === 1'b1)
          memory[row] = DQ;
        else if (WL[row] === 1'b1 && WE !== 1'b0)
          memory[row] = 'x;
      end

    end
  endgenerate

  // Sense amplifiers: the split on every column when SAE rises
  always @(posedge SAE) begin : sense
    int   open_rows;
    int   open_row;
    real  split;
    logic [15:0] word;

    open_rows = 0;
    open_row = 0;
    for (int index = 0; index < ROWS; index++)
      if (WL[index] !== 1'b0) begin
        open_rows++;
        open_row = index;
      end

    if (open_rows == 1 && PCH_N === 1'b1 && WL[open_row] === 1'b1)
      split = bitline_split_mv($realtime - word_line_time[open_row]);
    else
      split = 0.0;
    split_at_sae_mv = split;
    sense_count++;

    // Two rows on one bitline, or precharge still on, leave no valid split
    word = (open_rows == 1) ? memory[open_row] : 'x;
    if (split < v_sense_threshold_mv)
      word = 'x;
    Q <= #(t_sense_ns) word;
  end

endmodule
