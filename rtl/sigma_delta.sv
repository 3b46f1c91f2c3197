// ------------------------------------------------------------------------------
// sigma_delta.sv     Half-unit dither of the integral fraction
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module sigma_delta (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        load,
  input  logic [13:0] integral_word,
  input  logic [13:0] integral_word_next,
  output logic [1:0]  dither,
  output logic [1:0]  dither_next
);

  // The fraction (1/64 fine unit) is whole half-units in bit 5 and a
  // remainder in 1/32 half-unit, which the accumulator carries out.
  logic [4:0] accumulator;
  logic [4:0] accumulator_next;
  logic [5:0] sum;
  logic [5:0] sum_next;

  assign sum    = {1'b0, accumulator} + {1'b0, integral_word[4:0]};
  assign dither = {1'b0, integral_word[5]} + {1'b0, sum[5]};

  always_comb begin
    if (!rst_n || load)
      accumulator_next = 5'd0;
    else if (enable)
      accumulator_next = sum[4:0];
    else
      accumulator_next = accumulator;

    sum_next    = {1'b0, accumulator_next} + {1'b0, integral_word_next[4:0]};
    dither_next = {1'b0, integral_word_next[5]} + {1'b0, sum_next[5]};
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      accumulator <= 5'd0;
    else
      accumulator <= accumulator_next;
  end

endmodule
