rx bench: output duty cycle and power of the recovery amplifier
* ------------------------------------------------------------------------------
* rx.sp      Duty cycle and power of rx_amp with bias
* ------------------------------------------------------------------------------

.param vdd = 1.2
.options method=trap

* ==============================================================================
* Supplies and enable
* ==============================================================================

vsupply_rx    vdd_rx    0  {vdd}
vsupply_bias  vdd_bias  0  {vdd}
xenable  en  vdd_bias  vdd_bias  0  sg13g2_buf_1

* ==============================================================================
* Bias and its second consumer
* ==============================================================================

xbias  en  ibias_cml  ibias_rx  ibias_osc  vdd_bias  0  bias

* Stand-ins for the current inputs of cml_div2 and swo_core
xcml_input  ibias_cml  ibias_cml  0  0  sg13_lv_nmos  w=2u  l=0.5u
xosc_input  ibias_osc  ibias_osc  0  0  sg13_lv_nmos  w=2u  l=0.5u

* ==============================================================================
* Tank drive
* ==============================================================================

* The slow corner's 0.8 V differential peak around the 0.6 V tank common mode,
* through 200 ohm on each side.
vtank_p  tank_p  0  sin(0.6  0.4  4g)
vtank_n  tank_n  0  sin(0.6 -0.4  4g)
xsource_p  tank_p  p  0  rppd  w=4u  l=2.8u
xsource_n  tank_n  n  0  rppd  w=4u  l=2.8u

* ==============================================================================
* Amplifier and output load
* ==============================================================================

xrx    p    n  ibias_rx  out  vdd_rx  0  rx_amp
cload  out  0  100f  $ output load of the specification

* ==============================================================================
* Run and figures
* ==============================================================================

* The window holds exactly eight periods from 18 ns. The duty-cycle loop
* starts from the operating point and settles within 15 ns at ss and -40 C.
* Duty is the share of a 0.1 ps grid above vdd/2.
.control
tran 0.1p 20n 18n 1.25p
linearize v(out) v(vdd_rx) i(vsupply_rx) i(vsupply_bias)

let half     = 0.5*mean(v(vdd_rx))
let above    = v(out) gt half
let points   = length(above)
let rises    = (points-1)*mean(above[1,points-1] gt above[0,points-2])
let swing_ok = (maximum(v(out)) gt 0.9*half*2) and (minimum(v(out)) lt 0.1*half*2)

if (rises gt 7.5) and (rises lt 8.5) and (swing_ok gt 0.5)
  let duty_pct      = 100*mean(above)
  let power_mw      = -1000*mean(v(vdd_rx)*i(vsupply_rx))
  let bias_power_mw = -1000*mean(v(vdd_rx)*i(vsupply_bias))
  echo "duty_pct = $&duty_pct"
  echo "power_mw = $&power_mw"
  echo "bias_power_mw = $&bias_power_mw"
else
  echo "rx output did not toggle cleanly over the window"
end
.endc

.end
