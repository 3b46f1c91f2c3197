osc_isf: impulse sensitivity of the oscillator by charge kicks
* ------------------------------------------------------------------------------
* osc_isf.sp      Charge kicks across the tank for the oscillator ISF
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include @ROOT@/analog/swo.sp

* ==============================================================================
* Supplies and codes
* ==============================================================================

vcore        vcore        0  {vdd}
vload        vload        0  {vdd}
vlogic       vlogic       0  {vdd}

* Wire count 7, fine code 128 and 16 proportional half-units, each group
* through one kit inverter as in the oscillator bench
.param wires = 7
vband0       sband0       0  {0 < wires ? 0 : vdd}
vband1       sband1       0  {1 < wires ? 0 : vdd}
vband2       sband2       0  {2 < wires ? 0 : vdd}
vband3       sband3       0  {3 < wires ? 0 : vdd}
vband4       sband4       0  {4 < wires ? 0 : vdd}
vband5       sband5       0  {5 < wires ? 0 : vdd}
vband6       sband6       0  {6 < wires ? 0 : vdd}
vband7       sband7       0  {7 < wires ? 0 : vdd}
vband8       sband8       0  {8 < wires ? 0 : vdd}
vband9       sband9       0  {9 < wires ? 0 : vdd}
vband10      sband10      0  {10 < wires ? 0 : vdd}
vband11      sband11      0  {11 < wires ? 0 : vdd}
vband12      sband12      0  {12 < wires ? 0 : vdd}
vband13      sband13      0  {13 < wires ? 0 : vdd}
v_fine_low   s_fine_low   0  0
v_fine_high  s_fine_high  0  {vdd}
v_prop_low   s_prop_low   0  0
v_prop_high  s_prop_high  0  {vdd}
v_enable     s_enable     0  0

xiband0      c_band0      sband0       vlogic 0 sg13g2_inv_1
xiband1      c_band1      sband1       vlogic 0 sg13g2_inv_1
xiband2      c_band2      sband2       vlogic 0 sg13g2_inv_1
xiband3      c_band3      sband3       vlogic 0 sg13g2_inv_1
xiband4      c_band4      sband4       vlogic 0 sg13g2_inv_1
xiband5      c_band5      sband5       vlogic 0 sg13g2_inv_1
xiband6      c_band6      sband6       vlogic 0 sg13g2_inv_1
xiband7      c_band7      sband7       vlogic 0 sg13g2_inv_1
xiband8      c_band8      sband8       vlogic 0 sg13g2_inv_1
xiband9      c_band9      sband9       vlogic 0 sg13g2_inv_1
xiband10     c_band10     sband10      vlogic 0 sg13g2_inv_1
xiband11     c_band11     sband11      vlogic 0 sg13g2_inv_1
xiband12     c_band12     sband12      vlogic 0 sg13g2_inv_1
xiband13     c_band13     sband13      vlogic 0 sg13g2_inv_1
xifine_low   c_fine_low   s_fine_low   vlogic 0 sg13g2_inv_1
xifine_high  c_fine_high  s_fine_high  vlogic 0 sg13g2_inv_1
xiprop_low   c_prop_low   s_prop_low   vlogic 0 sg13g2_inv_1
xiprop_high  c_prop_high  s_prop_high  vlogic 0 sg13g2_inv_1
xienable     c_enable     s_enable     vlogic 0 sg13g2_inv_1

* ==============================================================================
* Oscillator and its next stages
* ==============================================================================

xosc p n
+ c_band0 c_band1 c_band2 c_band3 c_band4 c_band5 c_band6 c_band7 c_band8
+ c_band9 c_band10 c_band11 c_band12 c_band13
+ c_fine_low c_fine_low c_fine_low c_fine_low c_fine_low c_fine_low c_fine_low
+ c_fine_low c_fine_high c_fine_high c_fine_high c_fine_high c_fine_high
+ c_fine_high c_fine_high
+ c_fine_high c_fine_high c_fine_high c_fine_high c_fine_high c_fine_high
+ c_fine_high c_fine_high c_fine_high c_fine_high c_fine_high c_fine_high
+ c_fine_high c_fine_high c_fine_high c_fine_high
+ c_prop_low c_prop_low c_prop_low c_prop_low c_prop_low c_prop_low c_prop_low
+ c_prop_low c_prop_low c_prop_low c_prop_low c_prop_low c_prop_low c_prop_low
+ c_prop_low c_prop_low
+ c_prop_high c_prop_high c_prop_high c_prop_high c_prop_high c_prop_high
+ c_prop_high c_prop_high c_prop_high c_prop_high c_prop_high c_prop_high
+ c_prop_high c_prop_high c_prop_high c_prop_high
+ c_enable ibias_osc vcore vcore 0 swo

xbias        vload  ibias_cml ibias_rx ibias_osc vload 0 bias
xdiv         p n ibias_cml div_out div_outb vload 0 cml_div2
xrx          p n ibias_rx clk_out vload 0 rx_amp
cout         clk_out 0 100f

* ==============================================================================
* Start kick and kick trains
* ==============================================================================

* 60 fC across the tank starts the oscillator from its operating point
istart       n p pwl(0 0 20p 2m 30p 2m 50p 0)

* The bench runs this deck twice from the same start, first without kicks
* and then with kicks placed at chosen phases of that run's crossings, once
* its period has settled. Each kick's delay is read against the first run.
@KICKS@

* source of the tank impedance run only
iac          n p dc 0 ac 1

.option method=trap
.tran 1.25p @STOP@ 0 1.25p

.csparam supply = {vdd}

.control
run
wrdata isf.dat v(p)-v(n) v(p) v(n)

* Impedance of the loaded tank across p and n with the pair switched off,
* from 1 A into p and out of n. The banks then sit at the rail, not at the
* swinging tank voltage. The reset makes the analysis start from the deck's
* own operating point, not from the transient's end.
reset
alter v_enable dc = $&supply
ac dec 10 1meg 40g
let impedance_real = real(v(p) - v(n))
let impedance_imag = imag(v(p) - v(n))
wrdata tank_impedance.dat impedance_real impedance_imag
.endc
.end
