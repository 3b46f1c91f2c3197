// ------------------------------------------------------------------------------
// clockgen_ctrl.sv   Top of the clock generator's loop logic
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module clockgen_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        bb,
  input  logic        fd,
  input  logic        div_tap,
  input  logic [3:0]  preset_band,
  input  logic [7:0]  preset_fine,
  input  logic        warm_start,
  input  logic        hold_acquisition,
  input  logic        hold_open,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [5:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic [13:0] band,
  output logic [14:0] fseg,
  output logic [15:0] funit,
  output logic [31:0] prop,
  output logic        osc_en,
  output logic [1:0]  state,
  output logic        gear,
  output logic        lock,
  output logic        cal_fail,
  output logic        freq_flag,
  output logic [3:0]  wire_count,
  output logic [7:0]  fine_code,
  output logic [5:0]  prop_code
);

  localparam logic [1:0] TRACKING = 2'd3;

  // ============================================================================
  // Reset synchroniser
  // ============================================================================

  logic [1:0] reset_stages;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      reset_stages <= 2'b00;
    else
      reset_stages <= {reset_stages[0], 1'b1};
  end

  assign reset_n = reset_stages[1];

  // ============================================================================
  // Start-up
  // ============================================================================

  logic load;
  logic run;
  logic enable;
  logic osc_en_q;

  sequencer sequencer (
    .clk    (clk),
    .rst_n  (reset_n),
    .osc_en (osc_en_q),
    .load   (load),
    .run    (run)
  );

  assign enable = run && !hold_open;

  // ============================================================================
  // Detector decode
  // ============================================================================

  logic              decision;
  logic              fd_state;
  logic              fd_toggle;
  logic signed [1:0] slip;

  freq_detect freq_detect (
    .clk       (clk),
    .rst_n     (reset_n),
    .enable    (enable),
    .load      (load),
    .bb        (bb),
    .fd        (fd),
    .decision  (decision),
    .fd_state  (fd_state),
    .fd_toggle (fd_toggle),
    .slip      (slip)
  );

  // ============================================================================
  // Loop filter and band search
  // ============================================================================

  logic [13:0]       integral_word;
  logic [5:0]        prop_base;
  logic signed [6:0] fine_offset;
  logic [1:0]        state_q;
  logic              lock_q;
  logic              lock_seen;
  logic              loss;
  logic [7:0]        band_step;
  logic [111:0]      band_steps;
  logic [12:0]       fine_gain;
  logic              step_up;
  logic              step_down;
  logic              cal_fail_q;
  logic [3:0]        wire_count_q;
  logic              freq_pulse;

  loop_filter loop_filter (
    .clk              (clk),
    .rst_n            (reset_n),
    .enable           (enable),
    .load             (load),
    .warm_start       (warm_start),
    .preset_fine      (preset_fine),
    .decision         (decision),
    .fd_state         (fd_state),
    .fd_toggle        (fd_toggle),
    .slip             (slip),
    .step_up          (step_up),
    .step_down        (step_down),
    .band_step        (band_step),
    .fine_gain        (fine_gain),
    .freq_flag        (freq_pulse),
    .hold_acquisition (hold_acquisition),
    .integral_word    (integral_word),
    .prop_base        (prop_base),
    .fine_offset      (fine_offset),
    .state            (state_q),
    .lock             (lock_q),
    .lock_seen        (lock_seen),
    .loss             (loss)
  );

  band_search band_search (
    .clk           (clk),
    .rst_n         (reset_n),
    .enable        (enable),
    .load          (load),
    .preset_band   (preset_band),
    .band_steps    (band_steps),
    .integral_word (integral_word),
    .lock_seen     (lock_seen),
    .wire_count    (wire_count_q),
    .band_step     (band_step),
    .step_up       (step_up),
    .step_down     (step_down),
    .cal_fail      (cal_fail_q)
  );

  // ============================================================================
  // Codes
  // ============================================================================

  logic [1:0] dither;
  logic [7:0] fine_code_q;
  logic [5:0] prop_code_q;

  sigma_delta sigma_delta (
    .clk           (clk),
    .rst_n         (reset_n),
    .enable        (enable),
    .load          (load),
    .integral_word (integral_word),
    .dither        (dither)
  );

  // The slew offset is clipped to the room left, so the sum stays in range
  assign fine_code_q = 8'($signed({1'b0, integral_word[13:6]}) + fine_offset);
  assign prop_code_q = prop_base + {4'd0, dither};

  // ============================================================================
  // Self-test monitors
  // ============================================================================

  logic [11:0] freq_count;
  logic [15:0] freq_flag_count;
  logic [5:0]  run_max;
  logic [8:0]  run_changes;
  logic        slewing;

  freq_monitor freq_monitor (
    .clk        (clk),
    .rst_n      (reset_n),
    .load       (load),
    .div_tap    (div_tap),
    .active     (state_q == TRACKING),
    .flag       (freq_pulse),
    .count      (freq_count),
    .flag_count (freq_flag_count)
  );

  runlength_monitor runlength_monitor (
    .clk      (clk),
    .rst_n    (reset_n),
    .load     (load),
    .enable   (enable),
    .decision (decision),
    .run_max  (run_max),
    .changes  (run_changes),
    .slewing  (slewing)
  );

  // ============================================================================
  // Registers
  // ============================================================================

  logic [15:0] prdata_q;
  logic        freq_flag_q;
  logic        clip_flag;
  logic        loss_flag;

  regfile regfile (
    .clk             (clk),
    .rst_n           (reset_n),
    .psel            (psel),
    .penable         (penable),
    .pwrite          (pwrite),
    .paddr           (paddr),
    .pwdata          (pwdata),
    .prdata          (prdata_q),
    .state           (state_q),
    .lock            (lock_q),
    .cal_fail        (cal_fail_q),
    .wire_count      (wire_count_q),
    .freq_flag_pulse (freq_pulse),
    .loss_pulse      (loss && enable),
    .slewing         (slewing),
    .fine_code       (fine_code_q),
    .prop_code       (prop_code_q),
    .freq_count      (freq_count),
    .freq_flag_count (freq_flag_count),
    .run_max         (run_max),
    .run_changes     (run_changes),
    .fine_gain       (fine_gain),
    .band_steps      (band_steps),
    .freq_flag       (freq_flag_q),
    .clip_flag       (clip_flag),
    .loss_flag       (loss_flag)
  );

  // ============================================================================
  // Outputs held in reset
  // ============================================================================

  // The outputs follow rst_n as a level, so that the oscillator stays off and
  // the codes are known from power-up, before the reference clock runs.
  always_comb begin
    if (!rst_n) begin
      osc_en     = 1'b0;
      state      = 2'd0;
      lock       = 1'b0;
      cal_fail   = 1'b0;
      freq_flag  = 1'b0;
      wire_count = 4'd7;
      fine_code  = 8'd128;
      prop_code  = 6'd16;
      prdata     = 16'd0;
    end else begin
      osc_en     = osc_en_q;
      state      = state_q;
      lock       = lock_q;
      cal_fail   = cal_fail_q;
      freq_flag  = freq_flag_q;
      wire_count = wire_count_q;
      fine_code  = fine_code_q;
      prop_code  = prop_code_q;
      prdata     = prdata_q;
    end
  end

  assign gear = (state == TRACKING);

  // ============================================================================
  // Control lines
  // ============================================================================

  therm_decode therm_decode (
    .wire_count (wire_count),
    .fine_code  (fine_code),
    .prop_code  (prop_code),
    .band       (band),
    .fseg       (fseg),
    .funit      (funit),
    .prop       (prop)
  );

endmodule
