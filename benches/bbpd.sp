bbpd timing offset
* ------------------------------------------------------------------------------
* bbpd.sp      Decision split of the detector as the loop drives it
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
* Last divider stage with its loads, as in the divider chain
* ==============================================================================

* The clock source drives a kit inverter, so its levels are inverted, and
* clock250 rises at 1 ns and every 4 ns after.
vclock       clocksource  0  pulse({{vdd}} 0 0.99n 20p 20p 1.98n 4n)
xclock       clock250  clocksource                        vdd 0  sg13g2_inv_1
xdivider     clock250  div125    div125_b                 vdd 0  tspc_div2
xretime      clock250  div125    div125q    div125q_b     vdd 0  tspc_dffn
xtap         tap       div125                             vdd 0  sg13g2_buf_1
xtapdummy    tapdummy  div125_b                           vdd 0  sg13g2_buf_1
xddummy      ddummy    div125_b                           vdd 0  sg13g2_inv_1
cclock250    clock250  0  6f
cdiv125      div125    0  5f
cdiv125b     div125_b  0  5f
cdiv125q     div125q   0  3f
cdiv125qb    div125q_b 0  3f
ctapdummy    tapdummy  0  15f
cddummy      ddummy    0  1f

* ==============================================================================
* Reference, clock root and detector, as in the analog top
* ==============================================================================

* 125 MHz reference with 50 ps edges, high for half a period. The measured
* edge comes at tref after @PRE@ edges at the same skew, which the first run
* moves earlier by prelead.
.param tref    = 30n
.param prelead = 0
vreference   referencesource  0  pwl(@REFERENCE@)
rsource      referencesource  referencein  50

* A sine across a dummy capacitor holds the time step near @PACE_STEP@ while the
* measured edge is decided. Elsewhere the step may reach {max_step}.
vpacegate    pacegate  0  pwl(@PACE_GATE@)
bpace        pace      0  v = v(pacegate)*sin(@PACE_OMEGA@*time)
cpace        pace      0  1p

xrefbuf      referencein  clockref                        vddref 0  refbuf
xroot        clockroot    clockref                        vdd 0  sg13g2_buf_4
cclockref    clockref     0  20f
croot        clockroot    0  30f

xbb          clockref  div125    div125_b   bb  bbb       vddbb 0  sa_flop
xfd          clockref  div125q   div125q_b  fd  fdb       vdd 0  sa_flop
cbb          bb        0  4f
cbbb         bbb       0  2f
cfd          fd        0  4f
cfdb         fdb       0  2f

.control
* Vectors made before the first analysis live in the const plot and so
* keep their values from one run to the next.
let half = {half}
let period = @PERIOD@
let first = 0
let divedge = 0
let tref = 0
let tstop = 0
let tread = 0
let before = 0
let from = 0
let to = 0
let latency = 0
let centre = 0
let skew = 0
let measuredskew = 0
let divperiod = 0
let k = 0
let low = -{bracket}
let high = {bracket}

* ==============================================================================
* Divider start state
* ==============================================================================

* div125 low at the operating point rises on the first clock edge
op
let first = 1e-9
if v(div125) > half
  let first = 5e-9
end
let divedge = first + period * @DIVIDED_CYCLES@

* ==============================================================================
* Early divided edge
* ==============================================================================

* The earlier edges lead div125 and decide 0, and the measured edge comes
* well after it and must decide 1. The run goes on for one whole period,
* which gives the supply charge of a decision and its precharge.
let tref = divedge + 0.6e-9
let tstop = tref + period
alterparam tref = $&tref
alterparam prelead = @PRELEAD@
reset
tran 1p $&tstop 0 {max_step}
let before = tref - 1e-9
meas tran tclock when v(clockref)=$&half rise=1 from=$&before
meas tran tdiv when v(div125)=$&half rise=1 from=$&before
meas tran tq when v(bb)=$&half rise=1 from=$&before
meas tran tin when v(referencein)=$&half rise=1 from=$&before
let before = tdiv - period - 1e-9
meas tran tdivlast when v(div125)=$&half rise=1 from=$&before
let tread = tdiv - period + {settle}
meas tran qbefore find v(bb) at=$&tread
let from = tclock - 0.1e-9
let to = from + period
meas tran chargebb integ i(vsupplybb) from=$&from to=$&to
meas tran chargeref integ i(vsupplyref) from=$&from to=$&to
let measuredskew = tdiv - tclock
let divperiod = tdiv - tdivlast
echo "early $&tclock $&tq $&chargebb $&chargeref $&divperiod $&qbefore"
echo "refbuf $&tin $&tclock"
let latency = tclock - tref
let centre = tdiv - latency
let divedge = tdiv

* ==============================================================================
* Bisection
* ==============================================================================

* Every reference edge of a run comes at the same skew, and the decision is
* read from bb late in the measured cycle, before the logic takes it.
alterparam prelead = 0
while k < {steps}
  let skew = (low + high)/2
  let tref = centre - skew
  let tstop = divedge + {settle} + 2e-12
  let tread = divedge + {settle}
  alterparam tref = $&tref
  reset
  tran 1p $&tstop 0 {max_step}
  let before = tref - 1e-9
  meas tran tclock when v(clockref)=$&half rise=1 from=$&before
  meas tran tdiv when v(div125)=$&half rise=1 from=$&before
  meas tran qend find v(bb) at=$&tread
  let tread = tread - period
  meas tran qbefore find v(bb) at=$&tread
  let measuredskew = tdiv - tclock
  echo "decision $&measuredskew $&qend $&qbefore"
  if qend > half
    let low = skew
  else
    let high = skew
  end
  let k = k + 1
end
.endc

.end
