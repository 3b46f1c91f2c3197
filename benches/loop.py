# ------------------------------------------------------------------------------
# loop.py      Closed-loop bench in the two-run form
# ------------------------------------------------------------------------------

import concurrent.futures
import dataclasses
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from benches import loopdeck, model_bench                       # noqa: E402
from model import oscillator_model, sampled_loop                # noqa: E402
from model.controller import ControllerError                    # noqa: E402
from model.measure import (MeasurementError,                    # noqa: E402
                           phase_errors, settle_cycles, supply_power)

# ==============================================================================
# Loop constants
# ==============================================================================

F_TARGET       = 4.0e9
DIVIDE         = 32
REF_PERIOD     = DIVIDE / F_TARGET
SURVEY_BANDS   = (3, 7, 11, 14)
FIT_CODES      = (96, 160)
FIT_UNITS      = 15
SETTLE_CYCLES  = 64
SETTLE_HOLD    = 24
SETTLE_TOL     = 5e-12
START_ERROR    = 20e-12
STEP_ERROR     = 20e-12

# The closed run steps the reference 20 ps later at the second cycle and back
# at the tenth, so each step has eight cycles of response in one run
STEPS          = ((1, STEP_ERROR), (9, -STEP_ERROR))
RESPONSE       = 8
CLOSED_CYCLES  = 17

# Fewest fine units between the preset and code 128 that give the divided
# edge's delay a unit; nearer presets take the fit run's figure
MIN_UNITS      = 4
START_DRIFT    = loopdeck.START_DRIFT
ANSWER         = 1e-12

# The transistor run starts a margin above the offset of the bench's own
# detector deck, so that both runs decide bb = 0 at the first edge even with
# the loop's own offset OFFSET_TOLERANCE from the deck's and the start
# AIM_TOLERANCE from its aim. The margin is START_MARGIN or MARGIN_SHARE of one
# acquisition step, whichever is less, because it must stay inside that step,
# as in lock; the step fell to 2.55 ps at slow with the bank rail.
START_MARGIN   = 3e-12
MARGIN_SHARE   = 0.85
OFFSET_TOLERANCE = 1e-12
AIM_TOLERANCE  = 1e-12
ACQUISITION_MOVE = 8

# Fewest divided periods after the start edge that the open run at the preset
# must hold for the held-open correction
HELD_PERIODS   = 2

# Fit settings (band given by the survey): the proportional code up and back
# down, then whole segments and single units
FIT_SETTINGS   = ((96, 16), (96, 24), (96, 16), (160, 16), (96 + FIT_UNITS, 16))


def fail(message):
    print(f"loop bench failed: {message}", file=sys.stderr)
    sys.exit(1)


# ==============================================================================
# Oscillator gains of the preset band
# ==============================================================================

def choose_band(bench):
    """Band whose frequency at fine code 128 lies nearest the target, from a few
    measured bands and straight lines between them."""
    # A band switch's terminals settle through its bias resistors in tens of
    # nanoseconds, so each band gets a run of its own from its operating point.
    def survey_band(band):
        deck = loopdeck.fit_deck(bench, [(band, 128, 16)])
        return bench.run(f"survey_w{band:02d}", deck).tank_frequency(*loopdeck.fit_windows(1)[0])

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        measured = list(pool.map(survey_band, SURVEY_BANDS))
    if np.any(np.diff(measured) <= 0):
        fail(f"band frequencies do not rise with the wire count: {measured}")
    bands = np.arange(15)
    estimate = np.interp(bands, SURVEY_BANDS, measured,
                         left=np.nan, right=np.nan)
    slope_low = (measured[1] - measured[0]) / (SURVEY_BANDS[1] - SURVEY_BANDS[0])
    slope_high = (measured[-1] - measured[-2]) / (SURVEY_BANDS[-1] - SURVEY_BANDS[-2])
    below, above = bands < SURVEY_BANDS[0], bands > SURVEY_BANDS[-1]
    estimate[below] = measured[0] + slope_low * (bands[below] - SURVEY_BANDS[0])
    estimate[above] = measured[-1] + slope_high * (bands[above] - SURVEY_BANDS[-1])
    return int(np.argmin(np.abs(estimate - F_TARGET))), measured


def fit_preset_band(bench, band):
    """Frequency against fine and proportional code in the preset band, and
    the shift of the divided edge a fine unit where the codes change.

    Both fit codes are whole segments, and the last setting adds single
    units to the first, because a unit need not move the frequency by a
    sixteenth of a segment.
    """
    settings = [(band, fine, prop) for fine, prop in FIT_SETTINGS]
    result = bench.run("fit", loopdeck.fit_deck(bench, settings))
    windows = loopdeck.fit_windows(len(settings))
    f0, f_up, f_down, f_high, f_units = (result.tank_frequency(*window) for window in windows)
    fine_gain = (f_high - f_down) / (FIT_CODES[1] - FIT_CODES[0])
    prop_gain = (f_up - (f0 + f_down) / 2) / 8
    unit_gain = (f_units - f_down) / FIT_UNITS
    if fine_gain <= 0 or prop_gain <= 0 or unit_gain <= 0:
        fail(f"codes do not raise the frequency (fine {fine_gain:.3e}, prop {prop_gain:.3e}, "
             f"unit {unit_gain:.3e} Hz)")

    # feedthrough in seconds a fine unit, a proportional half-unit being half a unit:
    # the tank's phase step and the change of the CML stage's delay behind the tank
    rises, divided = result.tank_rises(), result.edges("div2", "rise")

    def shift(index, units):
        before, after = windows[index], windows[index + 1]
        switch = loopdeck.fit_switch(index)
        return (loopdeck.phase_step(rises, before, after, switch)
                + loopdeck.divider_step(rises, divided, before, after)) / units

    # proportional rise and fall, and whole segments
    feedthrough = (shift(0, 4), shift(1, -4), shift(2, FIT_CODES[1] - FIT_CODES[0]))
    return f0, FIT_CODES[0], fine_gain, prop_gain, unit_gain, feedthrough


