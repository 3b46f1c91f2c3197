# ------------------------------------------------------------------------------
# div.py           Divider chain range, skew, lag and power bench
# ------------------------------------------------------------------------------

import os
import pathlib
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from model.div_measure import chain_delay, crossing_skew, divides_by, stage_delay
from model.measure import MeasurementError, crossings, read_wrdata, supply_power

# ==============================================================================
# Settings
# ==============================================================================

RATIO        = 32
CENTRE_GHZ   = 4.0
LOWER_GHZ    = [3.4]                      # searched downward from the centre
UPPER_GHZ    = [4.6, 5.3]                 # searched upward from the centre
SWING        = 0.4                        # per side, 0.8 V differential peak
COMMON_MODE  = 0.6
SOURCE_OHM   = 200
START_NS     = 3.0                        # start-up edges and coupling settle
LATENCY_NS   = 1.6                        # tank edge to div125, with margin
RANGE_STEP   = "2.5p"
FINE_STEP    = "1.25p"
RANGE_CYCLES = 48                         # first edge, then a whole output period
FINE_NS      = 11.5                       # two div125 edges and their div125q edges

PROBES = ["vin", "slave", "div2000", "div1000", "div500", "div250",
          "div125", "div125_b", "div125q", "idd"]

OSDI = ["psp103", "psp103_nqs", "r3_cmc", "mosvar"]


# ==============================================================================
# Deck
# ==============================================================================

def spiceinit(folder):
    osdi = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi}/{name}.osdi" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def sine(source, ghz, sign):
    return f"alter @{source}[sin] = [ {COMMON_MODE} {sign * SWING} {ghz}e9 0 0 0 ]"


def run_lines(name, ghz, step, stop_ns):
    return [sine("vtank_p", ghz, 1), sine("vtank_n", ghz, -1),
            f"tran {step} {stop_ns:.4f}n 0 {step}",
            "let vin = v(p) - v(n)",
            "let idd = i(vdd_div)",
            "let slave = v(xdiv.x_cml.sq) - v(xdiv.x_cml.sqb)",
            f"wrdata {name}.dat vin slave v(xdiv.div2000) v(xdiv.div1000) v(xdiv.div500) "
            "v(div250) v(div125) v(div125_b) v(div125q) idd",
            "destroy all"]


def range_stop_ns(ghz):
    return START_NS + RANGE_CYCLES / ghz + LATENCY_NS


def deck(root, runs):
    # A noiseless run can hold the CML latches at their balanced point, and
    # .ic on them defeats the operating point, so one master wire load is
    # made 10 % heavier to seed the toggle.
    control = ["alter @c.xdiv.x_cml.c_mq[capacitance] = 4.4e-15"]
    for name, ghz, step, stop_ns in runs:
        control += run_lines(name, ghz, step, stop_ns)
    return f"""divider chain bench
.include {os.environ["SIGNOFF_HEADER"]}
.include {os.environ["SIGNOFF_NETLIST"]}
.include {root}/analog/divider.sp

* The TSPC stages leave nodes floating at DC, which stalls the operating
* point. A 10 G shunt on every node (0.1 nA) settles it.
.options method=trap rshunt=1e10

* ==============================================================================
* Supplies and tank source
* ==============================================================================
vdd_div      vdd_div  0        {{vdd}}
vdd_aux      vdd      0        {{vdd}}
vtank_p      tank_p   0        dc {COMMON_MODE} sin({COMMON_MODE} {SWING} {CENTRE_GHZ}e9 0 0 0)
vtank_n      tank_n   0        dc {COMMON_MODE} sin({COMMON_MODE} {-SWING} {CENTRE_GHZ}e9 0 0 0)
r_tank_p     tank_p   p        {SOURCE_OHM}
r_tank_n     tank_n   n        {SOURCE_OHM}

* ==============================================================================
* Bias, divider and detector load
* ==============================================================================
xbias        vdd      ibias    ibias_rx  vdd  0  bias

* rx_amp mirror stand-in
xm_rx_load   ibias_rx ibias_rx 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06

xdiv         p  n  ibias  div250  div125  div125_b  div125q  div125q_b  div_tap  vdd_div  0  divider

* reference edge through a kit inverter
vref         ref      0        pulse(0 {{vdd}} 1n 50p 50p 3.95n 8n)
xrefbuf      ref_clk  ref      vdd  0  sg13g2_inv_1
xbb          ref_clk  div125   div125_b   bb  bb_b  vdd  0  sa_flop
xfd          ref_clk  div125q  div125q_b  fd  fd_b  vdd  0  sa_flop
xbb_load     bb_in    bb       vdd  0  sg13g2_inv_1
xfd_load     fd_in    fd       vdd  0  sg13g2_inv_1
c_tap_wire   div_tap  0        15f

.control
{chr(10).join(control)}
.endc
.end
"""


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
    skew = crossing_skew(rises, falls, rises_b, falls_b, RATIO * period / 4)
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
    return skew, lag, delay, power


def search(results, points):
    """Last point of the unbroken passing run, in the order given."""
    reached = None
    for ghz in points:
        if not results[ghz]:
            break
        reached = ghz
    if reached is None:
        raise MeasurementError(f"the chain does not divide by {RATIO} at {points[0]} GHz")
    return reached


# ==============================================================================
# Main
# ==============================================================================

def main():
    root = pathlib.Path.cwd()
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    spiceinit(folder)

    runs = [("fine", CENTRE_GHZ, FINE_STEP, FINE_NS)]
    for ghz in LOWER_GHZ + UPPER_GHZ:
        runs.append((f"range_{ghz:g}", ghz, RANGE_STEP, range_stop_ns(ghz)))
    (folder / "div.sp").write_text(deck(root, runs))

    with open(folder / "ngspice.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "div.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        print(f"ngspice exited with {status}; see {folder / 'ngspice.log'}", file=sys.stderr)
        return 1

    try:
        time, wave = load(folder, "fine", FINE_NS, 1.25e-12)
        skew, lag, delay, power = fine_figures(time, wave, vdd)
        results = {}
        for name, ghz, step, stop_ns in runs[1:]:
            time, wave = load(folder, name, stop_ns, 2.5e-12)
            results[ghz] = divides(time, wave, vdd, START_NS, ["div125"])
        for ghz in sorted(results):
            print(f"point {ghz:g} GHz: {'divides' if results[ghz] else 'fails'}", file=sys.stderr)
        fmax, fmin = search(results, UPPER_GHZ), search(results, LOWER_GHZ)
    except MeasurementError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1

    print(f"fmax_ghz = {fmax:g}")
    print(f"fmin_ghz = {fmin:g}")
    print(f"skew_ps = {skew * 1e12:.3f}")
    print(f"div125q_lag_ns = {lag * 1e9:.4f}")
    print(f"clk_to_div125_ps = {delay * 1e12:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
