# ------------------------------------------------------------------------------
# model_bench.py     Block runs and sampled loop model at one corner
# ------------------------------------------------------------------------------

import concurrent.futures
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np                                                       # noqa: E402

from benches import bbpd, div, osc                                       # noqa: E402
from model import oscillator_model, sampled_loop                         # noqa: E402
from model.block_fit import code_gains, retiming_delays, slip_boundaries # noqa: E402
from model.measure import MeasurementError, frequency, read_wrdata       # noqa: E402

# ==============================================================================
# Settings
# ==============================================================================

REF_PERIOD   = 8e-9
BANDS        = osc.BANDS
PRESET_BAND  = osc.PRESET_BAND
PRESET_FINE  = 128
FINE_STEP    = 16                 # fine units, 128 to 144
PROP_STEP    = 32 - osc.PROP_MID  # half-units, 16 to 32
OSC_STEP     = "2.5p"
WORKERS      = 4
OSDI         = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")


class RunError(RuntimeError):
    pass


def fail(message):
    print(f"model bench failed: {message}", file=sys.stderr)
    sys.exit(1)


# ==============================================================================
# Runs
# ==============================================================================

def environment():
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))
    except (KeyError, ValueError) as error:
        fail(f"signoff environment incomplete ({error})")


def spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
    missing = [name for name in OSDI if not (osdi / f"{name}.osdi").exists()]
    if missing:
        raise RunError(f"the kit's OSDI models {', '.join(missing)} are missing from {osdi}")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi}/{name}.osdi" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(directory, name, text, output):
    """One ngspice run in its own folder; returns (folder, log, CPU seconds)."""
    folder = directory / name
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / f"{name}.sp").write_text(text)

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, wait_status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(wait_status)

    log = (folder / f"{name}.log").read_text(errors="replace")
    failed = [line.strip() for line in log.splitlines()
              if "error" in line.lower() and "errors" not in line.lower()]
    if process.returncode != 0 or failed:
        raise RunError(f"ngspice failed on {name} (exit {process.returncode}): "
                       f"{failed[:2]}; see {folder / (name + '.log')}")
    if output and not (folder / output).exists():
        raise RunError(f"{name} wrote no {output}")
    return folder, log, usage.ru_utime + usage.ru_stime


# ==============================================================================
# Decks
# ==============================================================================

def band_deck(header, netlist, vdd, count):
    """One wire count, fine code 0 and then 255, 16 proportional half-units on."""
    control = [".control", osc.band_alters(count, vdd),
               f"tran {OSC_STEP} {osc.BAND_STOP:.4g} 0 {OSC_STEP}",
               "wrdata tran.dat v(p)-v(n)", ".endc", ".end"]
    return (osc.head(f"band table, wire count {count}", header, netlist)
            + osc.oscillator(osc.BAND_SOURCES) + "\n".join(control) + "\n")


def gain_deck(header, netlist, vdd):
    """Preset band at fine 128, then 144, then 32 proportional half-units."""
    control = [".control", osc.band_alters(PRESET_BAND, vdd),
               f"tran {OSC_STEP} {osc.GAIN_STOP:.4g} 0 {OSC_STEP}",
               "wrdata gain.dat v(p)-v(n)", ".endc", ".end"]
    return (osc.head("code gains around the preset", header, netlist)
            + osc.oscillator(osc.GAIN_SOURCES) + "\n".join(control) + "\n")


def detector_deck(header, netlist, vdd):
    return bbpd.DECK.format(vdd=vdd, header=header, netlist=netlist, half=vdd / 2,
                            max_step=bbpd.MAX_STEP, bracket=bbpd.BRACKET,
                            steps=bbpd.BISECTION_STEPS, settle=bbpd.SETTLE)


# The divider bench's fine run ends before the second div125q rise after its
# start-up edges, and both div125q edges set where fd flips. The run takes the
# loop decks' step, which halves its cost against the divider bench's.
DIVIDER_NS = div.FINE_NS + 1.1


def divider_deck():
    return div.deck(ROOT, [("fine", div.CENTRE_GHZ, OSC_STEP, DIVIDER_NS)])


# ==============================================================================
# Figures of each run
# ==============================================================================

def tank_frequency(folder, name, span):
    time_axis, wave = read_wrdata(folder / name, ["v"])
    return frequency(*osc.window(time_axis, wave["v"], span), 0.0, skip=0)


