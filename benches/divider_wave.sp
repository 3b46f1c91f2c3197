divider_wave: every node of the divider stages along a divided edge
* ------------------------------------------------------------------------------
* divider_wave.sp      Divider stage nodes for the edge noise run
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include @ROOT@/analog/divider.sp

* The TSPC stages leave nodes floating at DC, which stalls the operating
* point. A 10 G shunt on every node (0.1 nA) settles it.
.options method=trap rshunt=1e10

* ==============================================================================
* Supplies and tank source
* ==============================================================================

.param common_mode = 0.6
.param swing       = 0.4           $ 0.8 V differential peak, the slow corner's budget
vdd_div      vdd_div  0        {vdd}
vdd_aux      vdd      0        {vdd}
vtank_p      tank_p   0        dc {common_mode} sin({common_mode}  {swing} 4e9 0 0 0)
vtank_n      tank_n   0        dc {common_mode} sin({common_mode} {-swing} 4e9 0 0 0)
r_tank_p     tank_p   p        200
r_tank_n     tank_n   n        200

* ==============================================================================
* Bias, divider and detector load
* ==============================================================================

xbias        vdd      ibias    ibias_rx  ibias_osc  vdd  0  bias
xm_rx_load   ibias_rx ibias_rx 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
xm_osc_load  ibias_osc ibias_osc 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06

xdiv         p  n  ibias  div250  div125  div125_b  div125q  div125q_b  div_tap  vdd_div  0  divider

vclock       clock    0        pulse(0 {vdd} 1.0003n 50p 50p 3.95n 8n)
xclock       ref_clk  clock    vdd  0  sg13g2_inv_1
xbb          ref_clk  div125   div125_b   bb  bb_b  vdd  0  sa_flop
xfd          ref_clk  div125q  div125q_b  fd  fd_b  vdd  0  sa_flop
xbb_load     bb_in    bb       vdd  0  sg13g2_inv_1
xfd_load     fd_in    fd       vdd  0  sg13g2_inv_1
c_tap_wire   div_tap  0        15f

* ==============================================================================
* Run
* ==============================================================================

.control
* A noiseless run can hold the CML latches at their balanced point, so one
* master wire load is made 10 % heavier to seed the toggle.
alter @c.xdiv.x_cml.c_mq[capacitance] = 4.4e-15

* A div125 period past the 6 ns that start-up and the longest edge path take,
* so the last rising edge has its whole path after the start-up edges.
tran 1.25p 14n 0 1.25p
@WRITES@
.endc
.end
