bbpd timing offset
* ------------------------------------------------------------------------------
* bbpd.sp      Decision split of the detector against the last divider stage
* ------------------------------------------------------------------------------

.include {header}
.include {netlist}
.option sparse

* ==============================================================================
* Supplies
* ==============================================================================

* The flop under test and refbuf have supplies of their own for power.
vsupply      vdd      0  {{vdd}}
vsupplybb    vddbb    0  {{vdd}}
vsupplyref   vddref   0  {{vdd}}

* ==============================================================================
* Divider clock, last divider stage and its loads
* ==============================================================================

* The clock source drives the kit inverter, so its levels are inverted.
* The start levels and the preamble are set after the operating point so
* that the measured clock edge is always a rising div125 edge.
.param first    = {{vdd}}
.param second   = {{vdd}}
.param third    = {{vdd}}
.param turn     = 0.1n
.param measured = 0.2n
vclock  clocksource 0 pwl(0 {{first}}
+                         50p               {{first}}
+                         70p               {{second}}
+                         {{turn}}          {{second}}
+                         {{turn + 20p}}    {{third}}
+                         {{measured}}      {{third}}
+                         {{measured + 20p}}   0
+                         {{measured + 2n}}    0
+                         {{measured + 2.02n}} {{vdd}}
+                         {{measured + 4n}}    {{vdd}}
+                         {{measured + 4.02n}} 0)
xclockdriver  clock250  clocksource  vdd 0  sg13g2_inv_1
xdivider      clock250  div125 div125_b vdd 0  tspc_div2
xtap          tap       div125          vdd 0  sg13g2_buf_1
xtapdummy     tapdummy  div125_b        vdd 0  sg13g2_buf_1
cwdiv         div125    0  3f           $ estimated wire load, divider to flop and tap
cwdivb        div125_b  0  3f           $ estimated wire load, matched

* ==============================================================================
* Reference and detector
* ==============================================================================

* The reference stays high for 0.3 ns only, so one decision and its
* precharge fit in a short run.
.param tref = 1n
.param refhigh = 0.3n
vreference  referencesource 0 pulse(0 {{vdd}} {{tref}} 30p 30p {{refhigh}} 8n)
rsource     referencesource referencein 50      $ reference generator impedance
xrefbuf     referencein clockroot vddref 0  refbuf
xlogicclock logicclock  clockroot vdd 0  sg13g2_buf_4
cwroot      clockroot 0  15f            $ estimated wire load, clock root to flops and logic

xbb  clockroot div125 div125_b bb bbb vddbb 0  sa_flop
xbbload  bbload  bb  vdd 0  sg13g2_buf_1
cwbbb    bbb     0  2f                  $ estimated wire load

xfd  clockroot fdd fddb fd fdb vdd 0  sa_flop
xfdlow   fdd   vdd  vdd 0  sg13g2_inv_1
xfdhigh  fddb  0    vdd 0  sg13g2_inv_1
xfdload  fdload  fd  vdd 0  sg13g2_buf_1
cwfdb    fdb     0  2f                  $ estimated wire load

* Both latches start holding a 0, as after a late divided edge.
.ic v(bb)=0 v(bbb)={vdd} v(fd)=0 v(fdb)={vdd}

.control
* Vectors made before the first analysis live in the const plot and so
* keep their values from one run to the next.
let half = {half}
let measured = 0
let tref = 0
let tstop = 0
let tend = 0
let from = 0
let to = 0
let idle = 0
let before = 0
let latency = 0
let centre = 0
let divedge = 0
let skew = 0
let measuredskew = 0
let k = 0
let low = -{bracket}
let high = {bracket}

* ==============================================================================
* Divider start state
* ==============================================================================

* Clock low at the operating point, first rising clock edge measured
op
let measured = 0.2e-9
if v(div125) > half
  * clock high at the operating point, one falling edge first
  alterparam first = 0
  alterparam second = {vdd}
  alterparam third = {vdd}
  alterparam measured = 0.45n
  reset
  op
  let measured = 0.45e-9
  if v(div125) > half
    * clock low at the operating point, one whole preamble pulse first
    alterparam first = {vdd}
    alterparam second = 0
    alterparam third = {vdd}
    alterparam turn = 0.4n
    alterparam measured = 0.8n
    reset
    let measured = 0.8e-9
  end
end

* ==============================================================================
* Early divided edge
* ==============================================================================

* The reference comes well after div125 at every corner, so bb must rise.
* The same run gives the supply charge of one decision and precharge.
let tref = measured + 0.6e-9
let tstop = tref + 0.85e-9
let tend = tstop - 2e-12
alterparam tref = $&tref
reset
tran 1p $&tstop 0 {max_step}
meas tran tclock when v(clockroot)=$&half rise=1
meas tran tdiv when v(div125)=$&half rise=1
meas tran tq when v(bb)=$&half rise=1
meas tran tin when v(referencein)=$&half rise=1
let before = measured - 0.1e-9
meas tran divlow max v(div125) from=$&before to=$&measured
meas tran qend find v(bb) at=$&tend
meas tran qbend find v(bbb) at=$&tend
let from = tclock - 0.1e-9
let to = tclock + 0.55e-9
let idle = to - 0.1e-9
meas tran chargebb integ i(vsupplybb) from=$&from to=$&to
meas tran chargeref integ i(vsupplyref) from=$&from to=$&to
meas tran leakbb avg i(vsupplybb) from=$&idle to=$&to
meas tran leakref avg i(vsupplyref) from=$&idle to=$&to
let measuredskew = tdiv - tclock
echo "early $&tclock $&tq $&chargebb $&chargeref $&leakbb $&leakref $&from $&to $&divlow"
echo "decision $&measuredskew $&qend $&qbend"
echo "refbuf $&tin $&tclock"
let latency = tclock - tref
let centre = tdiv - latency
let divedge = tdiv

* ==============================================================================
* Bisection
* ==============================================================================

while k < {steps}
  let skew = (low + high)/2
  let tref = centre - skew
  let tstop = divedge + {settle}
  let tend = tstop - 2e-12
  alterparam tref = $&tref
  reset
  tran 1p $&tstop 0 {max_step}
  meas tran tclock when v(clockroot)=$&half rise=1
  meas tran tdiv when v(div125)=$&half rise=1
  meas tran resetend find v(xbb.resetb) at=$&tend
  meas tran setend find v(xbb.setb) at=$&tend
  let measuredskew = tdiv - tclock
  echo "decision $&measuredskew $&resetend $&setend"
  if resetend > setend
    let low = skew
  else
    let high = skew
  end
  let k = k + 1
end
.endc

.end