def band_ends(folder):
    return (tank_frequency(folder, "tran.dat", osc.BAND_LOW),
            tank_frequency(folder, "tran.dat", osc.BAND_HIGH))


def gains(folder):
    preset = tank_frequency(folder, "gain.dat", osc.GAIN_PRESET)
    fine = tank_frequency(folder, "gain.dat", osc.GAIN_FINE)
    prop = tank_frequency(folder, "gain.dat", osc.GAIN_PROP)
    return preset, *code_gains(preset, fine, prop, FINE_STEP, PROP_STEP)


def detector(log, vdd):
    # read_log ends the process itself with its own message on a bad run
    return bbpd.read_log(log, vdd)[0]


def divider(folder, vdd):
    time_axis, wave = div.load(folder, "fine", DIVIDER_NS, 2.5e-12)
    _, _, chain, _ = div.fine_figures(time_axis, wave, vdd)
    start = div.START_NS * 1e-9

    # at 4 GHz half a div250 period is 2 ns, half a div125 period 4 ns
    stage, flop = retiming_delays(time_axis, wave["div250"], wave["div125"], wave["div125q"],
                                  vdd, start, REF_PERIOD / 4)
    early, late = slip_boundaries(time_axis, wave["div125"], wave["div125q"], vdd, start,
                                  REF_PERIOD / 2)
    return stage, flop, chain, early, late


# ==============================================================================
# Block runs at this corner
# ==============================================================================

def measure(directory, header, netlist, vdd):
    """Every parameter of the sampled loop, with the CPU seconds of each part."""
    jobs = [("divider", "divider", divider_deck(), "fine.dat"),
            ("gain", "gain", gain_deck(header, netlist, vdd), "gain.dat"),
            ("detector", "detector", detector_deck(header, netlist, vdd), None)]
    jobs += [("band", f"band_w{count:02d}", band_deck(header, netlist, vdd, count), "tran.dat")
             for count in range(BANDS)]

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: (part, pool.submit(simulate, directory, name, text, output))
                   for part, name, text, output in jobs}
        done = {}
        for name, (part, future) in futures.items():
            try:
                done[name] = (part, *future.result())
            except RunError:
                for _, other in futures.values():
                    other.cancel()
                raise

    cpu = {}
    for part, _, _, seconds in done.values():
        cpu[part] = cpu.get(part, 0.0) + seconds

    ends = [band_ends(done[f"band_w{count:02d}"][1]) for count in range(BANDS)]
    preset, fine_unit, prop_unit = gains(done["gain"][1])
    offset = detector(done["detector"][2], vdd)
    (stage_rise, stage_fall), (flop_rise, flop_fall), chain, fd_early, fd_late = \
        divider(done["divider"][1], vdd)

    parameters = {
        "t_ref":            REF_PERIOD,
        "band_low":         [pair[0] for pair in ends],
        "band_high":        [pair[1] for pair in ends],
        "preset_band":      PRESET_BAND,
        "preset_fine":      PRESET_FINE,
        "preset_frequency": preset,
        "fine_unit":        fine_unit,
        "prop_unit":        prop_unit,
        "offset":           offset,
        "stage_rise":       stage_rise,
        "stage_fall":       stage_fall,
        "dffn_rise":        flop_rise,
        "dffn_fall":        flop_fall,
        "chain_delay":      chain,
        "fd_early":         fd_early,
        "fd_late":          fd_late,
    }
    return parameters, cpu


def parameter_figures(parameters):
    figures = {}
    for count in range(BANDS):
        figures[f"f_w{count:02d}_c000_ghz"] = parameters["band_low"][count] / 1e9
        figures[f"f_w{count:02d}_c255_ghz"] = parameters["band_high"][count] / 1e9
    figures.update({
        "preset_ghz":         parameters["preset_frequency"] / 1e9,
        "fine_unit_mhz":      parameters["fine_unit"] / 1e6,
        "prop_unit_mhz":      parameters["prop_unit"] / 1e6,
        "offset_ps":          parameters["offset"] * 1e12,
        "stage_delay_ps":     (parameters["stage_rise"] + parameters["stage_fall"]) / 2 * 1e12,
        "dffn_delay_ps":      (parameters["dffn_rise"] + parameters["dffn_fall"]) / 2 * 1e12,
        "dffn_rise_ps":       parameters["dffn_rise"] * 1e12,
        "dffn_fall_ps":       parameters["dffn_fall"] * 1e12,
        "chain_delay_ps":     parameters["chain_delay"] * 1e12,
        "fd_early_ps":        parameters["fd_early"] * 1e12,
        "fd_late_ps":         parameters["fd_late"] * 1e12,
    })
    return figures


