* ------------------------------------------------------------------------------
* divider.sp       Divide-by-32 chain from the tank to the detector
* ------------------------------------------------------------------------------

.subckt divider p n ibias div250 div125 div125_b div125q div125q_b div_tap vdd vss

* ==============================================================================
* Chain
* ==============================================================================
x_cml        p        n        ibias     div2000    div2000_b  vdd  vss  cml_div2
x_div1000    div2000  div1000  div1000_b                         vdd  vss  tspc_div2
x_div500     div1000  div500   div500_b                          vdd  vss  tspc_div2
x_div250     div500   div250   div250_b                          vdd  vss  tspc_div2
x_div125     div250   div125   div125_b                          vdd  vss  tspc_div2

* ==============================================================================
* Quadrature retiming and logic tap
* ==============================================================================
x_retime     div250   div125   div125q   div125q_b            vdd  vss  tspc_dffn
x_tap        div_tap    div125    vdd  vss  sg13g2_buf_1
x_tap_dummy  tap_dummy  div125_b  vdd  vss  sg13g2_buf_1

* matches the retiming flop's data gates (1.8 um) on div125_b
x_d_dummy    d_dummy    div125_b  vdd  vss  sg13g2_inv_1

* ==============================================================================
* Estimated wire loads
* ==============================================================================
* The dummy output carries the same wire as the logic's tap, so div125 and
* div125_b see equal loads.
c_div2000    div2000    vss  8f
c_div2000_b  div2000_b  vss  8f
c_div1000    div1000    vss  5f
c_div1000_b  div1000_b  vss  5f
c_div500     div500     vss  5f
c_div500_b   div500_b   vss  5f
c_div250     div250     vss  6f
c_div250_b   div250_b   vss  6f
c_div125     div125     vss  5f
c_div125_b   div125_b   vss  5f
c_div125q    div125q    vss  3f
c_div125q_b  div125q_b  vss  3f
c_tap_dummy  tap_dummy  vss  15f
c_d_dummy    d_dummy    vss  1f

.ends divider
