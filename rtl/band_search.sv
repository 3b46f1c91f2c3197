// ------------------------------------------------------------------------------
// band_search.sv     Band stepping from integral word excursions
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module band_search #(
  parameter int HIGH_THRESHOLD = 240,
  parameter int LOW_THRESHOLD  = 15,
  parameter int PERSIST_CYCLES = 16,
  parameter int WIRE_MAX       = 14
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         enable,
  input  logic         load,
  input  logic [3:0]   preset_band,
  input  logic [111:0] band_steps,
  input  logic [13:0]  integral_word,
  input  logic         lock_seen,
  output logic [3:0]   wire_count,
  output logic [7:0]   band_step,
  output logic         step_up,
  output logic         step_down,
  output logic         cal_fail
);

  // ============================================================================
  // Excursion persistence
  // ============================================================================

  logic [7:0] integer_part;
  logic       high;
  logic       low;
  logic       direction_up;
  logic [4:0] persist_count;
  logic [4:0] persist_next;
  logic       persisted;
  logic       at_end;
  logic       stepped;
  logic       last_up;
  logic       reversal;
  logic       refused;
  logic [3:0] edge_index;

  assign integer_part = integral_word[13:6];
  assign high         = (integer_part > HIGH_THRESHOLD);
  assign low          = (integer_part < LOW_THRESHOLD);

  always_comb begin
    if (!(high || low))
      persist_next = 5'd0;
    else if (persist_count != 5'd0 && high == direction_up)
      persist_next = persist_count + 5'd1;
    else
      persist_next = 5'd1;

    // A step back before lock means that no band holds the target
    persisted = enable && (persist_next == PERSIST_CYCLES);
    at_end    = high ? (wire_count == WIRE_MAX) : (wire_count == 4'd0);
    reversal  = stepped && (high != last_up) && !lock_seen;
    refused   = at_end || reversal || cal_fail;
    step_up   = persisted && high && !refused;
    step_down = persisted && low && !refused;

    // Step register of the band edge crossed
    edge_index = high ? wire_count : wire_count - 4'd1;
    band_step  = (edge_index < WIRE_MAX) ? band_steps[edge_index * 8 +: 8] : 8'd0;
  end

  // ============================================================================
  // Wire count and flags
  // ============================================================================

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wire_count    <= 4'd7;
      direction_up  <= 1'b0;
      persist_count <= 5'd0;
      stepped       <= 1'b0;
      last_up       <= 1'b0;
      cal_fail      <= 1'b0;
    end else if (load) begin
      wire_count    <= (preset_band > WIRE_MAX) ? 4'(WIRE_MAX) : preset_band;
      direction_up  <= 1'b0;
      persist_count <= 5'd0;
      stepped       <= 1'b0;
      last_up       <= 1'b0;
      cal_fail      <= 1'b0;
    end else if (enable) begin
      direction_up  <= high;
      persist_count <= persisted ? 5'd0 : persist_next;

      if (step_up || step_down) begin
        wire_count <= step_up ? wire_count + 4'd1 : wire_count - 4'd1;
        stepped    <= 1'b1;
        last_up    <= step_up;
      end

      // Band held at the end of the range or on a reversal
      if (persisted && refused)
        cal_fail <= 1'b1;
    end
  end

endmodule
