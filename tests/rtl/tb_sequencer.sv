// ------------------------------------------------------------------------------
// tb_sequencer.sv    Reset values and start-up order of clockgen_ctrl
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_sequencer;

  `include "ctrl_harness.svh"

  logic [117:0] outputs;
  int          cycle;
  int          enable_cycle;
  int          load_cycle;
  int          unknown;
  int          seed = 7;

  assign outputs = {band, fseg, funit, prop, osc_en, state, gear, lock, cal_fail,
                    freq_flag, wire_count, fine_code, prop_code, prdata};

  initial begin
    preset_band = 4'd3;
    preset_fine = 8'd77;
    rst_n       = 1'b0;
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
    check(dut.band_steps[7 * 8 +: 8] == 8'd98 && dut.fine_gain == 13'd3280,
          "band steps and fine gain from the typical table");
    check(state == 2'd2 && lock == 1'b0 && cal_fail == 1'b0, "warm start in acquisition");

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
