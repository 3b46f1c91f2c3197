// ------------------------------------------------------------------------------
// tb_gear.sv         Gear shift, ramp, lock and loss of lock
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_gear;

  `include "ctrl_harness.svh"

  // The slip quotients below were worked out for this fine gain, which is
  // written at every start rather than taken from the reset value.
  localparam int GAIN = 3681;

  function automatic int deviation();
    return (dut.prop_base > 16) ? dut.prop_base - 16 : 16 - dut.prop_base;
  endfunction

  // Acquisition codes expected from the decisions alone
  int   expected_word;
  int   expected_prop;
  logic last_decision;
  logic counting;

  // Held codes (1/64 unit) summed over the present and the previous run
  int run_sum;
  int run_cycles;
  int last_run_sum;
  int last_run_cycles;
  int period_sum;
  int period_cycles;

  // Steps like step() and follows the codes and runs the decisions should give
  task automatic step_followed(input logic bb_value, input int n);
    int   held;
    logic sign_change;
    held        = expected_word + 32 * (expected_prop - 16);
    sign_change = (n > 1 && bb_value != last_decision);
    if (sign_change) begin
      period_sum      = run_sum + last_run_sum;
      period_cycles   = run_cycles + last_run_cycles;
      last_run_sum    = run_sum;
      last_run_cycles = run_cycles;
      run_sum         = held;
      run_cycles      = 1;
    end else begin
      run_sum    += held;
      run_cycles += 1;
    end

    counting |= sign_change;
    if (counting)
      expected_word += bb_value ? -16 : 16;
    expected_prop = bb_value ? 8 : 24;
    last_decision = bb_value;
    step(bb_value, 1'b0);
  endtask

  int shift_cycle;
  int lock_cycle;
  int loss_cycle;
  int word;
  int mean;
  int ramp [16];
  logic [3:0] wires;
  logic late;
  logic ok;

  initial begin
    // ==========================================================================
    // Acquisition steps
    // ==========================================================================

    start(4'd7, 8'd128, 8'd100, 1'b1, GAIN);
    check(gear == 1'b0 && lock == 1'b0, "loop starts in acquisition");
    check(integral() == 128 * 64 && dut.prop_base == 16, "codes loaded from the presets");
    word = integral();
    step(1'b1, 1'b0);
    check(dut.prop_base == 8, "early edge lowers the proportional code by 8");
    check(integral() == word, "integral held before the first sign change");
    step(1'b0, 1'b0);
    check(integral() == word + 16 && dut.prop_base == 24,
          "late edge at the first sign change raises both paths");
    step(1'b1, 1'b0);
    check(integral() == word, "early edge lowers the integral by 1/4 unit");

    // Integral held through a pull-in of five
    start(4'd7, 8'd128, 8'd100, 1'b1, GAIN);
    ok = 1'b1;
    for (int n = 1; n <= 5; n++) begin
      step(1'b0, 1'b0);
      ok &= (integral() == 128 * 64 && dut.prop_base == 24);
    end
    check(ok, "integral held through a pull-in of five late edges");
    step(1'b1, 1'b0);
    check(integral() == 128 * 64 - 16, "first sign change starts the integral");

    // A run longer than a start-range pull-in would give is a frequency error
    start(4'd7, 8'd128, 8'd100, 1'b1, GAIN);
    ok = 1'b1;
    for (int n = 1; n <= 10; n++) begin
      step(1'b0, 1'b0);
      ok &= (integral() == 128 * 64);
    end
    check(ok, "integral held through a run of ten");
    step(1'b0, 1'b0);
    check(integral() == 128 * 64 + 16, "integral steps from the eleventh equal decision");
    step(1'b1, 1'b0);
    check(integral() == 128 * 64, "and on at the sign change");

    // A decision taken after one rising edge acts at the next one
    start(4'd7, 8'd128, 8'd100, 1'b1, GAIN);
    bb = 1'b1;
    @(negedge clk);
    #1;
    check(dut.freq_detect.decision == 1'b1 && dut.prop_base == 16,
          "decision captured on the falling edge, codes unchanged");
    @(posedge clk);
    #1;
    check(dut.prop_base == 8, "codes change on the next rising edge");

    // ==========================================================================
    // Frequency state: slip intervals, slew and acquisition
    // ==========================================================================

    // A fast oscillator walks (bb, fd) through 10, 11, 01 and 00, slipping
    // on entry to 11 and to 00, which are a slip period apart.
    warm_start = 1'b0;
    start(4'd7, 8'd128, 8'd100, 1'b1, GAIN);
    check(state == 2'd0, "cold start in the frequency state");
    step(1'b1, 1'b0);
    word = integral();
    step(1'b1, 1'b1);
    check(integral() == word, "first slip has no interval and no correction");
    for (int n = 0; n < 40; n++)
      step(1'b1, 1'b1);
    for (int n = 0; n < 59; n++)
      step(1'b0, 1'b1);
    word = integral();
    step(1'b0, 1'b0);
    check(integral() == word, "the slip launches the quotient, the integral held");
    for (int n = 0; n < 11; n++)
      step(1'b0, 1'b0);
    check(integral() == word, "no correction while the quotient is computed");
    step(1'b0, 1'b0);
    check(integral() == word - (GAIN * 64) / 100,
          $sformatf("fast slips 100 cycles apart lower the word by one period over 100, twelve cycles later (%0d)",
                    integral() - word));

    // The first slip after a landing was timed at the old frequency, so even
    // a slip of the same direction only restarts the interval (R43)
    for (int n = 0; n < 30; n++)
      step(1'b0, 1'b0);
    step(1'b1, 1'b0);
    word = integral();
    step(1'b1, 1'b1);
    check(integral() == word, "a fast slip after the landing moves nothing");
    for (int n = 0; n < 13; n++)
      step(1'b1, 1'b1);
    check(integral() == word, "and launches no quotient");

    // A slip of the other direction restarts the interval
    for (int n = 0; n < 20; n++)
      step(1'b0, 1'b0);
    word = integral();
    step(1'b0, 1'b1);
    check(integral() == word, "reversed slip only restarts the interval");
    for (int n = 0; n < 8; n++)
      step(1'b1, 1'b1);
    word = integral();
    step(1'b1, 1'b0);
    check(integral() == word, "a slow slip nine cycles after the last launches the quotient");
    for (int n = 0; n < 11; n++)
      step(1'b1, 1'b0);
    check(wire_count == 7 && integral() == word, "quotient of the 9-cycle interval computed");

    // 3681 x 64 / 9 = 26176, of which the jump takes three quarters, 19632.
    // That covers three steps of 100 units, and the rest, 432, lands in the
    // word. A band is stepped every other cycle, the word held throughout.
    ok = 1'b1;
    for (int n = 0; n < 3; n++) begin
      step(1'b1, 1'b0);
      ok &= (wire_count == 4'(8 + n) && integral() == word);
      step(1'b1, 1'b0);
      ok &= (wire_count == 4'(8 + n) && integral() == word);
    end
    check(ok, "one band every other cycle while three quarters of the quotient cover the next step");
    step(1'b1, 1'b0);
    check(wire_count == 10 && integral() == word + 432,
          $sformatf("the rest of the jump into the word (%0d)", integral() - word));
    check(state == 2'd0, "still in the frequency state");

    // 128 slip-free cycles with fd high end in a slew against bb
    for (int n = 0; n < 12; n++)
      step(1'b1, 1'b0);
    for (int n = 0; n < 140 && state == 2'd0; n++)
      step(1'b1, 1'b1);
    check(state == 2'd1, "slew after 128 slip-free cycles with fd high");
    check(int'(fine_code) == integral() / 64 - 48, "fine code 48 units below the word");
    word = integral();
    step(1'b1, 1'b1);
    step(1'b1, 1'b0);
    check(state == 2'd1 && integral() == word, "slew holds the integral while bb stays");
    step(1'b0, 1'b0);
    check(state == 2'd2 && int'(fine_code) == integral() / 64,
          "bb change with fd low ends the slew in acquisition");
    warm_start = 1'b1;

    // A phase beyond 2 ns before the first sign change is slewed in
    start(4'd7, 8'd128, 8'd100, 1'b1, GAIN);
    step(1'b0, 1'b0);
    check(state == 2'd2, "acquisition while fd is low");
    step(1'b0, 1'b1);
    check(state == 2'd1 && int'(fine_code) == 128 + 48, "slew when fd is high before a sign change");
    step(1'b1, 1'b0);
    check(state == 2'd2, "slew ends in acquisition");

    // In an end band a short way with less room than the offset goes the
    // long way; elsewhere so does one with less than 33 units, and one with
    // 33 to 47 is clipped to the room
    start(4'd0, 8'd20, 8'd100, 1'b1, GAIN);
    step(1'b1, 1'b0);
    step(1'b1, 1'b1);
    check(state == 2'd1 && int'(fine_code) == integral() / 64 + 48,
          $sformatf("slew up in band 0 with 20 units below the word (%0d)", fine_code));
    start(4'd14, 8'd235, 8'd100, 1'b1, GAIN);
    step(1'b0, 1'b0);
    step(1'b0, 1'b1);
    check(state == 2'd1 && int'(fine_code) == integral() / 64 - 48,
          $sformatf("slew down in band 14 with 20 units above the word (%0d)", fine_code));
    start(4'd0, 8'd60, 8'd100, 1'b1, GAIN);
    step(1'b1, 1'b0);
    step(1'b1, 1'b1);
    check(state == 2'd1 && int'(fine_code) == integral() / 64 - 48,
          $sformatf("slew down in band 0 with 60 units below the word (%0d)", fine_code));
    start(4'd7, 8'd20, 8'd100, 1'b1, GAIN);
    step(1'b1, 1'b0);
    step(1'b1, 1'b1);
    check(state == 2'd1 && int'(fine_code) == integral() / 64 + 48,
          $sformatf("slew up the long way with 20 units of room below the word in band 7 (%0d)",
                    fine_code));
    start(4'd7, 8'd40, 8'd100, 1'b1, GAIN);
    step(1'b1, 1'b0);
    step(1'b1, 1'b1);
    check(state == 2'd1 && fine_code == 8'd0,
          $sformatf("slew clipped at code 0 with 40 units of room in band 7 (%0d)", fine_code));

    // ==========================================================================
    // Shift after the first sign change, 12 quiet cycles and a sign change
    // ==========================================================================

    // Cycle 1 follows the load and is no sign change, so counting starts at 2
    start(4'd7, 8'd128, 8'd100, 1'b1, GAIN);
    shift_cycle = 0;
    for (int n = 1; n <= 40 && shift_cycle == 0; n++) begin
      step(n[0], 1'b0);
      if (gear)
        shift_cycle = n;
    end
    check(shift_cycle == 14, $sformatf("alternating decisions shift at cycle 14 (%0d)", shift_cycle));

    start(4'd7, 8'd128, 8'd100, 1'b1, GAIN);
    shift_cycle = 0;
    for (int n = 1; n <= 40 && shift_cycle == 0; n++) begin
      step(!n[0], 1'b0);
      if (gear)
        shift_cycle = n;
    end
    check(shift_cycle == 14, $sformatf("alternating from a late edge shift at cycle 14 (%0d)", shift_cycle));

    // A pull-in run of four is quiet but comes before the first sign change
    start(4'd7, 8'd128, 8'd100, 1'b1, GAIN);
    shift_cycle = 0;
    for (int n = 1; n <= 40 && shift_cycle == 0; n++) begin
      step((n <= 4) ? 1'b0 : n[0], 1'b0);
      if (gear)
        shift_cycle = n;
    end
    check(shift_cycle == 17, $sformatf("pull-in of four, first sign change at 5, shift at 17 (%0d)", shift_cycle));

    // Runs of three: quiet, sign changes every third cycle
    start(4'd7, 8'd128, 8'd100, 1'b1, GAIN);
    shift_cycle = 0;
    for (int n = 1; n <= 40 && shift_cycle == 0; n++) begin
      step(((n - 1) / 3) % 2, 1'b0);
      if (gear)
        shift_cycle = n;
    end
    check(shift_cycle == 16, $sformatf("runs of three shift at the sign change of cycle 16 (%0d)", shift_cycle));

    // Runs of four with the count reaching 12 inside a run
    start(4'd7, 8'd128, 8'd100, 1'b1, GAIN);
    shift_cycle = 0;
    for (int n = 1; n <= 40 && shift_cycle == 0; n++) begin
      step(((n + 1) / 4) % 2, 1'b0);
      if (gear)
        shift_cycle = n;
    end
    check(shift_cycle == 15, $sformatf("shift waits for the sign change at cycle 15 (%0d)", shift_cycle));

    // A run of five is quiet
    start(4'd7, 8'd128, 8'd100, 1'b1, GAIN);
    for (int n = 1; n <= 10; n++)
      step(n[0], 1'b0);
    for (int n = 1; n <= 5; n++)
      step(1'b1, 1'b0);
    check(gear == 1'b0, "no shift within a run");
    step(1'b0, 1'b0);
    check(gear == 1'b1, "run of five is quiet, shift at the sign change ending it");

    // A run of six restarts the qualification
    start(4'd7, 8'd128, 8'd100, 1'b1, GAIN);
    for (int n = 1; n <= 10; n++)
      step(n[0], 1'b0);
    for (int n = 1; n <= 6; n++)
      step(1'b1, 1'b0);
    shift_cycle = 0;
    for (int n = 1; n <= 40 && shift_cycle == 0; n++) begin
      step(!n[0], 1'b0);
      if (gear)
        shift_cycle = n;
    end
    check(shift_cycle == 13, $sformatf("run of six restarts qualification (%0d)", shift_cycle));

    // An fd transition restarts the qualification
    start(4'd7, 8'd128, 8'd100, 1'b1, GAIN);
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
    // Word at the shift, ramp and tracking steps
    // ==========================================================================

    // Runs of three late and two early edges walk the acquisition triangle
    // up, and the shift comes after a run of three and a run of two.
    start(4'd7, 8'd128, 8'd100, 1'b1, GAIN);
    expected_word   = 128 * 64;
    expected_prop   = 16;
    last_decision   = 1'b0;
    counting        = 1'b0;
    run_sum         = 0;
    run_cycles      = 0;
    last_run_sum    = 0;
    last_run_cycles = 0;
    shift_cycle     = 0;
    for (int n = 1; n <= 40 && shift_cycle == 0; n++) begin
      word = integral();
      step_followed((n - 1) % 5 >= 3, n);
      if (gear)
        shift_cycle = n;
      else
        check(integral() == expected_word && dut.prop_base == expected_prop,
              $sformatf("acquisition codes %0d and %0d at cycle %0d (%0d, %0d)",
                        expected_word, expected_prop, n, integral(), dut.prop_base));
    end

    // Mean rounded to the nearest 1/64 unit
    mean = (2 * period_sum + period_cycles) / (2 * period_cycles);
    check(shift_cycle == 16, $sformatf("drifting triangle shifts at cycle 16 (%0d)", shift_cycle));
    check(last_run_cycles == 2 && period_cycles == 5,
          $sformatf("shift ends runs of 3 and 2 (%0d, %0d)",
                    period_cycles - last_run_cycles, last_run_cycles));
    check(mean == 8253, $sformatf("mean held code of the period, 128.95 units (%0d)", mean));
    check(integral() == word, "integral held on the shift edge");
    check(deviation() == 3, "proportional step 3 on the shift edge");

    // The mean takes four edges, and the ramp's count starts once it is in:
    // ramp steps through cycle 26, tracking steps from 27
    for (int n = 17; n <= 32; n++) begin
      word = integral();
      late = ((n - 1) % 5 < 3);
      step(!late, 1'b0);
      if (n <= 19)
        check(gear && integral() == word,
              $sformatf("integral held while the mean is computed, cycle %0d", n));
      else if (n == 20)
        check(gear && integral() == mean,
              $sformatf("mean loaded four edges after the shift (%0d)", integral()));
      else
        check(gear && integral() - word == (late ? 1 : -1) * (n <= 26 ? 4 : 1),
              $sformatf("integral step %0d/64 at cycle %0d", n <= 26 ? 4 : 1, n));
      check(deviation() == (n <= 26 ? 3 : 1),
            $sformatf("proportional step %0d at cycle %0d", n <= 26 ? 3 : 1, n));
    end

    // Alternating decisions: shift at cycle 14, steps of 3 then 1
    start(4'd7, 8'd128, 8'd100, 1'b1, GAIN);
    for (int n = 1; n <= 13; n++)
      step(n[0], 1'b0);
    check(deviation() == 8 && gear == 1'b0, "acquisition step of 8 before the shift");
    for (int n = 0; n < 16; n++) begin
      word = integral();
      step(n[0], 1'b0);
      ramp[n] = deviation();
      if (n < 4)
        check(gear && integral() == word, $sformatf("integral held at ramp cycle %0d", n));
      else if (n == 4)
        check(gear && integral() == 128 * 64 + 8,
              "mean of 128.0 - 4 and 128.25 + 4 units loaded four edges after the shift");
      else
        check(gear && integral() == word + (n[0] ? (n < 11 ? -4 : -1) : (n < 11 ? 4 : 1)),
              $sformatf("tracking integral step at ramp cycle %0d", n));
    end
    ok = 1'b1;
    for (int n = 0; n < 11; n++)
      ok &= (ramp[n] == 3);
    check(ok, "proportional step 3 through the mean's four edges and 7 ramp cycles after");
    ok = 1'b1;
    for (int n = 11; n < 16; n++)
      ok &= (ramp[n] == 1);
    check(ok, "proportional step 1 after the ramp");

    // ==========================================================================
    // Lock after 32 tracking cycles with fd low
    // ==========================================================================

    start(4'd7, 8'd128, 8'd100, 1'b1, GAIN);
    lock_cycle = 0;
    for (int n = 1; n <= 60 && lock_cycle == 0; n++) begin
      step(n[0], 1'b0);
      if (lock)
        lock_cycle = n;
    end
    check(lock_cycle == 46, $sformatf("lock status after 32 tracking cycles from the shift at 14 (%0d)", lock_cycle));

    // A steady drift that tracking follows makes runs longer than quiet ones
    start(4'd7, 8'd128, 8'd100, 1'b1, GAIN);
    for (int n = 1; n <= 14; n++)
      step(n[0], 1'b0);
    ok = gear;
    for (int n = 0; n < 40; n++)
      step((n % 7) == 0, 1'b0);
    check(ok && lock && gear, "lock set under runs of six in tracking");

    // Runs up to five keep the lock
    ok = 1'b1;
    for (int n = 0; n < 100; n++) begin
      step(((n / 5) % 2) == 0, 1'b0);
      ok &= (lock && gear);
    end
    check(ok, "runs of five keep the lock");

    // ==========================================================================
    // Loss of lock after 32 equal decisions
    // ==========================================================================

    wires      = wire_count;
    loss_cycle = 0;
    for (int n = 1; n <= 40 && loss_cycle == 0; n++) begin
      word = integral();
      step(1'b1, 1'b0);
      if (!gear)
        loss_cycle = n;
    end
    check(loss_cycle == 32, $sformatf("loss of lock at the 32nd equal decision (%0d)", loss_cycle));
    check(lock == 1'b0, "lock status cleared on loss of lock");
    check(deviation() == 8, "acquisition step restored on loss of lock");
    check(wire_count == wires, "band search not restarted");
    check(integral() == word - 16, "integral runs on from the loss edge");
    step(1'b1, 1'b0);
    check(integral() == word - 32, "no pull-in hold after a loss of lock");

    // Requalifies afterwards
    shift_cycle = 0;
    for (int n = 2; n <= 40 && shift_cycle == 0; n++) begin
      step(n[0], 1'b0);
      if (gear)
        shift_cycle = n;
    end
    check(shift_cycle == 14, $sformatf("shift again after loss of lock (%0d)", shift_cycle));

    // ==========================================================================
    // Band step in tracking
    // ==========================================================================

    // The word loaded at the shift, 241.875 units, stays above the threshold
    start(4'd7, 8'd242, 8'd100, 1'b1, GAIN);
    shift_cycle = 0;
    loss_cycle  = 0;
    for (int n = 1; n <= 20 && loss_cycle == 0; n++) begin
      step(!n[0], 1'b0);
      if (gear && shift_cycle == 0)
        shift_cycle = n;
      if (!gear && shift_cycle != 0)
        loss_cycle = n;
    end
    check(shift_cycle == 14, "tracking before the band step");
    check(loss_cycle == 16 && wire_count == 8, "band step in tracking returns to acquisition");
    word = integral();
    step(1'b1, 1'b0);
    check(integral() == word - 16, "no pull-in hold after a band step");
    shift_cycle = 0;
    for (int n = 2; n <= 40 && shift_cycle == 0; n++) begin
      step(n[0], 1'b0);
      if (gear)
        shift_cycle = n;
    end
    // The step edge leaves the count at zero and the next sign change is at 2
    check(shift_cycle == 14, $sformatf("tracking after one qualification period (%0d)", shift_cycle));

    // ==========================================================================
    // Hold inputs
    // ==========================================================================

    start(4'd7, 8'd128, 8'd100, 1'b1, GAIN);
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

    // The holds are registered at the port, so each acts one edge later
    hold_open = 1'b1;
    step(1'b1, 1'b0);
    word = integral();
    wires = wire_count;
    ok = 1'b1;
    for (int n = 1; n <= 40; n++) begin
      step(1'b1, n[0]);
      ok &= (integral() == word && dut.prop_base == 8 && wire_count == wires && gear == 1'b0);
    end
    check(ok, "hold_open freezes every code");
    hold_open = 1'b0;
    step(1'b0, 1'b0);
    check(integral() == word, "hold_open still acts one edge after its release");
    step(1'b0, 1'b0);
    check(integral() == word + 16, "loop resumes after hold_open");

    // A hold within a run keeps the integral moving and the count open, so the
    // quiet cycle that ends the run counts and the shift comes at cycle 19, one
    // later than the hold's own cycles give, because it is registered.
    start(4'd7, 8'd128, 8'd100, 1'b1, GAIN);
    step(1'b1, 1'b0);
    step(1'b0, 1'b0);
    hold_acquisition = 1'b1;
    ok = 1'b1;
    for (int n = 3; n <= 5; n++) begin
      word = integral();
      step(1'b0, 1'b0);
      ok &= (integral() == word + 16);
    end
    check(ok, "integral steps through hold_acquisition after a sign change");
    hold_acquisition = 1'b0;
    word = integral();
    step(1'b0, 1'b0);
    check(integral() == word + 16, "integral steps on after the release");
    shift_cycle = 0;
    for (int n = 7; n <= 40 && shift_cycle == 0; n++) begin
      step(n[0], 1'b0);
      if (gear)
        shift_cycle = n;
    end
    check(shift_cycle == 19, $sformatf("hold_acquisition keeps the count open (%0d)", shift_cycle));

    summary();
  end

endmodule
