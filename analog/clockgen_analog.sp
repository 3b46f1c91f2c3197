* ------------------------------------------------------------------------------
* clockgen_analog.sp      Analog top of the clock generator
* ------------------------------------------------------------------------------

.subckt clockgen_analog ref_in
+ band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13
+ fseg0 fseg1 fseg2 fseg3 fseg4 fseg5 fseg6 fseg7 fseg8 fseg9 fseg10 fseg11 fseg12 fseg13 fseg14
+ funit0 funit1 funit2 funit3 funit4 funit5 funit6 funit7
+ funit8 funit9 funit10 funit11 funit12 funit13 funit14 funit15
+ prop0 prop1 prop2 prop3 prop4 prop5 prop6 prop7 prop8 prop9 prop10 prop11 prop12 prop13 prop14 prop15
+ prop16 prop17 prop18 prop19 prop20 prop21 prop22 prop23 prop24 prop25 prop26 prop27 prop28 prop29
+ prop30 prop31
+ osc_en bias_en clk_ref bb fd div_tap clk_out vdd vss

* ==============================================================================
* Oscillator
* ==============================================================================
x_swo  p n
+ band0 band1 band2 band3 band4 band5 band6 band7 band8 band9 band10 band11 band12 band13
+ fseg0 fseg1 fseg2 fseg3 fseg4 fseg5 fseg6 fseg7 fseg8 fseg9 fseg10 fseg11 fseg12 fseg13 fseg14
+ funit0 funit1 funit2 funit3 funit4 funit5 funit6 funit7
+ funit8 funit9 funit10 funit11 funit12 funit13 funit14 funit15
+ prop0 prop1 prop2 prop3 prop4 prop5 prop6 prop7 prop8 prop9 prop10 prop11 prop12 prop13 prop14 prop15
+ prop16 prop17 prop18 prop19 prop20 prop21 prop22 prop23 prop24 prop25 prop26 prop27 prop28 prop29
+ prop30 prop31
+ osc_en ibias_osc vdd vdd vss swo

* ==============================================================================
* Divider, detector and reference
* ==============================================================================
x_bias     bias_en  ibias_cml  ibias_rx  ibias_osc  vdd  vss  bias
x_div      p  n  ibias_cml  div250  div125  div125_b  div125q  div125q_b  div_tap  vdd  vss  divider
x_refbuf   ref_in   clk_ref  vdd  vss  refbuf
x_bb       clk_ref  div125   div125_b   bb  bb_b  vdd  vss  sa_flop
x_fd       clk_ref  div125q  div125q_b  fd  fd_b  vdd  vss  sa_flop

* ==============================================================================
* Output
* ==============================================================================
x_rx       p  n  ibias_rx  clk_out  vdd  vss  rx_amp

* ==============================================================================
* Estimated wire loads
* ==============================================================================
* Tank to divider and amplifier inputs, about 150 um of TopMetal1 each
c_p_route   p        vss  12f
c_n_route   n        vss  12f
* Reference tree to both flops and the logic's clock root
c_clk_ref   clk_ref  vss  20f
c_bb        bb       vss  4f
c_fd        fd       vss  4f
c_bb_b      bb_b     vss  2f
c_fd_b      fd_b     vss  2f

.ends clockgen_analog