# ==============================================================================
# Preset codes measured in the loop deck, loop held open
# ==============================================================================

@dataclasses.dataclass
class OpenRun:
    frequency:    float       # tank, from open_measure_start to the end
    div_edges:    np.ndarray
    refbuf_delay: float
    rise:         float       # div125 at the flop, 10 to 90 %
    lag:          float       # div125q after div125
    start:        float       # divided edge on which the closed run starts
    period:       float       # divided period ending at that edge
    drift:        float       # that period less 32 tank periods
    tank_rises:   np.ndarray


def measure_open_loop(bench, preset, name="open"):
    deck = loopdeck.transistor_deck(bench, preset=preset,
                                    ref_edges=loopdeck.free_ref_edges(bench.open_cycles),
                                    hold_acquisition=False)
    result = bench.run(name, deck)
    window = (bench.open_measure_start, result.stop)
    frequency = result.tank_frequency(*window)
    div_edges = result.edges("div125_at_flop", "rise")
    clk_edges = result.edges("clk_at_flop", "rise")
    refbuf_delay = float(np.median(clk_edges - loopdeck.free_ref_edges(bench.open_cycles)[:clk_edges.size]))
    rise = result.rise_time("div125_at_flop")
    lag = result.lag("div125q_at_flop", "div125_at_flop")
    start = loopdeck.start_edge(div_edges, result.tank_rises())
    index = int(np.argmin(np.abs(div_edges - start)))
    period = float(div_edges[index] - div_edges[index - 1])
    drift = float(loopdeck.divider_drift(div_edges[index - 1:index + 1], result.tank_rises())[0])
    return OpenRun(frequency, div_edges, refbuf_delay, rise, lag, start, period, drift,
                   result.tank_rises())


def preset_delay(anchor, at_preset):
    """Change of the divided edge's delay behind the tank that the preset
    brings, from the open runs at fine code 128 and at the preset, at the
    closed run's start edge."""
    index = int(np.argmin(np.abs(at_preset.div_edges - at_preset.start)))
    if index >= anchor.div_edges.size:
        raise MeasurementError("the open run at fine code 128 ends before the start edge")
    moved = at_preset.start - anchor.div_edges[index]

    # the tank's shift between the crossings either side of the start edge
    tank = int(np.searchsorted(at_preset.tank_rises, at_preset.start)) - 1
    if not 0 <= tank < min(anchor.tank_rises.size, at_preset.tank_rises.size) - 1:
        raise MeasurementError("the open runs hold no tank crossings around the start edge")
    around = at_preset.tank_rises[tank:tank + 2]
    shifts = around - anchor.tank_rises[tank:tank + 2]
    return float(moved - np.interp(at_preset.start, around, shifts))


# ==============================================================================
# Sampled model beside the transistor run
# ==============================================================================

def model_settings(bench):
    """Detector offset, fd window and kickback from the model bench's own
    decks, which run once in a sign-off run for both benches
    (benches/shared_runs.py)."""
    header, netlist = str(bench.header), str(bench.netlist)
    jobs = (("detector", model_bench.detector_deck(header, netlist, bench.vdd), None),
            ("divider", model_bench.divider_deck(), "fine.dat"),
            ("shift", model_bench.shift_deck(header, netlist, bench.vdd), "shift.dat"))
    done = {}
    for name, text, output in jobs:
        folder, log, seconds = model_bench.simulate_shared(bench.directory, f"model_{name}", text, output)
        bench.cpu_seconds[f"model_{name}"] = seconds
        done[name] = folder, log
    offset = model_bench.detector(done["detector"][1], bench.vdd)
    _, _, _, fd_early, fd_late = model_bench.divider(done["divider"][0], bench.vdd)
    leads, shifts = model_bench.edge_shift(done["shift"][0], bench.vdd)
    return {"t_ref": REF_PERIOD, "offset": offset, "fd_early": fd_early, "fd_late": fd_late,
            "kickback_leads": leads, "kickback_shifts": shifts}


