# ------------------------------------------------------------------------------
# loop.py      Closed-loop bench in the two-run form
# ------------------------------------------------------------------------------

import concurrent.futures
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from benches import loopdeck, model_bench                       # noqa: E402
from model import oscillator_model, sampled_loop                # noqa: E402
from model.controller import Controller, ControllerError        # noqa: E402
from model.measure import (MeasurementError,                    # noqa: E402
                           phase_errors, settle_cycles, step_mismatch, supply_power)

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
STEP_CYCLE     = 2
CLOSED_CYCLES  = 10


def fail(message):
    print(f"loop bench failed: {message}", file=sys.stderr)
    sys.exit(1)


# ==============================================================================
# Oscillator gains of the preset band
# ==============================================================================

def choose_band(bench):
    """Band whose frequency at fine code 128 lies nearest the target, from a few
    measured bands and straight lines between them."""
    settings = [(band, 128, 16) for band in SURVEY_BANDS]
    result = bench.run("survey", loopdeck.fit_deck(bench, settings))
    measured = [result.tank_frequency(*window) for window in loopdeck.fit_windows(len(settings))]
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
    """Frequency against fine and proportional code in the preset band.

    Both fit codes are whole segments, and the fourth setting adds single
    units to the first, because a unit need not move the frequency by a
    sixteenth of a segment.
    """
    settings = [(band, FIT_CODES[0], 16), (band, FIT_CODES[1], 16), (band, FIT_CODES[0], 24),
                (band, FIT_CODES[0] + FIT_UNITS, 16)]
    result = bench.run("fit", loopdeck.fit_deck(bench, settings))
    f0, f1, f2, f3 = (result.tank_frequency(*window) for window in loopdeck.fit_windows(4))
    fine_gain = (f1 - f0) / (FIT_CODES[1] - FIT_CODES[0])
    prop_gain = (f2 - f0) / 8
    unit_gain = (f3 - f0) / FIT_UNITS
    if fine_gain <= 0 or prop_gain <= 0 or unit_gain <= 0:
        fail(f"codes do not raise the frequency (fine {fine_gain:.3e}, prop {prop_gain:.3e}, "
             f"unit {unit_gain:.3e} Hz)")
    return f0, FIT_CODES[0], fine_gain, prop_gain, unit_gain


# ==============================================================================
# Preset codes measured in the loop deck, loop held open
# ==============================================================================

def measure_open_loop(bench, guess):
    deck = loopdeck.transistor_deck(bench, preset=guess,
                                    ref_edges=loopdeck.free_ref_edges(bench.open_cycles),
                                    hold_acquisition=False)
    result = bench.run("open", deck)
    window = (bench.open_measure_start, result.stop)
    frequency = result.tank_frequency(*window)
    div_edges = result.edges("div125_at_flop", "rise")
    clk_edges = result.edges("clk_at_flop", "rise")
    refbuf_delay = float(np.median(clk_edges - loopdeck.free_ref_edges(bench.open_cycles)[:clk_edges.size]))
    rise = result.rise_time("div125_at_flop")
    lag = result.lag("div125q_at_flop", "div125_at_flop")
    return frequency, div_edges, refbuf_delay, rise, lag


# ==============================================================================
# Sampled model beside the transistor run
# ==============================================================================

def model_settings(bench):
    """Detector offset and fd window from the model bench's own decks."""
    header, netlist = str(bench.header), str(bench.netlist)
    jobs = (("detector", model_bench.detector_deck(header, netlist, bench.vdd), None),
            ("divider", model_bench.divider_deck(), "fine.dat"))
    done = {}
    for name, text, output in jobs:
        folder, log, seconds = model_bench.simulate(bench.directory, f"model_{name}", text, output)
        bench.cpu_seconds[f"model_{name}"] = seconds
        done[name] = folder, log
    offset = model_bench.detector(done["detector"][1], bench.vdd)
    _, _, _, fd_early, fd_late = model_bench.divider(done["divider"][0], bench.vdd)
    return model_bench.loop_settings({"t_ref": REF_PERIOD, "offset": offset,
                                      "fd_early": fd_early, "fd_late": fd_late})


class LeadDecisions:
    """The logic, given the transistor run's own decisions before the step.

    The closed run starts within about a picosecond of the detector's
    threshold, where the offset in the loop and the one of the bbpd deck
    differ by as much. Both runs therefore reach the step from the same
    codes, and only the response to the step is compared.
    """

    def __init__(self, controller, decisions):
        self.controller = controller
        self.decisions = list(decisions)

    @property
    def codes(self):
        return self.controller.codes

    def step(self, bb, fd, **inputs):
        if self.decisions:
            bb = self.decisions.pop(0)
        return self.controller.step(bb, fd, **inputs)


