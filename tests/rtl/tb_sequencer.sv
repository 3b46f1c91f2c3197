// ------------------------------------------------------------------------------
// tb_sequencer.sv    Reset values and start-up order of clockgen_ctrl
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_sequencer;

  `include "ctrl_harness.svh"

  logic [98:0] outputs;
  int          cycle;
  int          enable_cycle;
  int          load_cycle;
  int          unknown;
  int          seed = 7;

  assign outputs = {band, fseg, funit, prop, osc_en, gear, lock, cal_fail,
                    wire_count, fine_code, prop_code};

  initial begin
    preset_band    = 4'd3;
    preset_fine    = 8'd77;
    band_step_init = 8'd110;
    rst_n          = 1'b0;
    repeat (3) @(posedge clk);
    #1;
    check(!$isunknown(outputs), "outputs known in reset");
    check(osc_en == 1'b0, "oscillator disabled in reset");
    check(wire_count == 7 && fine_code == 128 && prop_code == 16, "mid codes in reset");

    // Release between edges
    #2 rst_n = 1'b1;
    enable_cycle = 0;
    load_cycle   = 0;
    unknown      = 0;
    for (cycle = 1; cycle <= 8; cycle++) begin
      @(posedge clk);
      #1;
      if (osc_en && enable_cycle == 0)
        enable_cycle = cycle;
      if (wire_count == 3 && fine_code == 77 && load_cycle == 0)
        load_cycle = cycle;
      if ($isunknown(outputs))
        unknown++;
    end
    check(enable_cycle == 3, $sformatf("osc_en rises on the third edge after release (%0d)", enable_cycle));
    check(load_cycle == 4, $sformatf("presets load one cycle after osc_en (%0d)", load_cycle));
    check(dut.band_step == 8'd110, "band step loaded from band_step_init");
    check(gear == 1'b0 && lock == 1'b0 && cal_fail == 1'b0, "loop starts in acquisition");

    // Random decisions
    for (int n = 0; n < 500; n++) begin
      step($random(seed) % 2, ($random(seed) % 16) == 0);
      if ($isunknown(outputs))
        unknown++;
    end
    check(unknown == 0, "no unknown output after reset");

    // Reset asserted mid-run
    #1 rst_n = 1'b0;
    #1;
    check(!$isunknown(outputs) && osc_en == 1'b0 && gear == 1'b0,
          "asynchronous reset clears outputs at once");

    summary();
  end

endmodule