def band_parameters(oscillator, band, survey):
    """Band table of the model from the loop bench's own runs.

    The preset band follows the LC law through the open run's frequency at
    fine code 128 with the fitted gain of whole segments. The other bands
    keep its shape, scaled by the survey's straight lines at code 128; the
    ten-cycle run never leaves the preset band.
    """
    f_anchor, gain = oscillator.anchor_hz, oscillator.fine_gain
    slope = -2 * gain / f_anchor ** 3
    low = (1 / f_anchor ** 2 - slope * oscillator.anchor_code) ** -0.5
    high = (1 / f_anchor ** 2 + slope * (255 - oscillator.anchor_code)) ** -0.5
    estimate = survey_lines(survey)
    scale = estimate / estimate[band]
    return {"band_low": list(low * scale), "band_high": list(high * scale),
            "fine_unit": gain, "prop_unit": oscillator.prop_gain}


def survey_lines(survey):
    """Frequency at fine code 128 of every band, on straight lines through
    the surveyed bands."""
    bands = np.arange(15)
    measured = np.asarray(survey, dtype=float)
    estimate = np.interp(bands, SURVEY_BANDS, measured)
    slope_low = (measured[1] - measured[0]) / (SURVEY_BANDS[1] - SURVEY_BANDS[0])
    slope_high = (measured[-1] - measured[-2]) / (SURVEY_BANDS[-1] - SURVEY_BANDS[-2])
    below, above = bands < SURVEY_BANDS[0], bands > SURVEY_BANDS[-1]
    estimate[below] = measured[0] + slope_low * (bands[below] - SURVEY_BANDS[0])
    estimate[above] = measured[-1] + slope_high * (bands[above] - SURVEY_BANDS[-1])
    return estimate


def model_step(parameters, preset, start_error, cycles=CLOSED_CYCLES, steps=STEPS,
               hold_open=0, held_open_slips=None):
    """The model's run of the closed transistor run: the band-table model of
    the model rows with its controller, from the same preset codes and first
    error, held in acquisition, with the same reference steps. The logic's
    registers keep their reset values, as in the loop decks.

    held_open_slips, one for each cycle from the second on, are the slips of
    the transistors' oscillator held open at the preset codes; the model's
    oscillator then follows them (oscillator_path)."""
    table, settings = model_bench.model_inputs(parameters)
    factory = sampled_loop.controller_factory(table, settings.t_ref, reset_registers=True)
    controller = factory(preset.band, preset.fine, 1)
    codes = sampled_loop.start_codes(controller, preset.band, preset.fine)

    # the undisturbed edge whose crossing, kickback included, is the first error
    undisturbed = start_error
    for _ in range(4):
        undisturbed = start_error - settings.edge_shift.kickback(undisturbed)
    path = None
    if held_open_slips is not None:
        frequency = table.frequency(preset.band, preset.fine)
        path = oscillator_path(held_open_slips, DIVIDE / frequency - REF_PERIOD, cycles)
    trace = sampled_loop.run_loop(settings, table, controller, cycles, codes,
                                  start_error=undisturbed, hold_acquisition=1,
                                  hold_open=hold_open, reference_steps=steps,
                                  frequency_path=path)
    return trace, table, settings


def oscillator_path(slips, table_slip, cycles):
    """Relative frequency of the model's oscillator in each cycle, above its
    band table, that makes it slip as the transistors' oscillator held open
    at the preset codes: slips[n] is the divided period less one reference
    period from edge n to edge n + 1, and the last is held for the last
    cycle. A longer period is a lower frequency."""
    slips = np.asarray(slips, dtype=float)
    if slips.shape != (cycles - 1,) or not np.all(np.isfinite(slips)) \
            or np.any(np.abs(slips) > REF_PERIOD / 8):
        raise MeasurementError(f"{slips.size} held-open slips for a model run of {cycles} cycles")
    if not np.isfinite(table_slip) or not abs(table_slip) < REF_PERIOD / 8:
        raise MeasurementError(f"band table slip {table_slip!r} is not within an eighth of a period")
    periods = REF_PERIOD + np.concatenate([slips, slips[-1:]])
    return (REF_PERIOD + table_slip) / periods - 1


# ==============================================================================
# Step response
# ==============================================================================

def open_errors(first_error, slip, cycles, steps):
    """e of a run held open: the first error, the slip of each cycle, and the
    reference steps. slip is one value for every cycle or one for each cycle
    from the second on."""
    slips = np.asarray(slip, dtype=float)
    if slips.ndim == 0:
        slips = np.full(cycles - 1, float(slips))
    if slips.shape != (cycles - 1,) or not np.all(np.isfinite(slips)):
        raise MeasurementError(f"{slips.size} slips for a held-open run of {cycles} cycles")
    errors = first_error + np.concatenate([[0.0], np.cumsum(slips)])
    for cycle, delay in steps:
        errors[cycle:] -= delay
    return errors


