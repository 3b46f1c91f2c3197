# ------------------------------------------------------------------------------
# model_bench.py     Block runs and sampled loop model at one corner
# ------------------------------------------------------------------------------

import concurrent.futures
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np                                                       # noqa: E402

from benches import band_switch, bbpd, div, osc, shared_runs, timing     # noqa: E402
from model import oscillator_model, phase_noise, sampled_loop            # noqa: E402
from model.block_fit import code_gains, retiming_delays, slip_boundaries # noqa: E402
from model.measure import (MeasurementError, crossings,                 # noqa: E402
                           read_wrdata, settled_frequency)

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
WORKERS      = int(os.environ.get("MODEL_BENCH_WORKERS", "4"))
OSDI         = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")

# Oscillator sensitivity from benches/osc_isf.sp. Every kick is a 10 fC
# trapezoid, and its width is not 0, which ngspice reads as the whole run.
# Kicks of 20 fC left the period up to 0.054 ps off at the next kick at fast.
KICK_PEAK     = 2e-3
KICK_RISE     = 4.0003e-12
KICK_WIDTH    = 1.0001e-12
KICK_CHARGE   = KICK_PEAK * (KICK_RISE + KICK_WIDTH)
KICK_GRID     = 1.25e-12          # the deck's time step
DIFF_KICKS    = 12                # besides each train's lead kicks
CM_KICKS      = 8
LEAD_KICKS    = 2
KICK_CYCLES   = 3                 # whole cycles from one kick to the next
READ_CYCLES   = 4                 # cycles after the last kick
PERIOD_TOLERANCE = 0.05e-12
SETTLED_BY    = 7.5e-9            # latest settling of the unkicked run
LONGEST_PERIOD = 256e-12          # 3.9 GHz, sizes the unkicked run
ISF_STOP      = SETTLED_BY + ((DIFF_KICKS + CM_KICKS + 2 * LEAD_KICKS) * KICK_CYCLES
                              + READ_CYCLES + 8) * LONGEST_PERIOD
ISF_HARMONICS = 3
CM_HARMONICS  = 2
ISF_EVEN_BOUND = 0.02             # of the fundamental, DC and even harmonics
BIAS_POINTS   = 16

# Jitter run of the sampled loop
JITTER_BAND   = (1e4, 62.5e6)
JITTER_CYCLES = 2 ** 17
JITTER_WARMUP = 2048
JITTER_SEED   = 7

# The reference generator is not part of the IP. Its floor is an assumed
# -150 dBc/Hz at 125 MHz, white up to half the reference rate.
REFERENCE_FLOOR_DBC = -150.0

# detector white-noise band
DETECTOR_BAND = (1e9, 3.2e9)    # Hz


# Delay from the reference crossing at the flops to the bank gates beyond the
# logic's own clock to code: the clock root buffer, the cosimulation bridges'
# 20 ps edges and the bank drivers (s). The loop bench's transistor runs at
# revision 6cd7983 (schematic, doc/loop.md section 6) measured 0.141, 0.147 and
# 0.138 of a cycle at typ, slow and fast with a logic delay of 1 ns.
GATE_PATH = {"typ": 0.141 * 8e-9 - 1e-9, "slow": 0.147 * 8e-9 - 1e-9,
             "fast": 0.138 * 8e-9 - 1e-9}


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


def output_delay_estimate(corner, t_ref, delay_file=timing.DELAY_FILE):
    """The codes' delay after the reference edge at the flops, in cycles:
    the latest clock-to-code delay of the timing check at the corner and the
    gate path of the loop decks. No run of this bench measures it."""
    if corner not in GATE_PATH:
        raise RunError(f"no gate path for corner {corner}")
    try:
        logic = timing.code_delay(corner, delay_file)
    except (OSError, KeyError, ValueError) as error:
        raise RunError(f"no clock-to-code delay at corner {corner}: {error}") from error
    return (logic + GATE_PATH[corner]) / t_ref


def spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
    missing = [name for name in OSDI if not (osdi / f"{name}.osdi").exists()]
    if missing:
        raise RunError(f"the kit's OSDI models {', '.join(missing)} are missing from {osdi}")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi}/{name}.osdi" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(directory, name, text, output, lower=0):
    """One ngspice run in its own folder, lower steps of niceness below this
    process; returns (folder, log, CPU seconds)."""
    folder = directory / name
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / f"{name}.sp").write_text(text)

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(folder / f"{name}.log", "w") as log:
        command = (["nice", "-n", str(lower)] if lower else []) + ["ngspice", "-b", f"{name}.sp"]
        process = subprocess.Popen(command, cwd=folder, env=environment,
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


def simulate_shared(directory, name, text, output, lower=0):
    """A deck that another bench of a sign-off run runs too, run once in it
    (benches/shared_runs.py); a deck that the other bench ran here costs this
    bench no CPU."""
    folder = directory / name
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / f"{name}.sp").write_text(text)
    ran = []
    try:
        shared_runs.run(directory, folder, name, text, (folder / ".spiceinit").read_text(),
                        lambda: ran.append(simulate(directory, name, text, output, lower)))
    except shared_runs.SharedRunError as error:
        raise RunError(str(error)) from error
    if ran:
        return ran[0]
    return folder, (folder / f"{name}.log").read_text(errors="replace"), 0.0


# ==============================================================================
# Decks
# ==============================================================================

def static_decks(directory, header, netlist, vdd):
    """The oscillator bench's band decks (every wire count at fine codes 0 and
    255) and its gain decks in the preset band (fine code 128 or 144, with 16
    or 32 proportional half-units), as (name, text, written file), with the
    band decks from the top band down, the other way from that bench."""
    cells = osc.oscillator_cells(directory, netlist)
    bands = osc.band_decks(header, cells, vdd)
    gain_names = [gain_name(PRESET_FINE), gain_name(PRESET_FINE + FINE_STEP),
                  gain_name(PRESET_FINE + FINE_STEP, osc.PROP_MID + PROP_STEP)]
    gains = osc.gain_decks(header, cells, vdd)
    return ([("gain", name, gains[name], f"tran_{name}.dat") for name in gain_names],
            [("band", name, bands[name], f"tran_{name}.dat") for name in reversed(list(bands))])


def gain_name(code, prop=osc.PROP_MID):
    return f"gain_{osc.run_name(PRESET_BAND, code, prop)}"


