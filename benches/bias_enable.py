# ------------------------------------------------------------------------------
# bias_enable.py      bias_en lead time of the oscillator's current source
# ------------------------------------------------------------------------------

import json
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.measure import MeasurementError, read_wrdata
from model.osc_measure import startup, startup_time

# ==============================================================================
# Settings
# ==============================================================================

US = 1e-6
NS = 1e-9

BIAS_START   = 0.1 * US        # bias_en source starts to rise
EDGE         = 0.1 * NS
SETTLE_STOP  = 40 * US         # settling run, long enough for a flat tail
FINAL_SPAN   = 10 * US         # tail that gives the final value
TOLERANCE    = 0.01            # settled band, of the final value
FLAT         = 0.002           # largest spread of the tail, of the final value
STATED_LEAD  = 5 * US          # lead stated in the oscillator datasheet
LEAD_GRID    = 0.1 * US        # osc_en placed on this grid past the settling time

KICK_DELAY   = 0.5 * NS        # osc_en to kick, as in the loop decks
KICK         = 18e-3           # 0.5 pC across the tank, as in the oscillator bench
KICK_LENGTH  = 50e-12
KICK_EDGE    = 20e-12
START_SPAN   = 3 * NS          # kick to the end of a start run
SWING_FROM   = 1.5 * NS        # kick to the window of the settled swing

# A start is normal when it comes within a tenth of the reference start, or
# 25 ps, whichever is larger, and its swing within 2 % of the reference swing.
START_SLACK  = 0.10
START_FLOOR  = 25e-12
SWING_SLACK  = 0.02

QUIET_STEP   = 10 * NS         # largest step while the tank is at rest

# Band 7, fine code 128, 16 proportional ones
BAND         = 7
FINE_SEGMENT = 8
PROPORTIONAL = 16

OSDI = ["psp103", "psp103_nqs", "r3_cmc", "mosvar"]
PLACEHOLDER = re.compile(r"@[A-Z_]+@")


class BenchError(RuntimeError):
    pass


# ==============================================================================
# Measurements
# ==============================================================================

def final_value(time, value, span=FINAL_SPAN, flat=FLAT):
    """Mean of value over its last span; raises when that tail still moves."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size != value.size or time.size < 2:
        raise MeasurementError("time and value must be equal and hold two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("waveform holds nan or inf")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time axis is not increasing")
    if time[-1] - time[0] < 2 * span:
        raise MeasurementError(f"run of {time[-1] - time[0]:.3g} s is shorter than twice the final span")
    tail = value[time >= time[-1] - span]
    if tail.size < 3:
        raise MeasurementError("fewer than three points in the final span")
    final = float(np.mean(tail))
    if final == 0:
        raise MeasurementError("final value is zero, no relative band")
    if np.ptp(tail) > flat * abs(final):
        raise MeasurementError(f"tail still moves by {np.ptp(tail) / abs(final):.2%} of its final value")
    return final


def settling_time(time, value, start, tolerance=TOLERANCE, span=FINAL_SPAN, flat=FLAT):
    """Time after start from which value stays within tolerance of its final value.

    The crossing into the band is interpolated between samples. Raises when
    the value never leaves the band after start, so that no step is seen.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    final = final_value(time, value, span, flat)
    if not time[0] <= start < time[-1]:
        raise MeasurementError(f"start {start:.3g} s lies outside the run")
    error = np.abs(value - final) - tolerance * abs(final)
    after = time >= start
    outside = np.nonzero(after & (error > 0))[0]
    if outside.size == 0:
        raise MeasurementError("value stays within the band from the start, no step seen")
    last = outside[-1]
    if last == time.size - 1:
        raise MeasurementError("value ends outside the band")
    share = error[last] / (error[last] - error[last + 1])
    return float(time[last] + share * (time[last + 1] - time[last]) - start)


