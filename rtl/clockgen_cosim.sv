// ------------------------------------------------------------------------------
// clockgen_cosim.sv  Vector wrapper of clockgen_ctrl for d_cosim
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

// Node k of the d_cosim input list is stimulus[26 - k], and node k of the
// output list is observed[98 - k]. The output is cut into ports of at most
// 32 bits, because the Icarus shim carries one 32-bit word per port.
//
//   stimulus  [26]     clk                observed  [98:85]  band[13:0]
//             [25]     rst_n                        [84:70]  fseg[14:0]
//             [24]     bb                           [69:54]  funit[15:0]
//             [23]     fd                           [53:22]  prop[31:0]
//             [22]     div_tap                      [21]     osc_en
//             [21:18]  preset_band[3:0]             [20]     gear
//             [17:10]  preset_fine[7:0]             [19]     lock
//             [9:2]    band_step_init[7:0]          [18]     cal_fail
//             [1]      hold_acquisition             [17:14]  wire_count[3:0]
//             [0]      hold_open                    [13:6]   fine_code[7:0]
//                                                   [5:0]    prop_code[5:0]

module clockgen_cosim (
  input  wire [26:0] stimulus,
  output wire [31:0] observed_3,
  output wire [31:0] observed_2,
  output wire [31:0] observed_1,
  output wire [2:0]  observed_0
);

  wire [98:0] observed;

  assign observed_3 = observed[98:67];
  assign observed_2 = observed[66:35];
  assign observed_1 = observed[34:3];
  assign observed_0 = observed[2:0];

  clockgen_ctrl clockgen_ctrl (
    .clk              (stimulus[26]),
    .rst_n            (stimulus[25]),
    .bb               (stimulus[24]),
    .fd               (stimulus[23]),
    .div_tap          (stimulus[22]),
    .preset_band      (stimulus[21:18]),
    .preset_fine      (stimulus[17:10]),
    .band_step_init   (stimulus[9:2]),
    .hold_acquisition (stimulus[1]),
    .hold_open        (stimulus[0]),
    .band             (observed[98:85]),
    .fseg             (observed[84:70]),
    .funit            (observed[69:54]),
    .prop             (observed[53:22]),
    .osc_en           (observed[21]),
    .gear             (observed[20]),
    .lock             (observed[19]),
    .cal_fail         (observed[18]),
    .wire_count       (observed[17:14]),
    .fine_code        (observed[13:6]),
    .prop_code        (observed[5:0])
  );

endmodule
