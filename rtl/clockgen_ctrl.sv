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
  input  logic [7:0]  band_step_init,
  input  logic        hold_acquisition,
  input  logic        hold_open,
  output logic [13:0] band,
  output logic [14:0] fseg,
  output logic [15:0] funit,
  output logic [31:0] prop,
  output logic        osc_en,
  output logic        gear,
  output logic        lock,
  output logic        cal_fail,
  output logic [3:0]  wire_count,
  output logic [7:0]  fine_code,
  output logic [5:0]  prop_code
);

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

  sequencer sequencer (
    .clk    (clk),
    .rst_n  (reset_n),
    .osc_en (osc_en),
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

  logic [13:0] integral_word;
  logic [7:0]  band_step;
  logic        step_up;
  logic        step_down;

  loop_filter loop_filter (
    .clk              (clk),
    .rst_n            (reset_n),
    .enable           (enable),
    .load             (load),
    .preset_fine      (preset_fine),
    .decision         (decision),
    .fd_toggle        (fd_toggle),
    .slip             (slip),
    .step_up          (step_up),
    .step_down        (step_down),
    .band_step        (band_step),
    .hold_acquisition (hold_acquisition),
    .integral_word    (integral_word),
    .prop_code        (prop_code),
    .gear             (gear),
    .lock             (lock)
  );

  band_search band_search (
    .clk            (clk),
    .rst_n          (reset_n),
    .enable         (enable),
    .load           (load),
    .preset_band    (preset_band),
    .band_step_init (band_step_init),
    .integral_word  (integral_word),
    .wire_count     (wire_count),
    .band_step      (band_step),
    .step_up        (step_up),
    .step_down      (step_down),
    .cal_fail       (cal_fail)
  );

  sigma_delta sigma_delta (
    .clk           (clk),
    .rst_n         (reset_n),
    .enable        (enable),
    .integral_word (integral_word),
    .fine_code     (fine_code)
  );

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
