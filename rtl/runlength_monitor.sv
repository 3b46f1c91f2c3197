// ------------------------------------------------------------------------------
// runlength_monitor.sv  Decision runs and sign changes per window
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module runlength_monitor #(
  parameter int WINDOW_CYCLES = 256,
  parameter int SLEW_RUN      = 16
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       load,
  input  logic       enable,
  input  logic       decision,
  output logic [5:0] run_max,
  output logic [8:0] changes,
  output logic       slewing
);

  localparam int WINDOW_BITS = (WINDOW_CYCLES > 1) ? $clog2(WINDOW_CYCLES) : 1;

  // ============================================================================
  // Runs and changes
  // ============================================================================

  logic                   decision_previous;
  logic [5:0]             run_length;
  logic [5:0]             run_next;
  logic [5:0]             window_max;
  logic [5:0]             max_next;
  logic [8:0]             window_changes;
  logic [8:0]             changes_next;
  logic [WINDOW_BITS-1:0] window_cycle;
  logic                   window_end;
  logic                   sign_change;

  // A run that crosses a window boundary counts at its whole length in the
  // new window, so a steady slew shows in every window it spans.
  always_comb begin
    sign_change = (run_length != 6'd0) && (decision != decision_previous);

    if (sign_change)
      run_next = 6'd1;
    else if (run_length == 6'd63)
      run_next = 6'd63;
    else
      run_next = run_length + 6'd1;

    max_next     = (run_next > window_max) ? run_next : window_max;
    changes_next = (sign_change && window_changes != 9'd511) ? window_changes + 9'd1
                                                             : window_changes;
    window_end   = (window_cycle == WINDOW_BITS'(WINDOW_CYCLES - 1));
  end

  // ============================================================================
  // State
  // ============================================================================

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      decision_previous <= 1'b0;
      run_length        <= 6'd0;
      window_max        <= 6'd0;
      window_changes    <= 9'd0;
      window_cycle      <= '0;
      run_max           <= 6'd0;
      changes           <= 9'd0;
      slewing           <= 1'b0;
    end else if (load) begin
      run_length        <= 6'd0;
      window_max        <= 6'd0;
      window_changes    <= 9'd0;
      window_cycle      <= '0;
      run_max           <= 6'd0;
      changes           <= 9'd0;
      slewing           <= 1'b0;
    end else if (enable) begin
      decision_previous <= decision;
      run_length        <= run_next;

      if (window_end) begin
        run_max        <= max_next;
        changes        <= changes_next;
        slewing        <= (max_next >= 6'(SLEW_RUN));
        window_max     <= 6'd0;
        window_changes <= 9'd0;
        window_cycle   <= '0;
      end else begin
        window_max     <= max_next;
        window_changes <= changes_next;
        window_cycle   <= window_cycle + 1'b1;
      end
    end
  end

endmodule
