// ------------------------------------------------------------------------------
// tb_freq_monitor.sv  Window counts, flags and restarts of the monitor
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_freq_monitor;

  logic        clk     = 1'b0;
  logic        rst_n   = 1'b1;
  logic        load    = 1'b0;
  logic        div_tap = 1'b0;
  logic        active  = 1'b0;
  logic        flag;
  logic [11:0] count;
  logic [15:0] flag_count;

  freq_monitor dut (.*);

  // Windows of two cycles with no divided edge flag every window
  logic        short_active = 1'b0;
  logic        short_flag;
  logic [11:0] short_count;
  logic [15:0] short_flag_count;

  freq_monitor #(.WINDOW_CYCLES(2)) short_window (
    .clk        (clk),
    .rst_n      (rst_n),
    .load       (1'b0),
    .div_tap    (1'b0),
    .active     (short_active),
    .flag       (short_flag),
    .count      (short_count),
    .flag_count (short_flag_count)
  );

  always #4 clk = ~clk;

  `include "unit_checks.svh"

  // ============================================================================
  // Stimulus
  // ============================================================================

  // Divided rising edges so far, and their number at the last falling edge
  int edges      = 0;
  int edges_fall = 0;

  always @(negedge clk)
    edges_fall = edges;

  task automatic pulse();
    div_tap = 1'b1;
    edges++;
    #0.5 div_tap = 1'b0;
  endtask

  // One reference cycle, entered 0.5 ns after its rising edge. Divided edges
  // rise at 1.0 and 2.5 ns (early, before the falling edge) and at 4.5 and
  // 6.0 ns (late, after it), so none coincides with a clock edge.
  task automatic cycle(input logic load_value, input logic active_value,
                       input int early, input int late);
    load   = load_value;
    active = active_value;
    #0.5;
    if (early >= 1)
      pulse();
    else
      #0.5;
    #1.0;
    if (early >= 2)
      pulse();
    else
      #0.5;
    #1.5;
    if (late >= 1)
      pulse();
    else
      #0.5;
    #1.0;
    if (late >= 2)
      pulse();
    @(posedge clk);
    #0.5;
  endtask

  // A free-running divided clock. The extra picosecond keeps every edge off
  // the falling clock edges for periods that are whole multiples of 40 ps.
  task automatic free_running(input int period_ps);
    #0.001;
    forever begin
      #(period_ps / 2000.0);
      div_tap = 1'b1;
      edges++;
      #(period_ps / 2000.0);
      div_tap = 1'b0;
    end
  endtask

  // ============================================================================
  // Known answers
  // ============================================================================

  // A whole window from the rise of active, one edge a cycle and offset edges
  // more (two in a cycle) or fewer (none) in its middle
  task automatic window(input int offset, output int counted, output logic flagged,
                        output int early_pulses, output logic flag_after);
    int edges_now;
    cycle(1'b0, 1'b0, 1, 0);
    early_pulses = 0;
    for (int n = 0; n < 1024; n++) begin
      edges_now = 1;
      if (n >= 500 && n < 500 + (offset < 0 ? -offset : offset))
        edges_now = (offset > 0) ? 2 : 0;
      cycle(1'b0, 1'b1, edges_now, 0);
      if (n < 1023 && flag)
        early_pulses++;
    end
    counted = count;
    flagged = flag;
    cycle(1'b0, 1'b1, 1, 0);
    flag_after = flag;
  endtask

  task automatic known_answers();
    int         counted;
    logic       flagged;
    logic       flag_after;
    int         early_pulses;
    int         offsets [5] = '{0, 3, -3, 2, -2};
    logic       expected [5] = '{1'b0, 1'b1, 1'b1, 1'b0, 1'b0};
    int         held;
    int         published;

    // Reset values
    check(count == 0 && flag == 0 && flag_count == 0, "reset values");

    // Threshold of three counts
    foreach (offsets[k]) begin
      window(offsets[k], counted, flagged, early_pulses, flag_after);
      check(counted == 1024 + offsets[k],
            $sformatf("window with %0d edges counts %0d", 1024 + offsets[k], counted));
      check(flagged == expected[k],
            $sformatf("window with %0d edges flagged %0b", 1024 + offsets[k], flagged));
      check(early_pulses == 0 && flag_after == 0,
            $sformatf("flag of the %0d-edge window lasts one cycle", 1024 + offsets[k]));
    end
    check(flag_count == 2, $sformatf("two windows flagged (%0d)", flag_count));

    // Restart on the rise of active
    for (int n = 0; n < 600; n++)
      cycle(1'b0, 1'b1, (n >= 100 && n < 105) ? 2 : 1, 0);
    for (int n = 0; n < 3; n++)
      cycle(1'b0, 1'b0, 1, 0);
    held = -1;
    published = -1;
    for (int n = 1; n <= 1100; n++) begin
      cycle(1'b0, 1'b1, 1, 0);
      if (n == 1023)
        held = count;
      if (flag && published < 0)
        published = n;
      if (n == 1024)
        counted = count;
    end
    check(held == 1022, $sformatf("count held through the restarted window (%0d)", held));
    check(counted == 1024, $sformatf("restarted window counts 1024 (%0d)", counted));
    check(published == -1, "no flag from edges before the restart");
    check(flag_count == 2, "flag count unchanged across the restart");

    // Edges placed after the falling clock edge
    cycle(1'b0, 1'b0, 0, 1);
    cycle(1'b0, 1'b0, 0, 1);
    for (int n = 0; n < 1024; n++)
      cycle(1'b0, 1'b1, 0, 1);
    check(count == 1024 && flag == 0, $sformatf("late edges count 1024 (%0d)", count));

    // Load clears the window and the flag count
    cycle(1'b1, 1'b1, 0, 1);
    check(count == 0 && flag == 0 && flag_count == 0, "load clears count and flag count");

    // Offsets of 0.5 % in both directions on a free-running divided clock
    for (int sign = 0; sign < 2; sign++) begin
      fork
        free_running(sign == 0 ? 7960 : 8040);
      join_none
      for (int n = 0; n < 20; n++)
        cycle(1'b0, 1'b0, 0, 0);
      published = -1;
      for (int n = 1; n <= 1024; n++) begin
        cycle(1'b0, 1'b1, 0, 0);
        if (flag && published < 0) begin
          published = n;
          counted   = count;
        end
      end
      disable fork;
      div_tap = 1'b0;
      check(published == 1024,
            $sformatf("0.5 %% offset %s flagged at the end of the first window (%0d)",
                      sign == 0 ? "up" : "down", published));
      if (sign == 0)
        check(counted == 1029 || counted == 1030,
              $sformatf("0.5 %% fast counts 1029 or 1030 (%0d)", counted));
      else
        check(counted == 1018 || counted == 1019,
              $sformatf("0.5 %% slow counts 1018 or 1019 (%0d)", counted));
    end
    // A flagged window is counted a cycle after its flag
    cycle(1'b0, 1'b0, 0, 0);
    check(flag_count == 2, $sformatf("both offsets counted (%0d)", flag_count));

    // Flag count saturates
    short_active = 1'b1;
    repeat (2 * 65535 + 1) @(posedge clk);
    #0.5;
    check(short_flag_count == 16'hFFFF && short_count == 0,
          $sformatf("short windows counted to 65535 (%0d)", short_flag_count));
    repeat (6) @(posedge clk);
    #0.5;
    check(short_flag_count == 16'hFFFF, "flag count saturates at 65535");
  endtask

  // ============================================================================
  // Trace of a stimulus file
  // ============================================================================

  // Each line of the stimulus holds load, active and the divided edges before
  // and after the falling edge. Each line of the trace holds the edges seen
  // at the falling edge and the outputs after the rising edge.
  task automatic trace(input string stimulus_path, input string trace_path);
    int stimulus;
    int output_file;
    int cycles;
    int load_value;
    int active_value;
    int early;
    int late;

    open_trace(stimulus_path, trace_path, stimulus, output_file, cycles);
    for (int n = 0; n < cycles; n++) begin
      if ($fscanf(stimulus, "%d %d %d %d\n", load_value, active_value, early, late) != 4)
        $fatal(1, "stimulus %s line %0d unreadable", stimulus_path, n + 2);
      cycle(1'(load_value), 1'(active_value), early, late);
      $fdisplay(output_file, "%0d %0d %0d %0d", edges_fall, flag, count, flag_count);
    end
    $fclose(stimulus);
    $fclose(output_file);
  endtask

  string stimulus_path;
  string trace_path;

  // A falling reset edge is needed to clear the divided domain, whose clock
  // does not run during reset.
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