def held_open_slips(div_edges, start, cycles):
    """Slip of each cycle after the first of a run held open at the preset
    codes, from the open run's divided periods after its start edge, and the
    count of them the run holds.

    The open run ends a few cycles after the start edge, and the last period
    it holds is taken for every later cycle.
    """
    edges = np.asarray(div_edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0 or not np.all(np.isfinite(edges)):
        raise MeasurementError("the open run's divided edges are empty or hold nan or inf")
    index = int(np.argmin(np.abs(edges - start)))
    if abs(edges[index] - start) > REF_PERIOD / 100:
        raise MeasurementError(f"the open run has no divided edge at the start edge {start:.4e} s")
    slips = np.diff(edges[index:]) - REF_PERIOD
    if slips.size < HELD_PERIODS:
        raise MeasurementError(f"the open run holds {slips.size} divided periods after the "
                               f"start edge, fewer than {HELD_PERIODS}")
    if np.any(np.abs(slips) > REF_PERIOD / 8):
        raise MeasurementError("a divided period of the open run after the start edge is "
                               "not one reference period")
    held = min(slips.size, cycles - 1)
    return np.concatenate([slips[:held], np.full(cycles - 1 - held, slips[-1])]), held


def settled_frequency(slips):
    """Frequency of the divided edge over the last divided period that the
    open run holds after the start edge."""
    slips = np.asarray(slips, dtype=float)
    if slips.ndim != 1 or slips.size == 0 or not np.isfinite(slips[-1]) \
            or not abs(slips[-1]) < REF_PERIOD / 8:
        raise MeasurementError("no divided period after the start edge to take a frequency from")
    return DIVIDE / (REF_PERIOD + float(slips[-1]))


def correction(errors, held_open):
    """e less the e of the same run held open, cycle by cycle."""
    errors = np.asarray(errors, dtype=float)
    held_open = np.asarray(held_open, dtype=float)
    if errors.ndim != 1 or errors.size == 0 or not np.all(np.isfinite(errors)):
        raise MeasurementError("the phase errors are empty or hold nan or inf")
    if held_open.shape != errors.shape or not np.all(np.isfinite(held_open)):
        raise MeasurementError(f"a held-open run of {held_open.shape} cycles cannot be "
                               f"taken from one of {errors.shape}")
    return errors - held_open


def correction_mismatch(model, transistors):
    """rms of the model's correction less the transistors', in percent of
    the rms of the transistors' correction."""
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if model.ndim != 1 or model.size == 0 or model.shape != transistors.shape:
        raise MeasurementError(f"corrections of {model.shape} and {transistors.shape} cycles "
                               f"cannot be compared")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))):
        raise MeasurementError("a correction holds nan or inf")
    reference = float(np.sqrt(np.mean(transistors ** 2)))
    if reference == 0:
        raise MeasurementError("the transistor run has no correction after the step")
    return 100 * float(np.sqrt(np.mean((model - transistors) ** 2))) / reference


