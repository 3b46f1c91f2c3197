// ------------------------------------------------------------------------------
// freq_detect.sv     Decision capture and quadrant slip detection
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module freq_detect (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              enable,
  input  logic              load,
  input  logic              bb,
  input  logic              fd,
  output logic              decision,
  output logic              fd_state,
  output logic              bb_previous,
  output logic              fd_previous,
  output logic              primed,
  output logic              fd_toggle,
  output logic signed [1:0] slip
);

  // ============================================================================
  // Falling-edge capture
  // ============================================================================

  logic captured;

  // The flops are sampled half a cycle after the reference edge, because the
  // logic's clock tree delay would otherwise race the sense-amp outputs.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      decision <= 1'b0;
      fd_state <= 1'b0;
      captured <= 1'b0;
    end else begin
      decision <= bb;
      fd_state <= fd;
      captured <= 1'b1;
    end
  end

  // An unknown decision would be taken as 0 by the codes below, so a
  // simulation reports it as an error for the bench to act on.
`ifndef SYNTHESIS
  always @(negedge clk) begin
    if (rst_n && ($isunknown(bb) || $isunknown(fd)))
      $error("unknown decision input at %0t: bb = %b, fd = %b", $time, bb, fd);
  end
`endif

  // ============================================================================
  // Previous quadrant
  // ============================================================================

  // A quadrant read while the loop is held or not yet running is never taken
  // as the previous one, because the divided phase then moves freely.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bb_previous <= 1'b0;
      fd_previous <= 1'b0;
      primed      <= 1'b0;
    end else begin
      bb_previous <= decision;
      fd_previous <= fd_state;
      primed      <= captured && enable && !load;
    end
  end

  // ============================================================================
  // Slip decode
  // ============================================================================

  // Only fd transitions between adjacent quadrants count as slips. The bb-only
  // boundary at x = 0 is the lock point, where bb dithers every cycle.
  always_comb begin
    fd_toggle = primed && (fd_state != fd_previous);
    slip      = 2'sd0;

    if (fd_toggle && decision == bb_previous) begin
      if (fd_state == decision)
        slip = -2'sd1;
      else
        slip = 2'sd1;
    end
  end

endmodule
