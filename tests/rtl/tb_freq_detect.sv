// ------------------------------------------------------------------------------
// tb_freq_detect.sv  Slip sign and lock behaviour of the detector decode
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_freq_detect;

  logic              clk   = 1'b0;
  logic              rst_n = 1'b0;
  logic              enable = 1'b1;
  logic              load  = 1'b0;
  logic              bb    = 1'b0;
  logic              fd    = 1'b0;
  logic              decision;
  logic              fd_state;
  logic              bb_previous;
  logic              fd_previous;
  logic              primed;
  logic              fd_toggle;
  logic signed [1:0] slip;

  freq_detect dut (.*);

  always #4 clk = ~clk;

  `include "unit_checks.svh"

  // Quadrants in the order of an early divided edge
  logic [1:0] forward [4] = '{2'b10, 2'b11, 2'b01, 2'b00};

  // Drives one quadrant after a reference edge and returns the decode
  // seen after the falling-edge capture.
  task automatic sample(input logic [1:0] quadrant, output logic signed [1:0] result,
                        output logic toggle);
    @(posedge clk);
    #1 {bb, fd} = quadrant;
    @(negedge clk);
    #1;
    result = slip;
    toggle = fd_toggle;
    check(decision == quadrant[1], "decision follows bb");
  endtask

  logic signed [1:0] result;
  logic              toggle;
  int                fast_count;
  int                slow_count;
  int                spurious;

  initial begin
    // Reset values are not taken as a previous quadrant
    {bb, fd} = 2'b11;
    repeat (2) @(posedge clk);
    #1 rst_n = 1'b1;
    sample(2'b11, result, toggle);
    check(result == 0 && !toggle, "no slip on the first sample");

    // Oscillator fast, divided edge earlier each cycle
    sample(2'b10, result, toggle);
    fast_count = 0;
    spurious   = 0;
    for (int n = 1; n <= 12; n++) begin
      sample(forward[n % 4], result, toggle);
      if (result == -2'sd1)
        fast_count++;
      else if (result != 0)
        spurious++;
      check(result == ((forward[n % 4][0] != forward[(n + 3) % 4][0]) ? -2'sd1 : 2'sd0),
            $sformatf("forward step %0d", n));
    end
    check(fast_count == 6 && spurious == 0, "six fast slips in three rotations");

    // Oscillator slow, divided edge later each cycle
    slow_count = 0;
    spurious   = 0;
    for (int n = 11; n >= 0; n--) begin
      sample(forward[n % 4], result, toggle);
      if (result == 2'sd1)
        slow_count++;
      else if (result != 0)
        spurious++;
    end
    check(slow_count == 6 && spurious == 0, "six slow slips in three rotations");

    // Locked, bb dithers with fd low
    spurious = 0;
    for (int n = 0; n < 40; n++) begin
      sample((n % 3 == 0) ? 2'b00 : 2'b10, result, toggle);
      if (result != 0 || toggle)
        spurious++;
    end
    check(spurious == 0, "no slip or fd transition at lock");

    // Two-quadrant jump is not a slip
    sample(2'b10, result, toggle);
    sample(2'b01, result, toggle);
    check(result == 0 && toggle, "jump across two quadrants gives no slip");

    // Quadrants read while the loop is held are no previous quadrant
    sample(2'b11, result, toggle);
    enable = 1'b0;
    sample(2'b01, result, toggle);
    sample(2'b11, result, toggle);
    check(result == 0 && !toggle, "no slip against a quadrant read in a hold");
    enable = 1'b1;
    sample(2'b10, result, toggle);
    check(result == 2'sd1 && toggle, "slips count again after a hold");

    summary();
  end

endmodule
