// ------------------------------------------------------------------------------
// band_search.sv     Band stepping, multi-band jumps and step learning
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module band_search #(
  parameter int HIGH_THRESHOLD = 240,
  parameter int LOW_THRESHOLD  = 15,
  parameter int PERSIST_CYCLES = 16,
  parameter int WIRE_MAX       = 14,
  parameter int END_CYCLES     = 2048,   // cycles in an end band before cal_fail
  parameter int LEARN_CYCLES   = 64,     // tracking cycles averaged after a step
  parameter int LEARN_DEADLINE = 190,    // cycles from the step to the window's end
  parameter int CORRECTION_CAP = 64,     // fine units
  parameter int STEP_MIN       = 15,
  parameter int STEP_MAX       = 225
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         enable,
  input  logic         load,
  input  logic [3:0]   preset_band,
  input  logic [111:0] band_steps,
  input  logic [13:0]  integral_word,
  input  logic         word_high,
  input  logic         word_low,
  input  logic [1:0]   state,
  input  logic         hold_acquisition,
  input  logic         lock,
  input  logic         lock_seen,
  input  logic         settled,
  input  logic         leave_frequency,
  input  logic         quotient_ready,
  input  logic [17:0]  quotient,
  input  logic         quotient_up,
  input  logic [13:0]  learned,
  output logic [3:0]   wire_count,
  output logic [3:0]   wire_count_next,
  output logic         end_band,
  output logic [7:0]   recentre,
  output logic         step_up,
  output logic         step_down,
  output logic         busy,
  output logic         jump_done,
  output logic [12:0]  jump_remainder,
  output logic         jump_up,
  output logic         step_learned,
  output logic         learn_write,
  output logic [3:0]   learn_edge,
  output logic [7:0]   learn_value,
  output logic         learn_clear,
  output logic [3:0]   clear_edge,
  output logic         learning,
  output logic         cal_fail
);

  localparam logic [1:0] FREQUENCY   = 2'd0;
  localparam logic [1:0] ACQUISITION = 2'd2;
  localparam logic [1:0] TRACKING    = 2'd3;

  // ============================================================================
  // Excursion persistence
  // ============================================================================

  logic        high;
  logic        low;
  logic        direction_up;
  logic [4:0]  persist_count;
  logic [4:0]  persist_next;
  logic [17:0] persist_sum;
  logic [17:0] persist_sum_next;

  // The threshold comparisons come registered with the word
  assign high         = word_high;
  assign low          = word_low;
  assign end_band     = (wire_count == 4'd0) || (wire_count == 4'(WIRE_MAX));

  // The count waits at its end while a jump runs, and steps once it is over
  always_comb begin
    if (!(high || low))
      persist_next = 5'd0;
    else if (persist_count != 5'd0 && high == direction_up)
      persist_next = (persist_count >= PERSIST_CYCLES) ? 5'(PERSIST_CYCLES) : persist_count + 5'd1;
    else
      persist_next = 5'd1;

    persist_sum_next = (persist_next == 5'd1) ? 18'(integral_word)
                                              : persist_sum + 18'(integral_word);
  end

  // ============================================================================
  // Jump of several bands from the slip quotient
  // ============================================================================

  // A jump alternates a cycle that compares what is left with the next
  // edge's step and a cycle that steps or ends, so that no comparison sits in
  // the path of the loop's state. What a jump that ends puts into the word,
  // capped, is registered in the cycle that compares, since the budget holds
  // until the cycle that acts.
  function automatic logic [12:0] capped(input logic [17:0] budget);
    return (budget > 18'(CORRECTION_CAP << 6)) ? 13'(CORRECTION_CAP << 6) : budget[12:0];
  endfunction

  logic        jump_active;
  logic        jump_acting;
  logic        jump_covers;
  logic [17:0] jump_budget;
  logic [12:0] jump_rest;
  logic        jump_direction;
  logic        deciding;
  logic        starting;
  logic [7:0]  step_above;
  logic [7:0]  step_below;
  logic [7:0]  jump_edge_step;
  logic [7:0]  quotient_edge_step;
  logic [17:0] jump_share;
  logic [17:0] jump_start;

  always_comb begin
    step_above = (wire_count < WIRE_MAX) ? band_steps[wire_count * 8 +: 8] : 8'd0;
    step_below = (wire_count != 4'd0) ? band_steps[(wire_count - 4'd1) * 8 +: 8] : 8'd0;

    jump_edge_step     = jump_direction ? step_above : step_below;
    quotient_edge_step = quotient_up ? step_above : step_below;

    // The jump's gain carries the errors of both registers, up to 1.7 with
    // FINE_GAIN 35 % and the steps 20 % off, so it takes three quarters of
    // the quotient while that covers a band
    jump_share = quotient - (quotient >> 2);
    jump_start = (jump_share >= {4'd0, quotient_edge_step, 6'd0}) ? jump_share : quotient;
  end

  assign deciding = jump_active && jump_acting && state == FREQUENCY;
  assign starting = !jump_active && quotient_ready && state == FREQUENCY;
  assign busy     = jump_active || quotient_ready;

  // ============================================================================
  // Step choice
  // ============================================================================

  logic       persisted;
  logic       want_up;
  logic       want;
  logic       at_end;
  logic       stepped;
  logic       last_up;
  logic       last_reversal;
  logic       reversal;
  logic       refused;
  logic       flag_reversal;
  logic [3:0] edge_index;
  logic [7:0] edge_step;
  logic       jump_step;

  always_comb begin
    persisted = enable && !busy && (persist_next == PERSIST_CYCLES);
    want_up   = deciding ? jump_direction : high;

    edge_index = want_up ? wire_count : wire_count - 4'd1;
    edge_step  = want_up ? step_above : step_below;

    // A jump goes on while what is left covers the next edge's step
    jump_step = deciding && jump_covers;
    want      = enable && (persisted || jump_step);

    // Before lock, a step back that undoes a step back means a gap in the bands.
    // A step past an end is refused with no flag, because the word visits the
    // rail on its way to a target that the end band holds.
    at_end        = want_up ? (wire_count == WIRE_MAX) : (wire_count == 4'd0);
    reversal      = stepped && (want_up != last_up);
    flag_reversal = reversal && last_reversal && !lock_seen;
    refused       = at_end || flag_reversal || cal_fail;

    step_up   = want && want_up && !refused;
    step_down = want && !want_up && !refused;
    recentre  = persisted ? edge_step : 8'd0;

    jump_done      = enable && deciding && !(step_up || step_down);
    jump_remainder = jump_rest;
    jump_up        = jump_direction;

    if (!rst_n)
      wire_count_next = 4'd7;
    else if (load)
      wire_count_next = (preset_band > WIRE_MAX) ? 4'(WIRE_MAX) : preset_band;
    else if (step_up)
      wire_count_next = wire_count + 4'd1;
    else if (step_down)
      wire_count_next = wire_count - 4'd1;
    else
      wire_count_next = wire_count;
  end

  // ============================================================================
  // Step learning
  // ============================================================================

  logic        learn_up;
  logic [3:0]  learn_index;
  logic [19:0] learn_before;
  logic [19:0] learn_sum;
  logic [6:0]  learn_count;
  logic [7:0]  learn_age;
  logic [19:0] learn_first;
  logic        tracking_step;
  logic        learn_start;
  logic        learn_late;
  logic        learn_dropped;
  logic        learn_restart;
  logic        learn_abort;
  logic        learn_end;
  logic [20:0] learn_difference;
  logic [8:0]  learn_units;
  logic [20:0] learn_halves;
  logic        halves_agree;
  logic        learn_in_range;

  always_comb begin
    tracking_step = (step_up || step_down) && state == TRACKING && lock;
    learn_start   = tracking_step && persisted;
    step_learned  = tracking_step && (edge_index < WIRE_MAX) && learned[edge_index];

    // A step taken in any other state leaves a word that has not settled
    learn_clear = (step_up || step_down) && !learn_start;
    clear_edge  = edge_index;

    // A drop out of tracking while the word is summed restarts the sum, but
    // only while a new window can still end by the deadline, because a drift
    // through a long drop would be taken for part of the step
    learn_late    = learn_age > 8'(LEARN_DEADLINE - LEARN_CYCLES);
    learn_dropped = learn_count != 7'd0 && state != TRACKING;
    learn_restart = learning && !(step_up || step_down) && learn_dropped && !learn_late;
    learn_abort   = (step_up || step_down)
                 || (learning && learn_late && (learn_dropped || learn_count == 7'd0));
    learn_end     = learning && !learn_abort && learn_count == 7'(LEARN_CYCLES);

    // Mean before the step against the mean back in tracking, in 1/4096 unit
    learn_difference = learn_up ? 21'(learn_before) - 21'(learn_sum)
                                : 21'(learn_sum) - 21'(learn_before);
    learn_units      = 9'((learn_difference + 21'd2048) >> 12);

    // The two halves of the window must agree within one unit, and a value
    // beyond the register's range is never taken as learned
    learn_halves   = 21'(learn_first) - 21'(learn_sum - learn_first);
    halves_agree   = learn_halves[20] ? (-learn_halves <= 21'((LEARN_CYCLES / 2) << 6))
                                      : (learn_halves <= 21'((LEARN_CYCLES / 2) << 6));
    learn_in_range = !learn_difference[20] && learn_units >= STEP_MIN && learn_units <= STEP_MAX;

    learn_write = enable && learn_end && halves_agree && learn_in_range;
    learn_edge  = learn_index;
    learn_value = learn_units[7:0];
  end

  // ============================================================================
  // End-band time-out
  // ============================================================================

  // The count runs only while acquisition is not held, because a held loop
  // cannot reach tracking and would otherwise flag a band that holds the target
  logic [11:0] end_count;
  logic        end_counting;
  logic        end_timeout;

  assign end_counting = end_band && state != TRACKING;
  assign end_timeout  = end_counting && !hold_acquisition && end_count == 12'(END_CYCLES - 1);

  // ============================================================================
  // State
  // ============================================================================

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wire_count     <= 4'd7;
      direction_up   <= 1'b0;
      persist_count  <= 5'd0;
      persist_sum    <= 18'd0;
      stepped        <= 1'b0;
      last_up        <= 1'b0;
      last_reversal  <= 1'b0;
      cal_fail       <= 1'b0;
      jump_active    <= 1'b0;
      jump_acting    <= 1'b0;
      jump_covers    <= 1'b0;
      jump_budget    <= 18'd0;
      jump_rest      <= 13'd0;
      jump_direction <= 1'b0;
      learning       <= 1'b0;
      learn_up       <= 1'b0;
      learn_index    <= 4'd0;
      learn_before   <= 20'd0;
      learn_sum      <= 20'd0;
      learn_count    <= 7'd0;
      learn_age      <= 8'd0;
      learn_first    <= 20'd0;
      end_count      <= 12'd0;
    end else if (load) begin
      wire_count     <= wire_count_next;
      direction_up   <= 1'b0;
      persist_count  <= 5'd0;
      persist_sum    <= 18'd0;
      stepped        <= 1'b0;
      last_up        <= 1'b0;
      last_reversal  <= 1'b0;
      cal_fail       <= 1'b0;
      jump_active    <= 1'b0;
      jump_acting    <= 1'b0;
      jump_covers    <= 1'b0;
      jump_budget    <= 18'd0;
      jump_rest      <= 13'd0;
      jump_direction <= 1'b0;
      learning       <= 1'b0;
      learn_count    <= 7'd0;
      end_count      <= 12'd0;
    end else if (enable) begin
      wire_count    <= wire_count_next;
      direction_up  <= high;
      persist_count <= persisted ? 5'd0 : persist_next;
      persist_sum   <= persist_sum_next;

      if (step_up || step_down) begin
        stepped       <= 1'b1;
        last_up       <= step_up;
        last_reversal <= reversal;
      end

      // Band held at a reversal of a reversal, or after the end-band time-out
      if ((want && flag_reversal && !at_end) || end_timeout)
        cal_fail <= 1'b1;

      if (leave_frequency) begin
        jump_active    <= 1'b0;
      end else if (starting) begin
        jump_active    <= 1'b1;
        jump_acting    <= 1'b1;
        jump_covers    <= (jump_start >= {4'd0, quotient_edge_step, 6'd0});
        jump_budget    <= jump_start;
        jump_rest      <= capped(jump_start);
        jump_direction <= quotient_up;
      end else if (deciding) begin
        jump_active    <= step_up || step_down;
        jump_acting    <= 1'b0;
        jump_budget    <= jump_budget - {4'd0, edge_step, 6'd0};
      end else if (jump_active) begin
        jump_acting    <= 1'b1;
        jump_covers    <= (jump_budget >= {4'd0, jump_edge_step, 6'd0});
        jump_rest      <= capped(jump_budget);
      end

      if (learn_start) begin
        learning     <= 1'b1;
        learn_up     <= step_up;
        learn_index  <= edge_index;
        learn_before <= {persist_sum_next, 2'b00};
        learn_sum    <= 20'd0;
        learn_count  <= 7'd0;
      end else if (learn_abort || learn_end) begin
        learning     <= 1'b0;
        learn_count  <= 7'd0;
      end else if (learn_restart) begin
        learn_sum    <= 20'd0;
        learn_count  <= 7'd0;
      end else if (learning && settled && learn_count < 7'(LEARN_CYCLES)) begin
        learn_sum    <= learn_sum + 20'(integral_word);
        learn_count  <= learn_count + 7'd1;
        if (learn_count == 7'(LEARN_CYCLES / 2 - 1))
          learn_first <= learn_sum + 20'(integral_word);
      end

      if (learn_start)
        learn_age <= 8'd0;
      else if (learning && learn_age != 8'hFF)
        learn_age <= learn_age + 8'd1;

      if (!end_counting)
        end_count <= 12'd0;
      else if (!end_timeout && !hold_acquisition)
        end_count <= end_count + 12'd1;
    end
  end

endmodule