def deck_file(name, **tokens):
    """Deck text of benches/NAME.sp with its @TOKEN@ fields filled in."""
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    for key, value in tokens.items():
        text = text.replace(f"@{key.upper()}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise RunError(f"benches/{name}.sp keeps {left[0]}, which the bench did not fill")
    return text


def isf_deck(header, netlist, kicks="", stop=ISF_STOP):
    """The kick deck, without kicks unless kicks holds their sources."""
    return deck_file("osc_isf", header=header, netlist=netlist, root=ROOT,
                     kicks=kicks, stop=f"{stop * 1e12:.4f}p")


def edge_deck(header, netlist):
    return deck_file("edge_noise", header=header, netlist=netlist)


def pair_deck(header, netlist, points_p, points_n):
    # compose reads "0.1 -0.2" as one difference, so each value is bracketed
    return deck_file("osc_pair_noise", header=header, netlist=netlist,
                     points_p=" ".join(f"({value:.6f})" for value in points_p),
                     points_n=" ".join(f"({value:.6f})" for value in points_n))


def detector_deck(header, netlist, vdd):
    return bbpd.DECK.format(vdd=vdd, header=header, netlist=netlist, half=vdd / 2,
                            max_step=bbpd.MAX_STEP, bracket=bbpd.BRACKET,
                            steps=bbpd.BISECTION_STEPS, settle=bbpd.SETTLE)


# The divider bench's fine run ends before the second div125q rise after its
# start-up edges, and both div125q edges set where fd flips. The run takes the
# loop decks' step, which halves its cost against the divider bench's. At slow
# the second div125q crossing comes 12.63 ns in, past a stop at 12.6 ns.
DIVIDER_NS = div.FINE_NS + 1.6


def divider_deck():
    return div.deck(ROOT, [("fine", div.CENTRE_GHZ, OSC_STEP, DIVIDER_NS)])


# Leads of the reference over div125 in the shift deck, one a divided cycle.
# The first two and the last lie 2 ns behind, where the detector leaves the
# edge alone, and set the undisturbed crossing.
SHIFT_FAR    = -2e-9
SHIFT_LEADS  = (SHIFT_FAR, SHIFT_FAR, -50e-12, -25e-12, -10e-12, -5e-12, 0.0, 5e-12, 10e-12,
                17e-12, 25e-12, 35e-12, 50e-12, SHIFT_FAR)
SHIFT_EDGE   = 50e-12             # reference rise and fall, as in the loop decks
SHIFT_QUIET  = 0.05e-12           # largest shift at the last far lead


def shift_deck(header, netlist, vdd):
    half = SHIFT_EDGE / 2
    points = ["0 0"]
    for k, lead in enumerate(SHIFT_LEADS):
        mid = f"tdiv+{REF_PERIOD * (k + 1) - lead:.9e}-dly"
        points += [f"{{{mid}-{half:.4e}}} 0", f"{{{mid}+{half:.4e}}} {vdd}",
                   f"{{{mid}+{REF_PERIOD / 2 - half:.4e}}} {vdd}",
                   f"{{{mid}+{REF_PERIOD / 2 + half:.4e}}} 0"]
    return deck_file("shift", header=header, netlist=netlist, vdd=vdd, step=OSC_STEP,
                     reference=" ".join(points), first=f"{REF_PERIOD - SHIFT_FAR:.9e}",
                     span=f"{REF_PERIOD * len(SHIFT_LEADS) - SHIFT_FAR + 0.5e-9:.4e}")


# ==============================================================================
# Figures of each run
# ==============================================================================

def band_ends(low_path, high_path):
    (low, high), _ = osc.settled_pair(low_path, high_path, osc.CODE_HIGH - osc.CODE_LOW)
    return low, high


def gains(preset_path, fine_path, prop_path):
    (preset, fine), unit = osc.settled_pair(preset_path, fine_path, FINE_STEP)
    time_axis, wave = read_wrdata(prop_path, ["v", "i"])
    prop = settled_frequency(time_axis, wave["v"], osc.SETTLE_SPAN, unit)
    return preset, *code_gains(preset, fine, prop, FINE_STEP, PROP_STEP)


def edge_shift(folder, vdd):
    """Leads within +-50 ps and the shift of div125's crossing at each, in s.

    The first two cycles set the undisturbed crossing, and the last, at the
    same far lead, must come back to it.
    """
    time_axis, wave = read_wrdata(folder / "shift.dat", ["div125", "clock"])
    divided = crossings(time_axis, wave["div125"], vdd / 2, "rise")
    clock = crossings(time_axis, wave["clock"], vdd / 2, "rise")
    if clock.size != len(SHIFT_LEADS):
        raise MeasurementError(f"shift deck gave {clock.size} reference edges of "
                               f"{len(SHIFT_LEADS)}")
    crossing = np.array([divided[np.argmin(np.abs(divided - edge - lead))]
                         for edge, lead in zip(clock, SHIFT_LEADS)])
    cycles = np.arange(crossing.size)
    base = np.mean(crossing[:2] - REF_PERIOD * cycles[:2])
    shifts = crossing - (base + REF_PERIOD * cycles)
    leads = crossing - shifts - clock
    if abs(shifts[-1]) > SHIFT_QUIET:
        raise MeasurementError(f"div125 did not come back to its undisturbed crossing at the "
                               f"last far lead ({shifts[-1] * 1e12:.3f} ps)")
    inside = slice(2, crossing.size - 1)
    return list(leads[inside]), list(shifts[inside])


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
    """Every parameter of the sampled loop, with the CPU seconds of each part,
    the finished runs by name and the noise inputs of the corner."""
    gain_jobs, band_jobs = static_decks(directory, header, netlist, vdd)
    # decks that the oscillator bench (band decks) or the loop bench
    # (detector, divider and shift) runs too in a sign-off run
    shared = {name for _, name, _, _ in band_jobs} | {"detector", "divider", "shift"}
    # The longest run starts first, and the band decks, which the oscillator
    # bench runs too and which run below this bench's own decks, come last
    jobs = [("switch", "band_switch", band_switch.deck(header, netlist), "switch.dat"),
            ("isf", "isf", isf_deck(header, netlist), "tank_impedance.dat"),
            *gain_jobs,
            ("edge", "edge", edge_deck(header, netlist), "refbuf_edge.dat"),
            ("divider", "divider", divider_deck(), "fine.dat"),
            ("detector", "detector", detector_deck(header, netlist, vdd), None),
            ("shift", "shift", shift_deck(header, netlist, vdd), "shift.dat"),
            ("divider_wave", "divider_wave", divider_wave_deck(header, netlist), "wave_x_div125.dat"),
            *band_jobs]
    bands = {name for _, name, _, _ in band_jobs}

    def submit(pool, name, text, output):
        if name in shared:
            lower = shared_runs.BAND_LOWER if name in bands else 0
            return pool.submit(simulate_shared, directory, name, text, output, lower)
        return pool.submit(simulate, directory, name, text, output)

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool, \
            concurrent.futures.ThreadPoolExecutor(max_workers=1) as side:
        futures = {name: (part, submit(pool, name, text, output))
                   for part, name, text, output in jobs}

        # the sensitivity, pair and divider noise decks follow their block
        # runs while the band decks still run
        def noise():
            ready = {name: (futures[name][0], *futures[name][1].result())
                     for name in ("isf", "edge", "divider", "divider_wave")}
            return noise_inputs(directory, ready, header, netlist, vdd)

        noise_future = side.submit(noise)
        done = {}
        try:
            for name, (part, future) in futures.items():
                done[name] = (part, *future.result())
            inputs = noise_future.result()
        except (RunError, MeasurementError):
            for _, other in futures.values():
                other.cancel()
            raise

    cpu = {}
    for part, _, _, seconds in done.values():
        cpu[part] = cpu.get(part, 0.0) + seconds

    def written(name):
        return done[name][1] / f"tran_{name}.dat"

    ends = [band_ends(written(osc.run_name(count, osc.CODE_LOW)), written(osc.run_name(count, osc.CODE_HIGH)))
            for count in range(BANDS)]
    preset, fine_unit, prop_unit = gains(written(gain_name(PRESET_FINE)),
                                         written(gain_name(PRESET_FINE + FINE_STEP)),
                                         written(gain_name(PRESET_FINE + FINE_STEP, osc.PROP_MID + PROP_STEP)))
    offset = detector(done["detector"][2], vdd)
    (stage_rise, stage_fall), (flop_rise, flop_fall), chain, fd_early, fd_late = \
        divider(done["divider"][1], vdd)
    leads, shifts = edge_shift(done["shift"][1], vdd)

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
        "kickback_leads":   leads,
        "kickback_shifts":  shifts,
    }
    parameters.update(switching(done["band_switch"][1], vdd, parameters))
    return parameters, cpu, done, inputs


