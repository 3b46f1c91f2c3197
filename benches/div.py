# ------------------------------------------------------------------------------
# div.py           Divider chain range, skew, lag and power bench
# ------------------------------------------------------------------------------

import os
import pathlib
import string
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from model.div_measure import (chain_delay, crossing_skew, divides_by, range_edge,
                               stage_delay, start_current, transition_time, worst_skew)
from model.measure import MeasurementError, crossings, read_wrdata, supply_power

# ==============================================================================
# Settings
# ==============================================================================

RATIO        = 32
CENTRE_GHZ   = 4.0
UPPER_GHZ    = [4.6, 5.3, 6.0, 8.0]              # searched upward from the limit
LOWER_GHZ    = [3.4, 2.4, 1.6]                   # searched downward from the limit
BISECTIONS   = 1                                 # halvings after the first failure
SWING        = 0.4                               # per side, 0.8 V differential peak
COMMON_MODE  = 0.6
SOURCE_OHM   = 200
START_NS     = 3.0                               # start-up edges and coupling settle
LATENCY_NS   = 1.6                               # tank edge to div125, with margin
STEPS        = 50                                # time steps an input period
FINE_STEP    = 1.25e-12
RANGE_CYCLES = 48                                # first edge, then a whole output period
FINE_NS      = 11.5                              # two div125 edges and their div125q edges

PROBES = ["vin", "slave", "div2000", "div1000", "div500", "div250",
          "div125", "div125_b", "div125q", "idd"]

OSDI = ["psp103", "psp103_nqs", "r3_cmc", "mosvar"]


# ==============================================================================
# Runs
# ==============================================================================

def spiceinit(folder):
    osdi = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi}/{name}.osdi" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def range_stop_ns(ghz):
    return START_NS + RANGE_CYCLES / ghz + LATENCY_NS


def deck(root, runs):
    """Text of benches/div.sp for one run given as (name, ghz, step, stop_ns)."""
    if len(runs) != 1:
        raise MeasurementError(f"the divider deck holds one run, not {len(runs)}")
    (name, ghz, step, stop_ns), = runs
    step = step if isinstance(step, str) else f"{step:.4g}"
    return string.Template((root / "benches/div.sp").read_text()).substitute(
        header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
        root=root, name=name, ghz=f"{ghz:.6g}", step=step, stop=f"{stop_ns:.4f}n",
        swing=SWING, common_mode=COMMON_MODE, source_ohm=SOURCE_OHM)