def worst_mismatch(mismatches):
    """The worst of the steps' mismatches, with its index."""
    values = np.asarray(mismatches, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError(f"no mismatch to judge in {mismatches!r}")
    index = int(np.argmax(values))
    return float(values[index]), index


def pre_step_decisions(transistors, model, first_step):
    """Decisions of both runs before the first step; the runs must agree on
    every one."""
    lists = []
    for name, decisions in (("transistor", transistors), ("model", model)):
        values = np.asarray(decisions)
        if values.ndim != 1 or values.size < first_step or first_step < 1:
            raise MeasurementError(f"the {name} run has no decision for each of the "
                                   f"{first_step} cycles before the step")
        values = values[:first_step]
        if not np.all(np.isin(values, (0, 1))):
            raise MeasurementError(f"the {name} run's decisions {values.tolist()} are not bits")
        lists.append([int(value) for value in values])
    return lists[0], lists[1], lists[0] == lists[1]


def parting_cycle(transistors, model):
    """First cycle at which the two runs' decisions differ, with each run's
    decision there; None when they agree at every cycle."""
    lists = []
    for name, decisions in (("transistor", transistors), ("model", model)):
        values = np.asarray(decisions)
        if values.ndim != 1 or values.size == 0:
            raise MeasurementError(f"the {name} run has no decisions")
        if not np.all(np.isin(values, (0, 1))):
            raise MeasurementError(f"the {name} run's decisions {values.tolist()} are not bits")
        lists.append(values.astype(int))
    if lists[0].size != lists[1].size:
        raise MeasurementError(f"{lists[0].size} transistor decisions cannot be compared with "
                               f"{lists[1].size} of the model")
    parted = np.nonzero(lists[0] != lists[1])[0]
    if not parted.size:
        return None
    cycle = int(parted[0])
    return cycle, int(lists[0][cycle]), int(lists[1][cycle])


def start_aim(offset, margin=START_MARGIN):
    """First phase error aimed at, past the detector offset by the margin."""
    if not np.isfinite(offset):
        raise MeasurementError(f"detector offset {offset!r} is not a number")
    return float(offset) + margin


def start_margin(step):
    """Margin of the start above the detector offset (s): START_MARGIN or
    MARGIN_SHARE of the acquisition step, whichever is less; it fails when
    that leaves no room over the two tolerances."""
    if not np.isfinite(step) or not step > 0:
        raise MeasurementError(f"acquisition step {step!r} is not a positive number")
    margin = min(START_MARGIN, MARGIN_SHARE * float(step))
    if not margin > OFFSET_TOLERANCE + AIM_TOLERANCE:
        raise MeasurementError(f"a start margin of {margin * 1e12:.2f} ps inside an acquisition "
                               f"step of {step * 1e12:.2f} ps leaves no room over the tolerances")
    return margin


def acquisition_step(prop_move, prop_gain):
    """Phase that one acquisition step of the proportional code moves in a
    reference cycle (s)."""
    if not prop_move > 0 or not prop_gain > 0:
        raise MeasurementError(f"no acquisition step from a move of {prop_move} half-units "
                               f"at {prop_gain:.4g} Hz each")
    return REF_PERIOD * prop_move * prop_gain / F_TARGET


def response(errors, corrections, step_cycle, delay, length=RESPONSE):
    """Peak |e|, recovery slope of the correction (s a cycle, positive when
    it undoes the step) and the first cycle after the step whose correction
    has moved by ANSWER toward undoing it, None when none has."""
    window = slice(step_cycle, step_cycle + length)
    errors, corrections = np.asarray(errors)[window], np.asarray(corrections)[window]
    if errors.size < length:
        raise MeasurementError(f"{errors.size} cycles after the step, fewer than {length}")
    undo = np.sign(delay)
    peak = float(np.max(np.abs(errors)))
    slope = undo * float(np.polyfit(np.arange(length), corrections, 1)[0])
    moved = np.nonzero(undo * (corrections - corrections[0]) > ANSWER)[0]
    answer = int(moved[0]) if moved.size else None
    return peak, slope, answer


def sign_check(errors, units, decisions, step_cycle, delay, preset_units):
    """The step edge's own decision must oppose the step, the codes of the
    three cycles after it must lie on the step's side of the preset and
    must not have moved back from the step cycle's own codes, and e must
    recover over six cycles.

    A later reference (positive delay) makes e negative, so bb is 1 and the
    codes fall. In acquisition the codes hold while the decisions repeat,
    so a step whose decision repeats the one before it moves no code, and a
    loop frozen after its first cycle passes one sign at most."""
    down = delay > 0
    side = -1 if down else 1
    units = np.asarray(units, dtype=float)
    after = float(np.mean(units[step_cycle + 1:step_cycle + 4]))
    move = after - float(units[step_cycle])
    recovery = float(errors[step_cycle + 6] - errors[step_cycle])
    jump = float(errors[step_cycle] - errors[step_cycle - 1])
    decision = int(decisions[step_cycle])
    right = (decision == int(down) and side * (after - preset_units) > 0 and side * move >= 0
             and -side * recovery > 0 and side * jump > 0)
    return right, move, recovery, decision


# ==============================================================================
# Runs
# ==============================================================================

def settling_run(bench, oscillator, preset, refbuf_delay, rise, lag):
    deck = loopdeck.settle_deck(bench, oscillator, preset, SETTLE_CYCLES,
                                START_ERROR, refbuf_delay, rise, lag)
    result = bench.run("settle", deck)
    ref = result.edges("clk_at_flop", "rise")
    div = result.edges("div125_at_flop", "rise")
    start = loopdeck.settle_first_edge()
    ref = ref[ref > start - REF_PERIOD / 4][:SETTLE_CYCLES]
    if ref.size < SETTLE_CYCLES:
        fail(f"settling run gave {ref.size} reference edges of {SETTLE_CYCLES}")
    errors = phase_errors(ref, div, REF_PERIOD)
    codes = result.codes_at(ref + REF_PERIOD / 2)
    return errors, codes


@dataclasses.dataclass
class ClosedRun:
    errors:      np.ndarray
    counts:      list
    codes:       list
    power:       float
    decisions:   np.ndarray
    drift:       float        # largest divided period less 32 tank periods before the step,
                              # kickback of the aligned reference included
    logic_delay: float        # clock root to the bank gates
    code_delay:  float        # reference at the flop to the bank gates


def closed_run(bench, preset, open_run, start_error, name="closed", cycles=CLOSED_CYCLES,
               steps=STEPS, hold_acquisition=True):
    edges = loopdeck.aligned_ref_edges(open_run.start, open_run.frequency, 0.0,
                                       open_run.refbuf_delay, cycles, steps,
                                       bench.logic_delay, start_error)
    # released after the first aligned edge, so that the first decision the
    # loop acts on comes from an aligned edge and not from the lead-in
    release = loopdeck.hold_release(edges[loopdeck.LEAD_EDGES], bench.logic_delay)
    deck = loopdeck.transistor_deck(bench, preset=preset,
                                    ref_edges=edges, hold_acquisition=hold_acquisition,
                                    release_hold_at=release)
    result = bench.run(name, deck)
    ref = result.edges("clk_at_flop", "rise")
    ref = ref[ref >= edges[loopdeck.LEAD_EDGES]][:cycles]
    if ref.size < cycles:
        fail(f"{name} run gave {ref.size} reference edges of {cycles}")
    div = result.edges("div125_at_flop", "rise")
    errors = phase_errors(ref, div, REF_PERIOD)
    counts = result.tank_counts(div[(div > ref[0] - REF_PERIOD / 2) & (div < ref[-1] + REF_PERIOD / 2)])
    codes = result.codes_at(ref + REF_PERIOD / 2)
    window = ref[-min(cycles, SETTLE_HOLD)], ref[-1]
    power = supply_power(result.time, result.vector("i_vdd"), bench.vdd, *window)
    # bb as the logic captures it on the falling clock edge
    decisions = result.levels_at("bb_at_logic", ref + REF_PERIOD / 2)

    # the divided periods ending at e[0] and at the first step, before any code change
    first_step = steps[0][0] if steps else 1
    before = div[(div > ref[0] - 1.5 * REF_PERIOD) & (div < ref[0] + (first_step + 0.5) * REF_PERIOD)]
    drift = loopdeck.divider_drift(before, result.tank_rises())
    gates = [f"gate_{gate}" for gate in loopdeck.BANK_GATES]
    start = ref[0] - REF_PERIOD / 4
    logic_delay = result.output_delay("clk_root", gates, REF_PERIOD / 2, start)
    code_delay = result.output_delay("clk_at_flop", gates, REF_PERIOD / 2, start)
    return ClosedRun(errors, counts, codes, power, decisions,
                     float(np.max(np.abs(drift))), logic_delay, code_delay)


def find_preset(bench, beside=None):
    """Preset band and fine code, with the gains and the open-loop runs behind them.

    The second open run holds the preset codes, so the closed run, whose
    deck is the same until the release, starts on its divided edges. The
    preset moves the divided edge by more than its frequency shift, about
    0.2 ps a fine unit at slow, which no oscillator run shows. beside(preset,
    oscillator, open_run) runs in this thread beside the second open run.
    """
    band, survey = choose_band(bench)
    guess = loopdeck.Preset(band, 128)

    # gains beside the open-loop run, each in its own folder
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        fit_job = pool.submit(fit_preset_band, bench, band)
        open_job = pool.submit(measure_open_loop, bench, guess)
        fitted_f0, _, fine_gain, prop_gain, unit_gain, feedthrough = fit_job.result()
        anchor = open_job.result()

    preset_code = int(round(guess.fine + (F_TARGET - anchor.frequency) / fine_gain))
    if not 0 <= preset_code <= 255:
        fail(f"band {band} cannot reach {F_TARGET:.4e} Hz (fine code {preset_code})")
    oscillator = loopdeck.Oscillator(anchor_hz=anchor.frequency, anchor_code=guess.fine,
                                     fine_gain=fine_gain, prop_gain=prop_gain,
                                     unit_gain=unit_gain)
    preset = loopdeck.Preset(band, preset_code, shift_hz=(preset_code - guess.fine) * fine_gain)

    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        open_job = pool.submit(measure_open_loop, bench, preset, "open_preset")
        done = beside(preset, oscillator, anchor) if beside is not None else None
        open_run = open_job.result()
    preset.delay = preset_delay(anchor, open_run)
    return preset, oscillator, survey, fitted_f0, open_run, feedthrough, anchor, done


def full_loop(bench):
    """Whole transistor loop, 64 cycles from preset codes in the acquisition gear."""
    preset, oscillator, _, _, open_run, _, _, _ = find_preset(bench)
    fine_gain = oscillator.fine_gain
    run = closed_run(bench, preset, open_run, START_ERROR, name="full", cycles=SETTLE_CYCLES,
                     steps=(), hold_acquisition=False)
    errors, counts, codes = run.errors, run.counts, run.codes
    # the record is kept for a loop that does not settle too
    record = {"corner": bench.corner, "run": "whole transistor loop",
              "settle_errors_ps": (errors * 1e12).tolist(), "settle_codes": codes}
    Path(bench.directory, "loop_result.json").write_text(json.dumps(record, indent=1))
    cycles = settle_cycles(errors, SETTLE_TOL, SETTLE_HOLD)

    figures = {"open_f_ghz": open_run.frequency / 1e9, "preset_fine": preset.fine,
               "fine_gain_mhz": fine_gain / 1e6, "preset_band": preset.band,
               "start_error_units": (open_run.frequency - F_TARGET) / fine_gain,
               "settle_cycles": cycles, "settle_final_mean_ps": float(np.mean(errors[-SETTLE_HOLD:])) * 1e12,
               "settle_first_error_ps": errors[0] * 1e12, "count_min": int(min(counts)),
               "count_max": int(max(counts)), "power_mw": run.power * 1e3}
    figures.update({f"cpu_{name}_s": seconds for name, seconds in bench.cpu_seconds.items()})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    record["figures"] = figures
    Path(bench.directory, "loop_result.json").write_text(json.dumps(record, indent=1))
    if set(counts) != {DIVIDE}:
        fail(f"divided period is not {DIVIDE} tank cycles: {counts}")


# ==============================================================================
# Main
# ==============================================================================

def main():
    bench = loopdeck.Bench.from_environment()

    # the model's decks follow the settling run, so that the closed run can aim
    # at the detector offset
    def settle(preset, oscillator, anchor):
        settled = settling_run(bench, oscillator, preset, anchor.refbuf_delay, anchor.rise,
                               anchor.lag)
        return settled, model_settings(bench)

    preset, oscillator, survey, fitted_f0, open_run, feedthrough, anchor, done = \
        find_preset(bench, settle)
    (settle_errors, settle_codes), model_parameters = done
    fine_gain, prop_gain = oscillator.fine_gain, oscillator.prop_gain
    start_error_units = (open_run.frequency - F_TARGET) / fine_gain

    margin = start_margin(acquisition_step(ACQUISITION_MOVE, prop_gain))
    aim = start_aim(model_parameters["offset"], margin)
    closed = closed_run(bench, preset, open_run, aim)
    errors = closed.errors
    slips, held_periods = held_open_slips(open_run.div_edges, open_run.start, errors.size)

    # The model's preset band is anchored on the open run's last divided period
    # after the start edge, because the tank still speeds up over the open
    # run's window and its mean frequency left the model 0.47 ps a cycle slow
    # at typ
    settled_hz = settled_frequency(slips)
    at_preset = dataclasses.replace(oscillator, anchor_hz=settled_hz, anchor_code=preset.fine)
    model_parameters.update(band_parameters(at_preset, preset.band, survey))
    unit_delay = preset.delay / (preset.fine - 128) if abs(preset.fine - 128) >= MIN_UNITS \
        else feedthrough[2]
    model_parameters.update({"feedthrough_rise": unit_delay, "feedthrough_fall": unit_delay,
                             "output_delay": closed.code_delay / REF_PERIOD})

    try:
        model, table, settings = model_step(model_parameters, preset, errors[0],
                                            held_open_slips=slips)
    except (sampled_loop.LoopError, oscillator_model.OscillatorError, ControllerError) as error:
        fail(f"the model's step run stopped: {error}")

    # each run held open at the preset codes: the transistors' open run cycle
    # by cycle, the model's band table on the same path
    start_slip = open_run.period - REF_PERIOD
    model_slip = DIVIDE / table.frequency(preset.band, preset.fine) - REF_PERIOD
    path = oscillator_path(slips, model_slip, errors.size)
    model_slips = DIVIDE / (table.frequency(preset.band, preset.fine) * (1 + path[:-1])) \
        - REF_PERIOD
    transistor_open = open_errors(errors[0], slips, errors.size, STEPS)
    model_open = open_errors(model.errors[0], model_slips, model.errors.size, STEPS)
    transistor_correction = correction(errors, transistor_open)
    model_correction = correction(model.errors, model_open)

    first_step = STEPS[0][0]
    transistor_before, model_before, decisions_agree = pre_step_decisions(
        closed.decisions, model.decisions, first_step)
    step_phase = acquisition_step(abs(int(model.prop[1]) - int(model.prop[0])), prop_gain)

    # settling run
    cycles = settle_cycles(settle_errors, SETTLE_TOL, SETTLE_HOLD)
    final_mean = float(np.mean(settle_errors[-SETTLE_HOLD:]))

    figures = {
        "fit_f0_ghz":             fitted_f0 / 1e9,
        "fine_gain_mhz":          fine_gain / 1e6,
        "prop_gain_mhz":          prop_gain / 1e6,
        "unit_gain_mhz":          oscillator.unit_gain / 1e6,
        "feedthrough_rise_ps":    feedthrough[0] * 1e12,
        "feedthrough_fall_ps":    feedthrough[1] * 1e12,
        "feedthrough_fine_ps":    feedthrough[2] * 1e12,
        "preset_delay_ps":        preset.delay * 1e12,
        "model_feedthrough_ps":   unit_delay * 1e12,
        "open_f_ghz":             anchor.frequency / 1e9,
        "open_preset_f_ghz":      open_run.frequency / 1e9,
        "settled_f_ghz":          settled_hz / 1e9,
        "preset_band":            preset.band,
        "survey_b03_ghz":         survey[0] / 1e9,
        "survey_b07_ghz":         survey[1] / 1e9,
        "survey_b11_ghz":         survey[2] / 1e9,
        "survey_b14_ghz":         survey[3] / 1e9,
        "preset_fine":            preset.fine,
        "start_error_units":      start_error_units,
        "refbuf_delay_ps":        anchor.refbuf_delay * 1e12,
        "div125_rise_ps":         anchor.rise * 1e12,
        "div125q_lag_ns":         anchor.lag * 1e9,
        "settle_cycles":          cycles,
        "settle_final_mean_ps":   final_mean * 1e12,
        "settle_first_error_ps":  settle_errors[0] * 1e12,
        "start_after_lead_ns":    (open_run.start - loopdeck.lead_edges()[-1]) * 1e9,
        "start_drift_ps":         open_run.drift * 1e12,
        "closed_drift_ps":        closed.drift * 1e12,
        "start_margin_ps":        margin * 1e12,
        "acquisition_step_ps":    step_phase * 1e12,
        "start_aim_ps":           aim * 1e12,
        "start_error_ps":         errors[0] * 1e12,
        "count_min":              int(min(closed.counts)),
        "count_max":              int(max(closed.counts)),
        "logic_delay_ns":         closed.logic_delay * 1e9,
        "model_output_delay_cycles": settings.output_delay,
        "model_offset_ps":        settings.offset * 1e12,
        "model_retime_delay_ps":  settings.retime_delay * 1e12,
        "model_kickback_max_ps":  max(settings.edge_shift.shifts) * 1e12,
        "power_mw":               closed.power * 1e3,
    }
    for cycle, (transistor, modelled) in enumerate(zip(transistor_before, model_before)):
        figures[f"pre_step_transistor_decision_{cycle}"] = transistor
        figures[f"pre_step_model_decision_{cycle}"] = modelled
    figures["pre_step_decisions_agree"] = int(decisions_agree)
    # where the two runs first decide apart, -1 when they never do
    parted = parting_cycle(closed.decisions, model.decisions)
    parted = (-1, -1, -1) if parted is None else parted
    for name, value in zip(("cycle", "transistor_decision", "model_decision"), parted):
        figures[f"parting_{name}"] = value
    figures["start_period_slip_ps"] = start_slip * 1e12
    figures["held_open_slip_ps"] = float(np.mean(slips)) * 1e12
    figures["held_open_last_slip_ps"] = slips[-1] * 1e12
    figures["held_open_periods"] = held_periods
    figures["model_slip_ps"] = model_slip * 1e12
    figures["model_held_open_slip_ps"] = float(np.mean(model_slips)) * 1e12

    units = np.array([row["frequency_units"] for row in closed.codes])
    mismatches, signs = [], []
    for (step_cycle, delay), tag in zip(STEPS, ("later", "earlier")):
        window = slice(step_cycle, step_cycle + RESPONSE)
        right, move, recovery, decision = sign_check(errors, units, closed.decisions,
                                                     step_cycle, delay, units[0])
        signs.append(right)
        mismatch = correction_mismatch(model_correction[window], transistor_correction[window])
        mismatches.append(mismatch)
        figures[f"step_{tag}_error_ps"] = errors[step_cycle] * 1e12
        figures[f"step_{tag}_decision"] = decision
        figures[f"step_{tag}_code_move_units"] = move
        figures[f"step_{tag}_recovery_ps"] = recovery * 1e12
        for run, values, corrections in (("transistor", errors, transistor_correction),
                                         ("model", model.errors, model_correction)):
            peak, slope, answer = response(values, corrections, step_cycle, delay)
            figures[f"step_{tag}_{run}_peak_ps"] = peak * 1e12
            figures[f"step_{tag}_{run}_slope_ps"] = slope * 1e12
            figures[f"step_{tag}_{run}_answer_cycle"] = -1 if answer is None else answer
        figures[f"step_{tag}_mismatch_pct"] = mismatch
    figures["correction_sign_right"] = int(all(signs))
    worst, index = worst_mismatch(mismatches)
    figures["step_mismatch_pct"] = worst
    figures["step_worst_cycle"] = STEPS[index][0]
    figures.update({f"cpu_{name}_s": seconds for name, seconds in bench.cpu_seconds.items()})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    record = {"corner": bench.corner, "run": "settling run, behavioural oscillator and dividers",
              "settle_errors_ps": (settle_errors * 1e12).tolist(),
              "settle_codes": settle_codes,
              "closed_errors_ps": (errors * 1e12).tolist(),
              "closed_codes": closed.codes,
              "closed_decisions": closed.decisions.tolist(),
              "open_slip_ps": start_slip * 1e12,
              "held_open_slips_ps": (slips * 1e12).tolist(),
              "open_div_edges_s": open_run.div_edges.tolist(),
              "open_start_s": open_run.start,
              "model_errors_ps": (model.errors * 1e12).tolist(),
              "model_decisions": model.decisions.tolist(),
              "model_slip_ps": model_slip * 1e12,
              "transistor_correction_ps": (transistor_correction * 1e12).tolist(),
              "model_correction_ps": (model_correction * 1e12).tolist(),
              "model_parameters": model_parameters,
              "preset": dataclasses.asdict(preset),
              "oscillator": dataclasses.asdict(oscillator),
              "figures": figures}
    Path(bench.directory, "loop_result.json").write_text(json.dumps(record, indent=1))

    if set(closed.counts) != {DIVIDE}:
        fail(f"divided period is not {DIVIDE} tank cycles: {closed.counts}")
    if not abs(open_run.drift) < START_DRIFT:
        fail(f"the divided period drifted {open_run.drift * 1e12:.2f} ps at the start edge")
    if not margin < step_phase:
        fail(f"the start margin of {margin * 1e12:.2f} ps is not inside one acquisition "
             f"step of {step_phase * 1e12:.2f} ps")
    if not abs(errors[0] - aim) < AIM_TOLERANCE:
        fail(f"the closed run started at {errors[0] * 1e12:.2f} ps, "
             f"{(errors[0] - aim) * 1e12:+.2f} ps from its aim of {aim * 1e12:.2f} ps")
    if not decisions_agree:
        fail(f"the runs decided {transistor_before} (transistors) and {model_before} (model) "
             f"before the step")
    if not all(signs):
        fail("the loop corrected a phase step in the wrong direction")


if __name__ == "__main__":
    try:
        full_loop(loopdeck.Bench.from_environment()) if "--full" in sys.argv else main()
    except (MeasurementError, loopdeck.RunError) as error:
        fail(str(error))