def switching(folder, vdd, parameters):
    """Band switch delays of the model, each the delay of a frequency step
    that gives the tank the same phase as the switching run, and the run's
    figures."""
    results = band_switch.measure(folder / "switch.dat", vdd, band_switch.band_units(parameters))
    for result in results:
        print(f"band switch {result.describe()}", file=sys.stderr)
    delays = {result.opening: result.step for result in results}
    return {"band_open_delay":  delays[True],
            "band_close_delay": delays[False],
            "band_switch":      band_switch.figures(results)}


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
    figures.update(parameters.get("band_switch", {}))
    for lead, shift in zip(SHIFT_LEADS[2:-1], parameters.get("kickback_shifts", ())):
        figures[f"kickback_{'m' if lead < 0 else 'p'}{abs(lead) * 1e12:02.0f}_ps"] = shift * 1e12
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
    no run of this bench measures, unless the set holds a measured one.
    """
    table = oscillator_model.BandTable.from_mapping({
        "code0_hz":   list(parameters["band_low"]),
        "code255_hz": list(parameters["band_high"]),
        "prop_ratio": parameters["prop_unit"] / parameters["fine_unit"]})
    return table, loop_settings(parameters)


def loop_settings(parameters):
    """Loop parameters from the measured offset, fd window and edge shifts.

    Kickback comes from the shift deck, which both benches run. Code
    feedthrough and the output delay are measured only by the loop bench, so
    this bench's model carries no feedthrough and the estimated delay.
    """
    settings = {
        "t_ref":        parameters["t_ref"],
        "offset":       parameters["offset"],
        "noise":        0.0,
        "retime_delay": -(parameters["fd_early"] + parameters["fd_late"]) / 2,
        "output_delay": parameters.get("output_delay", sampled_loop.DECK_DELAY)}
    # The loop bench's short runs never leave the preset band and measure no
    # band switch delay
    for name in ("band_open_delay", "band_close_delay"):
        if name in parameters:
            settings[name] = parameters[name]
    if "kickback_leads" in parameters:
        settings["edge_shift"] = sampled_loop.EdgeShift(
            leads=tuple(parameters["kickback_leads"]),
            shifts=tuple(parameters["kickback_shifts"]),
            rise=parameters.get("feedthrough_rise", 0.0),
            fall=parameters.get("feedthrough_fall", 0.0))
    return sampled_loop.LoopParameters.from_mapping(settings)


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
        # A chip starts cold from the registers' reset values
        cold = loop.cold_start(settings, table,
                               loop.controller_factory(table, settings.t_ref,
                                                       reset_registers=True))
        grid = loop.run_grid(settings, table, factory)
        drift = loop.band_drift(settings, table, factory)
    except (loop.LoopError, oscillator_model.OscillatorError, MeasurementError) as error:
        raise RunError(f"the model runs stopped: {error}") from error

    figures, misses = {}, []

    # A cold start that never settles within its run is slower than the run,
    # which the row's limit judges; the run's length stands as its bound
    run_length = loop.COLD_CYCLES * settings.t_ref
    unsettled = [result for result in cold if result.lock_time is None]
    for result in unsettled:
        print(f"cold start never settles within the {run_length * 1e6:.0f} us run: "
              f"{result.describe()}", file=sys.stderr)
    figures["coldstart_unsettled"] = len(unsettled)

    for name, results, key, scale, what in (
            ("coldstart_us", cold,
             lambda result: run_length if result.lock_time is None else result.lock_time,
             1e6, "cold start"),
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


# ==============================================================================
# Cold starts with wrong registers
# ==============================================================================

# Start phases a band for each register error pair, half the row's 16, which
# keeps the eight pairs to about 2 minutes of CPU a corner
ERROR_PHASES = 8

def error_name(gain_error, step_error):
    """Figure stem of a register error pair, e.g. gain_p35_steps_m20."""
    parts = []
    for name, error in (("gain", gain_error), ("steps", step_error)):
        if error:
            parts.append(f"{name}_{'p' if error > 0 else 'm'}{abs(error) * 100:02.0f}")
    if not parts:
        raise RunError("a register error pair of two zeros names no case")
    return "_".join(parts)


def cold_with_errors(parameters, gain_error, step_error, phases=ERROR_PHASES):
    """Cold starts from every band with FINE_GAIN and the band steps off the
    corner's."""
    table, settings = model_inputs(parameters)
    factory = sampled_loop.scaled_factory(table, settings.t_ref, gain_error, step_error)
    return sampled_loop.cold_start(settings, table, factory, phases=phases)


def error_figures(name, results, run_length):
    """Worst start, starts over the limit, starts never settled and starts
    with cal_fail of one register error pair."""
    if not results:
        raise RunError(f"cold start with {name}: no cases were run")
    worst = sampled_loop.worst(results, lambda result: result.lock_time)
    slowest = run_length if worst.lock_time is None else worst.lock_time
    print(f"cold start with {name}, worst of {len(results)}: {worst.describe()}", file=sys.stderr)
    return {f"coldstart_{name}_us": slowest * 1e6,
            f"coldstart_{name}_over": sum(not result.passed for result in results),
            f"coldstart_{name}_unsettled": sum(result.lock_time is None for result in results),
            f"coldstart_{name}_cal_fail": sum(result.cal_fail for result in results)}


def run_errors(parameters, errors=None, run=cold_with_errors, workers=WORKERS):
    """Cold starts with FINE_GAIN 35 % and the band steps 20 % off the
    corner's, each alone and in combination, one process a pair. They judge
    no row: the frequency state must converge in each, which the counts of
    starts never settled and with cal_fail show."""
    loop = sampled_loop
    errors = loop.register_errors() if errors is None else errors
    run_length = loop.COLD_CYCLES * parameters["t_ref"]
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {}
    try:
        if workers > 1:
            with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
                runs = [(error_name(*pair), pool.submit(run, parameters, *pair))
                        for pair in errors]
                results = [(name, future.result()) for name, future in runs]
        else:
            results = [(error_name(*pair), run(parameters, *pair)) for pair in errors]
        for name, cases in results:
            figures.update(error_figures(name, cases, run_length))
    except (loop.LoopError, oscillator_model.OscillatorError, MeasurementError) as error:
        raise RunError(f"the cold starts with register errors stopped: {error}") from error
    figures["coldstart_errors_unsettled"] = sum(
        value for key, value in figures.items() if key.endswith("_unsettled"))
    figures["coldstart_errors_cal_fail"] = sum(
        value for key, value in figures.items() if key.endswith("_cal_fail"))
    # The workers' CPU, counted once the pool has ended them
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_errors_s"] = (end.ru_utime + end.ru_stime) - (start.ru_utime + start.ru_stime)
    return figures


# ==============================================================================
# Drift over every band edge and back
# ==============================================================================

def run_sweep(parameters):
    """The target drifts over every band edge and back, the band-step
    registers starting from their reset values. Returns the figures and the
    misses; a second crossing over the budget is printed and fails nothing."""
    loop = sampled_loop
    start = time.process_time()
    try:
        table, settings = model_inputs(parameters)
        sweep = loop.drift_sweep(settings, table, loop.sweep_factory(table, settings.t_ref))
    except (loop.LoopError, oscillator_model.OscillatorError, MeasurementError) as error:
        raise RunError(f"the drift sweep stopped: {error}") from error

    for crossing in sweep.crossings:
        print(f"drift sweep, {crossing.describe()}", file=sys.stderr)
    print(f"drift sweep at {sweep.rate:.3g} a cycle, turning at cycle {sweep.turn}; "
          f"band steps at the turn {list(sweep.registers)}, learned bits 0x{sweep.learned:04x}, "
          f"steps of the band table {list(sweep.needed)}", file=sys.stderr)
    figures, misses = sweep_figures(sweep.crossings, loop.SWEEP_BUDGET)
    figures["cpu_drift_sweep_s"] = time.process_time() - start
    return figures, misses


