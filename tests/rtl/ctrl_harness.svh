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
logic        warm_start       = 1'b1;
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

// ============================================================================
// Checks
// ============================================================================

`include "unit_checks.svh"

// ============================================================================
// Stimulus
// ============================================================================

// Register writes between reference edges, setup then access phase
task automatic apb_write(input logic [5:0] index, input logic [15:0] value);
  psel    = 1'b1;
  pwrite  = 1'b1;
  paddr   = index;
  pwdata  = value;
  @(posedge clk);
  #1 penable = 1'b1;
  @(posedge clk);
  #1;
  psel    = 1'b0;
  penable = 1'b0;
  pwrite  = 1'b0;
endtask

task automatic apb_read(input logic [5:0] index, output logic [15:0] value);
  psel   = 1'b1;
  pwrite = 1'b0;
  paddr  = index;
  @(posedge clk);
  #1 penable = 1'b1;
  #2 value = prdata;
  @(posedge clk);
  #1;
  psel    = 1'b0;
  penable = 1'b0;
endtask

// Detector outputs change 1 ns after the reference edge, as a sense-amp
// flop's would, and are captured by the logic on the falling edge. The band
// steps are written with the loop held open, which leaves it as at the load;
// with write_steps low they keep their reset values.
task automatic start(input logic [3:0] band_value, input logic [7:0] fine_value,
                     input logic [7:0] step_value, input bit write_steps = 1'b1,
                     input int gain_value = 0);
  rst_n       = 1'b0;
  hold_open   = 1'b1;
  preset_band = band_value;
  preset_fine = fine_value;
  bb          = 1'b0;
  fd          = 1'b0;
  repeat (3) @(posedge clk);
  #1 rst_n = 1'b1;
  while (dut.run !== 1'b1) begin
    @(posedge clk);
    #1;
  end
  if (write_steps)
    for (int k = 0; k < 14; k++)
      apb_write(6'h10 + 6'(k), {8'd0, step_value});
  if (gain_value != 0)
    apb_write(6'h01, 16'(gain_value));

  // The hold is registered at the port, so one more edge passes it
  hold_open = 1'b0;
  @(posedge clk);
  #1;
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
