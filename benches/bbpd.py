# ------------------------------------------------------------------------------
# bbpd.py      Timing offset bench of the bang-bang detector
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.measure import MeasurementError, offset_from_decisions  # noqa: E402

# ==============================================================================
# Search settings
# ==============================================================================

BISECTION_STEPS   = 6           # halvings of the skew bracket
BRACKET           = 32e-12      # half width of the bracket around the first guess
SETTLE            = 0.25e-9     # run past the divided edge until the latch holds
BALANCED          = 0.002       # sense nodes closer than this share of vdd
MAX_STEP          = "1.25p"     # decision runs
REFERENCE_PERIOD  = 8e-9

# ==============================================================================
# Deck
# ==============================================================================

DECK = """\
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
"""


# ==============================================================================
# Reading the run
# ==============================================================================

def fail(message):
    print(f"bbpd: {message}", file=sys.stderr)
    sys.exit(1)


def read_log(text, vdd):
    # gmin stepping that gives way to source stepping is only a warning
    failed = [line for line in text.splitlines()
              if re.search(r"(?i)^\s*error|failed!|aborted|too small|no such|cannot|undefined|not available|invalid", line)]
    if failed:
        fail(f"ngspice reported: {failed[0].strip()}")

    early = re.findall(r"(?m)^early" + r" (\S+)" * 9 + r"\s*$", text)
    decisions = re.findall(r"(?m)^decision (\S+) (\S+) (\S+)\s*$", text)
    if len(early) != 1 or len(decisions) != BISECTION_STEPS + 1:
        fail("the run did not print its early-edge line and every decision")

    clock_time, q_time, charge_bb, charge_ref, leak_bb, leak_ref, start, stop, div_high = map(float, early[0])
    if div_high > 0.1 * vdd:
        fail("div125 was not low before the measured clock edge")
    if q_time <= clock_time:
        fail("bb rose before its clock edge")

    # one decision and precharge, then the precharged state for the rest of the period
    idle = REFERENCE_PERIOD - (stop - start)
    flop_power = -vdd * (charge_bb + leak_bb * idle) / REFERENCE_PERIOD
    refbuf_power = -vdd * (charge_ref + leak_ref * idle) / REFERENCE_PERIOD
    if flop_power <= 0 or refbuf_power <= 0:
        fail("a supply absorbs power; check the current's sign")

    # A decision is the sign of resetb - setb at the end of its run. One still
    # balanced within the simulator's tolerance lies at the split itself.
    skews, ones, balanced = [], [], []
    for skew, reset_level, set_level in decisions:
        difference = float(reset_level) - float(set_level)
        skews.append(float(skew))
        ones.append(float(difference > 0))
        if abs(difference) < BALANCED * vdd:
            balanced.append(float(skew))
    if ones[0] != 1.0 or skews[0] >= 0 or abs(float(decisions[0][1]) - float(decisions[0][2])) < 0.8 * vdd:
        fail("the detector did not decide a clean 1 with the divided edge early")
    if balanced:
        return balanced[0], q_time - clock_time, flop_power, refbuf_power

    return offset_from_decisions(skews, ones), q_time - clock_time, flop_power, refbuf_power


# ==============================================================================
# Run
# ==============================================================================

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    osdi = sorted(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    wanted = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
    osdi = [path for path in osdi if path.name in wanted]
    if len(osdi) != len(wanted):
        fail("the kit's OSDI models are missing")
    init = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")

    deck = DECK.format(vdd=vdd, header=header, netlist=netlist, half=vdd / 2,
                       max_step=MAX_STEP, bracket=BRACKET,
                       steps=BISECTION_STEPS, settle=SETTLE)
    (folder / "bbpd.sp").write_text(deck)

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", "bbpd.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / "bbpd.log").write_text(text)
    if done.returncode != 0:
        fail(f"ngspice exited with {done.returncode}; see {folder / 'bbpd.log'}")

    try:
        offset, clock_to_q, flop_power, refbuf_power = read_log(text, vdd)
    except MeasurementError as error:
        fail(str(error))

    print(f"offset_ps = {offset * 1e12:.3f}")
    print(f"clock_to_q_ps = {clock_to_q * 1e12:.2f}")
    print(f"flop_power_uw = {flop_power * 1e6:.2f}")
    print(f"refbuf_power_uw = {refbuf_power * 1e6:.2f}")


if __name__ == "__main__":
    main()
