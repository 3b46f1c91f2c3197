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

.subckt edge_probe clock250 ref_in vdd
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
.ends edge_probe

* ==============================================================================
* Divider clock and references
* ==============================================================================

* One 250 MHz clock drives both copies through a kit inverter, so its levels
* are inverted. The quiet copy's reference comes 2 ns after every div125 rise
* and gives the undisturbed crossing; the probe's sweeps its lead.
.param tdiv = 0.5n
.param dly  = 0
vclock   clocksource  0  pulse(@VDD@ 0 1n 20p 20p 1.98n 4n)
xclock   clock250     clocksource  vdd 0  sg13g2_inv_1

vquiet   quietsource  0  pwl(@QUIET@)
rquiet   quietsource  quietin  50
vprobe   probesource  0  pwl(@PROBE@)
rprobe   probesource  probein  50

xquiet   clock250  quietin  vdd  edge_probe
xprobe   clock250  probein  vdd  edge_probe

.control
let half = @VDD@/2
let tdiv = 0
let dly = 0

* first pass places the edges on the quiet copy's second div125 rise
tran 1p 22n 0 1.25p
meas tran tdivmeas when v(xquiet.div125)=$&half rise=2
meas tran tclk when v(xquiet.clk_ref)=$&half rise=2
let dly = tclk - (0.5e-9 + 2e-9 + 8e-9)
let tdiv = tdivmeas
alterparam tdiv = $&tdiv
alterparam dly = $&dly
reset

let stop = tdiv + @SPAN@
tran 1p $&stop 0 1.25p
wrdata shift.dat v(xquiet.div125) v(xprobe.div125) v(xprobe.clk_ref)
echo "placed $&tdiv $&dly"
.endc

.end
