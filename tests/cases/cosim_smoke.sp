Smoke run of the loop logic in ngspice d_cosim with Icarus
* ------------------------------------------------------------------------------
* cosim_smoke.sp     Loop logic cosimulated under a fixed bb pattern
* ------------------------------------------------------------------------------

* ==============================================================================
* Stimulus
* ==============================================================================

.param vdd = 1.2

vhi   hi    0  {vdd}
vlo   lo    0  0
vclk  clk   0  pulse(0 {vdd} 0 50p 50p 3.95n 8n)
vrst  rst_n 0  pwl(0 0 30n 0 30.05n {vdd})

* Six early decisions and two late ones in every eight cycles. Each edge
* follows a reference edge by 1 ns, as a sense-amp flop output would.
vbb   bb    0  pulse(0 {vdd} 1n 50p 50p 47.95n 64n)

* ==============================================================================
* Bridges into the logic
* ==============================================================================

* Order is stimulus[26:0]: clk rst_n bb fd div_tap preset_band[3:0]
* preset_fine[7:0] band_step_init[7:0] hold_acquisition hold_open.
* preset_band 7, preset_fine 128, band_step_init 100.
ain [clk rst_n bb lo lo
+    lo hi hi hi
+    hi lo lo lo lo lo lo lo
+    lo hi hi lo lo hi lo lo
+    lo lo]
+   [d_clk d_rst_n d_bb d_fd d_div_tap
+    d_pb3 d_pb2 d_pb1 d_pb0
+    d_pf7 d_pf6 d_pf5 d_pf4 d_pf3 d_pf2 d_pf1 d_pf0
+    d_bs7 d_bs6 d_bs5 d_bs4 d_bs3 d_bs2 d_bs1 d_bs0
+    d_hold_acquisition d_hold_open] to_logic

.model to_logic adc_bridge(in_low=0.5 in_high=0.7 rise_delay=10p fall_delay=10p)

* ==============================================================================
* Logic
* ==============================================================================

acontrol [d_clk d_rst_n d_bb d_fd d_div_tap
+         d_pb3 d_pb2 d_pb1 d_pb0
+         d_pf7 d_pf6 d_pf5 d_pf4 d_pf3 d_pf2 d_pf1 d_pf0
+         d_bs7 d_bs6 d_bs5 d_bs4 d_bs3 d_bs2 d_bs1 d_bs0
+         d_hold_acquisition d_hold_open]
+        [band13 band12 band11 band10 band9 band8 band7
+         band6 band5 band4 band3 band2 band1 band0
+         fseg14 fseg13 fseg12 fseg11 fseg10 fseg9 fseg8 fseg7
+         fseg6 fseg5 fseg4 fseg3 fseg2 fseg1 fseg0
+         funit15 funit14 funit13 funit12 funit11 funit10 funit9 funit8
+         funit7 funit6 funit5 funit4 funit3 funit2 funit1 funit0
+         prop31 prop30 prop29 prop28 prop27 prop26 prop25 prop24
+         prop23 prop22 prop21 prop20 prop19 prop18 prop17 prop16
+         prop15 prop14 prop13 prop12 prop11 prop10 prop9 prop8
+         prop7 prop6 prop5 prop4 prop3 prop2 prop1 prop0
+         osc_en gear lock cal_fail
+         wc3 wc2 wc1 wc0
+         fc7 fc6 fc5 fc4 fc3 fc2 fc1 fc0
+         pc5 pc4 pc3 pc2 pc1 pc0] clockgen

.model clockgen d_cosim simulation="ivlng" sim_args=["clockgen_cosim.vvp"]

* ==============================================================================
* Bridges out of the logic
* ==============================================================================

aout [osc_en gear wc3 wc2 wc1 wc0
+     fc7 fc6 fc5 fc4 fc3 fc2 fc1 fc0
+     pc5 pc4 pc3 pc2 pc1 pc0]
+    [a_osc_en a_gear a_wc3 a_wc2 a_wc1 a_wc0
+     a_fc7 a_fc6 a_fc5 a_fc4 a_fc3 a_fc2 a_fc1 a_fc0
+     a_pc5 a_pc4 a_pc3 a_pc2 a_pc1 a_pc0] from_logic

.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+                            input_load=1f t_rise=20p t_fall=20p)

* Binary codes as voltages, one volt per code step
bwires wires 0 v = (8*v(a_wc3) + 4*v(a_wc2) + 2*v(a_wc1) + v(a_wc0)) / {vdd}
bfine  fine  0 v = (128*v(a_fc7) + 64*v(a_fc6) + 32*v(a_fc5) + 16*v(a_fc4)
+                 + 8*v(a_fc3) + 4*v(a_fc2) + 2*v(a_fc1) + v(a_fc0)) / {vdd}
bprop  propc 0 v = (32*v(a_pc5) + 16*v(a_pc4) + 8*v(a_pc3) + 4*v(a_pc2)
+                 + 2*v(a_pc1) + v(a_pc0)) / {vdd}

rwires wires 0 1meg
rfine  fine  0 1meg
rprop  propc 0 1meg

* ==============================================================================
* Run
* ==============================================================================

.control
tran 20p 900n
meas tran fine_start find v(fine)     at=60n
meas tran fine_end   find v(fine)     at=900n
meas tran prop_mid   find v(propc)    at=60n
meas tran prop_end   find v(propc)    at=900n
meas tran wires_end  find v(wires)    at=900n
meas tran gear_end   find v(a_gear)   at=900n
meas tran osc_end    find v(a_osc_en) at=900n
meas tran osc_reset  find v(a_osc_en) at=20n
echo "fine_code_start = $&fine_start"
echo "fine_code_end = $&fine_end"
echo "prop_code_start = $&prop_mid"
echo "prop_code_end = $&prop_end"
echo "wire_count_end = $&wires_end"
echo "gear_end = $&gear_end"
echo "osc_en_reset = $&osc_reset"
echo "osc_en_end = $&osc_end"
.endc

.end
