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
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        load,
  input  logic [3:0]  preset_band,
  input  logic [7:0]  band_step_init,
  input  logic [13:0] integral_word,
  output logic [3:0]  wire_count,
  output logic [7:0]  band_step,
  output logic        step_up,
  output logic        step_down,
  output logic        cal_fail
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

    persisted = enable && (persist_next == PERSIST_CYCLES);
    at_end    = high ? (wire_count == WIRE_MAX) : (wire_count == 4'd0);
    step_up   = persisted && high && !at_end;
    step_down = persisted && low && !at_end;
  end

  // ============================================================================
  // Wire count and flags
  // ============================================================================

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wire_count    <= 4'd7;
      band_step     <= 8'd128;
      direction_up  <= 1'b0;
      persist_count <= 5'd0;
      cal_fail      <= 1'b0;
    end else if (load) begin
      wire_count    <= (preset_band > WIRE_MAX) ? 4'(WIRE_MAX) : preset_band;
      band_step     <= band_step_init;
      direction_up  <= 1'b0;
      persist_count <= 5'd0;
    end else if (enable) begin
      direction_up  <= high;
      persist_count <= persisted ? 5'd0 : persist_next;

      if (step_up)
        wire_count <= wire_count + 4'd1;
      else if (step_down)
        wire_count <= wire_count - 4'd1;

      // Held at the end of the range
      if (persisted && at_end)
        cal_fail <= 1'b1;
    end
  end

endmodule
