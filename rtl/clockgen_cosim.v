// ------------------------------------------------------------------------------
// clockgen_cosim.v   Vector wrapper of clockgen_ctrl for d_cosim
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

// Node k of the d_cosim input list is stimulus[26 - k], and node k of the
// output list is observed[127 - k]. The output is cut into four ports of
// exactly 32 bits, because the shim masks each port with a 32-bit word, and
// ports of unequal width come out of the build sorted by width.
//
//   stimulus  [26]     clk                observed  [127:114]  band[13:0]
//             [25]     rst_n                        [113:99]   fseg[14:0]
//             [24]     bb                           [98:83]    funit[15:0]
//             [23]     fd                           [82:51]    prop[31:0]
//             [22]     div_tap                      [50]       osc_en
//             [21:18]  preset_band[3:0]             [49]       gear
//             [17:10]  preset_fine[7:0]             [48]       lock
//             [9:2]    band_step_init[7:0]          [47]       cal_fail
//             [1]      hold_acquisition             [46:43]    wire_count[3:0]
//             [0]      hold_open                    [42:35]    fine_code[7:0]
//                                                   [34:29]    prop_code[5:0]
//                                                   [28:0]     spare, low

module clockgen_cosim (
  input  wire [26:0] stimulus,
  output wire [31:0] observed_3,
  output wire [31:0] observed_2,
  output wire [31:0] observed_1,
  output wire [31:0] observed_0
);

  wire [127:0] observed;

  assign observed_3     = observed[127:96];
  assign observed_2     = observed[95:64];
  assign observed_1     = observed[63:32];
  assign observed_0     = observed[31:0];
  assign observed[28:0] = 29'd0;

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
    .band             (observed[127:114]),
    .fseg             (observed[113:99]),
    .funit            (observed[98:83]),
    .prop             (observed[82:51]),
    .osc_en           (observed[50]),
    .gear             (observed[49]),
    .lock             (observed[48]),
    .cal_fail         (observed[47]),
    .wire_count       (observed[46:43]),
    .fine_code        (observed[42:35]),
    .prop_code        (observed[34:29])
  );

endmodule
