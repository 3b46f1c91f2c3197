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
# Settings
# ==============================================================================

BISECTION_STEPS   = 6           # halvings of the skew bracket
BRACKET           = 32e-12      # half width of the bracket around the first guess
SETTLE            = 0.25e-9     # run past the divided edge until the latch holds
BALANCED          = 0.002       # sense nodes closer than this share of vdd
MAX_STEP          = "1.25p"     # decision runs
REFERENCE_PERIOD  = 8e-9
DECK              = (ROOT / "benches/bbpd.sp").read_text()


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
    buffer = re.findall(r"(?m)^refbuf (\S+) (\S+)\s*$", text)
    if len(buffer) != 1:
        fail("the run did not print the refbuf crossing times")
    refbuf_delay = float(buffer[0][1]) - float(buffer[0][0])
    if not 0 < refbuf_delay < 1e-9:
        fail(f"refbuf delay of {refbuf_delay:.4g} s is not a buffer delay")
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
        return balanced[0], q_time - clock_time, flop_power, refbuf_power, refbuf_delay

    return (offset_from_decisions(skews, ones), q_time - clock_time, flop_power, refbuf_power,
            refbuf_delay)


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
        offset, clock_to_q, flop_power, refbuf_power, refbuf_delay = read_log(text, vdd)
    except MeasurementError as error:
        fail(str(error))

    print(f"offset_ps = {offset * 1e12:.3f}")
    print(f"clock_to_q_ps = {clock_to_q * 1e12:.2f}")
    print(f"flop_power_uw = {flop_power * 1e6:.2f}")
    print(f"refbuf_power_uw = {refbuf_power * 1e6:.2f}")
    print(f"refbuf_delay_ps = {refbuf_delay * 1e12:.2f}")


if __name__ == "__main__":
    main()
