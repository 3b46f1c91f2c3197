// ------------------------------------------------------------------------------
// sigma_delta.sv     First-order dither of the integral fraction
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module sigma_delta (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic [13:0] integral_word,
  output logic [7:0]  fine_code
);

  logic [7:0] integer_part;
  logic [5:0] fraction;
  logic [5:0] accumulator;
  logic [6:0] sum;
  logic       carry;

  assign integer_part = integral_word[13:6];
  assign fraction     = integral_word[5:0];
  assign sum          = {1'b0, accumulator} + {1'b0, fraction};
  assign carry        = sum[6];

  // Carry applied in the same cycle
  assign fine_code = (carry && integer_part != 8'd255) ? integer_part + 8'd1
                                                       : integer_part;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      accumulator <= 6'd0;
    else if (enable)
      accumulator <= sum[5:0];
  end

endmodule
