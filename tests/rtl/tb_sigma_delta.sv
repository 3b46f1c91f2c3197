// ------------------------------------------------------------------------------
// tb_sigma_delta.sv  Mean of the half-unit dither
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_sigma_delta;

  logic        clk    = 1'b0;
  logic        rst_n  = 1'b0;
  logic        enable = 1'b0;
  logic        load   = 1'b0;
  logic [13:0] integral_word;
  logic [13:0] integral_word_next;
  logic [1:0]  dither;
  logic [1:0]  dither_next;

  // The word is held through each window
  assign integral_word_next = integral_word;

  sigma_delta dut (.*);

  always #4 clk = ~clk;

  `include "unit_checks.svh"

  // Dither of the next cycle against the dither it becomes
  logic [1:0] predicted;
  int         next_misses = 0;

  // Sum of the dither over 64 cycles, in half-units
  task automatic window_sum(input int word, output int total, output int low,
                            output int high);
    integral_word = 14'(word);
    total = 0;
    low   = 3;
    high  = 0;
    for (int n = 0; n < 64; n++) begin
      @(negedge clk);
      if (n > 0 && dither !== predicted)
        next_misses++;
      predicted = dither_next;
      total += dither;
      if (dither < low)
        low = dither;
      if (dither > high)
        high = dither;
    end
  endtask

  int words [9] = '{128 * 64, 128 * 64 + 1, 100 * 64 + 21, 37 * 64 + 32,
                    200 * 64 + 63, 0, 17, 254 * 64 + 40, 255 * 64 + 32};
  int total;
  int low;
  int high;
  int held;
  int fraction;

  initial begin
    integral_word = 14'd0;
    repeat (2) @(posedge clk);
    #1 rst_n  = 1'b1;
    enable = 1'b1;

    // Mean equals the fraction, two half-units a fine unit
    foreach (words[k]) begin
      fraction = words[k] % 64;
      window_sum(words[k], total, low, high);
      check(total == 2 * fraction,
            $sformatf("64-cycle sum %0d half-units for word %0d", total, words[k]));
      check(low == fraction / 32, $sformatf("lowest dither for word %0d", words[k]));
      check(high <= fraction / 32 + 1, $sformatf("highest dither for word %0d", words[k]));
    end

    // Frozen while disabled
    integral_word = 14'(60 * 64 + 7);
    @(negedge clk);
    enable = 1'b0;
    held   = dither;
    for (int n = 0; n < 16; n++) begin
      @(negedge clk);
      check(dither == held, "dither frozen while disabled");
    end

    // Load clears the remainder
    enable        = 1'b1;
    integral_word = 14'(60 * 64 + 31);
    @(negedge clk);
    load = 1'b1;
    @(negedge clk);
    load = 1'b0;
    check(dither == 2'd0, "no carry on the first cycle after a load");

    check(next_misses == 0, $sformatf("next-state dither equals the dither after the edge (%0d misses)", next_misses));
    summary();
  end

endmodule
