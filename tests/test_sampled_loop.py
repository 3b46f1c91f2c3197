# ------------------------------------------------------------------------------
# test_sampled_loop.py Known answers and gear-shift grid of the sampled loop
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from model.controller import MID_CODE, Codes, Controller
from model.sampled_loop import (DECK_DELAY, DELAYED_OFFSETS, DIVIDE, OFFSETS, SETTLE_LIMIT,
                                START_ERRORS, START_UNITS, TYPICAL, CaseResult, LoopError,
                                LoopParameters, detect, frequency, run_case, run_grid,
                                run_loop, worst_case)

PS = 1e-12

# Cases of the grids that the present logic misses, kept in and listed
KNOWN_MISSES = {}
DELAYED_MISSES = {}


def first_order(step, offset=0.0, start_error=20 * PS, cycles=400):
    """Loop with the integral path off and one proportional step in every gear."""
    gains = dict(acquisition_proportional=step, ramp_proportional=step,
                 tracking_proportional=step, acquisition_integral=0, ramp_integral=0,
                 tracking_integral=0, frequency_step=0)
    parameters = LoopParameters.from_mapping({**TYPICAL, "fine_target": 128.0, "offset": offset})
    return parameters, run_loop(parameters, Controller(**gains), start_error, cycles)


def phase_step(parameters, step):
    """Mean phase moved a cycle by a proportional code of 16 +- step."""
    rising = DIVIDE / (parameters.f_target - parameters.k_prop * step) - parameters.t_ref
    falling = parameters.t_ref - DIVIDE / (parameters.f_target + parameters.k_prop * step)
    return (rising + falling) / 2


# ==============================================================================
# Known answers
# ==============================================================================

@pytest.mark.parametrize("step", [8, 2])
def test_first_order_limit_cycle(step):
    """With one cycle of latency the limit cycle has a period of 6 cycles and
    a peak-to-peak amplitude of 3 steps (4D + 2 and 2D + 1 for a latency D)."""
    parameters, trace = first_order(step)
    steady = trace.errors[100:]
    decisions = trace.decisions[100:]

    changes = np.nonzero(np.diff(decisions))[0]
    runs = np.diff(changes)
    assert np.all(runs == 3), f"runs of equal decisions {np.unique(runs)}"

    amplitude = 3 * phase_step(parameters, step)
    assert amplitude == pytest.approx(3 * step * 0.47 * PS, rel=1e-3)
    periods = [steady[k:k + 6] for k in range(changes[0] + 1, steady.size - 6, 6)]
    spans = np.array([period.max() - period.min() for period in periods])
    assert spans == pytest.approx(amplitude, rel=0.01)


@pytest.mark.parametrize("offset", [10 * PS, -10 * PS])
def test_first_order_centres_on_offset(offset):
    parameters, trace = first_order(8, offset)
    half_step = phase_step(parameters, 8) / 2
    assert abs(np.mean(trace.errors[100:]) - offset) <= half_step


def test_phase_follows_held_codes():
    """e[n + 1] - e[n] = 32 / f - T_ref with the codes held through cycle n, and
    the decision on e[n] sets the codes held through cycle n + 1."""
    parameters = LoopParameters.from_mapping({**TYPICAL, "fine_target": 127.5, "offset": 0.0})
    controller = Controller()
    trace = run_loop(parameters, controller, -20 * PS, 12)
    assert trace.gear[:12].max() == 0

    for n in range(11):
        held = Codes(wire_count=7, fine_code=int(trace.fine[n]), prop_code=int(trace.prop[n]),
                     gear=0, lock=0, cal_fail=0, integral_word=0)
        expected = DIVIDE / frequency(parameters, held) - parameters.t_ref
        assert trace.errors[n + 1] - trace.errors[n] == pytest.approx(expected, rel=1e-9)
        assert trace.prop[n + 1] == MID_CODE + (-8 if trace.decisions[n] else 8)
    assert trace.prop[0] == MID_CODE

    # The early edge lowers the codes, which act from cycle 1; cycle 0 still
    # runs half a unit fast on the presets and moves the edge earlier.
    assert trace.decisions[0] == 1
    assert trace.errors[1] < trace.errors[0] < trace.errors[2]


