bias_en lead: bias cell into the oscillator core, then the core's start
* ------------------------------------------------------------------------------
* bias_enable.sp      Source settling after bias_en, and the core's start
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include @ROOT@/analog/swo.sp

* Steps grow to 10 ns while the tank is at rest, and after the kick the
* truncation error alone sets them. trtol=1 holds them near 4 ps there, about
* 60 a cycle, where the default gave 15 ps and cycle peaks 1.5 % low.
.option method=trap trtol=1

* ==============================================================================
* Supplies
* ==============================================================================

* vdd_osc has its own source, whose current is the source and its diode.
vcore    vdd_osc   0  {vdd}
vlogic   vdd_logic 0  {vdd}
vload    vdd_load  0  {vdd}

* ==============================================================================
* Enables
* ==============================================================================

* Both enables come through kit buffers, standing in for the integrator's
* driver on bias_en and the logic's output on osc_en.
vbias_en  s_bias_en  0  @BIAS_EN@
vosc_en   s_osc_en   0  @OSC_EN@
xbias_en  bias_en    s_bias_en  vdd_logic 0  sg13g2_buf_1
xosc_en   osc_en     s_osc_en   vdd_logic 0  sg13g2_buf_1

* ==============================================================================
* Bias cell and its loads
* ==============================================================================

xbias  bias_en  ibias_cml  ibias_rx  ibias_osc  vdd_load  0  bias

* Stand-ins for the divider's and the amplifier's current inputs, since the
* CML divider runs free with the tank at rest and would hold the time step
* near 0.1 ns for the whole run. Neither output feeds back into pg. The tank
* therefore lacks both inputs' loads, and its start is judged against a start
* of this same deck rather than against the oscillator bench.
xcml_input  ibias_cml  ibias_cml  0  0  sg13_lv_nmos  w=2u  l=0.5u
xrx_input   ibias_rx   ibias_rx   0  0  sg13_lv_nmos  w=2u  l=0.5u

* ==============================================================================
* Oscillator in band 7, fine code 128, 16 proportional ones
* ==============================================================================

* The control pins take logic levels straight from the rails, because each
* enters the core through its own kit inverter.
xosc  p n
+ @BAND@
+ @FINE_SEGMENT@
+ @FINE_UNIT@
+ @PROPORTIONAL@
+ osc_en ibias_osc vdd_osc vdd_logic 0 swo

* The kick starts the tank as in the oscillator bench, 0.5 ns after osc_en.
ikick  n  p  pwl(@KICK@)

* ==============================================================================
* Run
* ==============================================================================

.control
save p n vdd_osc xosc.xcore.pgate vcore#branch
tran @STEP@ @STOP@ 0 @MAX_STEP@
let source = -i(vcore)
let vsg = v(vdd_osc) - v(xosc.xcore.pgate)
let tank = v(p) - v(n)
wrdata @NAME@.dat source vsg tank
.endc

.end
