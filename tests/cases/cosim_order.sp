Known pattern through the cosimulated loop logic
* ------------------------------------------------------------------------------
* cosim_order.sp     Bit order of the logic's d_cosim vectors
* ------------------------------------------------------------------------------

* ==============================================================================
* Stimulus
* ==============================================================================

.param vdd = 1.2

vhi   hi    0  {vdd}
vlo   lo    0  0
vclk  clk   0  pulse(0 {vdd} 0.1n 50p 50p 3.95n 8n)
vrst  rst_n 0  pwl(0 0 30.1n 0 30.15n {vdd})
vhold hold  0  pwl(0 {vdd} 120.1n {vdd} 120.15n 0)

* Early decisions from the release of the hold on
vbb   bb    0  pwl(0 0 121.1n 0 121.15n {vdd})

* ==============================================================================
* Bridges into the logic
* ==============================================================================

* stimulus[19:0] is clk rst_n bb fd div_tap preset_band[3:0] preset_fine[7:0]
* warm_start hold_acquisition hold_open, with preset_band 5 (0101), preset_fine
* 166 (10100110) and a cold start into the frequency state
ain [clk rst_n bb lo lo
+    lo hi lo hi
+    hi lo hi lo lo hi hi lo
+    lo lo hold]
+   [d_clk d_rst_n d_bb d_fd d_div_tap
+    d_pb3 d_pb2 d_pb1 d_pb0
+    d_pf7 d_pf6 d_pf5 d_pf4 d_pf3 d_pf2 d_pf1 d_pf0
+    d_warm_start d_hold_acquisition d_hold_open] to_logic

.model to_logic adc_bridge(in_low=0.5 in_high=0.7 rise_delay=10p fall_delay=10p)

* ==============================================================================
* Logic
* ==============================================================================

acontrol [d_clk d_rst_n d_bb d_fd d_div_tap
+         d_pb3 d_pb2 d_pb1 d_pb0
+         d_pf7 d_pf6 d_pf5 d_pf4 d_pf3 d_pf2 d_pf1 d_pf0
+         d_warm_start d_hold_acquisition d_hold_open]
+         [d_band13 d_band12 d_band11 d_band10 d_band9 d_band8 d_band7
+          d_band6 d_band5 d_band4 d_band3 d_band2 d_band1 d_band0 d_fseg14
+          d_fseg13 d_fseg12 d_fseg11 d_fseg10 d_fseg9 d_fseg8 d_fseg7
+          d_fseg6 d_fseg5 d_fseg4 d_fseg3 d_fseg2 d_fseg1 d_fseg0 d_funit15
+          d_funit14 d_funit13 d_funit12 d_funit11 d_funit10 d_funit9
+          d_funit8 d_funit7 d_funit6 d_funit5 d_funit4 d_funit3 d_funit2
+          d_funit1 d_funit0 d_prop31 d_prop30 d_prop29 d_prop28 d_prop27
+          d_prop26 d_prop25 d_prop24 d_prop23 d_prop22 d_prop21 d_prop20
+          d_prop19 d_prop18 d_prop17 d_prop16 d_prop15 d_prop14 d_prop13
+          d_prop12 d_prop11 d_prop10 d_prop9 d_prop8 d_prop7 d_prop6 d_prop5
+          d_prop4 d_prop3 d_prop2 d_prop1 d_prop0 d_osc_en d_gear d_lock
+          d_cal_fail d_wire_count3 d_wire_count2 d_wire_count1 d_wire_count0
+          d_fine_code7 d_fine_code6 d_fine_code5 d_fine_code4 d_fine_code3
+          d_fine_code2 d_fine_code1 d_fine_code0 d_prop_code5 d_prop_code4
+          d_prop_code3 d_prop_code2 d_prop_code1 d_prop_code0 d_state1
+          d_state0 d_freq_flag d_spare25 d_spare24 d_spare23 d_spare22
+          d_spare21 d_spare20 d_spare19 d_spare18 d_spare17 d_spare16
+          d_spare15 d_spare14 d_spare13 d_spare12 d_spare11 d_spare10
+          d_spare9 d_spare8 d_spare7 d_spare6 d_spare5 d_spare4 d_spare3
+          d_spare2 d_spare1 d_spare0] clockgen

* The test places the built library beside this deck
.model clockgen d_cosim(simulation="./clockgen_cosim.so")

* ==============================================================================
* Bridges out of the logic
* ==============================================================================