def sweep_figures(crossings, budget):
    """Each edge's peak and unlocked cycles on both crossings, the worst of
    each crossing, and the count of second crossings over budget."""
    figures, misses = {}, []
    for number, name in ((1, "first"), (2, "second")):
        group = [crossing for crossing in crossings if crossing.crossing == number]
        for crossing in group:
            if crossing.step_cycle is not None:
                figures[f"drift_{name}_e{crossing.edge:02d}_peak_ps"] = crossing.peak * 1e12
                figures[f"drift_{name}_e{crossing.edge:02d}_unlocked_cycles"] = crossing.unlocked
        worst, miss = worst_case(group, lambda crossing: crossing.peak,
                                 f"drift sweep, {name} crossing")
        if miss is not None:
            misses.append(miss)
            continue
        figures[f"drift_{name}_peak_ps"] = worst.peak * 1e12
        figures[f"drift_{name}_unlocked_cycles"] = max(crossing.unlocked for crossing in group)
        print(f"drift sweep, largest peak of the {name} crossing: {worst.describe()}",
              file=sys.stderr)

    over = [crossing for crossing in crossings if crossing.crossing == 2
            and crossing.peak is not None and crossing.peak >= budget]
    figures["drift_second_over_budget"] = len(over)
    for crossing in over:
        print(f"drift sweep misses the {budget * 1e12:.0f} ps budget: {crossing.describe()}",
              file=sys.stderr)
    return figures, misses


def print_figures(figures):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
        print(f"{name} = {value:.6g}", flush=True)


# ==============================================================================
# Noise of the blocks
# ==============================================================================

def kick_plan(times, directions):
    """Centres of the differential kicks and then the common-mode ones, the
    kicked run's stop and the settling time, from the unkicked run's crossings.

    Each train walks once round the cycle in equal steps, a kick every
    KICK_CYCLES cycles and a step more, from the first whole cycle after the
    period has settled. It starts with LEAD_KICKS lead kicks at its last
    phases."""
    settled = phase_noise.settled_start(times, directions, PERIOD_TOLERANCE)
    if settled > SETTLED_BY:
        raise MeasurementError(f"the unkicked period settles within {PERIOD_TOLERANCE * 1e12:.2f} ps "
                               f"only at {settled * 1e9:.2f} ns, after {SETTLED_BY * 1e9:.1f} ns")
    rising = times[(directions > 0) & (times > settled)]
    plan, cycle = [], 0
    for count in (DIFF_KICKS, CM_KICKS):
        for k in range(count - LEAD_KICKS, count):
            plan.append((cycle, (k + 0.5) / count))
            cycle += KICK_CYCLES
        cycle += 1
        for k in range(count):
            plan.append((cycle, (k + 0.5) / count))
            cycle += KICK_CYCLES
        cycle += 1
    last = plan[-1][0] + READ_CYCLES + 2
    if rising.size <= last:
        raise MeasurementError(f"the unkicked run ends {last - rising.size + 1} cycles short of "
                               f"the kicks' span")

    kicks = []
    for cycle, phase in plan:
        centre = rising[cycle + 1] + phase * (rising[cycle + 2] - rising[cycle + 1])
        # a breakpoint on the step grid stops ngspice
        for _ in range(8):
            corners = centre + np.array([-1, -1, 1, 1]) * KICK_WIDTH / 2 \
                + np.array([-1, 0, 0, 1]) * KICK_RISE
            offsets = np.abs(corners / KICK_GRID - np.round(corners / KICK_GRID)) * KICK_GRID
            if np.all(offsets > 5e-15):
                break
            centre += 13e-15
        kicks.append(round(centre * 1e16) / 1e16)
    return np.array(kicks), float(rising[last]), settled


def kick_sources(kicks):
    """PWL current sources of both trains, a trapezoid a kick."""
    def source(name, nodes, centres):
        points = ["0 0"]
        for centre in centres:
            for offset, level in ((-KICK_WIDTH / 2 - KICK_RISE, 0), (-KICK_WIDTH / 2, KICK_PEAK),
                                  (KICK_WIDTH / 2, KICK_PEAK), (KICK_WIDTH / 2 + KICK_RISE, 0)):
                points.append(f"{(centre + offset) * 1e12:.4f}p {level:g}")
        lines = [f"{name:<12} {nodes} pwl("]
        lines += [f"+ {' '.join(points[k:k + 4])}" for k in range(0, len(points), 4)]
        return "\n".join(lines) + ")"

    differential, common = kicks[:LEAD_KICKS + DIFF_KICKS], kicks[LEAD_KICKS + DIFF_KICKS:]
    return "\n".join(["* differential, into p and out of n", source("ikick", "n p", differential),
                      "* common mode, the same charge into p and into n",
                      source("ikick_cm_p", "0 p", common), source("ikick_cm_n", "0 n", common)])


def sensitivity(directory, folder, header, netlist):
    """Differential and common-mode ISFs from a kicked run against the
    unkicked run in folder, and the tank voltages at points along one cycle
    before the first kick. Returns them with the kicked run's figures."""
    time_axis, wave = read_wrdata(folder / "isf.dat", ["v", "p", "n"])
    times, directions = phase_noise.crossings(time_axis, wave["v"])
    kicks, stop, settled = kick_plan(times, directions)
    kicked_folder, _, seconds = simulate(directory, "isf_kick",
                                         isf_deck(header, netlist, kick_sources(kicks), stop),
                                         "isf.dat")
    kicked_axis, kicked_wave = read_wrdata(kicked_folder / "isf.dat", ["v", "p", "n"])
    kicked = phase_noise.crossings(kicked_axis, kicked_wave["v"])
    phases, values, period = phase_noise.kick_sensitivities(
        (times, directions), kicked, kicks, KICK_CHARGE, PERIOD_TOLERANCE)
    # The slow mode of each kick's delay (about 1.6 ns at typ) is not over at
    # the next kick, and its rest is read with the next kick. The lead kicks
    # give each train's first readings the same share as the later ones.
    differential = slice(LEAD_KICKS, LEAD_KICKS + DIFF_KICKS)
    common = slice(2 * LEAD_KICKS + DIFF_KICKS, None)
    isf = phase_noise.fit_isf(phases[differential], values[differential], ISF_HARMONICS, period)
    cm_isf = phase_noise.fit_isf(phases[common], values[common], CM_HARMONICS, period)
    # The p/n symmetry makes the differential ISF odd, so a DC term or an
    # even harmonic beyond the bound marks a faulty run, not a noise path.
    phase_noise.check_odd(isf, ISF_EVEN_BOUND)

    # one cycle from the unkicked run's rising crossing before the first kick
    before = times[(directions > 0) & (times < kicks[0])]
    points = np.arange(BIAS_POINTS) / BIAS_POINTS
    moments = before[-1] + points * period
    bias_p = np.interp(moments, time_axis, wave["p"])
    bias_n = np.interp(moments, time_axis, wave["n"])
    run = {"settled": settled, "first_kick": kicks[0], "seconds": seconds}
    return isf, cm_isf, points, bias_p, bias_n, run