@pytest.mark.parametrize("delay", [0.0, 0.133, 0.6])
def test_phase_follows_delayed_codes(delay):
    """e[n + 1] - e[n] = (1 - delay) * step(codes n) + delay * step(codes n - 1),
    the codes before the start being the presets."""
    parameters = LoopParameters.from_mapping({**TYPICAL, "fine_target": 127.5, "offset": 0.0})
    trace = run_loop(parameters, Controller(), -20 * PS, 30, output_delay=delay)
    steps = [DIVIDE / frequency(parameters, Codes(7, int(fine), int(prop), 0, 0, 0, 0))
             - parameters.t_ref for fine, prop in zip(trace.fine, trace.prop)]
    steps = [steps[0]] + steps
    for n in range(29):
        expected = (1 - delay) * steps[n + 1] + delay * steps[n]
        assert trace.errors[n + 1] - trace.errors[n] == pytest.approx(expected, rel=1e-9)


def test_zero_delay_is_the_undelayed_loop():
    parameters = LoopParameters.from_mapping({**TYPICAL, "fine_target": 127.5, "offset": 0.0})
    undelayed = run_loop(parameters, Controller(), -20 * PS, 200)
    delayed = run_loop(parameters, Controller(), -20 * PS, 200, output_delay=0.0)
    assert np.array_equal(undelayed.errors, delayed.errors)
    assert np.array_equal(undelayed.gear, delayed.gear)


def test_delay_two_cycles_by_hand():
    """On target at the presets from -20 ps, the early edge sets a proportional
    code of 8, which runs the oscillator 1.88 MHz slow and moves the edge
    3.7618 ps a cycle. With a delay of a quarter cycle, cycle 1 moves it
    3/4 of that and cycle 2 all of it."""
    parameters = LoopParameters.from_mapping({**TYPICAL, "fine_target": 128.0, "offset": 0.0})
    trace = run_loop(parameters, Controller(), -20 * PS, 4, output_delay=0.25)
    assert list(trace.prop) == [16, 8, 8, 8] and list(trace.fine) == [128] * 4
    assert trace.errors[1] == pytest.approx(-20 * PS, abs=1e-18)
    assert trace.errors[2] == pytest.approx(-17.1787 * PS, abs=1e-4 * PS)
    assert trace.errors[3] == pytest.approx(-13.4169 * PS, abs=1e-4 * PS)


@pytest.mark.parametrize("delay", [-0.1, 1.0, math.nan, "0.133", None, True])
def test_garbled_delay_fails(delay):
    parameters = LoopParameters.from_mapping({**TYPICAL, "fine_target": 128.0, "offset": 0.0})
    with pytest.raises(LoopError, match="output delay must be"):
        run_loop(parameters, Controller(), 0.0, 10, output_delay=delay)


@pytest.mark.parametrize("error, offset, expected", [
    (-1 * PS,   0.0,     (1, 0)),
    (1 * PS,    0.0,     (0, 0)),
    (1 * PS,    2 * PS,  (1, 0)),
    (-1 * PS,   -2 * PS, (0, 0)),
    (2.5e-9,    0.0,     (0, 1)),
    (-2.5e-9,   0.0,     (1, 1)),
    (7e-9,      0.0,     (1, 0)),
])
def test_detector_quadrants(error, offset, expected):
    parameters = LoopParameters.from_mapping({**TYPICAL, "fine_target": 128.0, "offset": offset})
    assert detect(parameters, error) == expected


# ==============================================================================
# Gear-shift grid
# ==============================================================================

def case_id(start_error, offset, units):
    return f"start{start_error / PS:+.0f}ps-offset{offset / PS:+.0f}ps-units{units:+.3f}"


def grid_cases(offsets, misses):
    cases = []
    for start_error in START_ERRORS:
        for offset in offsets:
            for units in START_UNITS:
                reason = misses.get((start_error, offset, units))
                marks = [pytest.mark.xfail(strict=True, reason=reason)] if reason else []
                cases.append(pytest.param(start_error, offset, units, marks=marks,
                                          id=case_id(start_error, offset, units)))
    return cases


@pytest.mark.parametrize("start_error, offset, units", grid_cases(OFFSETS, KNOWN_MISSES))
def test_grid_case(start_error, offset, units):
    result = run_case(TYPICAL, start_error, offset, units)
    assert result.passed, result.describe()


