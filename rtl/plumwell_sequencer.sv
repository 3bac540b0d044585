// Plumwell access sequencer.
// An access is self-timed inside the high phase of CLK. The kit clock gate passes the rising CLK edge as
// the gated clock when CEN was low, the address, data and write latches close on that edge, and chains of
// kit delay cells fed by the gated clock raise WL_EN and SAE in turn. A falling CLK drops WL_EN, WE and SAE
// at once, and DEC_EN (with it the row select and the wells) follows one release delay later, after which
// precharge returns and the latches reopen.

module plumwell_sequencer (
    input  logic        CLK,
    input  logic        RSTN,
    input  logic        CEN,
    input  logic        WEN,
    input  logic        TRIM,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic        DEC_EN,
    output logic        WL_EN,
    output logic        SAE,
    output logic        PCH_N,
    output logic        WE,
    output logic [3:0]  AQ,
    output logic [15:0] DQ
);

  logic gated_raw, gclk, release_tap, release_late, precharge_tap, precharge_off;
  logic latch_open_raw, latch_open, latch_reset_n, write_q, write_req;
  logic wake;
  logic sense;
  logic we_int;

  // Clock gate and reset. The gated clock fans out to the wake-up chain, the release delay and DEC_EN,
  // so the gate is the double-strength cell.
  sky130_fd_sc_hd__dlclkp_2 u_clock_gate (.CLK(CLK), .GATE(~CEN), .GCLK(gated_raw));
  // One strong AND makes the gated clock for the release delay and the internal gates, off the path of
  // DEC_EN, which has its own gate below
  sky130_fd_sc_hd__and2_4 u_gclk_gate (.A(gated_raw), .B(RSTN), .X(gclk));

  // Release delay holds the row select after CLK falls, so WL is low before the wells move back. One short
  // delay buffer is enough, because the word line and the row select fall through decoder paths of equal
  // depth, and it leaves the latches' reopening inside the 2.5 ns CLK low time at the slow Liberty corner.
  sky130_fd_sc_hd__clkdlybuf4s15_1 u_release (.A(gclk), .X(release_tap));

  // The tap drives only the latches' NOR and DEC_EN's gate. The internal gates take a buffered copy, so
  // the reset and precharge below follow a little later, which is the safe side for both.
  sky130_fd_sc_hd__buf_2 u_release_buffer (.A(release_tap), .X(release_late));

  // Precharge returns one more short stage later than the row select, so the word line is low first at
  // every corner. It is off the latches' path, which only waits for the release tap.
  sky130_fd_sc_hd__clkdlybuf4s15_1 u_precharge_release (.A(release_late), .X(precharge_tap));

  // One strong OR2 drives the 16 columns' precharge, so that precharge returns within the 2.5 ns CLK low
  // time at the slow Liberty corner. The gated clock turns precharge off, and the precharge tap, the last
  // of the release delays to fall, holds it off until the word line is low.
  sky130_fd_sc_hd__or2_4 u_precharge_gate (.A(gclk), .B(precharge_tap), .X(precharge_off));

  // Input latches stay closed from the rising CLK edge until DEC_EN has fallen. The gated clock only rises
  // after CLK and falls before the release tap, so CLK and the release tap are enough. The release tap
  // takes the A pin, whose PMOS sits at the rail. On the B pin, the NOR's falling output pulled the tap
  // below VSS through both devices' overlap as CLK rose at power-up.
  sky130_fd_sc_hd__nor2_4 u_latch_open_nor (.A(release_tap), .B(CLK), .Y(latch_open_raw));

  // The bare NOR is too slow to open 21 latch gates within the 2.5 ns CLK low time at ss, -40 C
  sky130_fd_sc_hd__buf_8 u_latch_open_buffer (.A(latch_open_raw), .X(latch_open));
  assign write_req  = ~WEN;

  // Reset reaches the latches only once DEC_EN has fallen. A reset inside an access would otherwise move
  // AQ to row 0 while DEC_EN is still high, and row 0 would be selected, even with its word line up.
  // RSTN | gclk | release_late reduces to RSTN | release_late, since the gated clock is low while RSTN is. RSTN
  // takes the PMOS at the rail. It is high in operation, and at the output side it left the stack node
  // between it and the release device floating at VDD, where the release edge pushed it above VDD.
  sky130_fd_sc_hd__or2_4 u_latch_reset_gate (.A(RSTN), .B(release_late), .X(latch_reset_n));

  sky130_fd_sc_hd__dlrtp_1 u_latch_wen (.D(write_req), .GATE(latch_open), .RESET_B(latch_reset_n), .Q(write_q));

  genvar bit_index;
  generate
    for (bit_index = 0; bit_index < 4; bit_index++) begin : g_address
      sky130_fd_sc_hd__dlrtp_1 u_latch (.D(A[bit_index]), .GATE(latch_open), .RESET_B(latch_reset_n), .Q(AQ[bit_index]));
    end
    for (bit_index = 0; bit_index < 16; bit_index++) begin : g_data
      sky130_fd_sc_hd__dlrtp_1 u_latch (.D(D[bit_index]), .GATE(latch_open), .RESET_B(latch_reset_n), .Q(DQ[bit_index]));
    end
  endgenerate

  // Wake-up chain. The wells are moved by the row controller's thick NMOS switches, which are slowest at
  // fs and hot, while the kit's delay buffers are slowest at ss and cold, so a chain of those buffers long
  // enough for fs, 105 C costs a nanosecond of read access at ss, -40 C. Each stage here is a NAND4 whose
  // stack of four NMOS pulls down an inverter's input, which is slow where NMOS is slow and gets slower when
  // hot, as the wells do, for about half the energy of a NAND2 into a large inverter. The gated clock sits
  // next to VSS and the two middle inputs are tied high, so the stack is never cut off with a node left at
  // VSS between two off devices. The whole chain clears as soon as CLK falls, and a short CLK low time can
  // never leave WL_EN armed for the next access. TRIM adds one lighter stage (the safe setting).
  localparam int WAKE_STAGES = 8;
  logic [WAKE_STAGES:0] wake_tap;
  logic [WAKE_STAGES - 1:1] wake_nand;
  logic trim_tap, wake_n;
  assign wake_tap[0] = gclk;

  // The first stage takes the clock gate's own output next to VSS, which falls before the gated clock.
  // Each inverter drives one input only, because the clock tree step clones an inverter for each of its
  // loads. The last tap feeds the TRIM select and the trim stage, so that stage is an AND.
  genvar stage;
  generate
    for (stage = 1; stage < WAKE_STAGES; stage++) begin : g_wake
      sky130_fd_sc_hd__nand4_1 u_gate (.A(wake_tap[stage - 1]), .B(1'b1), .C(1'b1), .D(stage == 1 ? gated_raw : gclk),
                                       .Y(wake_nand[stage]));
      sky130_fd_sc_hd__inv_2 u_load (.A(wake_nand[stage]), .Y(wake_tap[stage]));
    end
  endgenerate
  sky130_fd_sc_hd__and2_1 u_wake_last (.A(wake_tap[WAKE_STAGES - 1]), .B(gclk), .X(wake_tap[WAKE_STAGES]));
  sky130_fd_sc_hd__and2_2 u_trim_gate (.A(wake_tap[WAKE_STAGES]), .B(gclk), .X(trim_tap));
  sky130_fd_sc_hd__mux2i_1 u_trim_select (.A0(wake_tap[WAKE_STAGES]), .A1(trim_tap), .S(TRIM), .Y(wake_n));

  // WL_EN from the selected tap, gated once more by the gated clock so that it falls two gate delays
  // after CLK, ahead of the release of the row select
  sky130_fd_sc_hd__nor2b_4 u_wl_en_driver (.A(wake_n), .B_N(gclk), .Y(wake));
  assign WL_EN = wake;

  // Sense request with WL_EN, reads only. The replica word line in the macro holds SAE back until the
  // word line is up at every corner, so the request needs no delay of its own. It falls once the chain
  // has cleared, a few gate delays after CLK.
  sky130_fd_sc_hd__nor2_2 u_sense_gate (.A(wake_n), .B(write_q), .Y(sense));

  // Write drivers only once the precharge control is off. The gated clock falls first and precharge last.
  // The write request is low through a read, so it takes the device next to VSS, and the nodes above it
  // never sit at VSS.
  sky130_fd_sc_hd__and3_2 u_write_gate (.A(PCH_N), .B(gclk), .C(write_q), .X(we_int));

  // Output drivers into the decoder and the 16 columns
  // DEC_EN straight from the clock gate in one complex gate, which starts the row select two gate delays
  // earlier than a buffer behind the internal OR
  sky130_fd_sc_hd__a21o_4 u_dec_en_gate (.A1(gated_raw), .A2(RSTN), .B1(release_tap), .X(DEC_EN));
  assign PCH_N = precharge_off;
  sky130_fd_sc_hd__buf_4 u_sae_buffer (.A(sense), .X(SAE));
  sky130_fd_sc_hd__buf_4 u_we_buffer (.A(we_int), .X(WE));

endmodule
