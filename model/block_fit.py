# ------------------------------------------------------------------------------
# block_fit.py      Loop model parameters from block runs
# ------------------------------------------------------------------------------

import math

import numpy as np

from model.div_measure import stage_delay
from model.measure import MeasurementError, crossings

# ==============================================================================
# Code gains
# ==============================================================================

def code_gains(preset, fine, prop, fine_step, prop_step):
    """Fine and proportional unit in Hz from three frequencies in one band.

    fine is the preset frequency with fine_step more fine units, prop that
    setting with prop_step more proportional half-units. A unit that lowers the
    frequency is an error, since both banks must raise it.
    """
    values = (preset, fine, prop, fine_step, prop_step)
    if any(isinstance(value, bool) or not isinstance(value, (int, float, np.floating))
           or not math.isfinite(value) for value in values):
        raise MeasurementError(f"code gains need finite numbers, not {values!r}")
    if fine_step <= 0 or prop_step <= 0:
        raise MeasurementError("code steps must be positive")
    fine_unit = (fine - preset) / fine_step
    prop_unit = (prop - fine) / prop_step
    if fine_unit <= 0:
        raise MeasurementError(f"a fine unit moves the frequency by {fine_unit:.4g} Hz")
    if prop_unit <= 0:
        raise MeasurementError(f"a proportional half-unit moves the frequency by {prop_unit:.4g} Hz")
    return float(fine_unit), float(prop_unit)


# ==============================================================================
# Divider retiming
# ==============================================================================

def retiming_delays(time, div250, div125, div125q, vdd, start, limit):
    """Delays of the last divider stage and of the retiming flop.

    The last stage toggles div125 on each rising div250 edge and tspc_dffn
    toggles div125q on each falling one. Returns ((stage rise, stage fall),
    (flop rise, flop fall)) in s, each the mean time from the clock crossing
    to a rising or falling output crossing, since the two differ by tens of
    ps. Edges before start are left out, and a delay of limit or more, which
    could pair with the wrong clock edge, is an error.
    """
    time = np.asarray(time, dtype=float)
    after = time >= start
    if np.count_nonzero(after) < 2:
        raise MeasurementError("no waveform after the start")
    level = vdd / 2

    def edges(name, values):
        values = np.asarray(values, dtype=float)
        if values.shape != time.shape:
            raise MeasurementError(f"{name} and time differ in length")
        rises = crossings(time[after], values[after], level, "rise")
        falls = crossings(time[after], values[after], level, "fall")
        if rises.size == 0 or falls.size == 0:
            raise MeasurementError(f"{name} lacks a rising or a falling crossing after the start")
        return rises, falls

    clock_rises, clock_falls = edges("div250", div250)
    stage = tuple(stage_delay(clock_rises, output, limit) for output in edges("div125", div125))
    flop = tuple(stage_delay(clock_falls, output, limit) for output in edges("div125q", div125q))
    return stage, flop


def slip_boundaries(time, div125, div125q, vdd, start, limit):
    """Phase errors e = t_div - t_ref at which fd flips, as (early, late) in s.

    fd samples div125q at the reference edge, so it is high for a reference
    edge that comes after the first div125q rise following a div125 rise, or
    before that div125 rise by less than the time from the last div125q fall.
    Edges before start are left out, and a lag of limit or more is an error.
    """
    time = np.asarray(time, dtype=float)
    after = time >= start
    if np.count_nonzero(after) < 2:
        raise MeasurementError("no waveform after the start")
    level = vdd / 2
    signals = {}
    for name, values in (("div125", div125), ("div125q", div125q)):
        values = np.asarray(values, dtype=float)
        if values.shape != time.shape:
            raise MeasurementError(f"{name} and time differ in length")
        signals[name] = (crossings(time[after], values[after], level, "rise"),
                         crossings(time[after], values[after], level, "fall"))
    rises, _ = signals["div125"]
    late_rises, late_falls = signals["div125q"]
    if rises.size == 0 or late_rises.size == 0 or late_falls.size == 0:
        raise MeasurementError("no div125 rise or no div125q edge of each kind after the start")
    return -stage_delay(rises, late_rises, limit), stage_delay(late_falls, rises, limit)