@pytest.mark.parametrize("start_error, offset, units", grid_cases(DELAYED_OFFSETS, DELAYED_MISSES))
def test_delayed_grid_case(start_error, offset, units):
    result = run_case(TYPICAL, start_error, offset, units, output_delay=DECK_DELAY)
    assert result.passed, result.describe()


@pytest.fixture(scope="module")
def grids():
    return {rule: run_grid(TYPICAL, rule) for rule in (True, False)}


def worst_of_others(results, misses):
    listed = [result for result in results
              if (result.start_error, result.offset, result.start_units) in misses]
    others = [result for result in results if result not in listed]
    for result in listed:
        print(f"listed miss: {result.describe()}")
    return worst_case(others)


def test_grid_worst_settling(grids, record_property):
    results = grids[True]
    assert len(results) == len(START_ERRORS) * len(OFFSETS) * len(START_UNITS) == 102
    worst = worst_of_others(results, KNOWN_MISSES)
    print(f"worst settling of the grid, listed misses aside: {worst.describe()}")
    record_property("worst_settling", worst.describe())
    assert worst.settle is not None and worst.settle <= SETTLE_LIMIT


def test_delayed_grid_worst_settling(record_property):
    results = run_grid(TYPICAL, output_delay=DECK_DELAY, offsets=DELAYED_OFFSETS)
    assert len(results) == len(START_ERRORS) * len(DELAYED_OFFSETS) * len(START_UNITS) == 170
    worst = worst_of_others(results, DELAYED_MISSES)
    print(f"worst settling of the delayed grid, listed misses aside: {worst.describe()}")
    record_property("delayed_worst_settling", worst.describe())
    assert worst.settle is not None and worst.settle <= SETTLE_LIMIT


def test_earlier_shift_rule_fails(grids):
    """Shifting at the peak of the triangle, with quiet cycles counted from
    entry, must fail cases of the same grid, or the grid cannot tell the rules
    apart."""
    earlier = [result for result in grids[False] if not result.passed]
    present = [result for result in grids[True] if not result.passed]
    assert len(earlier) >= 10, [result.describe() for result in earlier]
    assert len(earlier) > 5 * len(present)


def make_result(settle):
    return CaseResult(20 * PS, 0.0, 0.0, settle, 10, None)


@pytest.mark.parametrize("settles, expected", [
    ([12, 37, 20], 37),
    ([20, 37, 12], 37),
    ([37, 12, None], None),
    ([None, 37, 12], None),
])
def test_worst_case_in_both_orders(settles, expected):
    assert worst_case([make_result(settle) for settle in settles]).settle == expected


# ==============================================================================
# Parameters
# ==============================================================================

GOOD = {**TYPICAL, "fine_target": 128.0, "offset": 0.0}


@pytest.mark.parametrize("name", sorted(GOOD))
def test_missing_parameter_fails(name):
    values = {key: value for key, value in GOOD.items() if key != name}
    with pytest.raises(LoopError, match=f"missing loop parameter {name}"):
        LoopParameters.from_mapping(values)


@pytest.mark.parametrize("name, value", [
    ("k_fine",      "0.47e6"),
    ("k_prop",      math.nan),
    ("t_ref",       -8e-9),
    ("k_fine",      0.0),
    ("offset",      None),
    ("fine_target", True),
    ("t_ref",       math.inf),
])
def test_garbled_parameter_fails(name, value):
    with pytest.raises(LoopError, match=f"loop parameter {name} must be"):
        LoopParameters.from_mapping({**GOOD, name: value})


def test_unknown_parameter_fails():
    with pytest.raises(LoopError, match="unknown loop parameter k_fine_mhz"):
        LoopParameters.from_mapping({**GOOD, "k_fine_mhz": 0.47})


def test_band_step_stops_the_run():
    parameters = LoopParameters.from_mapping({**GOOD, "fine_target": 300.0})
    with pytest.raises(LoopError, match="band stepped"):
        run_loop(parameters, Controller(), 0.0, 2000)


def test_run_needs_cycles():
    with pytest.raises(LoopError, match="cycles"):
        run_loop(LoopParameters.from_mapping(GOOD), Controller(), 0.0, 0)