def model_step(settings, oscillator, preset, start_error, lead_decisions):
    """The model's run of the closed transistor run: same preset codes, same
    first error, the loop held in acquisition and the same reference step.
    The logic's registers keep their reset values, as in the loop decks."""
    band = oscillator_model.PresetBand(preset.band, oscillator.anchor_hz, oscillator.anchor_code,
                                       oscillator.fine_gain, oscillator.prop_gain,
                                       oscillator.unit_gain)
    controller = LeadDecisions(Controller(preset_band=preset.band, preset_fine=preset.fine,
                                          warm_start=1), lead_decisions)
    trace = sampled_loop.run_loop(settings, band, controller, CLOSED_CYCLES, controller.codes,
                                  start_error=start_error, hold_acquisition=1,
                                  reference_step=(STEP_CYCLE, STEP_ERROR))
    return trace.errors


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


def closed_run(bench, preset, div_edges, frequency, refbuf_delay, name="closed",
               cycles=CLOSED_CYCLES, step_cycle=STEP_CYCLE, start_error=0.0,
               hold_acquisition=True):
    edges = loopdeck.aligned_ref_edges(div_edges, frequency, preset.shift_hz, refbuf_delay,
                                       cycles, step_cycle, STEP_ERROR, start_error)
    # released after the first aligned edge, so that the first decision the
    # loop acts on comes from an aligned edge and not from the lead-in
    release = loopdeck.hold_release(edges[loopdeck.LEAD_EDGES])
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
    return errors, counts, codes, power, decisions


def find_preset(bench):
    """Preset band and fine code, with the gains and the open-loop run behind them."""
    band, survey = choose_band(bench)
    guess = loopdeck.Preset(band, 128)

    # gains beside the open-loop run, each in its own folder
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        fit_job = pool.submit(fit_preset_band, bench, band)
        open_job = pool.submit(measure_open_loop, bench, guess)
        fitted_f0, _, fine_gain, prop_gain, unit_gain = fit_job.result()
        open_run = open_job.result()

    open_frequency = open_run[0]
    preset_code = int(round(guess.fine + (F_TARGET - open_frequency) / fine_gain))
    if not 0 <= preset_code <= 255:
        fail(f"band {band} cannot reach {F_TARGET:.4e} Hz (fine code {preset_code})")
    preset = loopdeck.Preset(band, preset_code,
                             shift_hz=(preset_code - guess.fine) * fine_gain)
    oscillator = loopdeck.Oscillator(anchor_hz=open_frequency, anchor_code=guess.fine,
                                     fine_gain=fine_gain, prop_gain=prop_gain,
                                     unit_gain=unit_gain)
    return preset, oscillator, survey, fitted_f0, open_run