def read_blocks(path, columns):
    """Sweeps that wrdata appended to one file, split where the frequency
    starts again; each block is an array of rows."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: cannot read noise data ({error})") from error
    if data.shape[1] != 2 * columns or data.shape[0] < 2:
        raise MeasurementError(f"{path}: expected {2 * columns} columns, found {data.shape[1]} "
                               f"in {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: noise data hold nan or inf")
    starts = np.concatenate(([0], np.nonzero(np.diff(data[:, 0]) <= 0)[0] + 1, [data.shape[0]]))
    blocks = [data[a:b] for a, b in zip(starts[:-1], starts[1:])]
    if len({block.shape[0] for block in blocks}) != 1:
        raise MeasurementError(f"{path}: noise sweeps of unequal length")
    return blocks


def core_noise(folder, count, sense=1e-3):
    """(W, K) of the short-circuit noise current at p, at n and of i_p - i_n,
    for each bias point."""
    sweeps = []
    for node in ("p", "n", "d"):
        blocks = read_blocks(folder / f"pair_{node}.dat", 1)
        if len(blocks) != count:
            raise MeasurementError(f"pair_{node}.dat holds {len(blocks)} sweeps for {count} points")
        sweeps.append([phase_noise.white_and_flicker(block[:, 0], (block[:, 1] / sense) ** 2)
                       for block in blocks])
    return list(zip(*sweeps))


def tank_noise(folder, temperature):
    """4kT Re(Y) of the loaded tank across p and n, in A^2/Hz."""
    (block,) = read_blocks(folder / "tank_impedance.dat", 2)
    if np.any(block[:, 0] != block[:, 2]):
        raise MeasurementError("tank_impedance.dat: the two columns of frequency differ")
    frequency = block[:, 0]
    density = phase_noise.tank_current_noise(frequency, block[:, 1] + 1j * block[:, 3],
                                             temperature)
    return frequency, density


def edge_sigmas(edge_folder, divider_folder, vdd):
    """Timing noise of the reference buffer and the detector, in s rms.

    Each takes the white and flicker levels of its input-referred noise. Above
    a few GHz the buffer's input-referred density rises as its gain falls,
    which counts its later stages against the slow input edge, so the fit
    stops at 1 GHz. The latch held at balance has little gain at low
    frequencies, which the clocked flop never sees, so the detector takes
    only its white level from 1 to 3.2 GHz. Above that its input buffers'
    gain falls and the input-referred density rises in the same way.
    """
    (refbuf,) = read_blocks(edge_folder / "refbuf_noise.dat", 2)
    white, flicker = phase_noise.white_and_flicker(refbuf[:, 0], refbuf[:, 1] ** 2, top=1e9)
    time_axis, wave = read_wrdata(edge_folder / "refbuf_edge.dat", ["in", "out"])
    slope, edge = phase_noise.slope_at(time_axis, wave["in"], vdd / 2)
    reference = phase_noise.edge_jitter(white, flicker, slope, edge)

    (detector_data,) = read_blocks(edge_folder / "detector_noise.dat", 2)
    white = detector_white(detector_data)
    time_axis, wave = div.load(divider_folder, "fine", DIVIDER_NS, 2.5e-12)
    after = time_axis >= div.START_NS * 1e-9
    div_slope, div_edge = phase_noise.slope_at(time_axis[after], wave["div125"][after], vdd / 2)
    detector_sigma = phase_noise.edge_jitter(white, 0.0, div_slope, div_edge)
    return ({"ref": reference, "bbpd": detector_sigma},
            {"div125_slope": div_slope, "div125_edge": div_edge,
             "reference_slope": slope, "reference_edge": edge})


def detector_white(data, band=DETECTOR_BAND):
    """Median of the detector's input-referred density squared in its band."""
    inside = (data[:, 0] >= band[0]) & (data[:, 0] <= band[1])
    if np.count_nonzero(inside) < 3:
        raise MeasurementError(f"detector noise sweep holds fewer than three points from "
                               f"{band[0]:.3g} to {band[1]:.3g} Hz")
    return float(np.median(data[inside, 1] ** 2))


def reference_floor(t_ref, floor_dbc=REFERENCE_FLOOR_DBC):
    """rms time noise a cycle of a reference with a white phase-noise floor."""
    rate = 1 / t_ref
    return math.sqrt(2 * 10 ** (floor_dbc / 10) * rate / 2) / (2 * math.pi * rate)


def corner_temperature():
    try:
        return float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"no corner temperature in SIGNOFF_TEMP ({error})") from error


def noise_inputs(directory, done, header, netlist, vdd):
    """Oscillator noise and detector-side timing noise of this corner."""
    isf, cm_isf, points, bias_p, bias_n, kick_run = sensitivity(directory, done["isf"][1],
                                                                header, netlist)
    folder, _, seconds = simulate(directory, "pair", pair_deck(header, netlist, bias_p, bias_n),
                                  "pair_d.dat")
    core = core_noise(folder, BIAS_POINTS)
    tank_frequency, tank_density = tank_noise(done["isf"][1], corner_temperature())
    noise = phase_noise.oscillator_noise(isf, cm_isf, points, core, tank_frequency, tank_density)
    sigmas, slopes = edge_sigmas(done["edge"][1], done["divider"][1], vdd)
    stages, divider_seconds = divider_sigmas(directory, done["divider_wave"][1], header, netlist, vdd)
    sigmas["div"] = math.sqrt(sum(value ** 2 for value in stages.values()))
    sigmas["refsrc"] = reference_floor(REF_PERIOD)
    return {"isf": isf, "cm_isf": cm_isf, "noise": noise, "sigmas": sigmas, "slopes": slopes,
            "tank": (tank_frequency, tank_density), "stages": stages,
            "pair_seconds": seconds, "divider_noise_seconds": divider_seconds,
            "kick_run": kick_run}


# ==============================================================================
# Divider edge noise
# ==============================================================================

# Stages from the tank to div125, and the nodes of each cell that carry the
# divided edge in order, a pair being one differential node.
DIVIDER_STAGES = [("x_cml", "cml_div2"), ("x_div1000", "tspc_div2"), ("x_div500", "tspc_div2"),
                  ("x_div250", "tspc_div2"), ("x_div125", "tspc_div2")]
EDGE_PATHS = {
    "cml_div2":  [("sq", "sqb"), ("gb",), ("b1",), ("b2",), ("out",)],
    "tspc_div2": [("b",), ("state",), ("mid",), ("q",)],
}
STAGE_CLOCK   = {"cml_div2": None, "tspc_div2": "clk"}
# nets of the divider's ports in benches/divider_wave.sp
DIVIDER_NETS  = ["p", "n", "ibias", "div250", "div125", "div125_b", "div125q", "div125q_b",
                 "div_tap", "vdd_div", "0"]
EDGE_HOP      = 250e-12           # longest delay from one path node to the next
EDGE_LEAD     = 25e-12            # an AC-coupled node may cross before its source
EDGE_BACK     = 1 / (2 * 4e9)     # half a tank period before a crossing
EDGE_SENSE    = 1e-3
EDGE_TOP      = 1e9               # white level fitted below this
EDGE_AC       = 1e9               # node capacitance and conductance taken here


def element_nodes(line):
    """Nodes of one element line of a flat cell netlist."""
    tokens = line.split()
    kind = tokens[0][0].lower()
    if kind in "rcl":
        return tokens[1:3]
    if kind == "x":
        plain = [token for token in tokens[1:] if "=" not in token]
        if len(plain) < 2:
            raise MeasurementError(f"cannot read the nodes of {tokens[0]}")
        return plain[:-1]
    raise MeasurementError(f"element {tokens[0]} of a kind the held copy does not know")


