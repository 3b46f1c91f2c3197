// ------------------------------------------------------------------------------
// tb_stream.sv       Codes of clockgen_ctrl for a decision stream
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_stream;

  `include "ctrl_harness.svh"

  localparam int STREAM_MAX = 16384;

  // One line a reference cycle: divided edge, hold_open, hold_acquisition, fd, bb
  logic [4:0] stream [STREAM_MAX];

  string path;
  int    cycles;
  int    band_value;
  int    fine_value;
  int    step_value;
  int    warm_value;

  function automatic logic [31:0] therm(input int count, input int width);
    logic [31:0] lines = '0;
    for (int k = 0; k < width; k++)
      lines[k] = (count > k);
    return lines;
  endfunction

  initial begin
    if (!$value$plusargs("stream=%s", path) || !$value$plusargs("cycles=%d", cycles)
        || !$value$plusargs("preset_band=%d", band_value)
        || !$value$plusargs("preset_fine=%d", fine_value)
        || !$value$plusargs("band_step=%d", step_value)
        || !$value$plusargs("warm_start=%d", warm_value))
      $fatal(1, "usage: +stream=FILE +cycles=N +preset_band=B +preset_fine=F +band_step=S +warm_start=W");
    if (cycles < 1 || cycles > STREAM_MAX)
      $fatal(1, "cycles must lie from 1 to %0d", STREAM_MAX);

    $readmemb(path, stream);
    for (int n = 0; n < cycles; n++)
      if ($isunknown(stream[n]))
        $fatal(1, "stream line %0d of %s is missing or unknown", n + 1, path);

    warm_start = 1'(warm_value);
    start(4'(band_value), 8'(fine_value), 8'(step_value));

    for (int n = 0; n < cycles; n++) begin
      // A divided edge 1 ns after the rising edge, counted at the falling one
      div_tap = 1'b0;
      #1 div_tap = stream[n][4];
      hold_open        = stream[n][3];
      hold_acquisition = stream[n][2];
      step(stream[n][0], stream[n][1]);
      $display("codes %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", n, wire_count, fine_code,
               prop_code, state, gear, lock, cal_fail, freq_flag, dut.integral_word, dut.learned);
      if (band !== therm(wire_count, 14) || fseg !== therm(fine_code[7:4], 15)
          || funit !== therm(fine_code[3:0], 16) || prop !== therm(prop_code, 32))
        $fatal(1, "control lines differ from the codes at cycle %0d", n);
    end
    $finish;
  end

endmodule
