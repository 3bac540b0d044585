// Plumwell macro as a real-number model: pins, a timed sequencer and the core.
// The sequencer passes a rising CLK when CEN was low, closes the input latches on that edge, and raises
// DEC_EN, WL_EN and SAE (or WE) after delays fitted from the sequencer's block simulation. A falling CLK
// drops WL_EN, SAE and WE, and DEC_EN follows one release delay later. The leakage and margin functions
// below scale the block fits of one corner to another temperature, supply and reverse rail.

`timescale 1ns/1ps

module plumwell_model (
  input  logic        CLK,
  input  logic        RSTN,
  input  logic        CEN,
  input  logic        WEN,
  input  logic        TRIM,
  input  logic [3:0]  A,
  input  logic [15:0] D,
  output logic [15:0] Q
);

  // Sequencer delays, from CLK at the pin at 50%. Defaults: the model bench at tt in the sign-off run of .ci/run
  // on a clean clone of commit f238b34 (1.8 V, 27 C, extracted row). The leakage and margin defaults below
  // are from `signoff sim signoff/plumwell.toml model --corner tt` on commit 4743c4f.
  real t_clock_to_dec_en_ns        = 0.3216;
  real t_clock_to_wl_en_ns         = 2.164;
  real t_trim_stage_ns             = 0.1529;   // the safe setting's extra stage
  real t_wl_en_to_sae_ns           = 0.4831;
  real t_clock_to_we_ns            = 1.195;
  real t_clock_fall_to_wl_en_ns    = 0.5652;
  real t_clock_fall_to_dec_en_ns   = 0.8934;

  logic        DEC_EN, WL_EN, SAE, PCH_N, WE;
  logic [3:0]  AQ;
  logic [15:0] DQ;
  logic [15:0] RS, WL, WELLS_AWAKE, WELLS_IDLE;
  logic        write_q;
  int          access_count;

  initial begin
    void'($value$plusargs("t_clock_to_dec_en_ns=%f", t_clock_to_dec_en_ns));
    void'($value$plusargs("t_clock_to_wl_en_ns=%f", t_clock_to_wl_en_ns));
    void'($value$plusargs("t_trim_stage_ns=%f", t_trim_stage_ns));
    void'($value$plusargs("t_wl_en_to_sae_ns=%f", t_wl_en_to_sae_ns));
    void'($value$plusargs("t_clock_to_we_ns=%f", t_clock_to_we_ns));
    void'($value$plusargs("t_clock_fall_to_wl_en_ns=%f", t_clock_fall_to_wl_en_ns));
    void'($value$plusargs("t_clock_fall_to_dec_en_ns=%f", t_clock_fall_to_dec_en_ns));
    DEC_EN = 1'b0;
    WL_EN = 1'b0;
    SAE = 1'b0;
    PCH_N = 1'b0;
    WE = 1'b0;
    AQ = '0;
    DQ = '0;
    write_q = 1'b0;
    access_count = 0;
  end

  // Input latches and the rising edge
  always @(posedge CLK) begin
    if (RSTN === 1'b1 && CEN === 1'b0) begin
      access_count++;
      AQ = A;
      DQ = D;
      write_q = (WEN === 1'b0);
      fork
        launch(access_count, write_q);
      join_none
    end
  end

  task automatic launch(int access, logic write);
    real wake_ns;
    wake_ns = t_clock_to_wl_en_ns + (TRIM === 1'b1 ? t_trim_stage_ns : 0.0);
    fork
      begin
        #(t_clock_to_dec_en_ns);
        if (access == access_count && CLK) begin
          DEC_EN = 1'b1;
          PCH_N = 1'b1;
        end
      end
      begin
        #(t_clock_to_we_ns);
        if (write && access == access_count && CLK)
          WE = 1'b1;
      end
      begin
        #(wake_ns);
        if (access == access_count && CLK)
          WL_EN = 1'b1;
        #(t_wl_en_to_sae_ns);
        if (!write && access == access_count && CLK && WL_EN)
          SAE = 1'b1;
      end
    join
  endtask

  // The falling edge clears the chain at once, and the row select follows after the release delay
  always @(negedge CLK) begin
    WL_EN <= #(t_clock_fall_to_wl_en_ns) 1'b0;
    SAE   <= #(t_clock_fall_to_wl_en_ns) 1'b0;
    WE    <= #(t_clock_fall_to_wl_en_ns) 1'b0;
    DEC_EN <= #(t_clock_fall_to_dec_en_ns) 1'b0;
    PCH_N  <= #(t_clock_fall_to_dec_en_ns) 1'b0;
  end

  always @(negedge RSTN) begin
    write_q = 1'b0;
    AQ = '0;
    DQ = '0;
  end

  plumwell_core core (
    .DEC_EN, .WL_EN, .SAE, .PCH_N, .WE, .AQ, .DQ, .Q, .RS, .WL, .WELLS_AWAKE, .WELLS_IDLE
  );

  // Standby leakage, fitted at one corner (reference supply and temperature)
  real vdd_fit_v                   = 1.8;
  real temp_fit_c                  = 27.0;
  real i_channel_p_pa              = 0.4252;   // cell current that the reverse rail does not reach (pull-ups)
  real i_channel_n_pa              = 0.2155;   // cell NMOS channel current at VRBB = 0
  real v_body_v                    = 0.1429;   // VRBB for one e-fold of the NMOS channel current
  real i_junction_pa               = 0.01033;  // junction current of the n+ nodes at VDD
  real i_junction_vss_pa           = 0.004324; // junction current of the n+ nodes at VSS, once reverse biased
  real p_controller_pw             = 0.7516;   // controller at the fit's VRBB, and the logarithm's slope and curvature about it
  real controller_slope_per_v      = -2.745;
  real controller_curvature_per_v2 = 20.92;
  real i_diode_pa                  = 0.01221;  // wells of one row to the deep n-well, at VRBB = 0
  real g_diode_pa_per_v            = 0.005;
  // Supply and temperature slopes: `make model-leakage` at tt (schematic leaves, 105 C against 27 C,
  // 1.98 V against 1.62 V)
  real v_dibl_v                    = 0.936;    // supply for one e-fold of the channel current
  real ea_channel_ev               = 0.338;
  real ea_junction_ev              = 0.826;
  real ea_controller_ev            = 0.624;
  real ea_diode_ev                 = 1.021;

  // Margins, linear about the fit point
  real hold_snm_mv                 = 693.7;
  real hold_snm_per_vdd            = 0.2944;   // mV per mV of supply
  real hold_snm_per_vrbb           = -0.0945;
  real read_snm_mv                 = 362.1;
  real read_snm_per_vdd            = 0.1655;
  real read_snm_per_vfbb           = -0.05147;
  real vfbb_fit_v                  = 0.33;
  real vrbb_fit_v                  = -0.3;

  localparam real BOLTZMANN_EV = 8.617e-5;
  localparam int  CELLS = 256;
  localparam int  ROWS = 16;

  initial begin
    void'($value$plusargs("vdd_fit_v=%f", vdd_fit_v));
    void'($value$plusargs("temp_fit_c=%f", temp_fit_c));
    void'($value$plusargs("i_channel_p_pa=%f", i_channel_p_pa));
    void'($value$plusargs("i_channel_n_pa=%f", i_channel_n_pa));
    void'($value$plusargs("v_body_v=%f", v_body_v));
    void'($value$plusargs("i_junction_pa=%f", i_junction_pa));
    void'($value$plusargs("i_junction_vss_pa=%f", i_junction_vss_pa));
    void'($value$plusargs("p_controller_pw=%f", p_controller_pw));
    void'($value$plusargs("controller_slope_per_v=%f", controller_slope_per_v));
    void'($value$plusargs("controller_curvature_per_v2=%f", controller_curvature_per_v2));
    void'($value$plusargs("i_diode_pa=%f", i_diode_pa));
    void'($value$plusargs("g_diode_pa_per_v=%f", g_diode_pa_per_v));
    void'($value$plusargs("v_dibl_v=%f", v_dibl_v));
    void'($value$plusargs("ea_channel_ev=%f", ea_channel_ev));
    void'($value$plusargs("ea_junction_ev=%f", ea_junction_ev));
    void'($value$plusargs("ea_controller_ev=%f", ea_controller_ev));
    void'($value$plusargs("ea_diode_ev=%f", ea_diode_ev));
    void'($value$plusargs("hold_snm_mv=%f", hold_snm_mv));
    void'($value$plusargs("hold_snm_per_vdd=%f", hold_snm_per_vdd));
    void'($value$plusargs("hold_snm_per_vrbb=%f", hold_snm_per_vrbb));
    void'($value$plusargs("read_snm_mv=%f", read_snm_mv));
    void'($value$plusargs("read_snm_per_vdd=%f", read_snm_per_vdd));
    void'($value$plusargs("read_snm_per_vfbb=%f", read_snm_per_vfbb));
    void'($value$plusargs("vfbb_fit_v=%f", vfbb_fit_v));
    void'($value$plusargs("vrbb_fit_v=%f", vrbb_fit_v));
  end

  function automatic real arrhenius(real ea_ev, real temp_c);
    return $exp(ea_ev / BOLTZMANN_EV * (1.0 / (temp_fit_c + 273.15) - 1.0 / (temp_c + 273.15)));
  endfunction

  // Cells: channel current falls e-fold every v_body_v of reverse bias, the pull-ups' part does not
  function automatic real cell_channel_pw(real vdd, real vrbb, real temp_c);
    real current_pa;
    current_pa = (i_channel_p_pa + i_channel_n_pa * $exp(vrbb / v_body_v)) * $exp((vdd - vdd_fit_v) / v_dibl_v);
    return vdd * current_pa * arrhenius(ea_channel_ev, temp_c);
  endfunction

  // Cells: n+ nodes at VDD see VDD - VRBB, those at VSS see -VRBB once it is below a few kT/q
  function automatic real cell_junction_pw(real vdd, real vrbb, real temp_c);
    real low_side_pa;
    low_side_pa = i_junction_vss_pa * (1.0 - $exp(vrbb / (BOLTZMANN_EV * (temp_c + 273.15))));
    return ((vdd - vrbb) * i_junction_pa - vrbb * low_side_pa) * arrhenius(ea_junction_ev, temp_c);
  endfunction

  function automatic real controller_pw(real vdd, real vrbb, real temp_c);
    real offset;
    offset = vrbb - vrbb_fit_v;
    return p_controller_pw * $exp(controller_slope_per_v * offset + controller_curvature_per_v2 * offset * offset)
           * (vdd / vdd_fit_v) * arrhenius(ea_controller_ev, temp_c);
  endfunction

  function automatic real diode_pw(real vdd, real vrbb, real temp_c);
    return (vdd - vrbb) * (i_diode_pa - g_diode_pa_per_v * vrbb) * arrhenius(ea_diode_ev, temp_c);
  endfunction

  function automatic real biased_array_pw(real vdd, real vrbb, real temp_c);
    return CELLS * (cell_channel_pw(vdd, vrbb, temp_c) + cell_junction_pw(vdd, vrbb, temp_c))
           + ROWS * (controller_pw(vdd, vrbb, temp_c) + diode_pw(vdd, vrbb, temp_c));
  endfunction

  // The grounded-body array has no controllers, and its wells sit at VSS
  function automatic real baseline_array_pw(real vdd, real temp_c);
    return CELLS * (cell_channel_pw(vdd, 0.0, temp_c) + cell_junction_pw(vdd, 0.0, temp_c));
  endfunction

  function automatic real leakage_ratio(real vdd, real vrbb, real temp_c);
    return biased_array_pw(vdd, vrbb, temp_c) / baseline_array_pw(vdd, temp_c);
  endfunction

  function automatic real hold_snm(real vdd, real vrbb);
    return hold_snm_mv + hold_snm_per_vdd * 1.0e3 * (vdd - vdd_fit_v) + hold_snm_per_vrbb * 1.0e3 * (vrbb - vrbb_fit_v);
  endfunction

  function automatic real read_snm(real vdd, real vfbb);
    return read_snm_mv + read_snm_per_vdd * 1.0e3 * (vdd - vdd_fit_v) + read_snm_per_vfbb * 1.0e3 * (vfbb - vfbb_fit_v);
  endfunction

endmodule