def cell_text(netlist, name):
    """Ports, every node and the element lines of one cell in the netlist."""
    try:
        _, cells = shared_runs.split_cells(Path(netlist).read_text())
    except (OSError, shared_runs.SharedRunError) as error:
        raise MeasurementError(f"cannot read the cells of {netlist}: {error}") from error
    lines = cells.get(name.lower(), "").splitlines()
    body = [line.strip() for line in lines[1:-1]]
    if not body:
        raise MeasurementError(f"{netlist} holds no cell {name}")
    ports = lines[0].split()[2:]
    nodes = list(ports)
    for line in body:
        for node in element_nodes(line):
            if node not in nodes:
                nodes.append(node)
    return ports, nodes, body


def held_cell(name, nodes, body):
    """The cell with every node a port, as the held copy NAME_held."""
    return "\n".join([f".subckt {name}_held {' '.join(nodes)}", *body, f".ends {name}_held"])


def divider_instances(root=ROOT):
    """Port nets of each stage in analog/divider.sp, and the divider's ports."""
    ports, nodes, body = cell_text(root / "analog" / "divider.sp", "divider")
    stages = {}
    for line in body:
        tokens = line.split()
        if tokens[0] in dict(DIVIDER_STAGES):
            stages[tokens[0]] = element_nodes(line)
    missing = [name for name, _ in DIVIDER_STAGES if name not in stages]
    if missing:
        raise MeasurementError(f"analog/divider.sp has no stage {missing[0]}")
    if len(ports) != len(DIVIDER_NETS):
        raise MeasurementError(f"the divider has {len(ports)} ports, the wave deck wires "
                               f"{len(DIVIDER_NETS)}")
    return stages, dict(zip(ports, DIVIDER_NETS))


def stage_vectors(instance, cell_ports, cell_nodes, stages, top):
    """ngspice vector of each node of one stage in the wave deck, None for ground."""
    vectors = {}
    for node in cell_nodes:
        if node in cell_ports:
            net = stages[instance][cell_ports.index(node)]
            if net in top:
                vectors[node] = None if top[net] == "0" else f"v({top[net]})"
            else:
                vectors[node] = f"v(xdiv.{net})"
        else:
            vectors[node] = f"v(xdiv.{instance}.{node})"
    return vectors


def divider_cells(netlist):
    stages, top = divider_instances()
    cells = {}
    for instance, cell in DIVIDER_STAGES:
        ports, nodes, body = cell_text(netlist, cell)
        cells[instance] = (cell, ports, nodes, body,
                           stage_vectors(instance, ports, nodes, stages, top))
    return cells


def divider_wave_deck(header, netlist):
    writes = []
    for instance, (_, _, nodes, _, vectors) in divider_cells(netlist).items():
        listed = " ".join(vectors[node] for node in nodes if vectors[node])
        writes.append(f"wrdata wave_{instance}.dat {listed}")
    return deck_file("divider_wave", header=header, netlist=netlist, root=ROOT,
                     writes="\n".join(writes))


def node_crossings(time_axis, wave, after):
    """Crossings of the middle of the wave's own swing after a time."""
    keep = time_axis >= after
    level = (np.max(wave[keep]) + np.min(wave[keep])) / 2
    times, _ = phase_noise.crossings(time_axis, wave, level)
    return times[times >= after], level


def edge_points(folder, netlist, vdd, start=div.START_NS * 1e-9):
    """Points of the last divided rising edge along its path back to the
    tank, each a stage, the nodes that cross there, every node's value, the
    slope of the crossing and the distance it moved to get there."""
    cells = divider_cells(netlist)
    waves = {}
    for instance, (_, _, nodes, _, vectors) in cells.items():
        names = [node for node in nodes if vectors[node]]
        time_axis, columns = read_wrdata(folder / f"wave_{instance}.dat", names)
        waves[instance] = (time_axis, {node: columns.get(node, np.zeros_like(time_axis))
                                       for node in nodes})

    def signal_of(instance, group):
        columns = waves[instance][1]
        return columns[group[0]] - (columns[group[1]] if len(group) > 1 else 0.0)

    points = []
    until = None
    for instance, cell in reversed(DIVIDER_STAGES):
        time_axis, columns = waves[instance]
        path = EDGE_PATHS[cell]
        found = []
        for index, group in enumerate(reversed(path)):
            wave = signal_of(instance, group)
            times, level = node_crossings(time_axis, wave, start)
            if until is not None:
                if index:
                    times = times[(times >= until - EDGE_HOP) & (times <= until + EDGE_LEAD)]
                else:
                    times = times[times <= until + 1e-15]
            if not times.size:
                if index == 0:
                    raise MeasurementError(f"{instance}: {group[0]} does not cross where the "
                                           f"edge needs it")
                continue
            moment = float(times[-1])
            if index == 0 and instance == DIVIDER_STAGES[-1][0]:
                rising = np.interp(moment + 5e-12, time_axis, wave) > level
                if not rising:
                    earlier = times[:-1]
                    if not earlier.size:
                        raise MeasurementError("no rising div125 edge in the divider wave run")
                    moment = float(earlier[-1])
            slope = float(np.interp(moment, time_axis, np.gradient(wave, time_axis)))
            values = {node: float(np.interp(moment, time_axis, column))
                      for node, column in columns.items()}
            # A node can still be swinging from its last edge half a tank
            # period back, so the distance to the crossing is held to vdd/2.
            before = np.interp(moment - EDGE_BACK, time_axis, wave)
            distance = min(abs(level - float(before)), vdd / 2)
            found.append({"instance": instance, "cell": cell, "nodes": group, "time": moment,
                          "slope": slope, "distance": distance, "values": values})
            until = moment
        points += found
        clock = STAGE_CLOCK[cell]
        if clock is not None:
            times, _ = node_crossings(time_axis, columns[clock], start)
            times = times[times <= until]
            if not times.size:
                raise MeasurementError(f"{instance}: no clock edge before its output edge")
            until = float(times[-1])
    return points


def edge_noise_deck(header, netlist, points):
    cells = divider_cells(netlist)
    texts = {}
    holds, currents, admittances, sweeps = [], [], [], []
    for k, point in enumerate(points):
        cell, _, nodes, body, _ = cells[point["instance"]]
        texts[cell] = held_cell(cell, nodes, body)
        pins = []
        for node in nodes:
            net = f"h{k}_{node}"
            pins.append(net)
            value = point["values"][node]
            if node in point["nodes"]:
                alternating = " ac 1" if node == point["nodes"][0] else ""
                holds.append(f"vh{k}_{node} s{k}_{node} 0 dc {value:.6f}{alternating}")
                holds.append(f"rh{k}_{node} s{k}_{node} {net} {EDGE_SENSE:g} noisy=0")
                currents.append(f"i(vh{k}_{node})")
            else:
                holds.append(f"vh{k}_{node} {net} 0 dc {value:.6f}")
        holds.append(f"xh{k} {' '.join(pins)} {cell}_held")
        first = point["nodes"][0]
        admittances.append(f"real(i(vh{k}_{first})) imag(i(vh{k}_{first}))")
        sensed = ", ".join(f"h{k}_{node}" for node in point["nodes"])
        sweeps += [f"noise v({sensed}) vh{k}_{point['nodes'][0]} dec 5 10k 10g 1",
                   "setplot previous", "wrdata edge_noise.dat onoise_spectrum", "destroy all"]
    return deck_file("divider_edge_noise", header=header, netlist=netlist,
                     cells="\n\n".join(texts.values()), holds="\n".join(holds),
                     currents=" ".join(currents), frequency=f"{EDGE_AC:g}",
                     admittances=" ".join(admittances),
                     sweeps="\n".join(sweeps))


