// ------------------------------------------------------------------------------
// loop_filter.sv     Loop states, integral and proportional paths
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
  parameter int QUIET_RUN                = 5,    // cycles
  parameter int SHIFT_QUIET              = 12,
  parameter int LOCK_QUIET               = 32,
  parameter int LOSS_RUN                 = 32,
  parameter int HOLD_LIMIT               = 16,
  parameter int SLIP_FREE                = 128,
  parameter int CORRECTION_CAP           = 64,   // fine units
  parameter int SLEW_OFFSET              = 48,
  parameter int SLEW_LIMIT               = 511,
  parameter int RAIL_CYCLES              = 64,
  parameter int HIGH_THRESHOLD           = 240,
  parameter int LOW_THRESHOLD            = 15
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              enable,
  input  logic              load,
  input  logic              warm_start,
  input  logic [7:0]        preset_fine,
  input  logic              decision,
  input  logic              fd_state,
  input  logic              fd_toggle,
  input  logic signed [1:0] slip,
  input  logic              step_up,
  input  logic              step_down,
  input  logic [7:0]        band_step,
  input  logic [12:0]       fine_gain,
  input  logic              freq_flag,
  input  logic              hold_acquisition,
  output logic [13:0]       integral_word,
  output logic [5:0]        prop_base,
  output logic signed [6:0] fine_offset,
  output logic [1:0]        state,
  output logic              lock,
  output logic              lock_seen,
  output logic              loss
);

  localparam logic [1:0] FREQUENCY   = 2'd0;
  localparam logic [1:0] SLEW        = 2'd1;
  localparam logic [1:0] ACQUISITION = 2'd2;
  localparam logic [1:0] TRACKING    = 2'd3;

  localparam int MID_CODE        = 16;
  localparam int WORD_MAX        = (1 << 14) - 1;
  localparam int RUN_MAX         = 63;
  localparam int PERIOD_MAX      = 15;
  localparam int RECIPROCAL_BITS = 20;
  localparam int INTERVAL_MAX    = 4095;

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
  logic [4:0] hold_count;
  logic [4:0] hold_next;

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
  // Lock and loss of lock
  // ============================================================================

  logic [1:0] state_next;

  lock_detect #(
    .LOCK_QUIET (LOCK_QUIET),
    .LOSS_RUN   (LOSS_RUN)
  ) lock_detect (
    .clk           (clk),
    .rst_n         (rst_n),
    .load          (load),
    .enable        (enable),
    .tracking      (state == TRACKING),
    .tracking_next (state_next == TRACKING),
    .run_next      (run_next),
    .quiet_next    (quiet_next),
    .freq_flag     (freq_flag),
    .lock          (lock),
    .lock_seen     (lock_seen),
    .loss          (loss)
  );

  // ============================================================================
  // Slip intervals
  // ============================================================================

  logic        [11:0] since_slip;
  logic        [11:0] since_slip_next;
  logic signed [1:0]  last_slip;
  logic        [7:0]  slip_free;
  logic        [7:0]  slip_free_next;
  logic        [12:0] interval;
  logic        [18:0] correction;
  logic        [12:0] correction_capped;
  logic               same_direction;

  always_comb begin
    since_slip_next = (slip != 2'sd0) ? 12'd0
                    : (since_slip == INTERVAL_MAX) ? since_slip : since_slip + 12'd1;
    slip_free_next  = (slip != 2'sd0) ? 8'd0
                    : (slip_free == 8'd255) ? slip_free : slip_free + 8'd1;

    // One slip period (4 ns) over the cycles between slips of one direction,
    // in 1/64 unit; a slip of the other direction only restarts the interval
    same_direction    = (slip != 2'sd0) && (slip == last_slip);
    interval          = {1'b0, since_slip} + 13'd1;
    correction        = {fine_gain, 6'd0} / {6'd0, interval};
    correction_capped = (correction > (CORRECTION_CAP << 6)) ? 13'(CORRECTION_CAP << 6)
                                                              : correction[12:0];
  end

  // ============================================================================
  // State rules
  // ============================================================================

  logic       shift;
  logic       in_range;
  logic       at_rail;
  logic [6:0] rail_count;
  logic [6:0] rail_next;
  logic [8:0] slew_count;
  logic [8:0] slew_next;
  logic       slew_end;
  logic       band_step_taken;
  logic       enter_frequency;

  assign in_range        = (integral_word[13:6] >= LOW_THRESHOLD)
                        && (integral_word[13:6] <= HIGH_THRESHOLD);
  assign at_rail         = (integral_word[13:6] == 8'd0) || (integral_word[13:6] == 8'd255);
  assign band_step_taken = step_up || step_down;

  always_comb begin
    state_next    = state;
    quiet_next    = quiet_advance;
    counting_next = counting || sign_change;
    hold_next     = (hold_count >= HOLD_LIMIT) ? hold_count : hold_count + 5'd1;
    ramp_next     = (ramp_count >= RAMP_CYCLES) ? ramp_count : ramp_count + 4'd1;
    slew_next     = (slew_count == SLEW_LIMIT) ? slew_count : slew_count + 9'd1;
    slew_end      = sign_change && !fd_state;
    shift         = 1'b0;

    if (state == ACQUISITION && at_rail)
      rail_next = (rail_count >= RAIL_CYCLES) ? rail_count : rail_count + 7'd1;
    else
      rail_next = 7'd0;

    case (state)
      FREQUENCY: begin
        if (hold_acquisition)
          state_next = ACQUISITION;
        else if (slip_free_next >= SLIP_FREE && in_range && !band_step_taken)
          state_next = SLEW;
      end

      SLEW: begin
        if (hold_acquisition || slew_end)
          state_next = ACQUISITION;
        else if (slew_count == SLEW_LIMIT)
          state_next = FREQUENCY;
      end

      ACQUISITION: begin
        if (band_step_taken) begin
          // The recentre keeps the frequency but not the phase
          state_next = SLEW;
        end else if (hold_acquisition) begin
          // Counting kept through a hold
          quiet_next = 6'd0;
        end else if (rail_next >= RAIL_CYCLES) begin
          state_next = FREQUENCY;
        end else if (!counting_next && fd_state) begin
          // A phase beyond 2 ns before the first sign change, after a band
          // step or a loss of lock, would take the proportional path alone
          // hundreds of cycles to pull in.
          state_next = SLEW;
        end else if (quiet_count >= SHIFT_QUIET && sign_change && quiet_cycle) begin
          state_next = TRACKING;
          ramp_next  = 4'd0;
          shift      = 1'b1;
        end
      end

      default: begin
        if (band_step_taken || hold_acquisition || loss)
          state_next = ACQUISITION;
      end
    endcase

    // Entry to another state restarts the qualification. The integral is held
    // through the pull-in only after a slew, whose end leaves a phase error
    // but no frequency error.
    enter_frequency = (state_next == FREQUENCY) && (state != FREQUENCY);
    if (state_next != state && state_next != TRACKING) begin
      quiet_next    = 6'd0;
      counting_next = 1'b0;
      hold_next     = (state == SLEW) ? 5'd0 : 5'(HOLD_LIMIT);
      rail_next     = 7'd0;
      slew_next     = 9'd0;
    end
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
    // Frequency code held through the cycle, dither aside
    held = $signed({2'b00, integral_word}) + $signed({5'b00000, prop_base, 5'b00000})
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
  int room;
  int offset_next;

  always_comb begin
    proportional_step = ACQUISITION_PROPORTIONAL;
    integral_step     = ACQUISITION_INTEGRAL;
    frequency_term    = 0;
    offset_next       = 0;

    case (state_next)
      FREQUENCY: begin
        if (state == FREQUENCY && same_direction)
          frequency_term = int'(slip) * int'(correction_capped);
      end

      SLEW: begin
        // Short way only, clipped to the room left in the fine range
        integral_step     = 0;
        proportional_step = 0;
        room              = decision ? int'(integral_word[13:6]) : 255 - int'(integral_word[13:6]);
        offset_next       = (room < SLEW_OFFSET) ? room : SLEW_OFFSET;
        if (decision)
          offset_next = -offset_next;

        // The room is that of the word before a recentre
        if (band_step_taken)
          offset_next = 0;
      end

      ACQUISITION: begin
        // The pull-in from a phase error is no frequency error
        if (!counting_next && hold_count < HOLD_LIMIT)
          integral_step = 0;
      end

      default: begin
        proportional_step = (ramp_next < RAMP_CYCLES) ? RAMP_PROPORTIONAL
                                                      : TRACKING_PROPORTIONAL;
        integral_step     = (ramp_next < RAMP_CYCLES) ? RAMP_INTEGRAL
                                                      : TRACKING_INTEGRAL;
      end
    endcase

    // A band step moves the word by the recentre alone
    if (band_step_taken)
      integral_step = 0;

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
      prop_base         <= 6'(MID_CODE);
      fine_offset       <= 7'sd0;
      state             <= FREQUENCY;
      decision_previous <= 1'b0;
      run_length        <= 6'd0;
      quiet_count       <= 6'd0;
      ramp_count        <= 4'd0;
      counting          <= 1'b0;
      hold_count        <= 5'd0;
      rail_count        <= 7'd0;
      slew_count        <= 9'd0;
      since_slip        <= 12'd0;
      last_slip         <= 2'sd0;
      slip_free         <= 8'd0;
      run_sum           <= 22'sd0;
      run_cycles        <= 6'd0;
      last_run_sum      <= 22'sd0;
      last_run_cycles   <= 6'd0;
    end else if (load) begin
      integral_word     <= {preset_fine, 6'd0};
      prop_base         <= 6'(MID_CODE);
      fine_offset       <= 7'sd0;
      state             <= warm_start ? ACQUISITION : FREQUENCY;
      run_length        <= 6'd0;
      quiet_count       <= 6'd0;
      ramp_count        <= 4'd0;
      counting          <= 1'b0;
      hold_count        <= 5'd0;
      rail_count        <= 7'd0;
      slew_count        <= 9'd0;
      since_slip        <= 12'd0;
      last_slip         <= 2'sd0;
      slip_free         <= 8'd0;
      run_sum           <= 22'sd0;
      run_cycles        <= 6'd0;
      last_run_sum      <= 22'sd0;
      last_run_cycles   <= 6'd0;
    end else if (enable) begin
      integral_word     <= 14'(integral_sum);
      prop_base         <= decision ? 6'(MID_CODE - proportional_step)
                                    : 6'(MID_CODE + proportional_step);
      fine_offset       <= 7'(offset_next);
      state             <= state_next;
      decision_previous <= decision;
      run_length        <= run_next;
      quiet_count       <= quiet_next;
      ramp_count        <= ramp_next;
      counting          <= counting_next;
      hold_count        <= hold_next;
      rail_count        <= rail_next;
      slew_count        <= slew_next;
      if (enter_frequency) begin
        since_slip      <= 12'd0;
        slip_free       <= 8'd0;
        last_slip       <= 2'sd0;
      end else begin
        since_slip      <= since_slip_next;
        slip_free       <= slip_free_next;
        if (slip != 2'sd0)
          last_slip     <= slip;
      end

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
