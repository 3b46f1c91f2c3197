divider edge shift at the detector
* ------------------------------------------------------------------------------
* shift.sp      div125 crossing at the flop against the reference lead
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.option sparse

vsupply  vdd  0  @VDD@

* ==============================================================================
* Last divider stage and detector, as in the analog top
* ==============================================================================

* The clock source drives a kit inverter, so its levels are inverted.
vclock       clocksource  0  pulse(@VDD@ 0 1n 20p 20p 1.98n 4n)
xclock       clock250  clocksource                        vdd 0  sg13g2_inv_1
xdivider     clock250  div125    div125_b                 vdd 0  tspc_div2
xretime      clock250  div125    div125q    div125q_b     vdd 0  tspc_dffn
xtap         tap       div125                             vdd 0  sg13g2_buf_1
xtapdummy    tapdummy  div125_b                           vdd 0  sg13g2_buf_1
xddummy      ddummy    div125_b                           vdd 0  sg13g2_inv_1
cdiv125      div125    0  5f
cdiv125b     div125_b  0  5f
cdiv125q     div125q   0  3f
cdiv125qb    div125q_b 0  3f
ctapdummy    tapdummy  0  15f
cddummy      ddummy    0  1f

xrefbuf      ref_in    clk_ref                            vdd 0  refbuf
xbb          clk_ref   div125    div125_b  bb  bb_b       vdd 0  sa_flop
xfd          clk_ref   div125q   div125q_b fd  fd_b       vdd 0  sa_flop
xroot        clk_root  clk_ref                            vdd 0  sg13g2_buf_4
croot        clk_root  0  30f
cclkref      clk_ref   0  20f
cbb          bb        0  4f
cfd          fd        0  4f
cbbb         bb_b      0  2f
cfdb         fd_b      0  2f

* ==============================================================================
* Reference
* ==============================================================================

* The reference edge of cycle k comes its lead before the k-th div125 rise
* after tdiv. The ideal clock makes div125 periodic, so the cycles at a far
* lead give the undisturbed crossing of every cycle.
.param tdiv = 0.5n
.param dly  = 0
vref         refsource  0  pwl(@REFERENCE@)
rref         refsource  ref_in  50

.control
let half = @VDD@/2
let tdiv = 0
let dly = 0

* first pass finds the second div125 rise and the reference buffer's delay
tran 1p 12n 0 @STEP@
meas tran tdivmeas when v(div125)=$&half rise=2
meas tran tclk when v(clk_ref)=$&half rise=1
let dly = tclk - (0.5e-9 + @FIRST@)
let tdiv = tdivmeas
alterparam tdiv = $&tdiv
alterparam dly = $&dly
reset

let stop = tdiv + @SPAN@
tran 1p $&stop 0 @STEP@
wrdata shift.dat v(div125) v(clk_ref)
echo "placed $&tdiv $&dly"
.endc

.end
