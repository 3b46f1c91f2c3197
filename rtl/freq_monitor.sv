// ------------------------------------------------------------------------------
// freq_monitor.sv    Divided edges counted over reference windows
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module freq_monitor #(
  parameter int WINDOW_CYCLES = 1024,
  parameter int EXPECTED      = 1024,   // divided edges in a window
  parameter int TOLERANCE     = 3
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        load,
  input  logic        div_tap,
  input  logic        active,
  output logic        flag,
  output logic [11:0] count,
  output logic [15:0] flag_count
);

  localparam int WINDOW_BITS = (WINDOW_CYCLES > 1) ? $clog2(WINDOW_CYCLES) : 1;

  // ============================================================================
  // Gray count in the divided domain
  // ============================================================================

  logic [11:0] div_binary;
  logic [11:0] div_binary_next;
  logic [11:0] div_gray;

  assign div_binary_next = div_binary + 12'd1;

  // The Gray word comes straight from flops, so at most one bit is moving
  // when the reference domain samples it.
  always_ff @(posedge div_tap or negedge rst_n) begin
    if (!rst_n) begin
      div_binary <= 12'd0;
      div_gray   <= 12'd0;
    end else begin
      div_binary <= div_binary_next;
      div_gray   <= div_binary_next ^ (div_binary_next >> 1);
    end
  end

  // ============================================================================
  // Synchroniser
  // ============================================================================

  logic [11:0] gray_first;
  logic [11:0] gray_second;
  logic [11:0] synced;

  // At lock the divided edge sits close to the rising reference edge, so the
  // first stage samples on the falling edge, half a period away from it.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      gray_first <= 12'd0;
    else
      gray_first <= div_gray;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      gray_second <= 12'd0;
    else
      gray_second <= gray_first;
  end

  // Each bit from its own parity tree rather than a chain down the word,
  // which is too long for one cycle at the slow corner
  function automatic logic [11:0] gray_to_binary(input logic [11:0] gray);
    logic [11:0] binary;
    for (int i = 0; i < 12; i++)
      binary[i] = ^(gray >> i);
    return binary;
  endfunction

  assign synced = gray_to_binary(gray_second);

  // ============================================================================
  // Window
  // ============================================================================

  logic [WINDOW_BITS-1:0] window_cycle;
  logic [11:0]            window_start;
  logic [11:0]            difference;
  logic                   window_end;
  logic                   off_target;

  always_comb begin
    difference = synced - window_start;
    window_end = (window_cycle == WINDOW_BITS'(WINDOW_CYCLES - 1));
    off_target = (difference >= 12'(EXPECTED + TOLERANCE))
              || (difference <= 12'(EXPECTED - TOLERANCE));
  end

  // A window restarts on every cycle that active is low, so the first one
  // after entry to tracking begins at the edge of the state change.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      window_cycle <= '0;
      window_start <= 12'd0;
      count        <= 12'd0;
      flag         <= 1'b0;
      flag_count   <= 16'd0;
    end else if (load) begin
      window_cycle <= '0;
      window_start <= synced;
      count        <= 12'd0;
      flag         <= 1'b0;
      flag_count   <= 16'd0;
    end else begin
      // Flagged windows are counted from the registered flag, a cycle after
      // it, which keeps the comparison and the increment in separate cycles
      if (flag && flag_count != 16'hFFFF)
        flag_count <= flag_count + 16'd1;

      if (!active) begin
        window_cycle <= '0;
        window_start <= synced;
        flag         <= 1'b0;
      end else if (window_end) begin
        window_cycle <= '0;
        window_start <= synced;
        count        <= difference;
        flag         <= off_target;
      end else begin
        window_cycle <= window_cycle + 1'b1;
        flag         <= 1'b0;
      end
    end
  end

endmodule
