// ------------------------------------------------------------------------------
// tb_stream.sv       Codes of clockgen_ctrl for a decision stream
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_stream;

  `include "ctrl_harness.svh"

  localparam int STREAM_MAX = 32768;

  // One line a reference cycle: divided edges (0 to 3), hold_open,
  // hold_acquisition, fd, bb
  logic [5:0] stream [STREAM_MAX];

  string path;
  int    cycles;
  int    band_value;
  int    fine_value;
  int    step_value;
  int    warm_value;
  bit    reset_steps;

  function automatic logic [31:0] therm(input int count, input int width);
    logic [31:0] lines = '0;
    for (int k = 0; k < width; k++)
      lines[k] = (count > k);
    return lines;
  endfunction

  // Divided rising edges 0.5 ns apart, all before the falling reference edge
  // that counts them
  task automatic divided_edges(input logic [1:0] count);
    for (int k = 0; k < int'(count); k++) begin
      div_tap = 1'b1;
      #0.25 div_tap = 1'b0;
      #0.25;
    end
  endtask

  initial begin
    if (!$value$plusargs("stream=%s", path) || !$value$plusargs("cycles=%d", cycles)
        || !$value$plusargs("preset_band=%d", band_value)
        || !$value$plusargs("preset_fine=%d", fine_value)
        || !$value$plusargs("warm_start=%d", warm_value))
      $fatal(1, "usage: +stream=FILE +cycles=N +preset_band=B +preset_fine=F +warm_start=W [+band_step=S]");
    if (cycles < 1 || cycles > STREAM_MAX)
      $fatal(1, "cycles must lie from 1 to %0d", STREAM_MAX);

    // Without +band_step the band-step registers keep their reset values
    reset_steps = !$value$plusargs("band_step=%d", step_value);

    $readmemb(path, stream);
    for (int n = 0; n < cycles; n++)
      if ($isunknown(stream[n]))
        $fatal(1, "stream line %0d of %s is missing or unknown", n + 1, path);

    warm_start = 1'(warm_value);
    start(4'(band_value), 8'(fine_value), 8'(step_value), !reset_steps);

    for (int n = 0; n < cycles; n++) begin
      div_tap = 1'b0;
      #1;
      // From 2 ns after the rising edge
      fork
        divided_edges(stream[n][5:4]);
      join_none
      hold_open        = stream[n][3];
      hold_acquisition = stream[n][2];
      step(stream[n][0], stream[n][1]);
      $display("codes %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %h", n, wire_count, fine_code,
               prop_code, state, gear, lock, cal_fail, freq_flag, dut.integral_word, dut.learned,
               dut.band_steps);
      if (band !== therm(wire_count, 14) || fseg !== therm(fine_code[7:4], 15)
          || funit !== therm(fine_code[3:0], 16) || prop !== therm(prop_code, 32))
        $fatal(1, "control lines differ from the codes at cycle %0d", n);
    end
    $finish;
  end

endmodule
