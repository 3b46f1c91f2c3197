// ------------------------------------------------------------------------------
// tb_therm_decode.sv Exhaustive test of the thermometer decoder
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_therm_decode;

  logic [3:0]  wire_count;
  logic [7:0]  fine_code;
  logic [5:0]  prop_code;
  logic [13:0] band;
  logic [14:0] fseg;
  logic [15:0] funit;
  logic [31:0] prop;

  therm_decode dut (.*);

  `include "unit_checks.svh"

  initial begin
    wire_count = 4'd0;
    fine_code  = 8'd0;
    prop_code  = 6'd0;

    // Band wires
    for (int count = 0; count <= 14; count++) begin
      wire_count = 4'(count);
      #1;
      check(band == 14'((1 << count) - 1), $sformatf("band for wire count %0d", count));
    end

    // Fine segments and units
    for (int code = 0; code <= 255; code++) begin
      fine_code = 8'(code);
      #1;
      check(fseg == 15'((1 << (code / 16)) - 1), $sformatf("fseg for fine code %0d", code));
      check(funit == 16'((1 << (code % 16)) - 1), $sformatf("funit for fine code %0d", code));
      check(16 * $countones(fseg) + $countones(funit) == code,
            $sformatf("ones weight for fine code %0d", code));
    end

    // Proportional lines
    for (int code = 0; code <= 32; code++) begin
      prop_code = 6'(code);
      #1;
      check(prop == 32'((64'd1 << code) - 1), $sformatf("prop for code %0d", code));
    end

    summary();
  end

endmodule
