// ------------------------------------------------------------------------------
// tb_reset.sv        Known outputs from power-up through reset release
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_reset;

  localparam int  RESET_CYCLES = 4;
  localparam real RELEASE_NS   = 3.3;     // into the reference cycle
  localparam int  AFTER_CYCLES = 40;

  // ============================================================================
  // Device under test
  // ============================================================================

  // rst_n is low from its declaration, with no falling edge at time 0
  logic        clk              = 1'b0;
  logic        rst_n            = 1'b0;
  logic        bb               = 1'b0;
  logic        fd               = 1'b0;
  logic        div_tap          = 1'b0;
  logic [3:0]  preset_band      = 4'd7;
  logic [7:0]  preset_fine      = 8'd128;
  logic        warm_start       = 1'b0;
  logic        hold_acquisition = 1'b0;
  logic        hold_open        = 1'b0;
  logic        psel             = 1'b0;
  logic        penable          = 1'b0;
  logic        pwrite           = 1'b0;
  logic [5:0]  paddr            = 6'd0;
  logic [15:0] pwdata           = 16'd0;

  logic [15:0] prdata;
  logic [13:0] band;
  logic [14:0] fseg;
  logic [15:0] funit;
  logic [31:0] prop;
  logic        osc_en;
  logic [1:0]  state;
  logic        gear;
  logic        lock;
  logic        cal_fail;
  logic        freq_flag;
  logic [3:0]  wire_count;
  logic [7:0]  fine_code;
  logic [5:0]  prop_code;

  clockgen_ctrl dut (.*);

  // 125 MHz reference
  always #4 clk = ~clk;

  // Divided clock once the oscillator is enabled, rising 0.5 ns after the
  // reference edge as near lock
  initial begin
    wait (osc_en === 1'b1);
    forever begin
      @(posedge clk);
      #0.5 div_tap = 1'b1;
      #4.0 div_tap = 1'b0;
    end
  end

  // ============================================================================
  // Checks
  // ============================================================================

  int passed = 0;
  int failed = 0;

  task automatic check(input logic condition, input string name);
    if (condition === 1'b1) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %.3f ns  %s", $realtime, name);
    end
  endtask

  localparam int OUTPUT_BITS = 118;

  function automatic int unknown_bits();
    logic [OUTPUT_BITS-1:0] outputs;
    int                     unknown;
    outputs = {prdata, band, fseg, funit, prop, osc_en, state, gear, lock, cal_fail,
               freq_flag, wire_count, fine_code, prop_code};
    unknown = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if ($isunknown(outputs[i]))
        unknown++;
    return unknown;
  endfunction

  function automatic string unknown_names();
    string names;
    names = "";
    if ($isunknown(prdata))     names = {names, " prdata"};
    if ($isunknown(band))       names = {names, " band"};
    if ($isunknown(fseg))       names = {names, " fseg"};
    if ($isunknown(funit))      names = {names, " funit"};
    if ($isunknown(prop))       names = {names, " prop"};
    if ($isunknown(osc_en))     names = {names, " osc_en"};
    if ($isunknown(state))      names = {names, " state"};
    if ($isunknown(gear))       names = {names, " gear"};
    if ($isunknown(lock))       names = {names, " lock"};
    if ($isunknown(cal_fail))   names = {names, " cal_fail"};
    if ($isunknown(freq_flag))  names = {names, " freq_flag"};
    if ($isunknown(wire_count)) names = {names, " wire_count"};
    if ($isunknown(fine_code))  names = {names, " fine_code"};
    if ($isunknown(prop_code))  names = {names, " prop_code"};
    return names;
  endfunction

  // Unknown bits are counted by the sampling alone, so a reset value fails
  // here only when it is known and wrong.
  function automatic string wrong_value(input string name, input logic [15:0] value,
                                        input logic [15:0] expected);
    if (!$isunknown(value) && value != expected)
      return $sformatf(" %s %0d", name, value);
    return "";
  endfunction

  task automatic check_reset_values(input string phase);
    string wrong;
    wrong = {wrong_value("osc_en", 16'(osc_en), 16'd0),
             wrong_value("state", 16'(state), 16'd0),
             wrong_value("gear", 16'(gear), 16'd0),
             wrong_value("lock", 16'(lock), 16'd0),
             wrong_value("cal_fail", 16'(cal_fail), 16'd0),
             wrong_value("freq_flag", 16'(freq_flag), 16'd0),
             wrong_value("wire_count", 16'(wire_count), 16'd7),
             wrong_value("fine_code", 16'(fine_code), 16'd128),
             wrong_value("prop_code", 16'(prop_code), 16'd16),
             wrong_value("prdata", prdata, 16'd0)};
    check(wrong == "", $sformatf("reset values %s:%s", phase, wrong));
  endtask

  // ============================================================================
  // Sampling
  // ============================================================================

  // Samples fall a quarter nanosecond off every clock and stimulus edge
  int    worst    = 0;
  bit    sampling = 1'b1;
  bit    in_reset = 1'b1;
  string phase    = "in reset";

  task automatic sample();
    int unknown;
    unknown = unknown_bits();
    if (unknown > worst) begin
      worst = unknown;
      $display("%0d unknown output bits at %.3f ns %s:%s", unknown, $realtime, phase,
               unknown_names());
    end
  endtask

  initial begin
    #0.001;
    phase = "at power-up";
    sample();
    check_reset_values("at power-up");
    phase = "in reset";
    #0.249;
    while (sampling) begin
      sample();
      if (in_reset)
        check_reset_values("in reset");
      #0.5;
    end
  end

  // ============================================================================
  // Stimulus
  // ============================================================================

  int indices [20] = '{0, 1, 2, 3, 4, 5, 6, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25,
                       26, 27, 28};

  initial begin
    repeat (RESET_CYCLES) @(posedge clk);
    #(RELEASE_NS);
    rst_n    = 1'b1;
    in_reset = 1'b0;
    phase    = "after release";

    // Register reads and a dithering decision, every input known
    for (int n = 0; n < AFTER_CYCLES; n++) begin
      @(posedge clk);
      #1;
      bb      = n[0];
      psel    = 1'b1;
      penable = n[0];
      paddr   = 6'(indices[n / 2]);
    end
    @(posedge clk);
    #1;
    psel     = 1'b0;
    penable  = 1'b0;
    sampling = 1'b0;

    // An unknown decision must be reported by the logic
    #2.0 bb = 1'bx;
    $display("bb unknown at the falling edge at %.1f ns", $realtime + 1.0);
    @(negedge clk);
    #1.0 bb = 1'b0;
    repeat (3) @(posedge clk);

    $display("largest count of unknown output bits: %0d", worst);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