def full_loop(bench):
    """Whole transistor loop, 64 cycles from preset codes in the acquisition gear."""
    preset, oscillator, _, _, (open_frequency, div_edges, refbuf_delay, _, _) = find_preset(bench)
    fine_gain = oscillator.fine_gain
    errors, counts, codes, power, _ = closed_run(bench, preset, div_edges, open_frequency,
                                                 refbuf_delay, name="full",
                                                 cycles=SETTLE_CYCLES, step_cycle=None,
                                                 start_error=START_ERROR, hold_acquisition=False)
    # the record is kept for a loop that does not settle too
    record = {"corner": bench.corner, "run": "whole transistor loop",
              "settle_errors_ps": (errors * 1e12).tolist(), "settle_codes": codes}
    Path(bench.directory, "loop_result.json").write_text(json.dumps(record, indent=1))
    cycles = settle_cycles(errors, SETTLE_TOL, SETTLE_HOLD)

    figures = {"open_f_ghz": open_frequency / 1e9, "preset_fine": preset.fine,
               "fine_gain_mhz": fine_gain / 1e6, "preset_band": preset.band,
               "start_error_units": (open_frequency + preset.shift_hz - F_TARGET) / fine_gain,
               "settle_cycles": cycles, "settle_final_mean_ps": float(np.mean(errors[-SETTLE_HOLD:])) * 1e12,
               "settle_first_error_ps": errors[0] * 1e12, "count_min": int(min(counts)),
               "count_max": int(max(counts)), "power_mw": power * 1e3}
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
    preset, oscillator, survey, fitted_f0, open_run = find_preset(bench)
    open_frequency, div_edges, refbuf_delay, rise, lag = open_run
    fine_gain, prop_gain = oscillator.fine_gain, oscillator.prop_gain
    start_error_units = (open_frequency + preset.shift_hz - F_TARGET) / fine_gain

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        settle_job = pool.submit(settling_run, bench, oscillator, preset, refbuf_delay, rise, lag)
        closed_job = pool.submit(closed_run, bench, preset, div_edges, open_frequency,
                                 refbuf_delay)
        # the settling run is the shorter; the model's decks follow it
        settle_errors, settle_codes = settle_job.result()
        settings = model_settings(bench)
        closed_errors, counts, closed_codes, power, decisions = closed_job.result()

    try:
        model_errors = model_step(settings, oscillator, preset, closed_errors[0],
                                  decisions[:STEP_CYCLE])
    except (sampled_loop.LoopError, oscillator_model.OscillatorError, ControllerError) as error:
        fail(f"the model's step run stopped: {error}")

    # settling run
    cycles = settle_cycles(settle_errors, SETTLE_TOL, SETTLE_HOLD)
    final_mean = float(np.mean(settle_errors[-SETTLE_HOLD:]))

    # transistor run: the step makes e negative, so the codes must fall and e recover
    after = closed_errors[STEP_CYCLE:STEP_CYCLE + 8]
    model_after = model_errors[STEP_CYCLE:STEP_CYCLE + 8]
    units = np.array([row["frequency_units"] for row in closed_codes])
    code_move = float(np.mean(units[STEP_CYCLE + 1:STEP_CYCLE + 4]) - np.mean(units[:STEP_CYCLE + 1]))
    recovery = float(closed_errors[STEP_CYCLE + 6] - closed_errors[STEP_CYCLE])
    step_sign = np.sign(closed_errors[STEP_CYCLE] - closed_errors[STEP_CYCLE - 1])
    sign_right = int(step_sign < 0 and code_move < 0 and recovery > 0)

    figures = {
        "fit_f0_ghz":             fitted_f0 / 1e9,
        "fine_gain_mhz":          fine_gain / 1e6,
        "prop_gain_mhz":          prop_gain / 1e6,
        "unit_gain_mhz":          oscillator.unit_gain / 1e6,
        "open_f_ghz":             open_frequency / 1e9,
        "preset_band":            preset.band,
        "survey_b03_ghz":         survey[0] / 1e9,
        "survey_b07_ghz":         survey[1] / 1e9,
        "survey_b11_ghz":         survey[2] / 1e9,
        "survey_b14_ghz":         survey[3] / 1e9,
        "preset_fine":            preset.fine,
        "start_error_units":      start_error_units,
        "refbuf_delay_ps":        refbuf_delay * 1e12,
        "div125_rise_ps":         rise * 1e12,
        "div125q_lag_ns":         lag * 1e9,
        "settle_cycles":          cycles,
        "settle_final_mean_ps":   final_mean * 1e12,
        "settle_first_error_ps":  settle_errors[0] * 1e12,
        "count_min":              int(min(counts)),
        "count_max":              int(max(counts)),
        "step_error_ps":          closed_errors[STEP_CYCLE] * 1e12,
        "step_sum_abs_ps":        float(np.sum(np.abs(after))) * 1e12,
        "step_code_move_units":   code_move,
        "step_recovery_ps":       recovery * 1e12,
        "correction_sign_right":  sign_right,
        "model_offset_ps":        settings.offset * 1e12,
        "model_retime_delay_ps":  settings.retime_delay * 1e12,
        "model_step_sum_abs_ps":  float(np.sum(np.abs(model_after))) * 1e12,
        "step_mismatch_pct":      step_mismatch(model_after, after),
        "power_mw":               power * 1e3,
    }
    figures.update({f"cpu_{name}_s": seconds for name, seconds in bench.cpu_seconds.items()})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    record = {"corner": bench.corner, "run": "settling run, behavioural oscillator and dividers",
              "settle_errors_ps": (settle_errors * 1e12).tolist(),
              "settle_codes": settle_codes,
              "closed_errors_ps": (closed_errors * 1e12).tolist(),
              "closed_codes": closed_codes,
              "closed_decisions": decisions.tolist(),
              "model_errors_ps": (model_errors * 1e12).tolist(),
              "figures": figures}
    Path(bench.directory, "loop_result.json").write_text(json.dumps(record, indent=1))

    if set(counts) != {DIVIDE}:
        fail(f"divided period is not {DIVIDE} tank cycles: {counts}")
    if not sign_right:
        fail("the loop corrected the phase step in the wrong direction")


if __name__ == "__main__":
    try:
        full_loop(loopdeck.Bench.from_environment()) if "--full" in sys.argv else main()
    except (MeasurementError, loopdeck.RunError) as error:
        fail(str(error))
