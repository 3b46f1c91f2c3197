// ------------------------------------------------------------------------------
// tb_sigma_delta.sv  Mean of the dithered fine code
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_sigma_delta;

  logic        clk    = 1'b0;
  logic        rst_n  = 1'b0;
  logic        enable = 1'b0;
  logic [13:0] integral_word;
  logic [7:0]  fine_code;

  sigma_delta dut (.*);

  always #4 clk = ~clk;

  int passed = 0;
  int failed = 0;

  task automatic check(input logic condition, input string name);
    if (condition === 1'b1) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s", name);
    end
  endtask

  // Sum of the fine code over 64 cycles, in 1/64 fine units
  task automatic window_sum(input int word, output int total, output int low,
                            output int high);
    integral_word = 14'(word);
    total = 0;
    low   = 255;
    high  = 0;
    for (int n = 0; n < 64; n++) begin
      @(negedge clk);
      total += fine_code;
      if (fine_code < low)
        low = fine_code;
      if (fine_code > high)
        high = fine_code;
    end
  endtask

  int words [8] = '{128 * 64, 128 * 64 + 1, 100 * 64 + 21, 37 * 64 + 32,
                    200 * 64 + 63, 0, 17, 254 * 64 + 40};
  int total;
  int low;
  int high;
  int held;

  initial begin
    integral_word = 14'd0;
    repeat (2) @(posedge clk);
    #1 rst_n  = 1'b1;
    enable = 1'b1;

    // Mean equals the fraction
    foreach (words[k]) begin
      window_sum(words[k], total, low, high);
      check(total == words[k], $sformatf("64-cycle sum %0d for word %0d", total, words[k]));
      check(low == words[k] / 64, $sformatf("lowest code for word %0d", words[k]));
      check(high <= words[k] / 64 + 1, $sformatf("highest code for word %0d", words[k]));
    end

    // Top code saturates
    window_sum(255 * 64 + 32, total, low, high);
    check(low == 255 && high == 255, "code held at 255 with a fraction");

    // Frozen while disabled
    integral_word = 14'(60 * 64 + 32);
    @(negedge clk);
    enable = 1'b0;
    held   = fine_code;
    for (int n = 0; n < 16; n++) begin
      @(negedge clk);
      check(fine_code == held, "code frozen while disabled");
    end

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0 || passed == 0)
      $fatal(1, "unit test failed");
    $finish;
  end

endmodule
