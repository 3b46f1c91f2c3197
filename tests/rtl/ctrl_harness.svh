// ------------------------------------------------------------------------------
// ctrl_harness.svh   Clock, stimulus and checks around clockgen_ctrl
// ------------------------------------------------------------------------------

// ============================================================================
// Device under test
// ============================================================================

logic        clk              = 1'b0;
logic        rst_n            = 1'b0;
logic        bb               = 1'b0;
logic        fd               = 1'b0;
logic        div_tap          = 1'b0;
logic [3:0]  preset_band      = 4'd7;
logic [7:0]  preset_fine      = 8'd128;
logic [7:0]  band_step_init   = 8'd100;
logic        hold_acquisition = 1'b0;
logic        hold_open        = 1'b0;

logic [13:0] band;
logic [14:0] fseg;
logic [15:0] funit;
logic [31:0] prop;
logic        osc_en;
logic        gear;
logic        lock;
logic        cal_fail;
logic [3:0]  wire_count;
logic [7:0]  fine_code;
logic [5:0]  prop_code;

clockgen_ctrl dut (.*);

// 125 MHz reference
always #4 clk = ~clk;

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
    $display("FAIL %0t ns  %s", $time, name);
  end
endtask

task automatic summary();
  $display("%0d passed, %0d failed", passed, failed);
  if (failed != 0 || passed == 0)
    $fatal(1, "unit test failed");
  $finish;
endtask

// ============================================================================
// Stimulus
// ============================================================================

// Detector outputs change 1 ns after the reference edge, as a sense-amp
// flop's would, and are captured by the logic on the falling edge.
task automatic start(input logic [3:0] band_value, input logic [7:0] fine_value,
                     input logic [7:0] step_value);
  rst_n          = 1'b0;
  preset_band    = band_value;
  preset_fine    = fine_value;
  band_step_init = step_value;
  bb             = 1'b0;
  fd             = 1'b0;
  repeat (3) @(posedge clk);
  #1 rst_n = 1'b1;
  while (dut.run !== 1'b1) begin
    @(posedge clk);
    #1;
  end
endtask

task automatic step(input logic bb_value, input logic fd_value);
  bb = bb_value;
  fd = fd_value;
  @(posedge clk);
  #1;
endtask

function automatic int integral();
  return int'(dut.integral_word);
endfunction
