// ------------------------------------------------------------------------------
// lock_detect.sv     Lock status and loss of lock in tracking
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module lock_detect #(
  parameter int LOCK_QUIET = 32,
  parameter int LOSS_RUN   = 32
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       load,
  input  logic       enable,
  input  logic       tracking,
  input  logic       tracking_next,
  input  logic [5:0] run_next,
  input  logic [5:0] quiet_next,
  input  logic       freq_flag,
  output logic       lock,
  output logic       lock_seen,
  output logic       loss
);

  logic lock_next;

  // A run of equal decisions or a frequency-monitor flag
  assign loss      = tracking && (run_next >= LOSS_RUN || freq_flag);
  assign lock_next = tracking_next && (lock || quiet_next >= LOCK_QUIET);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock      <= 1'b0;
      lock_seen <= 1'b0;
    end else if (load) begin
      lock      <= 1'b0;
      lock_seen <= 1'b0;
    end else if (enable) begin
      lock      <= lock_next;
      lock_seen <= lock_seen || lock_next;
    end
  end

endmodule
