// ------------------------------------------------------------------------------
// regfile.sv         APB register block of the loop logic
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module regfile (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         psel,
  input  logic         penable,
  input  logic         pwrite,
  input  logic [5:0]   paddr,
  input  logic [15:0]  pwdata,
  output logic [15:0]  prdata,
  input  logic [1:0]   state,
  input  logic         lock,
  input  logic         cal_fail,
  input  logic [3:0]   wire_count,
  input  logic         freq_flag_pulse,
  input  logic         loss_pulse,
  input  logic         slewing,
  input  logic [7:0]   fine_code,
  input  logic [5:0]   prop_code,
  input  logic [11:0]  freq_count,
  input  logic [15:0]  freq_flag_count,
  input  logic [5:0]   run_max,
  input  logic [8:0]   run_changes,
  input  logic         learn_write,
  input  logic [3:0]   learn_edge,
  input  logic [7:0]   learn_value,
  input  logic         learn_clear,
  input  logic [3:0]   clear_edge,
  output logic [12:0]  fine_gain,
  output logic [111:0] band_steps,
  output logic [13:0]  learned,
  output logic         freq_flag,
  output logic         clip_flag,
  output logic         loss_flag
);

  // ============================================================================
  // Map
  // ============================================================================

  localparam logic [5:0] STATUS      = 6'h00;
  localparam logic [5:0] FINE_GAIN   = 6'h01;
  localparam logic [5:0] CODES       = 6'h02;
  localparam logic [5:0] FREQ_COUNT  = 6'h03;
  localparam logic [5:0] FREQ_FLAGS  = 6'h04;
  localparam logic [5:0] RUN_MAX     = 6'h05;
  localparam logic [5:0] RUN_CHANGES = 6'h06;
  localparam logic [5:0] LEARNED     = 6'h07;
  localparam logic [5:0] BAND_STEP   = 6'h10;
  localparam int         BAND_EDGES  = 14;

  localparam int FINE_GAIN_RESET = 3280;
  localparam int FINE_GAIN_MIN   = 1024;
  localparam int FINE_GAIN_MAX   = 8191;
  localparam int STEP_MIN        = 15;
  localparam int STEP_MAX        = 225;

  // Typical band table, step k at [8k+7:8k]
  localparam logic [111:0] BAND_TABLE = {
    8'd78, 8'd77, 8'd84, 8'd80, 8'd84, 8'd87, 8'd98,
    8'd95, 8'd109, 8'd101, 8'd103, 8'd103, 8'd133, 8'd120
  };

  // ============================================================================
  // Write decode and clipping
  // ============================================================================

  logic        write;
  logic        read;
  logic        status_write;
  logic        gain_write;
  logic        step_write;
  logic [12:0] gain_value;
  logic [7:0]  step_value;
  logic        gain_clipped;
  logic        step_clipped;
  logic        clip_set;

  assign write        = psel && penable && pwrite;
  assign read         = psel && penable && !pwrite;
  assign status_write = write && (paddr == STATUS);
  assign gain_write   = write && (paddr == FINE_GAIN);
  assign step_write   = write && (paddr >= BAND_STEP) && (paddr < BAND_STEP + 6'(BAND_EDGES));

  // The whole 16-bit word is compared, so a value beyond the field's width
  // clips to the top rather than wrapping.
  assign gain_clipped = (pwdata < 16'(FINE_GAIN_MIN)) || (pwdata > 16'(FINE_GAIN_MAX));
  assign gain_value   = (pwdata < 16'(FINE_GAIN_MIN)) ? 13'(FINE_GAIN_MIN)
                      : (pwdata > 16'(FINE_GAIN_MAX)) ? 13'(FINE_GAIN_MAX)
                      : pwdata[12:0];

  assign step_clipped = (pwdata < 16'(STEP_MIN)) || (pwdata > 16'(STEP_MAX));
  assign step_value   = (pwdata < 16'(STEP_MIN)) ? 8'(STEP_MIN)
                      : (pwdata > 16'(STEP_MAX)) ? 8'(STEP_MAX)
                      : pwdata[7:0];

  assign clip_set = (gain_write && gain_clipped) || (step_write && step_clipped);

  // ============================================================================
  // Registers
  // ============================================================================

  // A sticky flag raised in the same cycle as a write of 1 to its bit stays
  // set, so no event is lost to a clear.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fine_gain  <= 13'(FINE_GAIN_RESET);
      band_steps <= BAND_TABLE;
      learned    <= 14'd0;
      freq_flag  <= 1'b0;
      clip_flag  <= 1'b0;
      loss_flag  <= 1'b0;
    end else begin
      if (gain_write)
        fine_gain <= gain_value;

      // A register write wins over a learned value in the same cycle, and
      // clears the learned bit, because the value is then the writer's
      for (int k = 0; k < BAND_EDGES; k++) begin
        if (step_write && paddr == BAND_STEP + 6'(k)) begin
          band_steps[8 * k +: 8] <= step_value;
          learned[k]             <= 1'b0;
        end else if (learn_write && learn_edge == 4'(k)) begin
          band_steps[8 * k +: 8] <= learn_value;
          learned[k]             <= 1'b1;
        end else if (learn_clear && clear_edge == 4'(k)) begin
          learned[k]             <= 1'b0;
        end
      end

      freq_flag <= freq_flag_pulse || (freq_flag && !(status_write && pwdata[8]));
      clip_flag <= clip_set || (clip_flag && !(status_write && pwdata[10]));
      loss_flag <= loss_pulse || (loss_flag && !(status_write && pwdata[11]));
    end
  end

  // ============================================================================
  // Read data
  // ============================================================================

  logic [15:0] selected;

  always_comb begin
    selected = 16'd0;
    case (paddr)
      STATUS:      selected = {4'd0, loss_flag, clip_flag, slewing, freq_flag,
                               wire_count, cal_fail, lock, state};
      FINE_GAIN:   selected = {3'd0, fine_gain};
      CODES:       selected = {2'd0, prop_code, fine_code};
      FREQ_COUNT:  selected = {4'd0, freq_count};
      FREQ_FLAGS:  selected = freq_flag_count;
      RUN_MAX:     selected = {9'd0, slewing, run_max};
      RUN_CHANGES: selected = {7'd0, run_changes};
      LEARNED:     selected = {2'd0, learned};
      default: begin
        for (int k = 0; k < BAND_EDGES; k++)
          if (paddr == BAND_STEP + 6'(k))
            selected = {8'd0, band_steps[8 * k +: 8]};
      end
    endcase

    prdata = read ? selected : 16'd0;
  end

endmodule
