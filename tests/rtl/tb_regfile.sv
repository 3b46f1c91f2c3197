// ------------------------------------------------------------------------------
// tb_regfile.sv      Register map, clipping and sticky flags over APB
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_regfile;

  logic         clk             = 1'b0;
  logic         rst_n           = 1'b1;
  logic         psel            = 1'b0;
  logic         penable         = 1'b0;
  logic         pwrite          = 1'b0;
  logic [5:0]   paddr           = 6'd0;
  logic [15:0]  pwdata          = 16'd0;
  logic [15:0]  prdata;
  logic [1:0]   state           = 2'd0;
  logic         lock            = 1'b0;
  logic         cal_fail        = 1'b0;
  logic [3:0]   wire_count      = 4'd7;
  logic         freq_flag_pulse = 1'b0;
  logic         loss_pulse      = 1'b0;
  logic         slewing         = 1'b0;
  logic [7:0]   fine_code       = 8'd128;
  logic [5:0]   prop_code       = 6'd16;
  logic [11:0]  freq_count      = 12'd0;
  logic [15:0]  freq_flag_count = 16'd0;
  logic [5:0]   run_max         = 6'd0;
  logic [8:0]   run_changes     = 9'd0;
  logic         learn_write     = 1'b0;
  logic [3:0]   learn_edge      = 4'd0;
  logic [7:0]   learn_value     = 8'd0;
  logic         learn_clear     = 1'b0;
  logic [3:0]   clear_edge      = 4'd0;
  logic [12:0]  fine_gain;
  logic [111:0] band_steps;
  logic [13:0]  learned;
  logic         freq_flag;
  logic         clip_flag;
  logic         loss_flag;

  regfile dut (.*);

  always #4 clk = ~clk;

  `include "unit_checks.svh"

  // ============================================================================
  // Bus transfers
  // ============================================================================

  // Setup and access phase, each one cycle, driven 0.5 ns after a rising edge
  task automatic apb_write(input int index, input int value);
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = 1'b1;
    paddr   = 6'(index);
    pwdata  = 16'(value);
    @(posedge clk);
    #0.5 penable = 1'b1;
    @(posedge clk);
    #0.5;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  task automatic apb_read(input int index, output int value);
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = 1'b0;
    paddr   = 6'(index);
    #7.0;
    check(prdata == 16'd0, $sformatf("prdata 0 in the setup phase of a read of %0d", index));
    @(posedge clk);
    #0.5 penable = 1'b1;
    #7.0 value = prdata;
    @(posedge clk);
    #0.5;
    psel    = 1'b0;
    penable = 1'b0;
  endtask

  task automatic pulse(input logic frequency, input logic loss);
    freq_flag_pulse = frequency;
    loss_pulse      = loss;
    @(posedge clk);
    #0.5;
    freq_flag_pulse = 1'b0;
    loss_pulse      = 1'b0;
  endtask

  // ============================================================================
  // Known answers
  // ============================================================================

  int band_table [14] = '{120, 133, 103, 103, 101, 109, 95, 98, 87, 84, 80, 84, 77, 78};

  task automatic expect_write(input int index, input int value, input int stored,
                              input logic clipped, input string name);
    int read_back;
    apb_write(0, 16'h0400);
    apb_write(index, value);
    apb_read(index, read_back);
    check(read_back == stored, $sformatf("%s: %0d written reads %0d (%0d)",
                                         name, value, stored, read_back));
    check(clip_flag == clipped, $sformatf("%s: clip flag %0b after writing %0d",
                                          name, clipped, value));
  endtask

  task automatic known_answers();
    int value;
    int unmapped [6] = '{7, 8, 15, 30, 31, 63};

    // Reset values
    check(fine_gain == 3280, "fine gain resets to 3280");
    foreach (band_table[k]) begin
      check(band_steps[8 * k +: 8] == band_table[k],
            $sformatf("band step %0d resets to %0d", k, band_table[k]));
      apb_read(16 + k, value);
      check(value == band_table[k], $sformatf("band step %0d reads %0d", k, value));
    end
    apb_read(1, value);
    check(value == 3280, $sformatf("FINE_GAIN reads 3280 (%0d)", value));
    check(freq_flag == 0 && clip_flag == 0 && loss_flag == 0, "flags reset clear");

    // Read-only fields
    state           = 2'd3;
    lock            = 1'b1;
    cal_fail        = 1'b0;
    wire_count      = 4'd11;
    slewing         = 1'b1;
    fine_code       = 8'd201;
    prop_code       = 6'd37;
    freq_count      = 12'd1029;
    freq_flag_count = 16'd40000;
    run_max         = 6'd45;
    run_changes     = 9'd300;
    apb_read(0, value);
    check(value == 16'h02B7, $sformatf("STATUS fields (%h)", value));
    apb_read(2, value);
    check(value == (37 << 8 | 201), $sformatf("CODES (%h)", value));
    apb_read(3, value);
    check(value == 1029, $sformatf("FREQ_COUNT (%0d)", value));
    apb_read(4, value);
    check(value == 40000, $sformatf("FREQ_FLAGS (%0d)", value));
    apb_read(5, value);
    check(value == (64 | 45), $sformatf("RUN_MAX with slewing (%h)", value));
    apb_read(6, value);
    check(value == 300, $sformatf("RUN_CHANGES (%0d)", value));
    cal_fail = 1'b1;
    slewing  = 1'b0;
    state    = 2'd1;
    apb_read(0, value);
    check(value == 16'h00BD, $sformatf("STATUS with cal_fail (%h)", value));

    // Writes to read-only and unmapped registers are ignored
    apb_write(2, 16'hFFFF);
    apb_write(3, 16'hFFFF);
    apb_write(0, 16'hF0FF);
    apb_read(0, value);
    check(value == 16'h00BD, $sformatf("STATUS fields not writable (%h)", value));
    foreach (unmapped[k]) begin
      apb_write(unmapped[k], 16'h1234);
      apb_read(unmapped[k], value);
      check(value == 0, $sformatf("unmapped index %0d reads 0", unmapped[k]));
    end
    check(fine_gain == 3280 && clip_flag == 0, "unmapped writes change nothing");
    foreach (band_table[k])
      check(band_steps[8 * k +: 8] == band_table[k],
            $sformatf("band step %0d kept", k));

    // Fine gain clipped at both ends
    expect_write(1, 5000, 5000, 1'b0, "FINE_GAIN inside");
    check(fine_gain == 5000, "fine gain output follows the write");
    expect_write(1, 1024, 1024, 1'b0, "FINE_GAIN lowest");
    expect_write(1, 8191, 8191, 1'b0, "FINE_GAIN highest");
    expect_write(1, 1023, 1024, 1'b1, "FINE_GAIN just below");
    expect_write(1, 100, 1024, 1'b1, "FINE_GAIN below");
    expect_write(1, 8192, 8191, 1'b1, "FINE_GAIN just above");
    expect_write(1, 16'hFFFF, 8191, 1'b1, "FINE_GAIN top word");
    expect_write(1, 16'h2005, 8191, 1'b1, "FINE_GAIN bit 13 set");

    // Band steps clipped at both ends
    expect_write(16, 15, 15, 1'b0, "BAND_STEP_0 lowest");
    expect_write(29, 225, 225, 1'b0, "BAND_STEP_13 highest");
    expect_write(20, 14, 15, 1'b1, "BAND_STEP_4 just below");
    expect_write(21, 0, 15, 1'b1, "BAND_STEP_5 zero");
    expect_write(22, 226, 225, 1'b1, "BAND_STEP_6 just above");
    expect_write(23, 16'h0140, 225, 1'b1, "BAND_STEP_7 beyond eight bits");
    expect_write(24, 130, 130, 1'b0, "BAND_STEP_8 inside");
    check(band_steps[8 * 8 +: 8] == 130 && band_steps[8 * 7 +: 8] == 225
          && band_steps[8 * 9 +: 8] == 84, "band step output at its own byte");

    // Clip is sticky until written with 1
    apb_write(0, 16'h0400);
    apb_write(1, 20000);
    apb_write(1, 3000);
    check(clip_flag == 1 && fine_gain == 3000, "clip flag kept by a later good write");
    apb_write(0, 16'h0900);
    check(clip_flag == 1, "clip flag kept by a write of 0 to its bit");
    apb_write(0, 16'h0400);
    apb_read(0, value);
    check(clip_flag == 0 && value[10] == 0, "clip flag cleared by W1C");

    // Frequency and loss flags
    pulse(1'b1, 1'b0);
    repeat (5) @(posedge clk);
    apb_read(0, value);
    check(freq_flag == 1 && value[8] == 1, "frequency flag sticky after one pulse");
    pulse(1'b0, 1'b1);
    apb_read(0, value);
    check(loss_flag == 1 && value[11] == 1, "loss flag sticky after one pulse");
    apb_write(0, 16'h0100);
    check(freq_flag == 0 && loss_flag == 1, "W1C of bit 8 clears the frequency flag alone");
    apb_write(0, 16'h0800);
    check(loss_flag == 0, "W1C of bit 11 clears the loss flag");

    // A pulse at the edge of a clearing write wins
    apb_write(0, 16'h0D00);
    freq_flag_pulse = 1'b1;
    loss_pulse      = 1'b1;
    apb_write(0, 16'h0900);
    freq_flag_pulse = 1'b0;
    loss_pulse      = 1'b0;
    check(freq_flag == 1 && loss_flag == 1, "flags raised during a clearing write stay set");
    apb_write(0, 16'h0900);
    check(freq_flag == 0 && loss_flag == 0, "flags cleared by the next write");

    // Read data is 0 outside the access phase of a read
    psel    = 1'b1;
    penable = 1'b1;
    pwrite  = 1'b1;
    paddr   = 6'd1;
    #1 check(prdata == 0, "prdata 0 in the access phase of a write");
    psel = 1'b0;
    pwrite = 1'b0;
    #1 check(prdata == 0, "prdata 0 with penable but no psel");
    penable = 1'b0;
    #1 check(prdata == 0, "prdata 0 when idle");
    @(posedge clk);
    #0.5;
  endtask

  // ============================================================================
  // Learned steps
  // ============================================================================

  task automatic learn(input int edge_index, input int value);
    learn_write = 1'b1;
    learn_edge  = 4'(edge_index);
    learn_value = 8'(value);
    @(posedge clk);
    #0.5 learn_write = 1'b0;
  endtask

  task automatic learned_steps();
    int value;

    learn(3, 131);
    check(band_steps[3 * 8 +: 8] == 8'd131 && learned == 14'h0008, "learned step written with its bit");
    apb_read(6'h07, value);
    check(value == 16'h0008, "LEARNED reads the learned bits");
    apb_read(6'h13, value);
    check(value == 131, "BAND_STEP_3 reads the learned step");

    learn_clear = 1'b1;
    clear_edge  = 4'd3;
    @(posedge clk);
    #0.5 learn_clear = 1'b0;
    check(learned == 14'd0 && band_steps[3 * 8 +: 8] == 8'd131,
          "a step in another state clears the bit and keeps the value");

    learn(5, 120);
    fork
      apb_write(6'h15, 100);
      begin
        @(posedge clk);
        #0.5 learn(5, 140);
      end
    join
    check(band_steps[5 * 8 +: 8] == 8'd100 && learned[5] == 1'b0,
          "a register write wins over a learned step in the same cycle and clears its bit");
  endtask

  // ============================================================================
  // Trace of a stimulus file
  // ============================================================================

  // Each line of the stimulus holds psel, penable, pwrite, paddr, pwdata and
  // the block's other inputs. Each line of the trace holds prdata just before
  // the rising edge and the outputs after it.
  task automatic trace(input string stimulus_path, input string trace_path);
    int stimulus;
    int output_file;
    int cycles;
    int fields [18];
    int scanned;
    int read_data;

    open_trace(stimulus_path, trace_path, stimulus, output_file, cycles);
    for (int n = 0; n < cycles; n++) begin
      scanned = $fscanf(stimulus, "%d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d\n",
                        fields[0], fields[1], fields[2], fields[3], fields[4], fields[5],
                        fields[6], fields[7], fields[8], fields[9], fields[10], fields[11],
                        fields[12], fields[13], fields[14], fields[15], fields[16], fields[17]);
      if (scanned != 18)
        $fatal(1, "stimulus %s line %0d unreadable", stimulus_path, n + 2);
      psel            = 1'(fields[0]);
      penable         = 1'(fields[1]);
      pwrite          = 1'(fields[2]);
      paddr           = 6'(fields[3]);
      pwdata          = 16'(fields[4]);
      state           = 2'(fields[5]);
      lock            = 1'(fields[6]);
      cal_fail        = 1'(fields[7]);
      wire_count      = 4'(fields[8]);
      freq_flag_pulse = 1'(fields[9]);
      loss_pulse      = 1'(fields[10]);
      slewing         = 1'(fields[11]);
      fine_code       = 8'(fields[12]);
      prop_code       = 6'(fields[13]);
      freq_count      = 12'(fields[14]);
      freq_flag_count = 16'(fields[15]);
      run_max         = 6'(fields[16]);
      run_changes     = 9'(fields[17]);
      #7.0 read_data = prdata;
      @(posedge clk);
      #0.5;
      $fdisplay(output_file, "%0d %0d %h %0d %0d %0d", read_data, fine_gain, band_steps,
                freq_flag, clip_flag, loss_flag);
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
    learned_steps();

    summary();
  end

endmodule
