# ------------------------------------------------------------------------------
# bbpd.py      Timing offset bench of the bang-bang detector
# ------------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from model.measure import MeasurementError, offset_from_decisions  # noqa: E402

# ==============================================================================
# Settings
# ==============================================================================

BISECTION_STEPS   = 6           # halvings of the skew bracket
BRACKET           = 32e-12      # half width of the bracket around the first guess
SETTLE            = 3.5e-9      # decision read this long after the divided edge
BALANCED          = 0.4         # bb within this share of vdd of mid-rail is undecided
MAX_STEP          = "20p"       # away from the measured edge
REFERENCE_PERIOD  = 8e-9
REFERENCE_EDGE    = 50e-12      # 0 to 100 %, as in the loop decks
PRE_CYCLES        = 2           # reference edges at the same skew before the measured one
WARMUP_CYCLES     = 1           # divided cycles before the first reference edge
PRELEAD           = -1e-9       # earlier edges of the first run, which decide 0
DIVIDER_SLIP      = 10e-12      # largest departure of div125's period from the reference's

# The measured edge is decided at about the loop decks' 2.5 ps step. A 1.25 ps
# step through the whole run moved the offset by under 0.1 ps at slow and fast
# and 0.2 ps at the slow, cold crossing, and cost seven to ten times as much.
PACE_FREQUENCY    = 50e9
PACE_BEFORE       = 0.2e-9      # window around the measured reference edge
PACE_AFTER        = 0.6e-9


# ==============================================================================
# Deck
# ==============================================================================

def reference_points(pre=PRE_CYCLES):
    """PWL corners of the reference: pre edges one period apart, shifted by
    prelead, then the measured edge at tref, each high for half a period."""
    points = ["0 0"]
    for cycle in range(pre, -1, -1):
        mid = f"tref-{cycle}*{REFERENCE_PERIOD:g}+prelead" if cycle else "tref"
        for offset, level in ((-REFERENCE_EDGE / 2, "0"), (REFERENCE_EDGE / 2, "{vdd}"),
                              (REFERENCE_PERIOD / 2 - REFERENCE_EDGE / 2, "{vdd}"),
                              (REFERENCE_PERIOD / 2 + REFERENCE_EDGE / 2, "0")):
            points.append(f"{{{mid}{offset:+.4e}}} {level}")
    return " ".join(points)


def pace_points():
    return " ".join(["0 0", f"{{tref-{PACE_BEFORE:.4e}}} 0", f"{{tref-{PACE_BEFORE - 1e-12:.4e}}} 1",
                     f"{{tref+{PACE_AFTER:.4e}}} 1", f"{{tref+{PACE_AFTER + 1e-12:.4e}}} 0"])


def deck_template(text):
    """The deck with this bench's constants in place; what is left in braces
    is filled by str.format with vdd, header, netlist, half, max_step,
    bracket, steps and settle."""
    braced = lambda value: value.replace("{", "{{").replace("}", "}}")
    tokens = {"PRE": str(PRE_CYCLES), "PERIOD": f"{REFERENCE_PERIOD:g}",
              "DIVIDED_CYCLES": str(WARMUP_CYCLES + PRE_CYCLES), "PRELEAD": f"{PRELEAD:g}",
              "REFERENCE": braced(reference_points()), "PACE_GATE": braced(pace_points()),
              "PACE_OMEGA": f"{2 * math.pi * PACE_FREQUENCY:.6e}",
              "PACE_STEP": f"{1 / PACE_FREQUENCY * 1e12 / 8:.1f} ps"}
    for name, value in tokens.items():
        text = text.replace(f"@{name}@", value)
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise ValueError(f"benches/bbpd.sp keeps {left[0]}")
    return text


CELLS             = ("sa_flop", "refbuf", "tspc_div2", "tspc_dffn")
DECK              = deck_template((ROOT / "benches/bbpd.sp").read_text())


# ==============================================================================
# Reading the run
# ==============================================================================

def fail(message):
    print(f"bbpd: {message}", file=sys.stderr)
    sys.exit(1)


NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def read_log(text, vdd):
    """Offset, clock-to-output delay, flop and refbuf power and refbuf delay
    from the log of one run."""
    # gmin stepping that gives way to source stepping is only a warning
    failed = [line for line in text.splitlines()
              if re.search(r"(?i)^\s*error|failed!|aborted|too small|no such|cannot|undefined|not available|invalid", line)]
    if failed:
        fail(f"ngspice reported: {failed[0].strip()}")

    early = re.findall(r"(?m)^early" + rf" {NUMBER}" * 6 + r"\s*$", text)
    buffer = re.findall(rf"(?m)^refbuf {NUMBER} {NUMBER}\s*$", text)
    decisions = re.findall(rf"(?m)^decision {NUMBER} {NUMBER} {NUMBER}\s*$", text)
    if len(early) != 1 or len(buffer) != 1 or len(decisions) != BISECTION_STEPS:
        fail("the run did not print its early-edge line, its refbuf line and every decision")

    clock_time, q_time, charge_bb, charge_ref, divided_period, q_before = map(float, early[0])
    refbuf_delay = float(buffer[0][1]) - float(buffer[0][0])
    if not 0 < refbuf_delay < 1e-9:
        fail(f"refbuf delay of {refbuf_delay:.4g} s is not a buffer delay")
    if abs(divided_period - REFERENCE_PERIOD) > DIVIDER_SLIP:
        fail(f"div125 ran with a period of {divided_period:.6g} s, not the reference's")
    if q_before > 0.1 * vdd:
        fail("the detector did not decide 0 with the divided edge late")
    if q_time <= clock_time:
        fail("bb rose before its clock edge")

    # one whole reference period from just before the measured edge
    flop_power = -vdd * charge_bb / REFERENCE_PERIOD
    refbuf_power = -vdd * charge_ref / REFERENCE_PERIOD
    if flop_power <= 0 or refbuf_power <= 0:
        fail("a supply absorbs power; check the current's sign")

    # bb still near mid-rail when the logic would take it lies at the split
    skews, ones = [], []
    for skew, level, _ in decisions:
        skew, level = float(skew), float(level)
        if abs(level - vdd / 2) < BALANCED * vdd:
            return skew, q_time - clock_time, flop_power, refbuf_power, refbuf_delay
        skews.append(skew)
        ones.append(float(level > vdd / 2))

    # a 1 decides for a divided edge ahead of the reference, so every 1 lies
    # at a smaller skew than every 0
    skews, ones = np.array(skews), np.array(ones)
    if np.any(ones == 1) and np.any(ones == 0) and skews[ones == 1].max() >= skews[ones == 0].min():
        fail("a decision of 1 came at a later divided edge than a decision of 0")
    try:
        offset = offset_from_decisions(skews, ones)
    except MeasurementError as error:
        fail(str(error))
    return offset, q_time - clock_time, flop_power, refbuf_power, refbuf_delay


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

    cells = re.findall(r"(?im)^\s*\.subckt\s+(\S+)", Path(netlist).read_text())
    missing = [cell for cell in CELLS if cell not in {name.lower() for name in cells}]
    if missing:
        fail(f"the netlist holds no {missing[0]}, which the bench's cell list must give")

    deck = DECK.format(vdd=vdd, header=header, netlist=netlist, half=vdd / 2,
                       max_step=MAX_STEP, bracket=BRACKET,
                       steps=BISECTION_STEPS, settle=SETTLE)
    (folder / "bbpd.sp").write_text(deck)

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(folder / "bbpd.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "bbpd.sp"], cwd=folder, env=environment,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, wait_status, usage = os.wait4(process.pid, 0)
    status = os.waitstatus_to_exitcode(wait_status)
    text = (folder / "bbpd.log").read_text(errors="replace")
    if status != 0:
        fail(f"ngspice exited with {status}; see {folder / 'bbpd.log'}")

    offset, clock_to_q, flop_power, refbuf_power, refbuf_delay = read_log(text, vdd)

    print(f"offset_ps = {offset * 1e12:.3f}")
    print(f"clock_to_q_ps = {clock_to_q * 1e12:.2f}")
    print(f"flop_power_uw = {flop_power * 1e6:.2f}")
    print(f"refbuf_power_uw = {refbuf_power * 1e6:.2f}")
    print(f"refbuf_delay_ps = {refbuf_delay * 1e12:.2f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