aout [d_band13 d_band12 d_band11 d_band10 d_band9 d_band8 d_band7 d_band6
+     d_band5 d_band4 d_band3 d_band2 d_band1 d_band0 d_fseg14 d_fseg13
+     d_fseg12 d_fseg11 d_fseg10 d_fseg9 d_fseg8 d_fseg7 d_fseg6 d_fseg5
+     d_fseg4 d_fseg3 d_fseg2 d_fseg1 d_fseg0 d_funit15 d_funit14 d_funit13
+     d_funit12 d_funit11 d_funit10 d_funit9 d_funit8 d_funit7 d_funit6
+     d_funit5 d_funit4 d_funit3 d_funit2 d_funit1 d_funit0 d_prop31 d_prop30
+     d_prop29 d_prop28 d_prop27 d_prop26 d_prop25 d_prop24 d_prop23 d_prop22
+     d_prop21 d_prop20 d_prop19 d_prop18 d_prop17 d_prop16 d_prop15 d_prop14
+     d_prop13 d_prop12 d_prop11 d_prop10 d_prop9 d_prop8 d_prop7 d_prop6
+     d_prop5 d_prop4 d_prop3 d_prop2 d_prop1 d_prop0 d_osc_en d_gear d_lock
+     d_cal_fail d_wire_count3 d_wire_count2 d_wire_count1 d_wire_count0
+     d_fine_code7 d_fine_code6 d_fine_code5 d_fine_code4 d_fine_code3
+     d_fine_code2 d_fine_code1 d_fine_code0 d_prop_code5 d_prop_code4
+     d_prop_code3 d_prop_code2 d_prop_code1 d_prop_code0 d_state1 d_state0
+     d_freq_flag d_spare25 d_spare24 d_spare23 d_spare22 d_spare21 d_spare20
+     d_spare19 d_spare18 d_spare17 d_spare16 d_spare15 d_spare14 d_spare13
+     d_spare12 d_spare11 d_spare10 d_spare9 d_spare8 d_spare7 d_spare6
+     d_spare5 d_spare4 d_spare3 d_spare2 d_spare1 d_spare0]
+    [band13 band12 band11 band10 band9 band8 band7 band6 band5 band4 band3
+     band2 band1 band0 fseg14 fseg13 fseg12 fseg11 fseg10 fseg9 fseg8 fseg7
+     fseg6 fseg5 fseg4 fseg3 fseg2 fseg1 fseg0 funit15 funit14 funit13
+     funit12 funit11 funit10 funit9 funit8 funit7 funit6 funit5 funit4
+     funit3 funit2 funit1 funit0 prop31 prop30 prop29 prop28 prop27 prop26
+     prop25 prop24 prop23 prop22 prop21 prop20 prop19 prop18 prop17 prop16
+     prop15 prop14 prop13 prop12 prop11 prop10 prop9 prop8 prop7 prop6 prop5
+     prop4 prop3 prop2 prop1 prop0 osc_en gear lock cal_fail wire_count3
+     wire_count2 wire_count1 wire_count0 fine_code7 fine_code6 fine_code5
+     fine_code4 fine_code3 fine_code2 fine_code1 fine_code0 prop_code5
+     prop_code4 prop_code3 prop_code2 prop_code1 prop_code0 state1 state0
+     freq_flag spare25 spare24 spare23 spare22 spare21 spare20 spare19
+     spare18 spare17 spare16 spare15 spare14 spare13 spare12 spare11 spare10
+     spare9 spare8 spare7 spare6 spare5 spare4 spare3 spare2 spare1 spare0] from_logic

.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+                            input_load=1f t_rise=20p t_fall=20p)

* ==============================================================================
* Run
* ==============================================================================

.control
set wr_singlescale
set wr_vecnames
tran 100p 200n
linearize
wrdata outputs.txt band13 band12 band11 band10 band9 band8 band7 band6 band5 band4 band3 band2 band1 band0 fseg14 fseg13 fseg12 fseg11 fseg10 fseg9 fseg8 fseg7 fseg6 fseg5 fseg4 fseg3 fseg2 fseg1 fseg0 funit15 funit14 funit13 funit12 funit11 funit10 funit9 funit8 funit7 funit6 funit5 funit4 funit3 funit2 funit1 funit0 prop31 prop30 prop29 prop28 prop27 prop26 prop25 prop24 prop23 prop22 prop21 prop20 prop19 prop18 prop17 prop16 prop15 prop14 prop13 prop12 prop11 prop10 prop9 prop8 prop7 prop6 prop5 prop4 prop3 prop2 prop1 prop0 osc_en gear lock cal_fail wire_count3 wire_count2 wire_count1 wire_count0 fine_code7 fine_code6 fine_code5 fine_code4 fine_code3 fine_code2 fine_code1 fine_code0 prop_code5 prop_code4 prop_code3 prop_code2 prop_code1 prop_code0 state1 state0 freq_flag spare25 spare24 spare23 spare22 spare21 spare20 spare19 spare18 spare17 spare16 spare15 spare14 spare13 spare12 spare11 spare10 spare9 spare8 spare7 spare6 spare5 spare4 spare3 spare2 spare1 spare0
.endc

.end