def error_at(time, value, moment, span=FINAL_SPAN, flat=FLAT):
    """Relative distance of value from its final value at moment."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    final = final_value(time, value, span, flat)
    if not time[0] <= moment <= time[-1]:
        raise MeasurementError(f"moment {moment:.3g} s lies outside the run")
    return float(abs(np.interp(moment, time, value) - final) / abs(final))


def normal_start(start, swing, reference_start, reference_swing):
    """True when a start and its swing lie within the slack of the reference's."""
    for name, figure in (("start", start), ("swing", swing), ("reference start", reference_start),
                         ("reference swing", reference_swing)):
        if not (np.isfinite(figure) and figure > 0):
            raise MeasurementError(f"{name} must be positive, not {figure}")
    late = start - reference_start <= max(START_SLACK * reference_start, START_FLOOR)
    even = abs(swing / reference_swing - 1) <= SWING_SLACK
    return bool(late and even)


# ==============================================================================
# Deck
# ==============================================================================

def fill(template, values):
    """Template text with every @NAME@ replaced; a name unused or left over fails."""
    text = template
    for name, value in values.items():
        key = f"@{name}@"
        if key not in text:
            raise BenchError(f"deck has no {key}")
        text = text.replace(key, str(value))
    left = PLACEHOLDER.findall(text)
    if left:
        raise BenchError(f"deck keeps {', '.join(sorted(set(left)))}")
    return text


def code(ones, width):
    return " ".join(["vdd_logic"] * ones + ["0"] * (width - ones))


def step(start, low, high):
    return f"pwl(0 {low} {start:.6g} {low} {start + EDGE:.6g} {high})"


def deck(name, header, netlist, bias_start, osc_on, stop, max_step):
    """One run: bias_en at bias_start (None: high from the operating point),
    osc_en and the kick at osc_on (None: never)."""
    if osc_on is None:
        osc_en, kick = "dc 0", "0 0"
    else:
        osc_en = step(osc_on, 0, "{vdd}")
        at = osc_on + KICK_DELAY
        kick = (f"0 0 {at:.9g} 0 {at + KICK_EDGE:.9g} {KICK:.4g} "
                f"{at + KICK_LENGTH - KICK_EDGE:.9g} {KICK:.4g} {at + KICK_LENGTH:.9g} 0")
    bias_en = "dc {vdd}" if bias_start is None else step(bias_start, 0, "{vdd}")
    return fill((ROOT / "benches" / "bias_enable.sp").read_text(), {
        "HEADER": header, "NETLIST": netlist, "ROOT": ROOT, "NAME": name,
        "BIAS_EN": bias_en, "OSC_EN": osc_en, "KICK": kick,
        "BAND": code(BAND, 14), "FINE_SEGMENT": code(FINE_SEGMENT, 15),
        "FINE_UNIT": code(0, 16), "PROPORTIONAL": code(PROPORTIONAL, 32),
        "STEP": f"{max_step:.4g}", "STOP": f"{stop:.9g}", "MAX_STEP": f"{max_step:.4g}"})


# ==============================================================================
# Runs
# ==============================================================================

def environment():
    try:
        run = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise BenchError(f"signoff environment incomplete, {error} missing") from error
    osdi = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n"
        + "".join(f"osdi {osdi}/{name}.osdi\n" for name in OSDI))
    return run, header, netlist


def simulate(run, name, text):
    (run / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run / f"{name}.log").write_text(log)
    failed = [line for line in log.splitlines() if "error" in line.lower() and "errors" not in line.lower()]
    if result.returncode != 0 or failed:
        raise BenchError(f"ngspice failed on {name}: {failed[:3] or result.returncode}")
    return read_wrdata(run / f"{name}.dat", ["source", "vsg", "tank"])


def start_figures(time, tank, kick):
    """Start-up time after the kick and settled swing of one start run."""
    after = time >= kick + KICK_LENGTH
    _, swing = startup(time[after], tank[after], settle=kick + SWING_FROM)
    return startup_time(time[after], tank[after], swing) - kick, swing


