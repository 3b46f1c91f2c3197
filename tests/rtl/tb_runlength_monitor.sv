// ------------------------------------------------------------------------------
// tb_runlength_monitor.sv  Run lengths and sign changes of decision patterns
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_runlength_monitor;

  logic       clk      = 1'b0;
  logic       rst_n    = 1'b1;
  logic       load     = 1'b0;
  logic       enable   = 1'b0;
  logic       decision = 1'b0;
  logic [5:0] run_max;
  logic [8:0] changes;
  logic       slewing;

  runlength_monitor dut (.*);

  always #4 clk = ~clk;

  `include "unit_checks.svh"

  // ============================================================================
  // Stimulus
  // ============================================================================

  // One reference cycle, entered 0.5 ns after its rising edge
  task automatic cycle(input logic load_value, input logic enable_value,
                       input logic decision_value);
    load     = load_value;
    enable   = enable_value;
    decision = decision_value;
    @(posedge clk);
    #0.5;
  endtask

  task automatic restart();
    cycle(1'b1, 1'b1, 1'b0);
  endtask

  task automatic hold(input logic value, input int cycles);
    for (int n = 0; n < cycles; n++)
      cycle(1'b0, 1'b1, value);
  endtask

  task automatic alternate(input logic first, input int cycles);
    for (int n = 0; n < cycles; n++)
      cycle(1'b0, 1'b1, first ^ n[0]);
  endtask

  task automatic expect_window(input int run_expected, input int changes_expected,
                               input logic slewing_expected, input string name);
    check(run_max == run_expected,
          $sformatf("%s: longest run %0d (%0d)", name, run_expected, run_max));
    check(changes == changes_expected,
          $sformatf("%s: %0d sign changes (%0d)", name, changes_expected, changes));
    check(slewing == slewing_expected,
          $sformatf("%s: slewing %0b", name, slewing_expected));
  endtask

  // ============================================================================
  // Known answers
  // ============================================================================

  task automatic known_answers();
    check(run_max == 0 && changes == 0 && slewing == 0, "reset values");

    // The first decision after a load is no sign change
    restart();
    for (int n = 0; n < 64; n++)
      hold(n[0], 4);
    expect_window(4, 63, 1'b0, "runs of 4");

    restart();
    alternate(1'b0, 256);
    expect_window(1, 255, 1'b0, "alternating");

    // Slewing threshold at a run of 16
    restart();
    hold(1'b1, 16);
    alternate(1'b0, 240);
    expect_window(16, 240, 1'b1, "run of 16");

    restart();
    hold(1'b1, 15);
    alternate(1'b0, 241);
    expect_window(15, 241, 1'b0, "run of 15");

    // Saturation at 63, then a run continuing into the next window
    restart();
    hold(1'b1, 100);
    alternate(1'b0, 155);
    check(run_max == 0 && changes == 0, "nothing published before the window ends");
    hold(1'b1, 1);
    expect_window(63, 156, 1'b1, "run of 100");
    hold(1'b1, 20);
    alternate(1'b0, 236);
    expect_window(21, 236, 1'b1, "run carried across the boundary");

    // Published values held through the next window
    hold(1'b0, 255);
    expect_window(21, 236, 1'b1, "values held until the window ends");

    // Frozen while the loop is held
    restart();
    hold(1'b1, 10);
    for (int n = 0; n < 40; n++)
      cycle(1'b0, 1'b0, n[0]);
    hold(1'b0, 245);
    check(run_max == 0 && changes == 0 && slewing == 0,
          "held cycles do not count towards the window");
    hold(1'b0, 1);
    expect_window(63, 1, 1'b1, "window with 40 held cycles");

    // Load clears the published values
    restart();
    expect_window(0, 0, 1'b0, "after a load");
  endtask

  // ============================================================================
  // Trace of a stimulus file
  // ============================================================================

  // Each line of the stimulus holds load, enable and the decision. Each line
  // of the trace holds the outputs after the rising edge.
  task automatic trace(input string stimulus_path, input string trace_path);
    int stimulus;
    int output_file;
    int cycles;
    int load_value;
    int enable_value;
    int decision_value;

    open_trace(stimulus_path, trace_path, stimulus, output_file, cycles);
    for (int n = 0; n < cycles; n++) begin
      if ($fscanf(stimulus, "%d %d %d\n", load_value, enable_value, decision_value) != 3)
        $fatal(1, "stimulus %s line %0d unreadable", stimulus_path, n + 2);
      cycle(1'(load_value), 1'(enable_value), 1'(decision_value));
      $fdisplay(output_file, "%0d %0d %0d", run_max, changes, slewing);
    end
    $fclose(stimulus);
    $fclose(output_file);
  endtask

  string stimulus_path;
  string trace_path;

  initial begin
    #0.5 rst_n = 1'b0;
    #4.0 rst_n = 1'b1;

    if ($value$plusargs("stimulus=%s", stimulus_path)) begin
      if (!$value$plusargs("trace=%s", trace_path))
        $fatal(1, "+stimulus needs +trace");
      trace(stimulus_path, trace_path);
      $display("trace written to %s", trace_path);
      $finish;
    end

    known_answers();

    summary();
  end

endmodule
