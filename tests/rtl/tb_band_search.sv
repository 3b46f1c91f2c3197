// ------------------------------------------------------------------------------
// tb_band_search.sv  Band steps, recentring and calibration failure
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_band_search;

  `include "ctrl_harness.svh"

  // The integral holds in acquisition until the first sign change after a
  // load, so the opposite decision comes first.
  task automatic open_integral(input logic bb_value);
    step(!bb_value, 1'b0);
    step(bb_value, 1'b0);
  endtask

  // Drives one constant decision until the wire count moves or the cycle
  // limit runs out; returns the cycles spent above or below the threshold.
  task automatic drive_until_step(input logic bb_value, input int limit,
                                  output int excursion, output int word_before,
                                  output int word_after, output logic [3:0] wires_before);
    open_integral(bb_value);
    excursion    = 0;
    wires_before = wire_count;
    word_before  = integral();
    for (int n = 0; n < limit && wire_count == wires_before; n++) begin
      if (dut.integral_word[13:6] > 240 || dut.integral_word[13:6] < 15)
        excursion++;
      word_before = integral();
      step(bb_value, 1'b0);
    end
    word_after = integral();
  endtask

  // Alternating decisions hold the integral word in place
  task automatic dither(input int cycles, output int steps);
    logic [3:0] wires;
    wires = wire_count;
    steps = 0;
    for (int n = 0; n < cycles; n++) begin
      step(n[0], 1'b0);
      if (wire_count != wires)
        steps++;
      wires = wire_count;
    end
  endtask

  int excursion;
  int word_before;
  int word_after;
  int steps;
  logic [3:0] wires_before;

  initial begin
    // Step up and recentre
    start(4'd7, 8'd236, 8'd100);
    drive_until_step(1'b0, 200, excursion, word_before, word_after, wires_before);
    check(wires_before == 7 && wire_count == 8, "wire count steps up from 7 to 8");
    check(excursion == 16, $sformatf("step up after 16 high cycles (%0d)", excursion));
    check(word_after == word_before - 100 * 64, "integral recentres down by the band step alone");
    check(state == 2'd0 && int'(fine_code) == word_after / 64,
          "frequency state after a band step in acquisition");
    step(1'b0, 1'b0);
    check(integral() == word_after && int'(fine_code) == word_after / 64,
          "integral held in the frequency state after the recentre");
    check(cal_fail == 1'b0, "no calibration failure on a step up");

    // No ping-pong at the widest band step
    start(4'd7, 8'd238, 8'd225);
    drive_until_step(1'b0, 200, excursion, word_before, word_after, wires_before);
    check(wire_count == 8, "step up with a band step of 225");
    check(word_after == word_before - 225 * 64, "recentre by 225 fine units");
    dither(200, steps);
    check(steps == 0 && wire_count == 8, "no step back after the widest recentre");

    // Step down and recentre
    start(4'd7, 8'd19, 8'd90);
    drive_until_step(1'b1, 200, excursion, word_before, word_after, wires_before);
    check(wires_before == 7 && wire_count == 6, "wire count steps down from 7 to 6");
    check(excursion == 16, $sformatf("step down after 16 low cycles (%0d)", excursion));
    check(word_after == word_before + 90 * 64, "integral recentres up by the band step alone");
    dither(200, steps);
    check(steps == 0 && wire_count == 6, "no step back after a step down");

    // Interrupted excursions do not count
    start(4'd7, 8'd240, 8'd100);
    step(1'b1, 1'b0);
    for (int n = 0; n < 4; n++)
      step(1'b0, 1'b0);
    check(integral() == 241 * 64, "integral word just above the threshold");
    for (int n = 0; n < 200; n++)
      step(!n[0], 1'b0);
    check(wire_count == 7, "no step while the excursion is interrupted every cycle");

    // A refused step past the top sets no flag; the end-band time-out does
    start(4'd14, 8'd236, 8'd100);
    open_integral(1'b0);
    for (int n = 0; n < 200; n++)
      step(1'b0, 1'b0);
    check(wire_count == 14, "wire count holds at 14");
    check(cal_fail == 1'b0, "no calibration failure from a refused step past the top");
    check(integral() == 16383, "integral word saturates without a recentre");
    for (int n = 0; n < 2048 && cal_fail == 1'b0; n++)
      step(1'b0, 1'b0);
    check(cal_fail == 1'b1, "calibration failure after 2,048 cycles in the top band");
    for (int n = 0; n < 60; n++)
      step(1'b1, 1'b0);
    check(cal_fail == 1'b1, "calibration failure is sticky");

    // The same at the bottom
    start(4'd0, 8'd19, 8'd100);
    check(cal_fail == 1'b0, "reset clears the calibration failure");
    open_integral(1'b1);
    for (int n = 0; n < 200; n++)
      step(1'b1, 1'b0);
    check(wire_count == 0, "wire count holds at 0");
    check(cal_fail == 1'b0, "no calibration failure from a refused step past the bottom");
    check(integral() == 0, "integral word saturates at zero");
    for (int n = 0; n < 2048 && cal_fail == 1'b0; n++)
      step(1'b1, 1'b0);
    check(cal_fail == 1'b1, "calibration failure after 2,048 cycles in the bottom band");

    // One step back before lock is taken, a second is refused and flagged.
    // Acquisition is held so that the integral moves the word between steps.
    start(4'd7, 8'd236, 8'd100);
    hold_acquisition = 1'b1;
    drive_until_step(1'b0, 200, excursion, word_before, word_after, wires_before);
    check(wire_count == 8 && cal_fail == 1'b0, "step up from 7 to 8");
    for (int n = 0; n < 800 && wire_count == 8; n++)
      step(1'b1, 1'b0);
    check(wire_count == 7 && cal_fail == 1'b0, "a first step back before lock is taken");
    for (int n = 0; n < 800 && cal_fail == 1'b0; n++)
      step(1'b0, 1'b0);
    check(cal_fail == 1'b1, "a step back of a step back before lock flags a calibration failure");
    check(wire_count == 7, "band held at 7 on the second reversal");
    for (int n = 0; n < 100; n++)
      step(1'b0, 1'b0);
    check(wire_count == 7, "no band step after the failure");
    hold_acquisition = 1'b0;

    // Preset band beyond the range
    start(4'd15, 8'd128, 8'd100);
    check(wire_count == 14, "preset band limited to 14");

    summary();
  end

endmodule