def edge_sigma(white, capacitance, conductance, slope, distance):
    """Timing noise of one switching node.

    White current noise W (A^2/Hz) on the node's capacitance C integrates
    over the time tau the node takes to reach its crossing, W tau / (2 C^2),
    but never past the W / (4 G C) that its conductance G holds it to. That
    voltage over the slope is the delay of the crossing."""
    for name, value in (("capacitance", capacitance), ("slope", slope)):
        if not (value and math.isfinite(value)):
            raise MeasurementError(f"an edge needs a finite, non-zero {name}, not {value!r}")
    if not white >= 0 or not distance > 0 or not conductance >= 0:
        raise MeasurementError(f"edge noise {white!r} A^2/Hz over {distance!r} V "
                               f"with {conductance!r} S")
    capacitance = abs(capacitance)
    duration = distance / abs(slope)
    variance = white * duration / (2 * capacitance ** 2)
    if conductance > 0:
        variance = min(variance, white / (4 * conductance * capacitance))
    return math.sqrt(variance) / abs(slope)


def one_row(path, columns):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path.name} cannot be read ({error})") from error
    if data.shape != (1, columns) or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path.name} holds {data.shape} values where one row of "
                               f"{columns} finite values belongs")
    return data[0]


def divider_sigmas(directory, wave_folder, header, netlist, vdd):
    """Timing noise of the divided edge by stage, in s rms, and the CPU
    seconds of the held run."""
    points = edge_points(wave_folder, netlist, vdd)
    # the deck appends, so a rerun in the same folder must start empty
    for name in ("edge_noise.dat", "edge_currents.dat", "edge_admittance.dat"):
        (directory / "divider_noise" / name).unlink(missing_ok=True)
    folder, _, seconds = simulate(directory, "divider_noise",
                                  edge_noise_deck(header, netlist, points), "edge_noise.dat")
    blocks = read_blocks(folder / "edge_noise.dat", 1)
    if len(blocks) != len(points):
        raise MeasurementError(f"edge_noise.dat holds {len(blocks)} sweeps for {len(points)} points")
    count = sum(len(point["nodes"]) for point in points)
    currents = one_row(folder / "edge_currents.dat", 2 * count)[1::2]
    admittance = one_row(folder / "edge_admittance.dat", 4 * len(points))
    if not math.isclose(admittance[0], EDGE_AC, rel_tol=1e-6):
        raise MeasurementError(f"edge_admittance.dat is taken at {admittance[0]:.4g} Hz")
    # the source's current flows into the node, so the node draws its negative
    values = -admittance[1::4] - 1j * admittance[3::4]

    stages, used = {}, 0
    for point, block, value in zip(points, blocks, values):
        white, _ = phase_noise.white_and_flicker(block[:, 0], (block[:, 1] / EDGE_SENSE) ** 2,
                                                 top=EDGE_TOP)
        group = currents[used:used + len(point["nodes"])]
        used += len(point["nodes"])
        current = group[0] - (group[1] if len(group) > 1 else 0.0)
        # A port also drives the next stage, which the held copy leaves out,
        # and its devices' current over the slope counts that load. A node
        # driven through a capacitor draws no such current, so the larger wins.
        capacitance = max(value.imag / (2 * math.pi * EDGE_AC), abs(current / point["slope"]))
        sigma = edge_sigma(white, capacitance, max(value.real, 0.0), point["slope"],
                           point["distance"])
        point.update(white=white, capacitance=capacitance, conductance=value.real, sigma=sigma)
        stages[point["instance"]] = stages.get(point["instance"], 0.0) + sigma ** 2
    missing = [name for name, _ in DIVIDER_STAGES if name not in stages]
    if missing:
        raise MeasurementError(f"no edge point in stage {missing[0]}")
    return {name: math.sqrt(value) for name, value in stages.items()}, seconds


# ==============================================================================
# Jitter of the sampled loop
# ==============================================================================

def sampled_jitter(parameters, noise, detector_sigma, cycles, warmup):
    """Locked loop in the tracking gear with the oscillator's noise and white
    timing noise of detector_sigma at the detector. Returns the run's errors
    after the warm-up, its settings, table, controller and trace."""
    loop = sampled_loop
    table, settings = model_inputs(parameters)
    noisy = loop.LoopParameters.from_mapping(
        {**{name: getattr(settings, name) for name in ("t_ref", "offset", "retime_delay",
                                                     "output_delay")},
         "noise": detector_sigma})
    factory = loop.controller_factory(table, noisy.t_ref)
    band, fine = loop.grid_start(noisy, table)
    # The detector's draws take JITTER_SEED itself, so the oscillator
    # takes the next seed to keep the two streams apart.
    random = np.random.default_rng(JITTER_SEED + 1)
    increments = phase_noise.oscillator_increments(noise, warmup + cycles, noisy.t_ref, random)
    controller = factory(band, fine, 1)
    codes = loop.start_codes(controller, band, fine)
    trace = loop.run_loop(noisy, table, controller, warmup + cycles, codes, 0.0,
                          seed=JITTER_SEED, oscillator_noise=increments)
    left = np.nonzero(trace.gear[warmup:] != 1)[0]
    if left.size:
        raise RunError(f"the jitter run left the tracking gear at cycle {warmup + int(left[0])}")
    return trace.errors[warmup:], noisy, table, controller, trace


def run_jitter(parameters, inputs, cycles=JITTER_CYCLES, warmup=JITTER_WARMUP):
    """Locked loop in the tracking gear with every noise source, the same run
    without the reference source, and the share of each source through the
    linearised loop."""
    loop = sampled_loop
    noise, sigmas = inputs["noise"], inputs["sigmas"]
    detector_sigma = math.sqrt(sum(sigma ** 2 for sigma in sigmas.values()))
    ip_sigma = math.sqrt(sum(sigma ** 2 for name, sigma in sigmas.items()
                             if name != "refsrc"))
    try:
        errors, noisy, table, controller, trace = sampled_jitter(
            parameters, noise, detector_sigma, cycles, warmup)
        ip_errors, *_ = sampled_jitter(parameters, noise, ip_sigma, cycles, warmup)
    except (loop.LoopError, oscillator_model.OscillatorError, MeasurementError) as error:
        raise RunError(f"the jitter run stopped: {error}") from error
    total, welch_frequency, welch_density = phase_noise.welch_jitter(
        errors, 1 / noisy.t_ref, *JITTER_BAND)
    ip_total, _, _ = phase_noise.welch_jitter(ip_errors, 1 / noisy.t_ref, *JITTER_BAND)

    # linearised loop at the codes held after the warm-up
    unit = table.fine_unit(int(trace.wire_count[warmup]), float(np.mean(trace.fine[warmup:])))
    settings_filter = controller.filter
    tracking = phase_noise.TrackingLoop(
        period=noisy.t_ref, frequency=noisy.f_target,
        prop=settings_filter.tracking_proportional * table.prop_ratio * unit,
        integral=settings_filter.tracking_integral * unit / 64,
        delay=noisy.output_delay,
        sigma=math.sqrt(float(np.var(errors)) + detector_sigma ** 2))
    parts, grid, densities = phase_noise.closed_loop_parts(tracking, noise, sigmas, *JITTER_BAND)

    def power(value):
        return math.copysign(value ** 2, value)

    figures = {"rj_ps": total * 1e12, "rj_ip_ps": ip_total * 1e12}
    figures.update({f"rj_{name}_ps": value * 1e12 for name, value in parts.items()})
    oscillator = sum(power(value) for name, value in parts.items() if name.startswith("osc_"))
    figures["rj_osc_ps"] = math.copysign(math.sqrt(abs(oscillator)), oscillator) * 1e12
    linear = sum(power(value) for value in parts.values())
    if not linear > 0:
        raise RunError(f"the linear shares add to {linear:.3g} s^2, which is not positive")
    figures["rj_linear_ps"] = math.sqrt(linear) * 1e12
    figures["rj_dither_ps"] = math.sqrt(max(total ** 2 - linear, 0.0)) * 1e12
    figures["bb_gain_per_ps"] = tracking.gain * 1e-12
    figures["detector_sigma_ps"] = detector_sigma * 1e12
    spectra = {"welch": (welch_frequency, welch_density), "grid": grid, "parts": densities,
               "carrier": noisy.f_target}
    return figures, spectra