def simulate(root, folder, name, ghz, step, stop_ns):
    (folder / f"{name}.sp").write_text(deck(root, [(name, ghz, step, stop_ns)]))
    with open(folder / f"{name}.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise MeasurementError(f"ngspice exited with {status}; see {folder / name}.log")
    return load(folder, name, stop_ns, step)


# ==============================================================================
# Measurements
# ==============================================================================

def load(folder, name, stop_ns, step):
    time, wave = read_wrdata(folder / f"{name}.dat", PROBES)
    if time[-1] < stop_ns * 1e-9 - step:
        raise MeasurementError(f"{name}: run ended at {time[-1]:.4g} s of {stop_ns} ns")
    return time, wave


def edges(time, wave, name, vdd):
    return (crossings(time, wave[name], vdd / 2, "rise"),
            crossings(time, wave[name], vdd / 2, "fall"))


def divides(time, wave, vdd, start_ns, outputs):
    ticks = crossings(time, wave["vin"], 0.0, "rise")
    return all(divides_by(ticks, *edges(time, wave, name, vdd), RATIO, start_ns * 1e-9)
               for name in outputs)


def fine_figures(time, wave, vdd):
    period = 1e-9 / CENTRE_GHZ
    start = START_NS * 1e-9
    after = time >= start
    time, wave = time[after], {k: v[after] for k, v in wave.items()}

    rises, falls = edges(time, wave, "div125", vdd)
    rises_b, falls_b = edges(time, wave, "div125_b", vdd)
    window = RATIO * period / 4
    skews = (worst_skew(rises, falls_b, window), worst_skew(falls, rises_b, window),
             crossing_skew(rises, falls, rises_b, falls_b, window))
    late_rises, late_falls = edges(time, wave, "div125q", vdd)
    lag = stage_delay(np.sort(np.concatenate([rises, falls])),
                      np.sort(np.concatenate([late_rises, late_falls])), RATIO * period / 2)

    # The slave output splits the CML stage, so that neither part can alias
    # onto a later input edge.
    stages = [(crossings(time, wave["vin"], 0.0, "fall"),
               crossings(time, wave["slave"], 0.0, "rise"), period),
              (crossings(time, wave["slave"], 0.0, "rise"),
               crossings(time, wave["div2000"], vdd / 2, "rise"), 2 * period)]
    for clock, output, limit in (("div2000", "div1000", 2), ("div1000", "div500", 4),
                                 ("div500", "div250", 8), ("div250", "div125", 16)):
        stages.append((crossings(time, wave[clock], vdd / 2, "rise"),
                       crossings(time, wave[output], vdd / 2, "rise"), limit * period))
    delay = chain_delay(stages)

    marks = crossings(time, wave["div250"], vdd / 2, "rise")
    if marks.size < 2:
        raise MeasurementError("no whole div250 period for power")
    power = supply_power(time, wave["idd"], vdd, marks[0], marks[-1])
    return skews, lag, delay, power


def edge_figures(time, wave, vdd):
    after = time >= START_NS * 1e-9
    return (transition_time(time[after], wave["div125"][after], vdd, "rise"),
            transition_time(time[after], wave["div125"][after], vdd, "fall"))


# ==============================================================================
# Main
# ==============================================================================

def main():
    root = pathlib.Path.cwd()
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    spiceinit(folder)

    def divides_at(ghz):
        name = f"range_{ghz:.4g}"
        step = 1 / (STEPS * ghz * 1e9)
        time, wave = simulate(root, folder, name, ghz, step, range_stop_ns(ghz))
        result = divides(time, wave, vdd, START_NS, ["div125"])
        print(f"point {ghz:.4g} GHz: {'divides' if result else 'fails'}", file=sys.stderr)
        return result

    try:
        time, wave = simulate(root, folder, "fine", CENTRE_GHZ, FINE_STEP, FINE_NS)
        # The run starts from its operating point, where the sine sources sit
        # at their common mode, so its first sample is the chain with the tank stopped.
        idle = start_current(time, wave["idd"])
        skews, lag, delay, power = fine_figures(time, wave, vdd)
        edge = edge_figures(time, wave, vdd)
        fmax, fmax_fails = range_edge(divides_at, UPPER_GHZ, BISECTIONS)
        fmin, fmin_fails = range_edge(divides_at, LOWER_GHZ, BISECTIONS)
    except MeasurementError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1

    # Where every point divides, the edge lies beyond the last point tried.
    for figure, fails, points in (("fmax", fmax_fails, UPPER_GHZ), ("fmin", fmin_fails, LOWER_GHZ)):
        if fails is None:
            print(f"{figure}: every point to {points[-1]:g} GHz divides", file=sys.stderr)

    print(f"fmax_ghz = {fmax:.4g}")
    print(f"fmin_ghz = {fmin:.4g}")
    if fmax_fails is not None:
        print(f"fmax_fails_ghz = {fmax_fails:.4g}")
    if fmin_fails is not None:
        print(f"fmin_fails_ghz = {fmin_fails:.4g}")
    print(f"skew_rise_ps = {skews[0] * 1e12:.3f}")
    print(f"skew_fall_ps = {skews[1] * 1e12:.3f}")
    print(f"skew_ps = {skews[2] * 1e12:.3f}")
    print(f"div125q_lag_ns = {lag * 1e9:.4f}")
    print(f"div125_rise_ps = {edge[0] * 1e12:.2f}")
    print(f"div125_fall_ps = {edge[1] * 1e12:.2f}")
    print(f"clk_to_div125_ps = {delay * 1e12:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"idle_current_ua = {idle * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