def main():
    run, header, netlist = environment()
    figures = {}

    # settling with the tank at rest
    time, wave = simulate(run, "settle", deck("settle", header, netlist, BIAS_START, None,
                                             SETTLE_STOP, QUIET_STEP))
    lead = settling_time(time, wave["source"], BIAS_START)
    figures["lead_us"] = lead / US
    figures["vsg_lead_us"] = settling_time(time, wave["vsg"], BIAS_START) / US
    figures["diode_ma"] = final_value(time, wave["source"]) * 1e3
    figures["error_at_stated_pct"] = 100 * error_at(time, wave["source"], BIAS_START + STATED_LEAD)

    # starts at the settling time and from a settled bias
    osc_on = BIAS_START + LEAD_GRID * np.ceil(lead / LEAD_GRID + 1e-9)
    kick = osc_on + KICK_DELAY
    stop = kick + START_SPAN
    figures["osc_en_us"] = (osc_on - BIAS_START) / US
    starts = {}
    for name, bias_start in (("start", BIAS_START), ("reference", None)):
        time, wave = simulate(run, name, deck(name, header, netlist, bias_start, osc_on, stop, QUIET_STEP))
        starts[name] = start_figures(time, wave["tank"], kick)
        figures[f"{name}_ns"] = starts[name][0] / NS
        figures[f"{name}_swing_v"] = starts[name][1]
    figures["normal_start"] = int(normal_start(*starts["start"], *starts["reference"]))

    (run / "enable.json").write_text(json.dumps(figures, indent=1) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# ==============================================================================
# Summary over corners
# ==============================================================================

FIGURES = ["lead_us", "vsg_lead_us", "diode_ma", "error_at_stated_pct", "osc_en_us",
           "start_ns", "start_swing_v", "reference_ns", "reference_swing_v", "normal_start"]


def read_corner(folder):
    """Figures of one corner's run under folder, from its only enable.json."""
    found = sorted(pathlib.Path(folder).rglob("enable.json"))
    if len(found) != 1:
        raise BenchError(f"{folder}: expected one enable.json, found {len(found)}")
    try:
        figures = json.loads(found[0].read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"{found[0]}: unreadable ({error})") from error
    if not isinstance(figures, dict):
        raise BenchError(f"{found[0]}: not a table of figures")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError(f"{found[0]}: lacks {', '.join(missing)}")
    bad = [name for name in FIGURES
           if isinstance(figures[name], bool) or not isinstance(figures[name], (int, float))
           or not np.isfinite(figures[name])]
    if bad:
        raise BenchError(f"{found[0]}: not a number in {', '.join(bad)}")
    return figures


def worst_lead(corners):
    """(corner, figures) with the longest lead among {corner: figures}."""
    if not corners:
        raise BenchError("no corner to summarise")
    return max(corners.items(), key=lambda item: item[1]["lead_us"])


def summary(folders):
    """Table of every corner and the verdict on the stated lead; True when it holds."""
    corners = {name: read_corner(folder) for name, folder in folders.items()}
    print("| Corner | Lead, source 1 % (us) | Lead, vsg 1 % (us) | Diode (mA) | Error at 5 us (%) "
          "| osc_en (us) | Start (ns) | Reference start (ns) | Swing (V) | Reference swing (V) | Normal |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for name, figures in corners.items():
        print(f"| {name} | {figures['lead_us']:.2f} | {figures['vsg_lead_us']:.2f} | "
              f"{figures['diode_ma']:.3f} | {figures['error_at_stated_pct']:.2f} | "
              f"{figures['osc_en_us']:.1f} | {figures['start_ns']:.3f} | {figures['reference_ns']:.3f} | "
              f"{figures['start_swing_v']:.4f} | {figures['reference_swing_v']:.4f} | "
              f"{'yes' if figures['normal_start'] else 'no'} |")
    name, figures = worst_lead(corners)
    covered = figures["lead_us"] <= STATED_LEAD / US
    print(f"worst lead {figures['lead_us']:.2f} us at {name}; the stated {STATED_LEAD / US:g} us "
          f"{'covers' if covered else 'does not cover'} it")
    abnormal = [corner for corner, values in corners.items() if not values["normal_start"]]
    if abnormal:
        print(f"start outside the reference's slack at {', '.join(abnormal)}")
    return covered and not abnormal


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["--summary"]:
            pairs = [argument.split("=", 1) for argument in sys.argv[2:]]
            if not pairs or any(len(pair) != 2 for pair in pairs):
                raise BenchError("usage: bias_enable.py --summary CORNER=FOLDER ...")
            sys.exit(0 if summary(dict(pairs)) else 1)
        main()
    except (BenchError, MeasurementError) as error:
        sys.exit(f"bias_enable: {error}")