def noise_figures(inputs):
    isf, cm_isf, noise, sigmas = inputs["isf"], inputs["cm_isf"], inputs["noise"], inputs["sigmas"]
    tank_frequency, tank_density = inputs["tank"]
    figures = {
        # 1 s/C is 1 fs/fC
        "isf_dc_fs_per_fc":     isf.dc,
        "isf_rms_fs_per_fc":    isf.rms,
        "isf_residual_fs_per_fc": isf.residual,
        "isf_cm_dc_fs_per_fc":  cm_isf.dc,
        "isf_cm_rms_fs_per_fc": cm_isf.rms,
        "isf_cm_residual_fs_per_fc": cm_isf.residual,
        "isf_period_ps":        isf.period * 1e12,
        "isf_h1_fs_per_fc":     isf.amplitude(1),
        "isf_h2_fs_per_fc":     isf.amplitude(2),
        "isf_h3_fs_per_fc":     isf.amplitude(3),
        "isf_even_ratio":       max(isf.even_terms().values()) / isf.amplitude(1),
        "isf_cm_h2_fs_per_fc":  cm_isf.amplitude(2),
        "isf_settled_ns":       inputs["kick_run"]["settled"] * 1e9,
        "isf_first_kick_ns":    inputs["kick_run"]["first_kick"] * 1e9,
        "cpu_isf_kick_s":       inputs["kick_run"]["seconds"],
        "osc_pn_1mhz_dbc":      float(noise.phase_noise(1e6)),
        "osc_pn_10mhz_dbc":     float(noise.phase_noise(10e6)),
        "osc_flicker_corner_khz": noise.flicker / noise.white / 1e3,
        "osc_tank_share":       noise.share("tank"),
        "osc_cm_share":         noise.share("cm"),
        "osc_flicker_cm_share": noise.parts["cm"][1] / noise.flicker if noise.flicker else 0.0,
        "tank_noise_1mhz_a":    math.sqrt(float(phase_noise.interpolate_log(
                                    tank_frequency, tank_density, 1e6)[0])),
        "div125_slope_v_per_ps": inputs["slopes"]["div125_slope"] * 1e-12,
        "div125_edge_ps":       inputs["slopes"]["div125_edge"] * 1e12,
        "reference_slope_v_per_ps": inputs["slopes"]["reference_slope"] * 1e-12,
    }
    figures.update({f"sigma_{name}_fs": value * 1e15 for name, value in sigmas.items()})
    figures.update({f"sigma_div_{name.removeprefix('x_')}_fs": value * 1e15
                    for name, value in inputs["stages"].items()})
    return figures


def write_spectra(path, spectra, noise):
    """Phase noise at the 4 GHz output by source, for doc/plots."""
    grid, carrier = spectra["grid"], spectra["carrier"]
    scale = (2 * math.pi * carrier) ** 2 / 2
    names = list(spectra["parts"])
    lines = ["# Estimates from simulated sensitivities and device noise (model), dBc/Hz",
             "offset_hz,free_running," + ",".join(names)]
    for k, offset in enumerate(grid):
        values = [noise.phase_noise(offset)] + [
            10 * math.log10(max(scale * spectra["parts"][name][k], 1e-300)) for name in names]
        lines.append(f"{offset:.6g}," + ",".join(f"{value:.3f}" for value in values))
    frequency, density = spectra["welch"]
    lines.append("# sampled loop, every source")
    lines.append("offset_hz,sampled")
    for offset, value in zip(frequency[1:], density[1:]):
        lines.append(f"{offset:.6g},{10 * math.log10(max(scale * value, 1e-300)):.3f}")
    path.write_text("\n".join(lines) + "\n")


# ==============================================================================
# Main
# ==============================================================================

def main():
    directory, header, netlist, vdd = environment()
    directory.mkdir(parents=True, exist_ok=True)
    shared_runs.lower_priority()

    try:
        parameters, cpu, done, inputs = measure(directory, header, netlist, vdd)
        parameters.setdefault("output_delay", output_delay_estimate(
            os.environ.get("SIGNOFF_CORNER", ""), parameters["t_ref"]))
        # The measured set, for model runs outside the bench
        (directory / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
        cpu["pair"] = inputs["pair_seconds"]
        cpu["divider_noise"] = inputs["divider_noise_seconds"]
        figures = parameter_figures(parameters)
        figures.update(noise_figures(inputs))
        figures.update({f"cpu_{part}_s": seconds for part, seconds in cpu.items()})
        print_figures(figures)

        # The model runs, the sweep and the jitter run each take a process of
        # their own beside the cold starts with register errors, each run
        # with its own seeds. They print in this order, and a run that stops
        # stops the bench after the figures of the runs before it.
        with concurrent.futures.ProcessPoolExecutor(max_workers=3) as pool:
            model_run = pool.submit(timed_model, parameters)
            sweep_run = pool.submit(run_sweep, parameters)
            jitter_run = pool.submit(jitter_figures, directory, parameters, inputs)
            try:
                errors = run_errors(parameters)
            except RunError as error:
                errors = error
            results, misses = model_run.result()
            print_figures(results)
            if isinstance(errors, RunError):
                raise errors
            print_figures(errors)
            sweep, sweep_misses = sweep_run.result()
            jitter = jitter_run.result()

        # The sweep judges a budget of the plan and no row, so a crossing
        # without a figure is printed and counted and voids no row's figure
        sweep["drift_sweep_unmeasured"] = len(sweep_misses)
        print_figures(sweep)
        for miss in sweep_misses:
            print(f"drift sweep gives no figure: {miss}", file=sys.stderr)

        own = resource.getrusage(resource.RUSAGE_SELF)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        jitter["cpu_total_s"] = (own.ru_utime + own.ru_stime
                                 + children.ru_utime + children.ru_stime)
        print_figures(jitter)
        if misses:
            fail("; ".join(misses))
    except (MeasurementError, RunError) as error:
        fail(str(error))


def timed_model(parameters):
    """run_model with the CPU seconds of its process."""
    start = time.process_time()
    results, misses = run_model(parameters)
    results["cpu_model_s"] = time.process_time() - start
    return results, misses


def jitter_figures(directory, parameters, inputs, run=None):
    """The jitter run's figures, or none of them with the reason on stderr.

    Only the random_jitter rows read these figures. A jitter run that stops
    (the loop leaving the tracking gear, say) prints no rj_ figure, so those
    rows are judged unmeasured and fail, while the cold start and the grid,
    which the same bench measured, keep their own figures."""
    run = run or run_jitter
    start = time.process_time()
    try:
        jitter, spectra = run(parameters, inputs)
    except RunError as error:
        print(f"model bench: no jitter figure: {error}", file=sys.stderr)
        return {"cpu_jitter_s": time.process_time() - start}
    write_spectra(directory / "phase_noise.csv", spectra, inputs["noise"])
    jitter["cpu_jitter_s"] = time.process_time() - start
    return jitter


if __name__ == "__main__":
    main()
