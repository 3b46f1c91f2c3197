// ------------------------------------------------------------------------------
// lock_detect.sv     Lock status and loss of lock in tracking
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module lock_detect #(
  parameter int LOCK_CYCLES = 32,
  parameter int LOSS_RUN    = 32
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       load,
  input  logic       enable,
  input  logic       tracking,
  input  logic       tracking_next,
  input  logic       acquisition_next,
  input  logic       fd_state,
  input  logic       step_learned,
  input  logic [5:0] run_next,
  input  logic       freq_flag,
  output logic       lock,
  output logic       lock_seen,
  output logic       lock_hold,    // in acquisition after a step over a learned edge
  output logic       loss
);

  logic [5:0] lock_count;
  logic [5:0] count_next;
  logic       hold_next;
  logic       lock_next;

  // A steady drift that tracking follows makes long runs, so the count asks
  // for fd low alone. It counts edges that find the registered state in
  // tracking, so the bit sets LOCK_CYCLES edges after the shift.
  always_comb begin
    loss = tracking && (run_next >= LOSS_RUN || freq_flag);

    if (!tracking || !tracking_next || fd_state)
      count_next = 6'd0;
    else
      count_next = (lock_count >= LOCK_CYCLES) ? 6'(LOCK_CYCLES) : lock_count + 6'd1;

    // Lock holds through a step whose band edge has been learned
    hold_next = (step_learned || lock_hold) && acquisition_next;
    lock_next = tracking_next ? (lock || count_next >= LOCK_CYCLES) : (lock && hold_next);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock       <= 1'b0;
      lock_seen  <= 1'b0;
      lock_count <= 6'd0;
      lock_hold  <= 1'b0;
    end else if (load) begin
      lock       <= 1'b0;
      lock_seen  <= 1'b0;
      lock_count <= 6'd0;
      lock_hold  <= 1'b0;
    end else if (enable) begin
      lock       <= lock_next;
      lock_seen  <= lock_seen || lock_next;
      lock_count <= count_next;
      lock_hold  <= hold_next;
    end
  end

endmodule
