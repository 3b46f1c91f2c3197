// ------------------------------------------------------------------------------
// loop_filter.sv     Integral and proportional paths with gear control
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module loop_filter #(
  parameter int ACQUISITION_PROPORTIONAL = 8,    // half-units
  parameter int RAMP_PROPORTIONAL        = 3,
  parameter int TRACKING_PROPORTIONAL    = 1,
  parameter int RAMP_CYCLES              = 8,
  parameter int ACQUISITION_INTEGRAL     = 16,   // 1/64 fine unit
  parameter int TRACKING_INTEGRAL        = 1,
  parameter int FREQUENCY_STEP           = 512,
  parameter int QUIET_RUN                = 4,    // cycles
  parameter int SHIFT_QUIET              = 12,
  parameter int LOCK_QUIET               = 32,
  parameter int LOSS_RUN                 = 32
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              enable,
  input  logic              load,
  input  logic [7:0]        preset_fine,
  input  logic              decision,
  input  logic              fd_toggle,
  input  logic signed [1:0] slip,
  input  logic              step_up,
  input  logic              step_down,
  input  logic [7:0]        band_step,
  input  logic              hold_acquisition,
  output logic [13:0]       integral_word,
  output logic [5:0]        prop_code,
  output logic              gear,
  output logic              lock
);

  localparam logic ACQUISITION = 1'b0;
  localparam logic TRACKING    = 1'b1;
  localparam int   MID_CODE    = 16;
  localparam int   WORD_MAX    = (1 << 14) - 1;

  // ============================================================================
  // Decision history
  // ============================================================================

  logic       decision_previous;
  logic [5:0] run_length;
  logic [5:0] run_next;
  logic [5:0] quiet_count;
  logic [5:0] quiet_advance;
  logic [5:0] quiet_next;
  logic [3:0] ramp_count;
  logic [3:0] ramp_next;
  logic       sign_change;
  logic       quiet_cycle;

  always_comb begin
    sign_change = (decision != decision_previous);

    if (sign_change)
      run_next = 6'd1;
    else if (run_length >= LOSS_RUN)
      run_next = 6'(LOSS_RUN);
    else
      run_next = run_length + 6'd1;

    quiet_cycle = (run_next <= QUIET_RUN) && !fd_toggle;

    if (!quiet_cycle)
      quiet_advance = 6'd0;
    else if (quiet_count >= LOCK_QUIET)
      quiet_advance = 6'(LOCK_QUIET);
    else
      quiet_advance = quiet_count + 6'd1;
  end

  // ============================================================================
  // Gear rules
  // ============================================================================

  logic gear_next;
  logic lock_next;

  always_comb begin
    gear_next  = gear;
    quiet_next = quiet_advance;
    ramp_next  = (ramp_count >= RAMP_CYCLES) ? ramp_count : ramp_count + 4'd1;

    if (hold_acquisition || step_up || step_down) begin
      gear_next  = ACQUISITION;
      quiet_next = 6'd0;
    end else if (gear == ACQUISITION) begin
      if (quiet_count >= SHIFT_QUIET && sign_change && quiet_cycle) begin
        gear_next = TRACKING;
        ramp_next = 4'd0;
      end
    end else if (run_next >= LOSS_RUN) begin
      gear_next  = ACQUISITION;
      quiet_next = 6'd0;
    end

    lock_next = (gear_next == TRACKING) && (lock || quiet_next >= LOCK_QUIET);
  end

  // ============================================================================
  // Loop gains
  // ============================================================================

  int proportional_step;
  int integral_step;
  int frequency_term;
  int recentre;
  int integral_sum;

  always_comb begin
    if (gear_next == ACQUISITION) begin
      proportional_step = ACQUISITION_PROPORTIONAL;
      integral_step     = ACQUISITION_INTEGRAL;
      frequency_term    = FREQUENCY_STEP * int'(slip);
    end else begin
      proportional_step = (ramp_next < RAMP_CYCLES) ? RAMP_PROPORTIONAL
                                                    : TRACKING_PROPORTIONAL;
      integral_step     = TRACKING_INTEGRAL;
      frequency_term    = 0;
    end

    if (step_up)
      recentre = int'(band_step) << 6;
    else if (step_down)
      recentre = -(int'(band_step) << 6);
    else
      recentre = 0;

    // A 1 on bb means the divided edge came early, so both paths go down.
    integral_sum = int'(integral_word) + frequency_term - recentre
                 + (decision ? -integral_step : integral_step);
    if (integral_sum < 0)
      integral_sum = 0;
    else if (integral_sum > WORD_MAX)
      integral_sum = WORD_MAX;
  end

  // ============================================================================
  // State
  // ============================================================================

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integral_word     <= 14'(128 << 6);
      prop_code         <= 6'(MID_CODE);
      gear              <= ACQUISITION;
      lock              <= 1'b0;
      decision_previous <= 1'b0;
      run_length        <= 6'd0;
      quiet_count       <= 6'd0;
      ramp_count        <= 4'd0;
    end else if (load) begin
      integral_word     <= {preset_fine, 6'd0};
      prop_code         <= 6'(MID_CODE);
      gear              <= ACQUISITION;
      lock              <= 1'b0;
      run_length        <= 6'd0;
      quiet_count       <= 6'd0;
      ramp_count        <= 4'd0;
    end else if (enable) begin
      integral_word     <= 14'(integral_sum);
      prop_code         <= decision ? 6'(MID_CODE - proportional_step)
                                    : 6'(MID_CODE + proportional_step);
      gear              <= gear_next;
      lock              <= lock_next;
      decision_previous <= decision;
      run_length        <= run_next;
      quiet_count       <= quiet_next;
      ramp_count        <= ramp_next;
    end
  end

endmodule
