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
  parameter int LOCK_CYCLES              = 32,
  parameter int LOSS_RUN                 = 32,
  parameter int HOLD_RUN                 = 10,   // 20 ps and the 8 ps offset limit at 3.4 ps a cycle
  parameter int SLIP_FREE                = 128,
  parameter int SLEW_OFFSET              = 48,   // fine units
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
  input  logic [7:0]        recentre,
  input  logic              end_band,
  input  logic              busy,
  input  logic              jump_done,
  input  logic [12:0]       jump_remainder,
  input  logic              jump_up,
  input  logic              step_learned,
  input  logic [12:0]       fine_gain,
  input  logic              freq_flag,
  input  logic              hold_acquisition,
  output logic [13:0]       integral_word,
  output logic [13:0]       integral_word_next,
  output logic [5:0]        prop_base,
  output logic [5:0]        prop_base_next,
  output logic signed [6:0] fine_offset,
  output logic signed [6:0] fine_offset_next,
  output logic [1:0]        state,
  output logic              settled,
  output logic              leave_frequency,
  output logic              quotient_ready,
  output logic [17:0]       quotient,
  output logic              quotient_up,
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
  localparam int QUIET_MAX       = 32;
  localparam int INTERVAL_MAX    = 4095;
  localparam int QUOTIENT_STEPS  = 5;    // cycles of four quotient bits
  localparam int BUDGET_MAX      = (1 << 18) - 1;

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
  logic       holding;
  logic       hold_gate;
  logic       holding_next;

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
    else if (quiet_count >= QUIET_MAX)
      quiet_advance = 6'(QUIET_MAX);
    else
      quiet_advance = quiet_count + 6'd1;
  end

  // ============================================================================
  // Lock and loss of lock
  // ============================================================================

  logic [1:0] state_next;

  lock_detect #(
    .LOCK_CYCLES (LOCK_CYCLES),
    .LOSS_RUN    (LOSS_RUN)
  ) lock_detect (
    .clk              (clk),
    .rst_n            (rst_n),
    .load             (load),
    .enable           (enable),
    .tracking         (state == TRACKING),
    .tracking_next    (state_next == TRACKING),
    .acquisition_next (state_next == ACQUISITION),
    .fd_state         (fd_state),
    .step_learned     (step_learned),
    .run_next         (run_next),
    .freq_flag        (freq_flag),
    .lock             (lock),
    .lock_seen        (lock_seen),
    .loss             (loss)
  );

  // ============================================================================
  // Slip intervals and their quotient
  // ============================================================================

  logic        [11:0] since_slip;
  logic        [11:0] since_slip_next;
  logic signed [1:0]  last_slip;
  logic        [7:0]  slip_free;
  logic        [7:0]  slip_free_next;
  logic               same_direction;
  logic               dividing;
  logic        [2:0]  divide_count;
  logic        [19:0] dividend;
  logic        [12:0] divisor;
  logic        [12:0] remainder;
  logic        [19:0] quotient_bits;
  logic        [12:0] remainder_next;
  logic        [19:0] dividend_next;
  logic        [19:0] quotient_bits_next;
  logic               launch;

  always_comb begin
    since_slip_next = (slip != 2'sd0) ? 12'd0
                    : (since_slip == INTERVAL_MAX) ? since_slip : since_slip + 12'd1;
    slip_free_next  = (slip != 2'sd0) ? 8'd0
                    : (slip_free == 8'd255) ? slip_free : slip_free + 8'd1;
    same_direction  = (slip != 2'sd0) && (slip == last_slip);
  end

  // Restoring division, four quotient bits a cycle, so that one slip period
  // over the interval never sits in one cycle
  always_comb begin
    logic [13:0] trial;

    remainder_next     = remainder;
    dividend_next      = dividend;
    quotient_bits_next = quotient_bits;
    for (int bit_index = 0; bit_index < 4; bit_index++) begin
      trial         = {remainder_next, dividend_next[19]};
      dividend_next = {dividend_next[18:0], 1'b0};
      if (trial >= {1'b0, divisor}) begin
        remainder_next     = 13'(trial - {1'b0, divisor});
        quotient_bits_next = {quotient_bits_next[18:0], 1'b1};
      end else begin
        remainder_next     = trial[12:0];
        quotient_bits_next = {quotient_bits_next[18:0], 1'b0};
      end
    end
  end

  assign quotient_ready = dividing && (divide_count == 3'(QUOTIENT_STEPS));
  assign quotient       = (quotient_bits > BUDGET_MAX) ? 18'(BUDGET_MAX) : quotient_bits[17:0];

  // ============================================================================
  // State rules
  // ============================================================================

  logic       shift;
  logic       in_range;
  logic       end_range;
  logic       at_rail;
  logic [6:0] rail_count;
  logic [6:0] rail_next;
  logic [8:0] slew_count;
  logic [8:0] slew_next;
  logic       slew_end;
  logic       stepping;
  logic       enter_frequency;
  logic [1:0] mean_count;
  logic [1:0] mean_next;

  assign in_range  = (integral_word[13:6] >= LOW_THRESHOLD)
                  && (integral_word[13:6] <= HIGH_THRESHOLD);
  assign at_rail   = (integral_word[13:6] == 8'd0) || (integral_word[13:6] == 8'd255);
  assign end_range = end_band && !at_rail;
  assign stepping  = step_up || step_down;
  assign settled   = (state == TRACKING) && (mean_count == 2'd0);

  always_comb begin
    state_next    = state;
    quiet_next    = quiet_advance;
    counting_next = counting || sign_change;
    ramp_next     = (ramp_count >= RAMP_CYCLES) ? ramp_count : ramp_count + 4'd1;
    slew_next     = (slew_count == SLEW_LIMIT) ? slew_count : slew_count + 9'd1;
    mean_next     = (mean_count == 2'd0) ? 2'd0 : mean_count - 2'd1;
    slew_end      = sign_change && !fd_state;
    shift         = 1'b0;

    if (state == ACQUISITION && at_rail)
      rail_next = (rail_count >= RAIL_CYCLES) ? rail_count : rail_count + 7'd1;
    else
      rail_next = 7'd0;

    // A frequency state in an end band ends with the word anywhere inside the
    // rails, because the band cannot be left past the end.
    case (state)
      FREQUENCY: begin
        if (hold_acquisition)
          state_next = ACQUISITION;
        else if (slip_free_next >= SLIP_FREE && (in_range || end_range) && !stepping
                 && !dividing && !busy)
          state_next = SLEW;
      end

      SLEW: begin
        if (hold_acquisition || slew_end)
          state_next = ACQUISITION;
        else if (slew_count == SLEW_LIMIT)
          state_next = FREQUENCY;
      end

      ACQUISITION: begin
        if (stepping) begin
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
          mean_next  = 2'd2;
          shift      = 1'b1;
        end
      end

      default: begin
        if (stepping || hold_acquisition || loss)
          state_next = ACQUISITION;
      end
    endcase

    // Entry to another state restarts the qualification. The integral is held
    // through the pull-in only after a slew, whose end leaves a phase error
    // but no frequency error.
    enter_frequency = (state_next == FREQUENCY) && (state != FREQUENCY);
    hold_gate       = holding && !counting_next && (run_next <= HOLD_RUN);
    holding_next    = hold_gate;
    if (state_next != state && state_next != TRACKING) begin
      quiet_next    = 6'd0;
      counting_next = 1'b0;
      holding_next  = (state == SLEW);
      rail_next     = 7'd0;
      slew_next     = 9'd0;
    end
    if (state_next != TRACKING)
      mean_next = 2'd0;

    leave_frequency = (state_next != FREQUENCY);
    launch          = (state == FREQUENCY) && !leave_frequency && same_direction
                   && !dividing && !busy;
  end

  // ============================================================================
  // Period mean at the shift
  // ============================================================================

  // Held codes lie from -512 to 17887 (1/64 unit), so the sum over a run of
  // up to 63 cycles fits 22 bits. A sum of 2^18 or more over at most 15
  // cycles is beyond the word range, where the mean is clipped anyway.
  logic signed [15:0] held;
  logic signed [21:0] run_sum;
  logic signed [21:0] last_run_sum;
  logic        [5:0]  run_cycles;
  logic        [5:0]  last_run_cycles;
  logic        [6:0]  period_cycles;
  logic        [3:0]  period;
  logic signed [23:0] period_sum;
  logic        [17:0] mean_total;
  logic        [3:0]  mean_period;
  logic        [3:0]  mean_divisor;
  logic        [8:0]  mean_high;
  logic        [8:0]  mean_low;
  logic        [8:0]  mean_tail;
  logic        [4:0]  mean_remainder;
  logic        [17:0] mean;

  always_comb begin
    // Frequency code held through the cycle, dither aside
    held = $signed({2'b00, integral_word}) + $signed({5'b00000, prop_base, 5'b00000})
         - 16'sd512;

    period_cycles = {1'b0, run_cycles} + {1'b0, last_run_cycles};
    period        = (period_cycles > PERIOD_MAX) ? 4'(PERIOD_MAX) : 4'(period_cycles);
    period_sum    = 24'(run_sum) + 24'(last_run_sum) + 24'(period >> 1);
  end

  // Second half of the division, from the registered first half
  always_comb begin
    logic [4:0] trial;
    logic [4:0] partial;

    partial  = mean_remainder;
    mean_low = 9'd0;
    for (int bit_index = 8; bit_index >= 0; bit_index--) begin
      trial = {partial[3:0], mean_tail[bit_index]};
      if (trial >= {1'b0, mean_divisor}) begin
        partial             = trial - {1'b0, mean_divisor};
        mean_low[bit_index] = 1'b1;
      end else begin
        partial             = trial;
      end
    end
    mean = {mean_high, mean_low};
  end

  // ============================================================================
  // Loop gains
  // ============================================================================

  int proportional_step;
  int integral_step;
  int room;
  int offset_next;

  always_comb begin
    proportional_step = ACQUISITION_PROPORTIONAL;
    integral_step     = ACQUISITION_INTEGRAL;
    offset_next       = 0;
    room              = 0;

    case (state_next)
      SLEW: begin
        // Short way only, clipped to the room left in the fine range
        integral_step     = 0;
        proportional_step = 0;
        room              = decision ? int'(integral_word[13:6]) : 255 - int'(integral_word[13:6]);
        offset_next       = (room < SLEW_OFFSET) ? room : SLEW_OFFSET;
        if (decision)
          offset_next = -offset_next;

        // The room is that of the word before a recentre
        if (stepping)
          offset_next = 0;
      end

      ACQUISITION: begin
        // The pull-in from a phase error is no frequency error, until a run
        // grows longer than a phase error in the start range would give
        if (hold_gate)
          integral_step = 0;
      end

      TRACKING: begin
        proportional_step = (ramp_next < RAMP_CYCLES) ? RAMP_PROPORTIONAL
                                                      : TRACKING_PROPORTIONAL;
        integral_step     = (ramp_next < RAMP_CYCLES) ? RAMP_INTEGRAL
                                                      : TRACKING_INTEGRAL;
        // The word waits for the period mean
        if (mean_next != 2'd0)
          integral_step = 0;
      end

      default: ;
    endcase
  end

  // ============================================================================
  // Integral word
  // ============================================================================

  // Every sum below comes from registered state alone, and the decision only
  // selects among them, so that the half cycle after the capture holds no adder.
  logic signed [16:0] word;
  logic signed [16:0] moved_up;
  logic signed [16:0] moved_down;
  logic signed [16:0] landed;
  logic signed [16:0] recentred;
  logic signed [16:0] word_sum;

  function automatic logic signed [16:0] clipped(input logic signed [16:0] value);
    if (value < 0)
      return 17'sd0;
    else if (value > WORD_MAX)
      return 17'(WORD_MAX);
    else
      return value;
  endfunction

  always_comb begin
    word       = $signed({3'b000, integral_word});
    moved_up   = word + 17'(integral_step);
    moved_down = word - 17'(integral_step);
    landed     = jump_up ? word + $signed({4'd0, jump_remainder})
                         : word - $signed({4'd0, jump_remainder});
    recentred  = step_up ? word - $signed({3'd0, recentre, 6'd0})
                         : word + $signed({3'd0, recentre, 6'd0});

    // A 1 on bb means the divided edge came early, so both paths go down
    if (mean_count == 2'd1 && state_next == TRACKING)
      word_sum = (mean > WORD_MAX) ? 17'(WORD_MAX) : 17'(mean);
    else if (stepping)
      word_sum = clipped(recentred);
    else if (jump_done)
      word_sum = clipped(decision ? landed - 17'(integral_step) : landed + 17'(integral_step));
    else
      word_sum = clipped(decision ? moved_down : moved_up);

    if (!rst_n)
      integral_word_next = 14'(128 << 6);
    else if (load)
      integral_word_next = {preset_fine, 6'd0};
    else if (enable)
      integral_word_next = 14'(word_sum);
    else
      integral_word_next = integral_word;

    if (!rst_n || load)
      prop_base_next = 6'(MID_CODE);
    else if (enable)
      prop_base_next = decision ? 6'(MID_CODE - proportional_step)
                                : 6'(MID_CODE + proportional_step);
    else
      prop_base_next = prop_base;

    if (!rst_n || load)
      fine_offset_next = 7'sd0;
    else if (enable)
      fine_offset_next = 7'(offset_next);
    else
      fine_offset_next = fine_offset;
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
      holding           <= 1'b0;
      rail_count        <= 7'd0;
      slew_count        <= 9'd0;
      since_slip        <= 12'd0;
      last_slip         <= 2'sd0;
      slip_free         <= 8'd0;
      dividing          <= 1'b0;
      divide_count      <= 3'd0;
      dividend          <= 20'd0;
      divisor           <= 13'd0;
      remainder         <= 13'd0;
      quotient_bits     <= 20'd0;
      quotient_up       <= 1'b0;
      run_sum           <= 22'sd0;
      run_cycles        <= 6'd0;
      last_run_sum      <= 22'sd0;
      last_run_cycles   <= 6'd0;
      mean_count        <= 2'd0;
      mean_total        <= 18'd0;
      mean_period       <= 4'd0;
      mean_divisor      <= 4'd0;
      mean_high         <= 9'd0;
      mean_tail         <= 9'd0;
      mean_remainder    <= 5'd0;
    end else if (load) begin
      integral_word     <= integral_word_next;
      prop_base         <= prop_base_next;
      fine_offset       <= fine_offset_next;
      state             <= warm_start ? ACQUISITION : FREQUENCY;
      run_length        <= 6'd0;
      quiet_count       <= 6'd0;
      ramp_count        <= 4'd0;
      counting          <= 1'b0;
      holding           <= 1'b1;
      rail_count        <= 7'd0;
      slew_count        <= 9'd0;
      since_slip        <= 12'd0;
      last_slip         <= 2'sd0;
      slip_free         <= 8'd0;
      dividing          <= 1'b0;
      divide_count      <= 3'd0;
      run_sum           <= 22'sd0;
      run_cycles        <= 6'd0;
      last_run_sum      <= 22'sd0;
      last_run_cycles   <= 6'd0;
      mean_count        <= 2'd0;
    end else if (enable) begin
      integral_word     <= integral_word_next;
      prop_base         <= prop_base_next;
      fine_offset       <= fine_offset_next;
      state             <= state_next;
      decision_previous <= decision;
      run_length        <= run_next;
      quiet_count       <= quiet_next;
      ramp_count        <= ramp_next;
      counting          <= counting_next;
      holding           <= holding_next;
      rail_count        <= rail_next;
      slew_count        <= slew_next;
      mean_count        <= mean_next;

      // The slip after a landing was timed at the old frequency, so it only
      // restarts the interval
      if (enter_frequency) begin
        since_slip      <= 12'd0;
        slip_free       <= 8'd0;
        last_slip       <= 2'sd0;
      end else begin
        since_slip      <= since_slip_next;
        slip_free       <= slip_free_next;
        if (slip != 2'sd0)
          last_slip     <= slip;
        else if (jump_done)
          last_slip     <= 2'sd0;
      end

      // Quotient of one slip period over the interval
      if (launch) begin
        dividing        <= 1'b1;
        divide_count    <= 3'd0;
        dividend        <= {1'b0, fine_gain, 6'd0};
        divisor         <= 13'({1'b0, since_slip} + 13'd1);
        remainder       <= 13'd0;
        quotient_bits   <= 20'd0;
        quotient_up     <= (slip == 2'sd1);
      end else if (leave_frequency || quotient_ready) begin
        dividing        <= 1'b0;
      end else if (dividing) begin
        divide_count    <= divide_count + 3'd1;
        dividend        <= dividend_next;
        remainder       <= remainder_next;
        quotient_bits   <= quotient_bits_next;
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

      // Period mean, first half of the division. A negative sum has a mean
      // below the word range.
      if (period_sum < 0)
        mean_total      <= 18'd0;
      else if (period_sum > BUDGET_MAX)
        mean_total      <= 18'(BUDGET_MAX);
      else
        mean_total      <= 18'(period_sum);
      mean_period       <= (period == 4'd0) ? 4'd1 : period;
      mean_divisor      <= mean_period;
      {mean_high, mean_tail, mean_remainder} <= divide_high(mean_total, mean_period);
    end
  end

  function automatic logic [22:0] divide_high(input logic [17:0] total, input logic [3:0] count);
    logic [4:0] partial;
    logic [4:0] trial;
    logic [8:0] high_bits;

    partial   = 5'd0;
    high_bits = 9'd0;
    for (int bit_index = 17; bit_index >= 9; bit_index--) begin
      trial = {partial[3:0], total[bit_index]};
      if (trial >= {1'b0, count}) begin
        partial                   = trial - {1'b0, count};
        high_bits[bit_index - 9]  = 1'b1;
      end else begin
        partial                   = trial;
      end
    end
    return {high_bits, total[8:0], partial};
  endfunction

endmodule
