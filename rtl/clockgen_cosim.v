// ------------------------------------------------------------------------------
// clockgen_cosim.v   Vector wrapper of clockgen_ctrl for d_cosim
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

// Node k of the d_cosim input list is stimulus[19 - k], and node k of the
// output list is observed[127 - k]. The output is cut into four ports of
// exactly 32 bits, because the shim masks each port with a 32-bit word, and
// ports of unequal width come out of the build sorted by width.
//
//   stimulus  [19]     clk                observed  [127:114]  band[13:0]
//             [18]     rst_n                        [113:99]   fseg[14:0]
//             [17]     bb                           [98:83]    funit[15:0]
//             [16]     fd                           [82:51]    prop[31:0]
//             [15]     div_tap                      [50]       osc_en
//             [14:11]  preset_band[3:0]             [49]       gear
//             [10:3]   preset_fine[7:0]             [48]       lock
//             [2]      warm_start                   [47]       cal_fail
//             [1]      hold_acquisition             [46:43]    wire_count[3:0]
//             [0]      hold_open                    [42:35]    fine_code[7:0]
//                                                   [34:29]    prop_code[5:0]
//                                                   [28:27]    state[1:0]
//                                                   [26]       freq_flag
//                                                   [25:0]     spare, low
//
// The register block is left idle, so the band steps and the fine gain keep
// their reset values.

module clockgen_cosim (
  input  wire [19:0] stimulus,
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
  assign observed[25:0] = 26'd0;

  clockgen_ctrl clockgen_ctrl (
    .clk              (stimulus[19]),
    .rst_n            (stimulus[18]),
    .bb               (stimulus[17]),
    .fd               (stimulus[16]),
    .div_tap          (stimulus[15]),
    .preset_band      (stimulus[14:11]),
    .preset_fine      (stimulus[10:3]),
    .warm_start       (stimulus[2]),
    .hold_acquisition (stimulus[1]),
    .hold_open        (stimulus[0]),
    .psel             (1'b0),
    .penable          (1'b0),
    .pwrite           (1'b0),
    .paddr            (6'd0),
    .pwdata           (16'd0),
    .prdata           (),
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
    .prop_code        (observed[34:29]),
    .state            (observed[28:27]),
    .freq_flag        (observed[26])
  );

endmodule