# ==============================================================================
# Model runs
# ==============================================================================

def model_inputs(parameters):
    """Band table and loop parameters of the model from the measured set,
    which the model checks.

    The model's div125q is div125 delayed by a quarter period plus one
    retime delay. The measured fd window is asymmetric, so the delay is
    the one that centres the model's window on the measured one. The codes
    take effect after the loop decks' logic output delay, an estimate that
    no run of this bench measures.
    """
    table = oscillator_model.BandTable.from_mapping({
        "code0_hz":   list(parameters["band_low"]),
        "code255_hz": list(parameters["band_high"]),
        "prop_ratio": parameters["prop_unit"] / parameters["fine_unit"]})
    settings = sampled_loop.LoopParameters.from_mapping({
        "t_ref":        parameters["t_ref"],
        "offset":       parameters["offset"],
        "noise":        0.0,
        "retime_delay": -(parameters["fd_early"] + parameters["fd_late"]) / 2,
        "output_delay": sampled_loop.DECK_DELAY})
    return table, settings


def worst_case(results, key, what):
    """Case with the largest key; a case without one is a miss, given as text."""
    if not results:
        return None, f"{what}: no cases were run"
    unset = [result for result in results if key(result) is None]
    if unset:
        return None, (f"{what}: {len(unset)} of {len(results)} cases give no figure, "
                      f"first {unset[0].describe()}")
    return max(results, key=key), None


def run_model(parameters):
    """Cold start, gear-shift grid and band-edge drift of the sampled loop.

    Returns the figures and the misses, each miss a case that gives no
    figure, so that the figures that exist are printed before the bench fails.
    """
    loop = sampled_loop
    try:
        table, settings = model_inputs(parameters)
        factory = loop.controller_factory(table, settings.t_ref)
        cold = loop.cold_start(settings, table, factory)
        grid = loop.run_grid(settings, table, factory)
        drift = loop.band_drift(settings, table, factory)
    except (loop.LoopError, oscillator_model.OscillatorError, MeasurementError) as error:
        raise RunError(f"the model runs stopped: {error}") from error

    figures, misses = {}, []
    for name, results, key, scale, what in (
            ("coldstart_us", cold, lambda result: result.lock_time, 1e6, "cold start"),
            ("grid_worst_cycles", grid, lambda result: result.settle, 1, "start grid"),
            ("drift_worst_ps", drift, lambda result: result.largest_error, 1e12,
             "band-edge drift")):
        worst, miss = worst_case(results, key, what)
        if miss is None:
            figures[name] = key(worst) * scale
            print(f"{what}, worst of {len(results)}: {worst.describe()}", file=sys.stderr)
        else:
            misses.append(miss)
    for result in drift:
        print(f"drift {result.describe()}", file=sys.stderr)
    figures["coldstart_cases"] = len(cold)
    figures["grid_failed"] = sum(not result.passed for result in grid)
    figures["drift_not_relocked"] = sum(result.to_lock is None or result.flagged
                                        for result in drift)
    figures["retime_delay_ps"] = settings.retime_delay * 1e12
    figures["output_delay_cycles"] = settings.output_delay
    return figures, misses


def print_figures(figures):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
        print(f"{name} = {value:.6g}", flush=True)


# ==============================================================================
# Main
# ==============================================================================

def main():
    directory, header, netlist, vdd = environment()
    directory.mkdir(parents=True, exist_ok=True)

    try:
        parameters, cpu = measure(directory, header, netlist, vdd)
        figures = parameter_figures(parameters)
        figures.update({f"cpu_{part}_s": seconds for part, seconds in cpu.items()})
        print_figures(figures)

        # the model runs in this process
        start = time.process_time()
        results, misses = run_model(parameters)
        results["cpu_model_s"] = time.process_time() - start
        own = resource.getrusage(resource.RUSAGE_SELF)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        results["cpu_total_s"] = (own.ru_utime + own.ru_stime
                                  + children.ru_utime + children.ru_stime)
        print_figures(results)
        if misses:
            fail("; ".join(misses))
    except (MeasurementError, RunError) as error:
        fail(str(error))


if __name__ == "__main__":
    main()
