// Self-checking testbench of the synthesised sequencer with SDF delays, around the core model

`timescale 1ns/1ps

module plumwell_sequencer_check #(parameter int CORNER = 0) ();

  localparam int IDLE = 0, READ = 1, WRITE = 2, ABORTED_READ = 3, ABORTED_WRITE = 4;
  localparam int ROWS = 16;
  localparam int ACCESSES = 1024;
  localparam int EDGES = 4096;

  // Log signals: the five strobes, then RS, WL, WELLS_AWAKE and WELLS_IDLE of each row, then Q
  localparam int S_DEC_EN = 0, S_WL_EN = 1, S_SAE = 2, S_PCH_N = 3, S_WE = 4;
  localparam int S_RS = 5, S_WL = 21, S_AWAKE = 37, S_IDLE = 53, S_Q = 69;
  localparam int SIGNALS = 70;

  logic        CLK, RSTN, CEN, WEN, TRIM;
  logic [3:0]  A;
  logic [15:0] D;
  wire         DEC_EN, WL_EN, SAE, PCH_N, WE;
  wire  [3:0]  AQ;
  wire  [15:0] DQ, Q, RS, WL, WELLS_AWAKE, WELLS_IDLE;

  plumwell_sequencer dut (
    .CLK(CLK), .RSTN(RSTN), .CEN(CEN), .WEN(WEN), .TRIM(TRIM), .A(A), .D(D),
    .DEC_EN(DEC_EN), .WL_EN(WL_EN), .SAE(SAE), .PCH_N(PCH_N), .WE(WE), .AQ(AQ), .DQ(DQ)
  );

  plumwell_core core (
    .DEC_EN(DEC_EN), .WL_EN(WL_EN), .SAE(SAE), .PCH_N(PCH_N), .WE(WE), .AQ(AQ), .DQ(DQ),
    .Q(Q), .RS(RS), .WL(WL), .WELLS_AWAKE(WELLS_AWAKE), .WELLS_IDLE(WELLS_IDLE)
  );

  // The core runs at the figures of the transistor corner nearest this SDF's Liberty corner: its defaults
  // at tt, and the model bench's fits at ss (-40 C, 1.62 V) and ff (105 C, 1.98 V) on the circuit of
  // commit 13a8e34. The wake-up chain tracks the wells over the corners, so a fast sequencer against
  // typical wells is no state of the chip.
  initial begin
    #0.001;
    if (CORNER == 1) begin
      core.t_decoder_ns = 0.5545; core.t_decoder_release_ns = 0.488; core.t_wake_ns = 1.166;
      core.t_well_leave_ns = 0.6964; core.t_release_ns = 2.447; core.t_wordline_ns = 0.472;
      core.t_wordline_fall_ns = 0.5646; core.t_cell_ramp_ns = 0.3599; core.i_cell_read_ua = 105.5;
      core.c_bitline_ff = 26.08; core.t_sense_ns = 0.6645; core.vdd_v = 1.62;
    end else if (CORNER == 2) begin
      core.t_decoder_ns = 0.3033; core.t_decoder_release_ns = 0.2955; core.t_wake_ns = 0.5722;
      core.t_well_leave_ns = 0.2865; core.t_release_ns = 1.491; core.t_wordline_ns = 0.2181;
      core.t_wordline_fall_ns = 0.3357; core.t_cell_ramp_ns = 0.1685; core.i_cell_read_ua = 201.8;
      core.c_bitline_ff = 35.43; core.t_sense_ns = 0.3683; core.vdd_v = 1.98;
    end
  end

  // SDF of this corner
  string corner_name;
  string sdf_file;
  initial begin
    case (CORNER)
      0: corner_name = "tt_025C_1v80";
      1: corner_name = "ss_n40C_1v60";
      default: corner_name = "ff_100C_1v95";
    endcase
    if (!$value$plusargs("sdf_dir=%s", sdf_file))
      $fatal(1, "no +sdf_dir given");
    sdf_file = {sdf_file, "/", corner_name, ".sdf"};
    $sdf_annotate(sdf_file, dut);
  end

  // Failure counts
  int dec_en_order, row_select_order, row_select_stray, wells_order, wake_order, word_line_order;
  int sense_order, sense_in_write, write_enable, word_line_fall, release_order, precharge_order;
  int wells_release, read_data, row_select_not_one_hot, word_line_unsafe, write_in_precharge;
  int precharge_on_word_line, unknown_output, idle_activity, reset_state, final_state;
  int failures, reads, writes, idles, aborted;

  localparam int KINDS = 22;
  int counts [KINDS];
  bit done;

  // Edge log
  real  edge_time [SIGNALS][EDGES];
  logic edge_value [SIGNALS][EDGES];
  int   edge_count [SIGNALS];
  bit   checking;

  initial begin
    for (int signal = 0; signal < SIGNALS; signal++)
      edge_count[signal] = 0;
    checking = 0;
    done = 0;
  end

  task automatic log_edge(input int signal, input logic value);
    if (edge_count[signal] >= EDGES)
      $fatal(1, "edge log of signal %0d is full", signal);
    edge_time[signal][edge_count[signal]] = $realtime;
    edge_value[signal][edge_count[signal]] = value;
    edge_count[signal]++;
  endtask

  always @(DEC_EN) log_edge(S_DEC_EN, DEC_EN);
  always @(WL_EN)  log_edge(S_WL_EN, WL_EN);
  always @(SAE)    log_edge(S_SAE, SAE);
  always @(PCH_N)  log_edge(S_PCH_N, PCH_N);
  always @(WE)     log_edge(S_WE, WE);
  always @(Q)      log_edge(S_Q, 1'b1);

  logic [15:0] rs_seen = '0, wl_seen = '0, awake_seen = '0, idle_seen = '1;
  always @(RS or WL or WELLS_AWAKE or WELLS_IDLE) begin
    for (int row = 0; row < ROWS; row++) begin
      if (RS[row] !== rs_seen[row]) log_edge(S_RS + row, RS[row]);
      if (WL[row] !== wl_seen[row]) log_edge(S_WL + row, WL[row]);
      if (WELLS_AWAKE[row] !== awake_seen[row]) log_edge(S_AWAKE + row, WELLS_AWAKE[row]);
      if (WELLS_IDLE[row] !== idle_seen[row]) log_edge(S_IDLE + row, WELLS_IDLE[row]);
    end
    rs_seen = RS;
    wl_seen = WL;
    awake_seen = WELLS_AWAKE;
    idle_seen = WELLS_IDLE;
  end

  // First edge to a value within [from, to), or -1
  function automatic real next_edge(input int signal, input logic value, input real from, input real to);
    for (int index = 0; index < edge_count[signal]; index++) begin
      if (edge_time[signal][index] >= to)
        return -1.0;
      if (edge_time[signal][index] >= from && edge_value[signal][index] === value)
        return edge_time[signal][index];
    end
    return -1.0;
  endfunction

  // Level just after every edge at or before a time
  function automatic logic level_at(input int signal, input real time_ns, input logic start);
    logic level;
    level = start;
    for (int index = 0; index < edge_count[signal]; index++) begin
      if (edge_time[signal][index] > time_ns)
        return level;
      level = edge_value[signal][index];
    end
    return level;
  endfunction

  // Icarus 13 reports a concatenation of these nets as unknown when no bit is, so each is tested alone
  function automatic bit any_unknown();
    return $isunknown(DEC_EN) || $isunknown(WL_EN) || $isunknown(SAE) || $isunknown(PCH_N) || $isunknown(WE)
        || $isunknown(AQ) || $isunknown(DQ) || $isunknown(RS) || $isunknown(WL) || $isunknown(WELLS_AWAKE)
        || $isunknown(WELLS_IDLE);
  endfunction

  // Safety rules that hold at every instant. Each is sampled 1 ps after a change, so that the order of
  // events within one time step cannot show a state that never settles, and counted when it starts.
  bit rule_one_hot, rule_word_line, rule_write, rule_precharge, rule_unknown;

  bit verbose;
  initial verbose = $test$plusargs("verbose");

  task automatic count_rule(inout bit active, input bit broken, inout int count, input string kind);
    if (broken && !active) begin
      count++;
      trace(kind, -1);
    end
    active = broken;
  endtask

  always @(RS or WL or WELLS_AWAKE or WELLS_IDLE or WE or PCH_N or DEC_EN or WL_EN or SAE or AQ or DQ) begin
    #0.001;
    if (checking) begin
      count_rule(rule_one_hot, $countones(RS) > 1 || $isunknown(RS), row_select_not_one_hot, "row_select_not_one_hot");
      count_rule(rule_word_line, (WL & ~(RS & WELLS_AWAKE)) != 16'h0, word_line_unsafe, "word_line_unsafe");
      count_rule(rule_write, WE === 1'b1 && PCH_N !== 1'b1, write_in_precharge, "write_in_precharge");
      count_rule(rule_precharge, PCH_N === 1'b0 && WL !== 16'h0, precharge_on_word_line, "precharge_on_word_line");
      count_rule(rule_unknown, any_unknown(), unknown_output, "unknown_output");
    end
  end

  // Access record and the words written so far
  real         access_start [ACCESSES];
  real         access_fall [ACCESSES];
  int          access_kind [ACCESSES];
  int          access_row [ACCESSES];
  logic [15:0] access_expect [ACCESSES];
  bit          access_known [ACCESSES];
  logic [15:0] access_q [ACCESSES];
  int          accesses;
  logic [15:0] memory [ROWS];
  bit          memory_known [ROWS];

  real high_ns, low_ns;

  // RSTN low from inside an access, and the cycles with it held low, CEN low and CLK running
  localparam int RESETS = 16;
  real reset_start [RESETS];
  real hold_start [RESETS];
  real reset_end [RESETS];
  int  resets = 0;

  // With +verbose, each failure is printed with its access
  task automatic trace(input string kind, input int index);
    if (!verbose) return;
    if (index < 0)
      $display("%s: %s at %0.3f ns, RS %h WL %h awake %h idle %h", corner_name, kind, $realtime, RS, WL,
               WELLS_AWAKE, WELLS_IDLE);
    else
      $display("%s: %s in access %0d (kind %0d, row %0d) at %0.3f ns", corner_name, kind, index,
               access_kind[index], access_row[index], access_start[index]);
  endtask


  initial begin
    accesses = 0;
    for (int row = 0; row < ROWS; row++)
      memory_known[row] = 0;
  end

  // One CLK cycle. The request is set up in the low phase before it, with the inputs first driven to
  // other values inside the release window, where the latches must still be closed.
  task automatic cycle(input int kind, input int row, input logic [15:0] data, input real reset_after_ns);
    bit write;
    if (accesses >= ACCESSES)
      $fatal(1, "access record is full");
    write = kind == WRITE || kind == ABORTED_WRITE;

    #0.1;
    A = ~row[3:0];
    D = ~data;
    WEN = write;
    CEN = kind != IDLE;
    #0.3;
    A = row[3:0];
    D = data;
    WEN = kind == IDLE ? $random : !write;
    CEN = kind == IDLE;
    #(low_ns - 0.41);
    if (accesses > 0)
      access_q[accesses - 1] = Q;
    #0.01;

    CLK = 1;
    access_start[accesses] = $realtime;
    access_kind[accesses] = kind;
    access_row[accesses] = row;
    access_expect[accesses] = memory[row];
    access_known[accesses] = memory_known[row];
    case (kind)
      READ: reads++;
      WRITE: begin
        writes++;
        memory[row] = data;
        memory_known[row] = 1;
      end
      IDLE: idles++;
      ABORTED_READ: aborted++;
      ABORTED_WRITE: begin
        aborted++;
        memory_known[row] = 0;
      end
    endcase

    if (kind == ABORTED_READ || kind == ABORTED_WRITE) begin
      #(reset_after_ns);
      RSTN = 0;
      reset_start[resets] = $realtime;
      #(high_ns - reset_after_ns);
    end else begin
      #(high_ns);
    end
    CLK = 0;
    access_fall[accesses] = $realtime;
    accesses++;
  endtask

  // Reset held over some cycles with CEN low, then the reset levels checked before RSTN rises
  task automatic hold_reset(input int cycles);
    hold_start[resets] = $realtime;
    for (int index = 0; index < cycles; index++) begin
      #(low_ns);
      CLK = 1;
      #(high_ns);
      CLK = 0;
    end
    #(low_ns);
    if (verbose)
      $display("%s: reset levels %b %h %h %h %h %h %h", corner_name, {DEC_EN, WL_EN, SAE, PCH_N, WE}, AQ, DQ, RS, WL,
               WELLS_AWAKE, WELLS_IDLE);
    if ({DEC_EN, WL_EN, SAE, PCH_N, WE} !== 5'b0) begin reset_state++; trace("reset_state", -1); end
    if (AQ !== 4'h0 || DQ !== 16'h0) begin reset_state++; trace("reset_state", -1); end
    if (RS !== 16'h0 || WL !== 16'h0) begin reset_state++; trace("reset_state", -1); end
    if (WELLS_AWAKE !== 16'h0 || WELLS_IDLE !== 16'hffff) begin reset_state++; trace("reset_state", -1); end
    reset_end[resets] = $realtime;
    resets++;
    RSTN = 1;
  endtask

  function automatic logic [15:0] checkerboard(input int row, input bit inverse);
    return (row[0] ^ inverse) ? 16'haaaa : 16'h5555;
  endfunction

  task automatic pass(input bit trim);
    TRIM = trim;
    high_ns = trim ? 5.5 : 4.5;
    low_ns = 2.5;

    // checkerboard and inverse through every word, back to back
    for (int inverse = 0; inverse < 2; inverse++) begin
      for (int row = 0; row < ROWS; row++)
        cycle(WRITE, inverse ? ROWS - 1 - row : row, checkerboard(inverse ? ROWS - 1 - row : row, inverse), 0);
      for (int row = 0; row < ROWS; row++)
        cycle(READ, inverse ? ROWS - 1 - row : row, $random, 0);
    end

    // CEN held high with the other inputs moving
    for (int index = 0; index < 4; index++)
      cycle(IDLE, $random, $random, 0);

    // each write read back at once
    for (int row = 0; row < ROWS; row++) begin
      cycle(WRITE, row, 16'h1111 * row[3:0] ^ 16'h0f0f, 0);
      cycle(READ, row, $random, 0);
    end

    // reset in the middle of a write, once the row is selected, and of a read, once the word line is up
    cycle(ABORTED_WRITE, 5, 16'h3c3c, 1.2);
    hold_reset(2);
    cycle(READ, 4, $random, 0);
    cycle(WRITE, 5, 16'hc3c3, 0);
    cycle(READ, 5, $random, 0);
    cycle(ABORTED_READ, 9, $random, high_ns - 1.0);
    hold_reset(2);

    // every word once more, to show that neither the idle cycles nor the resets touched them
    for (int row = 0; row < ROWS; row++)
      cycle(READ, row, $random, 0);
    for (int index = 0; index < 2; index++)
      cycle(IDLE, $random, $random, 0);
  endtask

  // Stimulus
  initial begin
    CLK = 0;
    RSTN = 0;
    CEN = 'x;
    WEN = 'x;
    TRIM = 'x;
    A = 'x;
    D = 'x;
    reads = 0;
    writes = 0;
    idles = 0;
    aborted = 0;
    high_ns = 4.5;
    low_ns = 2.5;
    #20;
    CEN = 1;
    WEN = 1;
    TRIM = 0;
    A = 0;
    D = 0;
    #5;
    RSTN = 1;
    checking = 1;

    pass(0);
    pass(1);
    #(low_ns);
    access_q[accesses - 1] = Q;
    #30;
    if (RS !== 16'h0 || WL !== 16'h0 || WELLS_IDLE !== 16'hffff || WELLS_AWAKE !== 16'h0
        || {DEC_EN, WL_EN, SAE, PCH_N, WE} !== 5'b0)
      begin final_state++; trace("final_state", -1); end

    judge();
    done = 1;
  end

  // Each access is judged from the edge log once the run is over, so the release of one access may
  // overlap the start of the next without confusing the checks
  task automatic judge_access(input int index);
    real start, fall, next, end_time;
    real dec_en_rise, rs_rise, awake, wl_en_rise, wl_rise, sae_rise, pch_rise;
    real wl_en_fall, wl_fall, dec_en_fall, rs_fall, pch_fall, idle_rise, rs_again;
    int row;
    bit moved;

    end_time = $realtime;
    start = access_start[index];
    fall = access_fall[index];
    next = index + 1 < accesses ? access_start[index + 1] : end_time;
    row = access_row[index];

    // CEN high: nothing may start, and Q keeps its word
    if (access_kind[index] == IDLE) begin
      moved = 0;
      for (int signal = S_DEC_EN; signal <= S_WE; signal++)
        if (next_edge(signal, 1'b1, start, next) >= 0) moved = 1;
      for (int line = 0; line < ROWS; line++) begin
        if (next_edge(S_RS + line, 1'b1, start, next) >= 0) moved = 1;
        if (next_edge(S_WL + line, 1'b1, start, next) >= 0) moved = 1;
        if (next_edge(S_AWAKE + line, 1'b1, start, next) >= 0) moved = 1;
        if (next_edge(S_IDLE + line, 1'b0, start, next) >= 0) moved = 1;
      end
      if (next_edge(S_Q, 1'b1, start, next) >= 0) moved = 1;
      if (moved) begin idle_activity++; trace("idle_activity", index); end
      return;
    end

    // an access cut short by reset is held to the rules and the reset levels only
    if (access_kind[index] == ABORTED_READ || access_kind[index] == ABORTED_WRITE)
      return;

    // other rows stay deselected
    moved = 0;
    for (int line = 0; line < ROWS; line++)
      if (line != row && next_edge(S_RS + line, 1'b1, start, next) >= 0) moved = 1;
    if (moved) begin row_select_stray++; trace("row_select_stray", index); end

    // DEC_EN, RS and the wells
    dec_en_rise = next_edge(S_DEC_EN, 1'b1, start, next);
    if (dec_en_rise < 0) begin
      begin dec_en_order++; trace("dec_en_order", index); end
      return;
    end
    rs_rise = next_edge(S_RS + row, 1'b1, start, next);
    if (rs_rise < dec_en_rise || level_at(S_RS + row, start, 1'b0) !== 1'b0) begin
      begin row_select_order++; trace("row_select_order", index); end
      return;
    end
    awake = level_at(S_AWAKE + row, rs_rise, 1'b0) === 1'b1 ? rs_rise : next_edge(S_AWAKE + row, 1'b1, rs_rise, next);
    if (awake < 0 || next_edge(S_AWAKE + row, 1'b1, start, rs_rise) >= 0 || next_edge(S_IDLE + row, 1'b0, start, rs_rise) >= 0) begin
      begin wells_order++; trace("wells_order", index); end
      return;
    end

    // WL_EN and the word line only once the wells are awake, with precharge already off
    wl_en_rise = next_edge(S_WL_EN, 1'b1, start, next);
    if (wl_en_rise < awake) begin
      begin wake_order++; trace("wake_order", index); end
      return;
    end
    wl_rise = next_edge(S_WL + row, 1'b1, start, next);
    if (wl_rise < wl_en_rise) begin
      begin word_line_order++; trace("word_line_order", index); end
      return;
    end
    pch_rise = next_edge(S_PCH_N, 1'b1, start, next);
    if (pch_rise < 0 || pch_rise > wl_rise) begin precharge_order++; trace("precharge_order", index); end

    // SAE on reads after the word line, never on writes; WE on writes only
    sae_rise = next_edge(S_SAE, 1'b1, start, next);
    if (access_kind[index] == READ) begin
      if (sae_rise < wl_rise) begin sense_order++; trace("sense_order", index); end
      if (next_edge(S_WE, 1'b1, start, next) >= 0) begin write_enable++; trace("write_enable", index); end
    end else begin
      if (sae_rise >= 0) begin sense_in_write++; trace("sense_in_write", index); end
      if (next_edge(S_WE, 1'b1, start, next) < 0) begin write_enable++; trace("write_enable", index); end
    end

    // falling CLK drops WL_EN and then the word line
    wl_en_fall = next_edge(S_WL_EN, 1'b0, wl_en_rise, next);
    wl_fall = next_edge(S_WL + row, 1'b0, wl_rise, next);
    if (wl_en_fall < fall || wl_fall < wl_en_fall) begin
      begin word_line_fall++; trace("word_line_fall", index); end
      return;
    end

    // release: DEC_EN and RS after the word line, before the next rising CLK
    dec_en_fall = next_edge(S_DEC_EN, 1'b0, dec_en_rise, next);
    rs_fall = next_edge(S_RS + row, 1'b0, rs_rise, end_time);
    if (dec_en_fall < wl_en_fall || rs_fall <= wl_fall) begin release_order++; trace("release_order", index); end

    // precharge back on only once the word line is low
    pch_fall = next_edge(S_PCH_N, 1'b0, dec_en_rise, end_time);
    if (pch_fall < wl_fall) begin precharge_order++; trace("precharge_order", index); end

    // wells back to VRBB, unless the very next access selects the row again first
    if (rs_fall >= 0) begin
      idle_rise = next_edge(S_IDLE + row, 1'b1, rs_fall, end_time);
      rs_again = next_edge(S_RS + row, 1'b1, rs_fall, end_time);
      if (!(index + 1 < accesses && access_kind[index + 1] != IDLE && access_row[index + 1] == row
            && rs_again >= 0 && rs_again < (index + 2 < accesses ? access_start[index + 2] : end_time)))
        if (idle_rise < 0 || (rs_again >= 0 && idle_rise > rs_again)) begin wells_release++; trace("wells_release", index); end
    end

    // read data
    if (access_kind[index] == READ && access_known[index] && access_q[index] !== access_expect[index])
      begin read_data++; trace("read_data", index); end
  endtask

  // Every access, then the reset windows
  task automatic judge();
    for (int index = 0; index < accesses; index++)
      judge_access(index);

    // No access may start while RSTN is low. A strobe of the aborted access that was already on its way
    // through the gates may still rise before CLK falls, and the instant rules judge it.
    for (int index = 0; index < resets; index++)
      if (next_edge(S_DEC_EN, 1'b1, reset_start[index], reset_end[index]) >= 0
          || next_edge(S_WL_EN, 1'b1, hold_start[index], reset_end[index]) >= 0
          || next_edge(S_SAE, 1'b1, hold_start[index], reset_end[index]) >= 0
          || next_edge(S_WE, 1'b1, hold_start[index], reset_end[index]) >= 0) begin
        reset_state++;
        trace("reset_state", -1);
      end
    counts = '{dec_en_order, row_select_order, row_select_stray, wells_order, wake_order, word_line_order,
               sense_order, sense_in_write, write_enable, word_line_fall, release_order, precharge_order,
               wells_release, read_data, row_select_not_one_hot, word_line_unsafe, write_in_precharge,
               precharge_on_word_line, unknown_output, idle_activity, reset_state, final_state};
    failures = 0;
    for (int kind = 0; kind < KINDS; kind++)
      failures += counts[kind];
  endtask

endmodule


module plumwell_sequencer_tb;

  localparam int CORNERS = 3;

  genvar corner;
  generate
    for (corner = 0; corner < CORNERS; corner++) begin : g_corner
      plumwell_sequencer_check #(.CORNER(corner)) check ();
    end
  endgenerate

  // Hard limit on simulated time, far beyond the stimulus, so that a hung run ends as an error
  initial begin
    #100000;
    $fatal(1, "the bench did not finish within 100 us");
  end

  string kind_name [22] = '{"dec_en_order", "row_select_order", "row_select_stray", "wells_order", "wake_order",
    "word_line_order", "sense_order", "sense_in_write", "write_enable", "word_line_fall", "release_order",
    "precharge_order", "wells_release", "read_data", "row_select_not_one_hot", "word_line_unsafe",
    "write_in_precharge", "precharge_on_word_line", "unknown_output", "idle_activity", "reset_state", "final_state"};

  // The slow SDF has a row of its own
  initial begin
    wait (g_corner[0].check.done && g_corner[1].check.done && g_corner[2].check.done);
    $display("failures = %0d", g_corner[0].check.failures + g_corner[2].check.failures);
    $display("failures_typical_sdf = %0d", g_corner[0].check.failures);
    $display("failures_fast_sdf = %0d", g_corner[2].check.failures);
    for (int kind = 0; kind < 22; kind++)
      $display("%s = %0d", kind_name[kind], g_corner[0].check.counts[kind] + g_corner[2].check.counts[kind]);
    $display("failures_slow_sdf = %0d", g_corner[1].check.failures);
    $display("accesses = %0d", g_corner[0].check.accesses);
    $display("reads = %0d", g_corner[0].check.reads);
    $display("writes = %0d", g_corner[0].check.writes);
    $finish;
  end

endmodule
