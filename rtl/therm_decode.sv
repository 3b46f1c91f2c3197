// ------------------------------------------------------------------------------
// therm_decode.sv    Binary codes to thermometer control lines
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module therm_decode (
  input  logic [3:0]  wire_count,
  input  logic [7:0]  fine_code,
  input  logic [5:0]  prop_code,
  output logic [13:0] band,
  output logic [14:0] fseg,
  output logic [15:0] funit,
  output logic [31:0] prop
);

  logic [3:0] segment_count;
  logic [3:0] unit_count;

  assign segment_count = fine_code[7:4];
  assign unit_count    = fine_code[3:0];

  always_comb begin
    for (int i = 0; i < 14; i++)
      band[i] = (wire_count > i);

    for (int i = 0; i < 15; i++)
      fseg[i] = (segment_count > i);

    for (int i = 0; i < 16; i++)
      funit[i] = (unit_count > i);

    for (int i = 0; i < 32; i++)
      prop[i] = (prop_code > i);
  end

endmodule
