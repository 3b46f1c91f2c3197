// ------------------------------------------------------------------------------
// tb_gear.sv         Gear shift, ramp, lock and loss of lock
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_gear;

  `include "ctrl_harness.svh"

  function automatic int deviation();
    return (prop_code > 16) ? prop_code - 16 : 16 - prop_code;
  endfunction

  int shift_cycle;
  int lock_cycle;
  int loss_cycle;
  int word;
  int ramp [12];
  logic [3:0] wires;
  logic ok;

  initial begin
    // ==========================================================================
    // Acquisition steps
    // ==========================================================================

    start(4'd7, 8'd128, 8'd100);
    check(gear == 1'b0 && lock == 1'b0, "loop starts in acquisition");
    check(integral() == 128 * 64 && prop_code == 16, "codes loaded from the presets");
    word = integral();
    step(1'b1, 1'b0);
    check(integral() == word - 16, "early edge lowers the integral by 1/4 unit");
    check(prop_code == 8, "early edge lowers the proportional code by 8");
    step(1'b0, 1'b0);
    check(integral() == word && prop_code == 24, "late edge raises both paths");

    // ==========================================================================
    // Frequency term on slips
    // ==========================================================================

    start(4'd7, 8'd128, 8'd100);
    step(1'b1, 1'b0);
    word = integral();
    step(1'b1, 1'b1);
    check(integral() == word - 16 - 512, "fast slip (10 to 11) subtracts 8 units");
    word = integral();
    step(1'b1, 1'b0);
    check(integral() == word - 16 + 512, "slow slip (11 to 10) adds 8 units");
    word = integral();
    step(1'b0, 1'b0);
    check(integral() == word + 16, "bb-only boundary adds no frequency term");
    word = integral();
    step(1'b0, 1'b1);
    check(integral() == word + 16 + 512, "slow slip (00 to 01) adds 8 units");

    // ==========================================================================
    // Shift after 12 quiet cycles at a sign change
    // ==========================================================================

    start(4'd7, 8'd128, 8'd100);
    shift_cycle = 0;
    for (int n = 1; n <= 40 && shift_cycle == 0; n++) begin
      step(n[0], 1'b0);
      if (gear)
        shift_cycle = n;
    end
    check(shift_cycle == 13, $sformatf("alternating decisions shift at cycle 13 (%0d)", shift_cycle));

    // Runs of three: quiet, sign changes every third cycle
    start(4'd7, 8'd128, 8'd100);
    shift_cycle = 0;
    for (int n = 1; n <= 40 && shift_cycle == 0; n++) begin
      step(((n - 1) / 3) % 2, 1'b0);
      if (gear)
        shift_cycle = n;
    end
    check(shift_cycle == 13, $sformatf("runs of three shift at the sign change of cycle 13 (%0d)", shift_cycle));

    // Runs of four with the count reaching 12 inside a run
    start(4'd7, 8'd128, 8'd100);
    shift_cycle = 0;
    for (int n = 1; n <= 40 && shift_cycle == 0; n++) begin
      step(((n + 1) / 4) % 2, 1'b0);
      if (gear)
        shift_cycle = n;
    end
    check(shift_cycle == 15, $sformatf("shift waits for the sign change at cycle 15 (%0d)", shift_cycle));

    // A run of five restarts the qualification
    start(4'd7, 8'd128, 8'd100);
    ok = 1'b1;
    for (int n = 1; n <= 10; n++)
      step(n[0], 1'b0);
    for (int n = 1; n <= 5; n++)
      step(1'b1, 1'b0);
    shift_cycle = 0;
    for (int n = 1; n <= 40 && shift_cycle == 0; n++) begin
      step(n[0], 1'b0);
      if (gear)
        shift_cycle = n;
    end
    // The first cycle continues the run, the second starts the count
    check(shift_cycle == 14, $sformatf("run of five restarts qualification (%0d)", shift_cycle));

    // An fd transition restarts the qualification
    start(4'd7, 8'd128, 8'd100);
    for (int n = 1; n <= 10; n++)
      step(n[0], 1'b0);
    step(1'b0, 1'b1);
    step(1'b1, 1'b1);
    step(1'b0, 1'b1);
    check(gear == 1'b0, "no shift across fd transitions");
    shift_cycle = 0;
    for (int n = 1; n <= 40 && shift_cycle == 0; n++) begin
      step(n[0], 1'b1);
      if (gear)
        shift_cycle = n;
    end
    // Two quiet cycles followed the transition
    check(shift_cycle == 11, $sformatf("fd transition restarts qualification (%0d)", shift_cycle));

    // ==========================================================================
    // Proportional ramp and tracking integral step
    // ==========================================================================

    start(4'd7, 8'd128, 8'd100);
    for (int n = 1; n <= 12; n++)
      step(n[0], 1'b0);
    check(deviation() == 8 && gear == 1'b0, "acquisition step of 8 before the shift");
    for (int n = 0; n < 12; n++) begin
      word = integral();
      step(!n[0], 1'b0);
      ramp[n] = deviation();
      check(gear && integral() == word + (n[0] ? 1 : -1),
            $sformatf("tracking integral step at ramp cycle %0d", n));
    end
    ok = 1'b1;
    for (int n = 0; n < 8; n++)
      ok &= (ramp[n] == 3);
    check(ok, "proportional step 3 for the first 8 tracking cycles");
    ok = 1'b1;
    for (int n = 8; n < 12; n++)
      ok &= (ramp[n] == 1);
    check(ok, "proportional step 1 after the ramp");

    // ==========================================================================
    // Lock after 32 quiet cycles
    // ==========================================================================

    start(4'd7, 8'd128, 8'd100);
    lock_cycle = 0;
    for (int n = 1; n <= 60 && lock_cycle == 0; n++) begin
      step(n[0], 1'b0);
      if (lock)
        lock_cycle = n;
    end
    check(lock_cycle == 32, $sformatf("lock status after 32 quiet cycles (%0d)", lock_cycle));

    // Runs up to four keep the lock
    ok = 1'b1;
    for (int n = 0; n < 100; n++) begin
      step((n / 4) % 2, 1'b0);
      ok &= (lock && gear);
    end
    check(ok, "runs of four keep the lock");

    // ==========================================================================
    // Loss of lock after 32 equal decisions
    // ==========================================================================

    wires      = wire_count;
    loss_cycle = 0;
    for (int n = 1; n <= 40 && loss_cycle == 0; n++) begin
      step(1'b1, 1'b0);
      if (!gear)
        loss_cycle = n;
    end
    check(loss_cycle == 32, $sformatf("loss of lock at the 32nd equal decision (%0d)", loss_cycle));
    check(lock == 1'b0, "lock status cleared on loss of lock");
    check(deviation() == 8, "acquisition step restored on loss of lock");
    check(wire_count == wires, "band search not restarted");

    // Requalifies afterwards
    shift_cycle = 0;
    for (int n = 1; n <= 40 && shift_cycle == 0; n++) begin
      step(n[0], 1'b0);
      if (gear)
        shift_cycle = n;
    end
    check(shift_cycle == 14, $sformatf("shift again after loss of lock (%0d)", shift_cycle));

    // ==========================================================================
    // Band step in tracking
    // ==========================================================================

    start(4'd7, 8'd241, 8'd100);
    shift_cycle = 0;
    loss_cycle  = 0;
    for (int n = 1; n <= 20 && loss_cycle == 0; n++) begin
      step(!n[0], 1'b0);
      if (gear && shift_cycle == 0)
        shift_cycle = n;
      if (!gear && shift_cycle != 0)
        loss_cycle = n;
    end
    check(shift_cycle == 13, "tracking before the band step");
    check(loss_cycle == 16 && wire_count == 8, "band step in tracking returns to acquisition");
    shift_cycle = 0;
    for (int n = 1; n <= 40 && shift_cycle == 0; n++) begin
      step(n[0], 1'b0);
      if (gear)
        shift_cycle = n;
    end
    check(shift_cycle == 13, $sformatf("tracking after one qualification period (%0d)", shift_cycle));

    // ==========================================================================
    // Hold inputs
    // ==========================================================================

    start(4'd7, 8'd128, 8'd100);
    hold_acquisition = 1'b1;
    ok = 1'b1;
    for (int n = 1; n <= 60; n++) begin
      step(n[0], 1'b0);
      ok &= (gear == 1'b0 && deviation() == 8);
    end
    check(ok, "hold_acquisition keeps the acquisition gear");
    hold_acquisition = 1'b0;

    for (int n = 1; n <= 5; n++)
      step(1'b1, 1'b0);
    hold_open = 1'b1;
    word = integral();
    wires = wire_count;
    ok = 1'b1;
    for (int n = 1; n <= 40; n++) begin
      step(1'b1, n[0]);
      ok &= (integral() == word && prop_code == 8 && wire_count == wires && gear == 1'b0);
    end
    check(ok, "hold_open freezes every code");
    hold_open = 1'b0;
    step(1'b0, 1'b0);
    check(integral() == word + 16, "loop resumes after hold_open");

    summary();
  end

endmodule
