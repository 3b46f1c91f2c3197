band switch opening and closing in the running oscillator
* ------------------------------------------------------------------------------
* band_switch.sp      Band switch opening and closing, oscillator running
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include @SWO@

vcore   vcore   0  {vdd}
vload   vload   0  {vdd}
vlogic  vlogic  0  {vdd}

* ==============================================================================
* Oscillator, ring and core, with the loads of the oscillator bench
* ==============================================================================

xosc p n
+ c_band0 c_band1 c_band2 c_band3 c_band4 c_band5 c_band6 c_band7 c_band8 c_band9
+ c_band10 c_band11 c_band12 c_band13
+ c_fine_on c_fine_on c_fine_on c_fine_on c_fine_on c_fine_on c_fine_on c_fine_on
+ c_fine_off c_fine_off c_fine_off c_fine_off c_fine_off c_fine_off c_fine_off
+ c_fine_off c_fine_off c_fine_off c_fine_off c_fine_off c_fine_off c_fine_off c_fine_off
+ c_fine_off c_fine_off c_fine_off c_fine_off c_fine_off c_fine_off c_fine_off c_fine_off
+ c_prop_on c_prop_on c_prop_on c_prop_on c_prop_on c_prop_on c_prop_on c_prop_on
+ c_prop_on c_prop_on c_prop_on c_prop_on c_prop_on c_prop_on c_prop_on c_prop_on
+ c_prop_off c_prop_off c_prop_off c_prop_off c_prop_off c_prop_off c_prop_off c_prop_off
+ c_prop_off c_prop_off c_prop_off c_prop_off c_prop_off c_prop_off c_prop_off c_prop_off
+ c_enable ibias_osc vcore vcore 0 swo

xbias   vload   ibias_cml ibias_rx ibias_osc vload 0 bias
xdiv    p n ibias_cml div_out div_outb vload 0 cml_div2
xrx     p n ibias_rx clk_out vload 0 rx_amp
cout    clk_out 0 100f

* ==============================================================================
* Codes
* ==============================================================================

* A kit inverter stands in for each output cell of the logic, so every
* source is the inverse of its line. The switch under test starts open,
* closes at @CLOSE@ s and opens again at @OPEN@ s, with the strips below it
* closed and those above it open. Fine code 128 and 16 proportional
* half-units are on.
vswitch  s_switch  0  pwl(0 {vdd} @CLOSE@ {vdd} @CLOSE_END@ 0 @OPEN@ 0 @OPEN_END@ {vdd})
xiswitch c_band@STRIP@ s_switch vlogic 0 sg13g2_inv_1
@BANDS@
vfine_on   s_fine_on   0  dc 0
xifine_on  c_fine_on   s_fine_on   vlogic 0 sg13g2_inv_1
vfine_off  s_fine_off  0  dc {vdd}
xifine_off c_fine_off  s_fine_off  vlogic 0 sg13g2_inv_1
vprop_on   s_prop_on   0  dc 0
xiprop_on  c_prop_on   s_prop_on   vlogic 0 sg13g2_inv_1
vprop_off  s_prop_off  0  dc {vdd}
xiprop_off c_prop_off  s_prop_off  vlogic 0 sg13g2_inv_1
venable    s_enable    0  dc 0
xienable   c_enable    s_enable    vlogic 0 sg13g2_inv_1

* The kick of the oscillator bench starts the tank near its swing
ikick   n p pwl(0 0 2e-11 0.018 3e-11 0.018 5e-11 0)

.option method=trap

.control
save p n c_band@STRIP@ xosc.bwa@STRIP@ xosc.bwb@STRIP@ xosc.xcore.gate@STRIP@
tran @STEP@ @STOP@ 0 @STEP@
wrdata switch.dat v(p)-v(n) v(c_band@STRIP@) v(xosc.bwa@STRIP@) v(xosc.bwb@STRIP@) v(xosc.xcore.gate@STRIP@)
.endc
.end
