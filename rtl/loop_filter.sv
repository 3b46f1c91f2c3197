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
  parameter int EXIT_ROOM                = 33,   // residual that the exit lets through, fine units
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
  input  logic              bb_previous,
  input  logic              fd_previous,
  input  logic              primed,
  input  logic              step_up,
  input  logic              step_down,
  input  logic [7:0]        recentre,
  input  logic              end_band,
  input  logic              busy,
  input  logic              jump_done,
  input  logic [12:0]       jump_remainder,
  input  logic              jump_up,
  input  logic              step_learned,
  input  logic              learning,
  input  logic [12:0]       fine_gain,
  input  logic              freq_flag,
  input  logic              hold_acquisition,
  input  logic [1:0]        dither,
  input  logic [4:0]        accumulator_next,
  output logic [13:0]       integral_word,
  output logic              word_high,
  output logic              word_low,
  output logic [5:0]        prop_base,
  output logic signed [6:0] fine_offset,
  output logic [123:0]      fine_line_choices,
  output logic [127:0]      prop_line_choices,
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

  localparam int MID_CODE       = 16;
  localparam int WORD_MAX       = (1 << 14) - 1;
  localparam int RUN_MAX        = 63;
  localparam int PERIOD_MAX     = 15;
  localparam int QUIET_MAX      = 32;
  localparam int INTERVAL_MAX   = 4095;
  localparam int QUOTIENT_STEPS = 10;   // cycles of two quotient bits
  localparam int BUDGET_MAX     = (1 << 18) - 1;
  localparam int MEAN_STAGES    = 4;    // edges from the shift to the mean

  // Words computed ahead, and the codes of the fine lines
  localparam int HELD        = 0;
  localparam int UP_ONE      = 1;
  localparam int DOWN_ONE    = 2;
  localparam int UP_FOUR     = 3;
  localparam int DOWN_FOUR   = 4;
  localparam int UP_SIXTEEN  = 5;
  localparam int DOWN_SIXTEEN = 6;
  localparam int LANDED_UP   = 7;
  localparam int LANDED_DOWN = 8;
  localparam int LANDED      = 9;
  localparam int RECENTRED   = 10;
  localparam int MEAN        = 11;
  localparam int UP_DOUBLE   = 12;
  localparam int DOWN_DOUBLE = 13;
  localparam int WORDS       = 14;
  localparam int SLEW_UP     = 14;
  localparam int SLEW_DOWN   = 15;
  localparam int FINE_CODES  = 16;

  // Proportional bases, MID_CODE plus the step
  function automatic logic [5:0] prop_base_of(input logic [2:0] source);
    case (source)
      3'd1:    return 6'(MID_CODE + TRACKING_PROPORTIONAL);
      3'd2:    return 6'(MID_CODE - TRACKING_PROPORTIONAL);
      3'd3:    return 6'(MID_CODE + RAMP_PROPORTIONAL);
      3'd4:    return 6'(MID_CODE - RAMP_PROPORTIONAL);
      3'd5:    return 6'(MID_CODE + ACQUISITION_PROPORTIONAL);
      3'd6:    return 6'(MID_CODE - ACQUISITION_PROPORTIONAL);
      default: return 6'(MID_CODE);
    endcase
  endfunction

  // ============================================================================
  // Registered state
  // ============================================================================

  logic              decision_previous;
  logic [5:0]        run_length;
  logic [5:0]        quiet_count;
  logic [3:0]        ramp_count;
  logic              counting;
  logic              holding;
  logic              after_slew;
  logic [6:0]        rail_count;
  logic [8:0]        slew_count;
  logic [2:0]        mean_count;
  logic [11:0]       since_slip;
  logic signed [1:0] last_slip;
  logic [7:0]        slip_free;
  logic              dividing;
  logic [3:0]        divide_count;
  logic [19:0]       dividend;
  logic [12:0]       divisor;
  logic [12:0]       remainder;
  logic [19:0]       quotient_bits;

  // ============================================================================
  // Sums from registered state
  // ============================================================================

  // Every sum and comparison of the word comes from registered state, and the
  // captured decisions only select among the results, so that the half cycle
  // after the capture holds no adder.
  function automatic logic [13:0] clipped(input logic signed [16:0] value);
    if (value < 0)
      return 14'd0;
    else if (value > WORD_MAX)
      return 14'(WORD_MAX);
    else
      return 14'(value);
  endfunction

  logic signed [16:0] word;
  logic signed [16:0] landed;
  logic [13:0]        words [WORDS];
  logic [13:0]        mean_word;
  logic               word_rail;
  logic [7:0]         integer_part;
  logic               in_range;
  logic               end_range;
  logic               at_rail;
  logic               stepping;
  logic [7:0]         slew_down;
  logic [7:0]         slew_up;
  logic               slew_low_room;
  logic               slew_high_room;
  logic               tracking_loss_flag;
  logic               lock_held;

  always_comb begin
    word   = $signed({3'b000, integral_word});
    landed = jump_up ? word + $signed({4'd0, jump_remainder})
                     : word - $signed({4'd0, jump_remainder});

    words[HELD]         = integral_word;
    words[UP_ONE]       = clipped(word + 17'(TRACKING_INTEGRAL));
    words[DOWN_ONE]     = clipped(word - 17'(TRACKING_INTEGRAL));
    words[UP_FOUR]      = clipped(word + 17'(RAMP_INTEGRAL));
    words[DOWN_FOUR]    = clipped(word - 17'(RAMP_INTEGRAL));
    words[UP_SIXTEEN]   = clipped(word + 17'(ACQUISITION_INTEGRAL));
    words[DOWN_SIXTEEN] = clipped(word - 17'(ACQUISITION_INTEGRAL));
    words[LANDED_UP]    = clipped(landed + 17'(ACQUISITION_INTEGRAL));
    words[LANDED_DOWN]  = clipped(landed - 17'(ACQUISITION_INTEGRAL));
    words[LANDED]       = clipped(landed);
    words[RECENTRED]    = clipped(step_up ? word - $signed({3'd0, recentre, 6'd0})
                                          : word + $signed({3'd0, recentre, 6'd0}));
    words[MEAN]         = mean_word;
    words[UP_DOUBLE]    = clipped(word + 17'(2 * ACQUISITION_INTEGRAL));
    words[DOWN_DOUBLE]  = clipped(word - 17'(2 * ACQUISITION_INTEGRAL));

    // The word's comparisons are registered with it, from the candidates
    integer_part = integral_word[13:6];
    in_range     = !word_high && !word_low;
    at_rail      = word_rail;
    // In an end band the word may end the frequency state at a rail too,
    // because with the integral held only a slip moves it off the rail
    end_range    = end_band;
    stepping     = step_up || step_down;

    // Slew codes, clipped to the room left in the fine range
    slew_down = (integer_part < SLEW_OFFSET) ? 8'd0 : integer_part - 8'(SLEW_OFFSET);
    slew_up   = (integer_part > 255 - SLEW_OFFSET) ? 8'd255 : integer_part + 8'(SLEW_OFFSET);

    // The slew goes the long way where the short way has too little room.
    // A slew with less room than the residual error that the frequency
    // state's exit lets through would stall against it, and in an end band,
    // where the word may sit anywhere inside the rails, a short way with less
    // room than the offset crawls at the target's few units from the rail.
    slew_low_room  = end_band ? (integer_part < SLEW_OFFSET) : (integer_part < EXIT_ROOM);
    slew_high_room = end_band ? (integer_part > 255 - SLEW_OFFSET)
                              : (integer_part > 255 - EXIT_ROOM);

    tracking_loss_flag = (state == TRACKING) && freq_flag;
  end

  // Lines of every candidate code, decoded ahead of the choice, and the
  // dither that each candidate word would give
  logic [7:0]  fine_codes [FINE_CODES];
  logic [30:0] fine_lines [FINE_CODES];
  logic [1:0]  dithers    [WORDS];
  logic [30:0] present_fine_lines;
  logic [31:0] present_prop_lines;

  always_comb begin
    logic [5:0] total;

    for (int index = 0; index < WORDS; index++) begin
      fine_codes[index] = words[index][13:6];
      total             = {1'b0, accumulator_next} + {1'b0, words[index][4:0]};
      dithers[index]    = {1'b0, words[index][5]} + {1'b0, total[5]};
    end
    fine_codes[SLEW_UP]   = slew_up;
    fine_codes[SLEW_DOWN] = slew_down;
  end

  for (genvar index = 0; index < FINE_CODES; index++) begin : fine_decode
    logic [13:0] unused_band;
    logic [14:0] fseg;
    logic [15:0] funit;
    logic [31:0] unused_prop;

    therm_decode therm_decode (
      .wire_count (4'd0),
      .fine_code  (fine_codes[index]),
      .prop_code  (6'd0),
      .band       (unused_band),
      .fseg       (fseg),
      .funit      (funit),
      .prop       (unused_prop)
    );

    assign fine_lines[index] = {funit, fseg};
  end

  // Proportional lines of a base and a dither of 0 to 2 half-units; the
  // dither adds one line at the base and one above it
  function automatic logic [31:0] prop_lines(input logic [5:0] base, input logic [1:0] count);
    logic [31:0] lines;
    for (int line = 0; line < 32; line++)
      lines[line] = (line < base) || (count >= 2'd1 && line == base)
                 || (count == 2'd2 && line == base + 1);
    return lines;
  endfunction

  // Lines of the present codes, for a loop held open
  logic [13:0] present_band;
  logic [14:0] present_fseg;
  logic [15:0] present_funit;

  therm_decode present_decode (
    .wire_count (4'd0),
    .fine_code  (8'($signed({1'b0, integer_part}) + fine_offset)),
    .prop_code  (prop_base + {4'd0, dither}),
    .band       (present_band),
    .fseg       (present_fseg),
    .funit      (present_funit),
    .prop       (present_prop_lines)
  );

  assign present_fine_lines = {present_funit, present_fseg};

  // ============================================================================
  // Next state for one pair of captured decisions
  // ============================================================================

  typedef struct packed {
    logic [13:0]        word;
    logic [5:0]         prop_base;
    logic signed [6:0]  offset;
    logic [3:0]         word_source;
    logic [3:0]         fine_source;
    logic [2:0]         prop_source;
    logic [1:0]         dither;
    logic [1:0]         state;
    logic [5:0]         run_length;
    logic [5:0]         quiet_count;
    logic [3:0]         ramp_count;
    logic               counting;
    logic               holding;
    logic               after_slew;
    logic [6:0]         rail_count;
    logic [8:0]         slew_count;
    logic [2:0]         mean_count;
    logic [11:0]        since_slip;
    logic [7:0]         slip_free;
    logic signed [1:0]  last_slip;
    logic               launch;
    logic               leave_frequency;
    logic               sign_change;
    logic               loss;
    logic               up;
  } next_t;

  function automatic next_t evaluate(input logic bb_value, input logic fd_value);
    next_t             next;
    logic              fd_toggle;
    logic signed [1:0] slip;
    logic              sign_change;
    logic [5:0]        run_next;
    logic              quiet_cycle;
    logic [5:0]        quiet_advance;
    logic              same_direction;
    logic              enter_frequency;
    logic              enter_acquisition;
    logic              hold_gate;
    logic              slew_end;
    logic              slew_goes_down;
    logic              doubled;
    logic              loss_now;
    int                proportional_step;
    logic [1:0]        step_kind;
    logic [3:0]        word_source;

    // Decision history and slips
    fd_toggle = primed && (fd_value != fd_previous);
    slip      = 2'sd0;
    if (fd_toggle && bb_value == bb_previous)
      slip = (fd_value == bb_value) ? -2'sd1 : 2'sd1;

    // The previous decision predates a load, so the first update after one
    // is never a sign change.
    sign_change = (run_length != 6'd0) && (bb_value != decision_previous);
    if (sign_change)
      run_next = 6'd1;
    else if (run_length >= LOSS_RUN)
      run_next = 6'(LOSS_RUN);
    else
      run_next = run_length + 6'd1;

    // Quiet cycles count only from the first sign change after entry, because
    // the pull-in from a phase error is itself a short run of equal decisions.
    quiet_cycle = (run_next <= QUIET_RUN) && !fd_toggle;
    if (!quiet_cycle || !(counting || sign_change))
      quiet_advance = 6'd0;
    else if (quiet_count >= QUIET_MAX)
      quiet_advance = 6'(QUIET_MAX);
    else
      quiet_advance = quiet_count + 6'd1;

    loss_now       = (state == TRACKING && run_next >= LOSS_RUN) || tracking_loss_flag;
    same_direction = (slip != 2'sd0) && (slip == last_slip);

    // State rules
    next.state       = state;
    next.quiet_count = quiet_advance;
    next.counting    = counting || sign_change;
    next.ramp_count  = (ramp_count >= RAMP_CYCLES) ? ramp_count : ramp_count + 4'd1;
    next.slew_count  = (slew_count == SLEW_LIMIT) ? slew_count : slew_count + 9'd1;
    next.mean_count  = (mean_count == 3'd0) ? 3'd0 : mean_count - 3'd1;
    slew_end         = sign_change && !fd_value;

    if (state == ACQUISITION && at_rail)
      next.rail_count = (rail_count >= RAIL_CYCLES) ? rail_count : rail_count + 7'd1;
    else
      next.rail_count = 7'd0;

    slew_goes_down = bb_value ? !slew_low_room : slew_high_room;

    // A frequency state in an end band ends with the word anywhere, the
    // rails included, because the band cannot be left past the end.
    case (state)
      FREQUENCY: begin
        if (hold_acquisition)
          next.state = ACQUISITION;
        else if (((slip != 2'sd0) ? 8'd0 : (slip_free == 8'd255) ? slip_free : slip_free + 8'd1)
                     >= SLIP_FREE
                 && (in_range || end_range) && !stepping && !dividing && !busy)
          next.state = SLEW;
      end

      SLEW: begin
        if (hold_acquisition || slew_end)
          next.state = ACQUISITION;
        else if (slew_count == SLEW_LIMIT)
          next.state = FREQUENCY;
      end

      ACQUISITION: begin
        if (stepping) begin
          // The recentre keeps the frequency only as well as the step
          // register, which may be a fifth of a band off before it is
          // learned, so the frequency state takes the residual error. After
          // a step over a learned edge the phase is pulled in by a slew.
          next.state = lock_held ? SLEW : FREQUENCY;
        end else if (hold_acquisition) begin
          // Counting kept through a hold
          next.quiet_count = 6'd0;
        end else if (next.rail_count >= RAIL_CYCLES) begin
          next.state = FREQUENCY;
        end else if (same_direction) begin
          // Two slips of one direction mean a frequency error that the
          // acquisition gear cannot hold, which the frequency state measures
          next.state = FREQUENCY;
        end else if (!next.counting && fd_value) begin
          // A phase beyond 2 ns before the first sign change, after a band
          // step or a loss of lock, would take the proportional path alone
          // hundreds of cycles to pull in. Once a slew has not held it, the
          // error is one of frequency.
          next.state = after_slew ? FREQUENCY : SLEW;
        end else if (quiet_count >= SHIFT_QUIET && sign_change && quiet_cycle) begin
          next.state      = TRACKING;
          next.ramp_count = 4'd0;
          next.mean_count = 3'(MEAN_STAGES);
        end
      end

      default: begin
        if (stepping || hold_acquisition || loss_now)
          next.state = ACQUISITION;
      end
    endcase

    // Entry to another state restarts the qualification. The integral is held
    // through the pull-in only after a slew, whose end leaves a phase error
    // but no frequency error.
    enter_frequency   = (next.state == FREQUENCY) && (state != FREQUENCY);
    enter_acquisition = (next.state == ACQUISITION) && (state != ACQUISITION);
    hold_gate         = holding && !next.counting && (run_next <= HOLD_RUN);
    next.holding      = hold_gate;
    next.after_slew   = after_slew;
    if (next.state != state && next.state != TRACKING) begin
      next.quiet_count = 6'd0;
      next.counting    = 1'b0;
      next.holding     = (state == SLEW);
      next.after_slew  = (state == SLEW);
      next.rail_count  = 7'd0;
      next.slew_count  = 9'd0;
    end
    if (next.state != TRACKING)
      next.mean_count = 3'd0;

    // The ramp's eight cycles start once the period mean is in the word, so
    // the wait for the mean takes none of them
    if (next.mean_count != 3'd0)
      next.ramp_count = 4'd0;

    // Slip intervals; the slip after a landing was timed at the old
    // frequency, so it only restarts the interval
    if (enter_frequency || enter_acquisition) begin
      next.since_slip = 12'd0;
      next.slip_free  = 8'd0;
      next.last_slip  = 2'sd0;
    end else begin
      next.since_slip = (slip != 2'sd0) ? 12'd0
                      : (since_slip == INTERVAL_MAX) ? since_slip : since_slip + 12'd1;
      next.slip_free  = (slip != 2'sd0) ? 8'd0
                      : (slip_free == 8'd255) ? slip_free : slip_free + 8'd1;
      next.last_slip  = (slip != 2'sd0) ? slip : jump_done ? 2'sd0 : last_slip;
    end

    next.leave_frequency = (next.state != FREQUENCY);
    next.launch          = (state == FREQUENCY) && !next.leave_frequency && same_direction
                        && !dividing && !busy;
    next.up              = (slip == 2'sd1);
    next.sign_change     = sign_change;
    next.loss            = loss_now;
    next.run_length      = run_next;

    // Loop gains
    // Step kinds 0 to 3 are none, 1/64, 4/64 and 16/64 unit
    proportional_step = ACQUISITION_PROPORTIONAL;
    step_kind         = 2'd3;
    doubled           = 1'b0;
    case (next.state)
      // The bb integral would move the word away from the target through the
      // first half of every crossing, which biases the slip interval, so the
      // word moves only by the slip corrections
      FREQUENCY: begin
        step_kind = 2'd0;
      end

      SLEW: begin
        proportional_step = 0;
        step_kind         = 2'd0;
      end

      ACQUISITION: begin
        // The pull-in from a phase error is no frequency error, until a run
        // grows longer than a phase error in the start range would give.
        // After a step over a learned edge the frequency error is what the
        // register misses in that direction, and the integral step doubles
        // while lock is held through it. It doubles too while a step is
        // being learned, to be back in tracking before the learning's
        // deadline.
        if (hold_gate)
          step_kind = 2'd0;
        else if (lock_held || learning)
          doubled = 1'b1;
      end

      TRACKING: begin
        proportional_step = (next.ramp_count < RAMP_CYCLES) ? RAMP_PROPORTIONAL
                                                            : TRACKING_PROPORTIONAL;
        step_kind         = (next.ramp_count < RAMP_CYCLES) ? 2'd2 : 2'd1;

        // The word waits for the period mean
        if (next.mean_count != 3'd0)
          step_kind = 2'd0;
      end

      default: ;
    endcase

    // Integral word; a 1 on bb means the divided edge came early, so both
    // paths go down
    if (mean_count == 3'd1 && next.state == TRACKING)
      word_source = 4'(MEAN);
    else if (stepping)
      word_source = 4'(RECENTRED);
    else if (jump_done)
      word_source = (step_kind == 2'd0) ? 4'(LANDED) : bb_value ? 4'(LANDED_DOWN) : 4'(LANDED_UP);
    else if (step_kind == 2'd0)
      word_source = 4'(HELD);
    else if (doubled)
      word_source = bb_value ? 4'(DOWN_DOUBLE) : 4'(UP_DOUBLE);
    else
      word_source = 4'(2 * step_kind - 1) + {3'd0, bb_value};
    next.word        = words[word_source];
    next.word_source = word_source;
    next.dither      = dithers[word_source];

    next.prop_base   = bb_value ? 6'(MID_CODE - proportional_step)
                                : 6'(MID_CODE + proportional_step);
    next.prop_source = (proportional_step == 0) ? 3'd0
                     : (proportional_step == TRACKING_PROPORTIONAL) ? 3'd1 + {2'd0, bb_value}
                     : (proportional_step == RAMP_PROPORTIONAL) ? 3'd3 + {2'd0, bb_value}
                     : 3'd5 + {2'd0, bb_value};

    // The slew offset follows bb from the cycle after a band step
    if (next.state == SLEW && !stepping) begin
      next.offset      = slew_goes_down
                       ? 7'($signed({1'b0, slew_down}) - $signed({1'b0, integer_part}))
                       : 7'($signed({1'b0, slew_up}) - $signed({1'b0, integer_part}));
      next.fine_source = slew_goes_down ? 4'(SLEW_DOWN) : 4'(SLEW_UP);
    end else begin
      next.offset      = 7'sd0;
      next.fine_source = word_source;
    end
    return next;
  endfunction

  next_t choices [4];
  next_t chosen;

  always_comb begin
    for (int index = 0; index < 4; index++)
      choices[index] = evaluate(index[1], index[0]);
    chosen = choices[{decision, fd_state}];
  end

  // Threshold and rail comparisons of every candidate word
  logic [WORDS-1:0] candidate_high;
  logic [WORDS-1:0] candidate_low;
  logic [WORDS-1:0] candidate_rail;
  logic [7:0]       preset_integer;

  always_comb begin
    for (int index = 0; index < WORDS; index++) begin
      candidate_high[index] = (words[index][13:6] > HIGH_THRESHOLD);
      candidate_low[index]  = (words[index][13:6] < LOW_THRESHOLD);
      candidate_rail[index] = (words[index][13:6] == 8'd0) || (words[index][13:6] == 8'd255);
    end
    preset_integer = preset_fine;
  end

  // Lines of each choice for the control-line flops, reset and load included
  logic [30:0] preset_fine_lines;
  logic [13:0] preset_band;
  logic [14:0] preset_fseg;
  logic [15:0] preset_funit;
  logic [31:0] preset_prop_lines;

  therm_decode preset_decode (
    .wire_count (4'd0),
    .fine_code  (rst_n ? preset_fine : 8'd128),
    .prop_code  (6'(MID_CODE)),
    .band       (preset_band),
    .fseg       (preset_fseg),
    .funit      (preset_funit),
    .prop       (preset_prop_lines)
  );

  assign preset_fine_lines = {preset_funit, preset_fseg};

  always_comb begin
    next_t item;

    for (int index = 0; index < 4; index++) begin
      item = choices[index];
      if (!rst_n || load) begin
        fine_line_choices[31 * index +: 31] = preset_fine_lines;
        prop_line_choices[32 * index +: 32] = preset_prop_lines;
      end else if (enable) begin
        fine_line_choices[31 * index +: 31] = fine_lines[item.fine_source];
        prop_line_choices[32 * index +: 32] = prop_lines(prop_base_of(item.prop_source), item.dither);
      end else begin
        fine_line_choices[31 * index +: 31] = present_fine_lines;
        prop_line_choices[32 * index +: 32] = present_prop_lines;
      end
    end
  end

  assign leave_frequency = chosen.leave_frequency;
  assign settled         = (state == TRACKING) && (mean_count == 3'd0);

  // ============================================================================
  // Lock and loss of lock
  // ============================================================================

  lock_detect #(
    .LOCK_CYCLES (LOCK_CYCLES),
    .LOSS_RUN    (LOSS_RUN)
  ) lock_detect (
    .clk              (clk),
    .rst_n            (rst_n),
    .load             (load),
    .enable           (enable),
    .tracking         (state == TRACKING),
    .tracking_next    (chosen.state == TRACKING),
    .acquisition_next (chosen.state == ACQUISITION),
    .fd_state         (fd_state),
    .step_learned     (step_learned),
    .run_next         (chosen.run_length),
    .freq_flag        (freq_flag),
    .lock             (lock),
    .lock_seen        (lock_seen),
    .lock_hold        (lock_held),
    .loss             (loss)
  );

  // ============================================================================
  // Slip quotient
  // ============================================================================

  // Restoring division, two quotient bits a cycle, so that one slip period
  // over the interval never sits in one cycle
  logic [12:0] remainder_next;
  logic [19:0] dividend_next;
  logic [19:0] quotient_bits_next;

  always_comb begin
    logic [13:0] trial;

    remainder_next     = remainder;
    dividend_next      = dividend;
    quotient_bits_next = quotient_bits;
    for (int bit_index = 0; bit_index < 2; bit_index++) begin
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

  assign quotient_ready = dividing && (divide_count == 4'(QUOTIENT_STEPS));
  assign quotient       = (quotient_bits > BUDGET_MAX) ? 18'(BUDGET_MAX) : quotient_bits[17:0];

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

  always_comb begin
    // Frequency code held through the cycle, dither aside
    held = $signed({2'b00, integral_word}) + $signed({5'b00000, prop_base, 5'b00000})
         - 16'sd512;

    period_cycles = {1'b0, run_cycles} + {1'b0, last_run_cycles};
    period        = (period_cycles > PERIOD_MAX) ? 4'(PERIOD_MAX) : 4'(period_cycles);
    period_sum    = 24'(run_sum) + 24'(last_run_sum) + 24'(period >> 1);
  end

  // Three stages of a restoring division by the run count, five, five and
  // four quotient bits. A quotient of 2^14 or more shows in the top four bits
  // of the sum and is clipped to the word range.
  typedef struct packed {
    logic        over;
    logic [3:0]  partial;
    logic [13:0] bits;
    logic [3:0]  count;
  } division_t;

  function automatic division_t divide_steps(input division_t stage, input int first,
                                             input int steps);
    logic [4:0]  trial;
    logic [3:0]  partial;
    logic [13:0] bits;

    partial = stage.partial;
    bits    = stage.bits;
    for (int bit_index = first; bit_index > first - steps; bit_index--) begin
      trial = {partial, bits[bit_index]};
      if (trial >= {1'b0, stage.count}) begin
        partial         = 4'(trial - {1'b0, stage.count});
        bits[bit_index] = 1'b1;
      end else begin
        partial         = trial[3:0];
        bits[bit_index] = 1'b0;
      end
    end
    stage.partial = partial;
    stage.bits    = bits;
    return stage;
  endfunction

  division_t mean_start;
  division_t mean_first;
  division_t mean_second;
  division_t mean_last;

  always_comb begin
    mean_start.over    = (mean_total[17:14] >= mean_period);
    mean_start.partial = mean_total[17:14];
    mean_start.bits    = mean_total[13:0];
    mean_start.count   = mean_period;
    mean_last          = divide_steps(mean_second, 3, 4);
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
      after_slew        <= 1'b0;
      rail_count        <= 7'd0;
      slew_count        <= 9'd0;
      since_slip        <= 12'd0;
      last_slip         <= 2'sd0;
      slip_free         <= 8'd0;
      dividing          <= 1'b0;
      divide_count      <= 4'd0;
      dividend          <= 20'd0;
      divisor           <= 13'd0;
      remainder         <= 13'd0;
      quotient_bits     <= 20'd0;
      quotient_up       <= 1'b0;
      run_sum           <= 22'sd0;
      run_cycles        <= 6'd0;
      last_run_sum      <= 22'sd0;
      last_run_cycles   <= 6'd0;
      mean_count        <= 3'd0;
      mean_total        <= 18'd0;
      mean_period       <= 4'd1;
      mean_first        <= '0;
      mean_second       <= '0;
      mean_word         <= 14'd0;
      word_high         <= 1'b0;
      word_low          <= 1'b0;
      word_rail         <= 1'b0;
    end else if (load) begin
      integral_word     <= {preset_fine, 6'd0};
      word_high         <= (preset_integer > HIGH_THRESHOLD);
      word_low          <= (preset_integer < LOW_THRESHOLD);
      word_rail         <= (preset_integer == 8'd0) || (preset_integer == 8'd255);
      prop_base         <= 6'(MID_CODE);
      fine_offset       <= 7'sd0;
      state             <= warm_start ? ACQUISITION : FREQUENCY;
      run_length        <= 6'd0;
      quiet_count       <= 6'd0;
      ramp_count        <= 4'd0;
      counting          <= 1'b0;
      holding           <= 1'b1;
      after_slew        <= 1'b0;
      rail_count        <= 7'd0;
      slew_count        <= 9'd0;
      since_slip        <= 12'd0;
      last_slip         <= 2'sd0;
      slip_free         <= 8'd0;
      dividing          <= 1'b0;
      divide_count      <= 4'd0;
      run_sum           <= 22'sd0;
      run_cycles        <= 6'd0;
      last_run_sum      <= 22'sd0;
      last_run_cycles   <= 6'd0;
      mean_count        <= 3'd0;
    end else if (enable) begin
      integral_word     <= chosen.word;
      word_high         <= candidate_high[chosen.word_source];
      word_low          <= candidate_low[chosen.word_source];
      word_rail         <= candidate_rail[chosen.word_source];
      prop_base         <= chosen.prop_base;
      fine_offset       <= chosen.offset;
      state             <= chosen.state;
      decision_previous <= decision;
      run_length        <= chosen.run_length;
      quiet_count       <= chosen.quiet_count;
      ramp_count        <= chosen.ramp_count;
      counting          <= chosen.counting;
      holding           <= chosen.holding;
      after_slew        <= chosen.after_slew;
      rail_count        <= chosen.rail_count;
      slew_count        <= chosen.slew_count;
      mean_count        <= chosen.mean_count;
      since_slip        <= chosen.since_slip;
      slip_free         <= chosen.slip_free;
      last_slip         <= chosen.last_slip;

      // Quotient of one slip period over the interval
      if (chosen.launch) begin
        dividing        <= 1'b1;
        divide_count    <= 4'd0;
        dividend        <= {1'b0, fine_gain, 6'd0};
        divisor         <= 13'({1'b0, since_slip} + 13'd1);
        remainder       <= 13'd0;
        quotient_bits   <= 20'd0;
        quotient_up     <= chosen.up;
      end else if (chosen.leave_frequency || quotient_ready) begin
        dividing        <= 1'b0;
      end else if (dividing) begin
        divide_count    <= divide_count + 4'd1;
        dividend        <= dividend_next;
        remainder       <= remainder_next;
        quotient_bits   <= quotient_bits_next;
      end

      // Runs of held codes
      if (chosen.sign_change) begin
        last_run_sum    <= run_sum;
        last_run_cycles <= run_cycles;
        run_sum         <= 22'(held);
        run_cycles      <= 6'd1;
      end else if (run_cycles < RUN_MAX) begin
        run_sum         <= run_sum + 22'(held);
        run_cycles      <= run_cycles + 6'd1;
      end

      // Period mean in a pipeline that runs every cycle. A negative sum has a
      // mean below the word range.
      if (period_sum < 0)
        mean_total      <= 18'd0;
      else if (period_sum > BUDGET_MAX)
        mean_total      <= 18'(BUDGET_MAX);
      else
        mean_total      <= 18'(period_sum);
      mean_period       <= (period == 4'd0) ? 4'd1 : period;
      mean_first        <= divide_steps(mean_start, 13, 5);
      mean_second       <= divide_steps(mean_first, 8, 5);
      mean_word         <= mean_second.over ? 14'(WORD_MAX) : mean_last.bits;
    end
  end

endmodule
