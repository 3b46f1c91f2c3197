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
  logic hold_open_q;
  logic hold_acquisition_q;

  // The holds gate hundreds of flop enables, so they are registered at the
  // port and act one cycle after they are asserted
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      hold_open_q        <= 1'b0;
      hold_acquisition_q <= 1'b0;
    end else begin
      hold_open_q        <= hold_open;
      hold_acquisition_q <= hold_acquisition;
    end
  end

  sequencer sequencer (
    .clk    (clk),
    .rst_n  (reset_n),
    .osc_en (osc_en_q),
    .load   (load),
    .run    (run)
  );

  assign enable = run && !hold_open_q;

  // ============================================================================
  // Detector decode
  // ============================================================================

  logic              decision;
  logic              fd_state;
  logic              bb_previous;
  logic              fd_previous;
  logic              primed;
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
    .fd_state    (fd_state),
    .bb_previous (bb_previous),
    .fd_previous (fd_previous),
    .primed      (primed),
    .fd_toggle (fd_toggle),
    .slip      (slip)
  );

  // ============================================================================
  // Loop filter and band search
  // ============================================================================

  logic [13:0]       integral_word;
  logic              word_high;
  logic              word_low;
  logic [5:0]        prop_base;
  logic signed [6:0] fine_offset;
  logic [123:0]      fine_line_choices;
  logic [127:0]      prop_line_choices;
  logic [1:0]        dither;
  logic [4:0]        accumulator_next;
  logic [1:0]        state_q;
  logic              lock_q;
  logic              lock_seen;
  logic              loss;
  logic              settled;
  logic              leave_frequency;
  logic              quotient_ready;
  logic [17:0]       quotient;
  logic              quotient_up;
  logic [7:0]        recentre;
  logic              end_band;
  logic              busy;
  logic              jump_done;
  logic [12:0]       jump_remainder;
  logic              jump_up;
  logic              step_learned;
  logic              learning;
  logic              learn_write;
  logic [3:0]        learn_edge;
  logic [7:0]        learn_value;
  logic              learn_clear;
  logic [3:0]        clear_edge;
  logic [13:0]       learned;
  logic [111:0]      band_steps;
  logic [12:0]       fine_gain;
  logic              step_up;
  logic              step_down;
  logic              cal_fail_q;
  logic [3:0]        wire_count_q;
  logic [3:0]        wire_count_next;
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
    .bb_previous      (bb_previous),
    .fd_previous      (fd_previous),
    .primed           (primed),
    .step_up          (step_up),
    .step_down        (step_down),
    .recentre         (recentre),
    .end_band         (end_band),
    .busy             (busy),
    .jump_done        (jump_done),
    .jump_remainder   (jump_remainder),
    .jump_up          (jump_up),
    .step_learned     (step_learned),
    .learning         (learning),
    .fine_gain        (fine_gain),
    .freq_flag        (freq_pulse),
    .hold_acquisition (hold_acquisition_q),
    .dither           (dither),
    .accumulator_next (accumulator_next),
    .integral_word    (integral_word),
    .word_high        (word_high),
    .word_low         (word_low),
    .prop_base        (prop_base),
    .fine_offset      (fine_offset),
    .fine_line_choices (fine_line_choices),
    .prop_line_choices (prop_line_choices),
    .state            (state_q),
    .settled          (settled),
    .leave_frequency  (leave_frequency),
    .quotient_ready   (quotient_ready),
    .quotient         (quotient),
    .quotient_up      (quotient_up),
    .lock             (lock_q),
    .lock_seen        (lock_seen),
    .loss             (loss)
  );

  band_search band_search (
    .clk             (clk),
    .rst_n           (reset_n),
    .enable          (enable),
    .load            (load),
    .preset_band     (preset_band),
    .band_steps      (band_steps),
    .integral_word   (integral_word),
    .word_high       (word_high),
    .word_low        (word_low),
    .state           (state_q),
    .hold_acquisition (hold_acquisition_q),
    .lock            (lock_q),
    .lock_seen       (lock_seen),
    .settled         (settled),
    .leave_frequency (leave_frequency),
    .quotient_ready  (quotient_ready),
    .quotient        (quotient),
    .quotient_up     (quotient_up),
    .learned         (learned),
    .wire_count      (wire_count_q),
    .wire_count_next (wire_count_next),
    .end_band        (end_band),
    .recentre        (recentre),
    .step_up         (step_up),
    .step_down       (step_down),
    .busy            (busy),
    .jump_done       (jump_done),
    .jump_remainder  (jump_remainder),
    .jump_up         (jump_up),
    .step_learned    (step_learned),
    .learning        (learning),
    .learn_write     (learn_write),
    .learn_edge      (learn_edge),
    .learn_value     (learn_value),
    .learn_clear     (learn_clear),
    .clear_edge      (clear_edge),
    .cal_fail        (cal_fail_q)
  );

  // ============================================================================
  // Codes
  // ============================================================================

  logic [7:0] fine_code_q;
  logic [5:0] prop_code_q;

  sigma_delta sigma_delta (
    .clk           (clk),
    .rst_n         (reset_n),
    .enable        (enable),
    .load          (load),
    .integral_word (integral_word),
    .dither           (dither),
    .accumulator_next (accumulator_next)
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
    .learn_write     (learn_write),
    .learn_edge      (learn_edge),
    .learn_value     (learn_value),
    .learn_clear     (learn_clear),
    .clear_edge      (clear_edge),
    .fine_gain       (fine_gain),
    .band_steps      (band_steps),
    .learned         (learned),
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

  // Every line leaves from a flop loaded with the next-state code, so the
  // banks see one change a cycle at one clock-to-output delay. The flops reset
  // with rst_n itself, to the reset codes, and each line passes one gate with
  // rst_n as a level, which holds the reset pattern from power-up before any
  // edge of rst_n; rst_n only changes at reset, so the gate makes no code
  // between two others.
  localparam logic [13:0] BAND_RESET  = 14'b00000001111111;
  localparam logic [14:0] FSEG_RESET  = 15'b000000011111111;
  localparam logic [15:0] FUNIT_RESET = 16'd0;
  localparam logic [31:0] PROP_RESET  = 32'h0000ffff;

  // The lines of each pair of captured decisions are decoded from registered
  // state, and the decisions select at the flops
  logic [13:0] band_next;
  logic [14:0] unused_fseg;
  logic [15:0] unused_funit;
  logic [31:0] unused_prop;
  logic [30:0] fine_next;
  logic [31:0] prop_next;

  therm_decode therm_decode (
    .wire_count (wire_count_next),
    .fine_code  (8'd0),
    .prop_code  (6'd0),
    .band       (band_next),
    .fseg       (unused_fseg),
    .funit      (unused_funit),
    .prop       (unused_prop)
  );

  assign fine_next = fine_line_choices[31 * {decision, fd_state} +: 31];
  assign prop_next = prop_line_choices[32 * {decision, fd_state} +: 32];

  logic [13:0] band_q;
  logic [14:0] fseg_q;
  logic [15:0] funit_q;
  logic [31:0] prop_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band_q  <= BAND_RESET;
      fseg_q  <= FSEG_RESET;
      funit_q <= FUNIT_RESET;
      prop_q  <= PROP_RESET;
    end else begin
      band_q  <= band_next;
      fseg_q  <= fine_next[14:0];
      funit_q <= fine_next[30:15];
      prop_q  <= prop_next;
    end
  end

  assign band  = rst_n ? band_q  : BAND_RESET;
  assign fseg  = rst_n ? fseg_q  : FSEG_RESET;
  assign funit = rst_n ? funit_q : FUNIT_RESET;
  assign prop  = rst_n ? prop_q  : PROP_RESET;

endmodule
