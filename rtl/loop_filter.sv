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
  parameter int RAMP_INTEGRAL            = 4,
  parameter int TRACKING_INTEGRAL        = 1,
  parameter int FREQUENCY_STEP           = 512,
  parameter int QUIET_RUN                = 5,    // cycles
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

  localparam logic ACQUISITION     = 1'b0;
  localparam logic TRACKING        = 1'b1;
  localparam int   MID_CODE        = 16;
  localparam int   WORD_MAX        = (1 << 14) - 1;
  localparam int   RUN_MAX         = 63;
  localparam int   PERIOD_MAX      = 15;
  localparam int   RECIPROCAL_BITS = 20;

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
  logic       counting;
  logic       counting_next;

  always_comb begin
    // The previous decision predates a load, so the first update after one
    // is never a sign change.
    sign_change = (run_length != 6'd0) && (decision != decision_previous);

    if (sign_change)
      run_next = 6'd1;
    else if (run_length >= LOSS_RUN)
      run_next = 6'(LOSS_RUN);
    else
      run_next = run_length + 6'd1;

    quiet_cycle = (run_next <= QUIET_RUN) && !fd_toggle;

    // Quiet cycles count only from the first sign change after entry, because
    // the pull-in from a phase error is itself a short run of equal decisions.
    if (!quiet_cycle || !(counting || sign_change))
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
  logic shift;

  always_comb begin
    gear_next     = gear;
    quiet_next    = quiet_advance;
    counting_next = counting || sign_change;
    ramp_next     = (ramp_count >= RAMP_CYCLES) ? ramp_count : ramp_count + 4'd1;
    shift         = 1'b0;

    if (step_up || step_down) begin
      gear_next     = ACQUISITION;
      quiet_next    = 6'd0;
      counting_next = 1'b0;
    end else if (hold_acquisition) begin
      // Counting kept through a hold
      gear_next     = ACQUISITION;
      quiet_next    = 6'd0;
    end else if (gear == ACQUISITION) begin
      if (quiet_count >= SHIFT_QUIET && sign_change && quiet_cycle) begin
        gear_next = TRACKING;
        ramp_next = 4'd0;
        shift     = 1'b1;
      end
    end else if (run_next >= LOSS_RUN) begin
      gear_next     = ACQUISITION;
      quiet_next    = 6'd0;
      counting_next = 1'b0;
    end

    lock_next = (gear_next == TRACKING) && (lock || quiet_next >= LOCK_QUIET);
  end

  // ============================================================================
  // Period mean
  // ============================================================================

  // 2^20 / period, rounded
  function automatic logic [20:0] reciprocal(input logic [3:0] period);
    case (period)
      4'd1:    return 21'd1048576;
      4'd2:    return 21'd524288;
      4'd3:    return 21'd349525;
      4'd4:    return 21'd262144;
      4'd5:    return 21'd209715;
      4'd6:    return 21'd174763;
      4'd7:    return 21'd149797;
      4'd8:    return 21'd131072;
      4'd9:    return 21'd116508;
      4'd10:   return 21'd104858;
      4'd11:   return 21'd95325;
      4'd12:   return 21'd87381;
      4'd13:   return 21'd80660;
      4'd14:   return 21'd74898;
      4'd15:   return 21'd69905;
      default: return 21'd0;
    endcase
  endfunction

  // Held codes lie from -512 to 17887 (1/64 unit), so the sum over a run of
  // up to 63 cycles fits 22 bits, and that over two runs times 2^20 fits 44.
  logic signed [15:0] held;
  logic signed [21:0] run_sum;
  logic signed [21:0] last_run_sum;
  logic        [5:0]  run_cycles;
  logic        [5:0]  last_run_cycles;
  logic        [6:0]  period_cycles;
  logic        [3:0]  period;
  logic signed [22:0] period_sum;
  logic signed [43:0] scaled_sum;
  logic signed [23:0] period_mean;

  always_comb begin
    // Frequency code held through the cycle
    held = $signed({2'b00, integral_word}) + $signed({5'b00000, prop_code, 5'b00000})
         - 16'sd512;

    period_cycles = {1'b0, run_cycles} + {1'b0, last_run_cycles};
    period        = (period_cycles > PERIOD_MAX) ? 4'(PERIOD_MAX) : 4'(period_cycles);
    period_sum    = 23'(run_sum) + 23'(last_run_sum);
    scaled_sum    = 44'(period_sum) * $signed({23'd0, reciprocal(period)})
                  + 44'(1 << (RECIPROCAL_BITS - 1));
    period_mean   = 24'(scaled_sum >>> RECIPROCAL_BITS);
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

      // The pull-in from a phase error is no frequency error
      if (!counting_next)
        integral_step = 0;
    end else begin
      proportional_step = (ramp_next < RAMP_CYCLES) ? RAMP_PROPORTIONAL
                                                    : TRACKING_PROPORTIONAL;
      integral_step     = (ramp_next < RAMP_CYCLES) ? RAMP_INTEGRAL
                                                    : TRACKING_INTEGRAL;
      frequency_term    = 0;
    end

    if (step_up)
      recentre = int'(band_step) << 6;
    else if (step_down)
      recentre = -(int'(band_step) << 6);
    else
      recentre = 0;

    // At the shift the word takes the mean code over the last two runs, one
    // period of the acquisition limit cycle, because the word itself sits at a
    // peak of the triangle. A 1 on bb means the divided edge came early, so
    // both paths go down.
    if (shift)
      integral_sum = int'(period_mean);
    else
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
      counting          <= 1'b0;
      run_sum           <= 22'sd0;
      run_cycles        <= 6'd0;
      last_run_sum      <= 22'sd0;
      last_run_cycles   <= 6'd0;
    end else if (load) begin
      integral_word     <= {preset_fine, 6'd0};
      prop_code         <= 6'(MID_CODE);
      gear              <= ACQUISITION;
      lock              <= 1'b0;
      run_length        <= 6'd0;
      quiet_count       <= 6'd0;
      ramp_count        <= 4'd0;
      counting          <= 1'b0;
      run_sum           <= 22'sd0;
      run_cycles        <= 6'd0;
      last_run_sum      <= 22'sd0;
      last_run_cycles   <= 6'd0;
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
      counting          <= counting_next;

      // Runs of held codes
      if (sign_change) begin
        last_run_sum    <= run_sum;
        last_run_cycles <= run_cycles;
        run_sum         <= 22'(held);
        run_cycles      <= 6'd1;
      end else if (run_cycles < RUN_MAX) begin
        run_sum         <= run_sum + 22'(held);
        run_cycles      <= run_cycles + 6'd1;
      end
    end
  end

endmodule
