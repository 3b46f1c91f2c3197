# ------------------------------------------------------------------------------
# test_sampled_loop.py Known answers and start grids of the sampled loop
# ------------------------------------------------------------------------------

import math

import control
import numpy as np
import pytest

from model.measure import MeasurementError
from model.monitors import BAND_TABLE
from model.oscillator_model import TYPICAL as TABLE, OscillatorError
from model.sampled_loop import (DECK_DELAY, DELAYED_OFFSETS, DIVIDE, OFFSETS, SETTLE_HOLD,
                                SETTLE_LIMIT, SETTLE_RUN,
                                START_ERRORS, START_UNITS, TYPICAL, AnalogSide, CaseResult,
                                ColdResult, DriftResult, EdgeShift, LoopError, LoopParameters,
                                Setting,
                                cold_case, controller_factory, drift_case, drift_sweep,
                                edge_crossings, lock_cycle, register_values, run_case,
                                run_grid, run_loop, sweep_factory, sweep_path, worst,
                                worst_case)

PS = 1e-12
NS = 1e-9

# Cases that the present logic misses, kept in and listed
KNOWN_MISSES = {}
DELAYED_MISSES = {}
COLD_MISSES = {}

BAND, FINE = 6, 170
ON_TARGET = 4e9 / TABLE.frequency(BAND, FINE) - 1


def parameters(**changes):
    return LoopParameters.from_mapping({**TYPICAL, "offset": 0.0, "retime_delay": 0.0,
                                        "output_delay": 0.0, **changes})


def analog(start_error=0.0, codes=Setting(BAND, FINE, 16), offset=ON_TARGET, **changes):
    return AnalogSide(parameters(**changes), TABLE, codes, start_error,
                      frequency_offset=offset)


class Unregistered:
    """A controller without port registers for the holds."""

    def hold_through_load(self, hold_acquisition=0, hold_open=0):
        pass


class Scripted(Unregistered):
    """Plays a list of codes, one a step."""

    def __init__(self, codes):
        self.codes = list(codes)

    def step(self, bb, fd, div_count=None, hold_acquisition=0, hold_open=0):
        return self.codes.pop(0)


class Proportional(Unregistered):
    """Proportional path only, with D cycles from the decision to the codes."""

    def __init__(self, step, latency=1):
        self.step_size = step
        self.pending = [Setting(BAND, FINE, 16)] * (latency - 1)

    def step(self, bb, fd, div_count=None, hold_acquisition=0, hold_open=0):
        self.pending.append(Setting(BAND, FINE, 16 - self.step_size if bb
                                    else 16 + self.step_size))
        return self.pending.pop(0)


def prop_phase(step):
    """Mean phase moved a cycle by proportional codes of 16 +- step on target."""
    scale = 4e9 / TABLE.frequency(BAND, FINE)
    slow = 32 / (scale * TABLE.frequency(BAND, FINE, 16 - step)) - 8 * NS
    fast = 8 * NS - 32 / (scale * TABLE.frequency(BAND, FINE, 16 + step))
    return (slow + fast) / 2


# ==============================================================================
# Detector
# ==============================================================================

@pytest.mark.parametrize("error, offset, expected", [
    (-1 * PS,   0.0,     (1, 0)),
    (1 * PS,    0.0,     (0, 0)),
    (1 * PS,    2 * PS,  (1, 0)),
    (-1 * PS,   -2 * PS, (0, 0)),
    (2.5 * NS,  0.0,     (0, 1)),
    (-2.5 * NS, 0.0,     (1, 1)),
    (-1 * NS,   0.0,     (1, 0)),
    (3.99 * NS, 0.0,     (0, 1)),
    (-3.99 * NS, 0.0,    (1, 1)),
])
def test_detector_quadrants(error, offset, expected):
    sample = AnalogSide(parameters(offset=offset), TABLE, Setting(BAND, FINE, 16), error,
                        frequency_offset=ON_TARGET).sample()
    assert (sample.bb, sample.fd) == expected
    assert sample.error == pytest.approx(error, abs=1e-18)


@pytest.mark.parametrize("retime_delay, error, fd", [
    # div125q lags div125 by 2 ns + retime_delay, so fd flips at -2 ns - retime_delay
    # and at +2 ns - retime_delay
    (0.0,        -1.99 * NS, 0),
    (0.0,        -2.01 * NS, 1),
    (0.0,        1.99 * NS,  0),
    (0.0,        2.01 * NS,  1),
    (-42 * PS,   -1.95 * NS, 0),
    (-42 * PS,   -1.97 * NS, 1),
    (-42 * PS,   2.03 * NS,  0),
    (-42 * PS,   2.05 * NS,  1),
    (42 * PS,    -2.03 * NS, 0),
    (42 * PS,    -2.05 * NS, 1),
    (42 * PS,    1.95 * NS,  0),
    (42 * PS,    1.97 * NS,  1),
])
def test_fd_boundary_moves_with_the_retime_delay(retime_delay, error, fd):
    side = AnalogSide(parameters(retime_delay=retime_delay), TABLE, Setting(BAND, FINE, 16),
                      error, frequency_offset=ON_TARGET)
    assert side.sample().fd == fd


@pytest.mark.parametrize("sigma", [1 * PS, 3 * PS])
def test_detector_noise(sigma):
    """Held 1 sigma late, bb is 1 with the chance Phi(-1) = 0.1587; at 2 sigma
    or 1/2 sigma it would be 0.023 or 0.31."""
    side = AnalogSide(parameters(noise=sigma), TABLE, Setting(BAND, FINE, 16), sigma,
                      frequency_offset=ON_TARGET, seed=5)
    decisions = []
    for _ in range(4000):
        decisions.append(side.sample().bb)
        assert side.sample().bb == decisions[-1]
        side.advance(Setting(BAND, FINE, 16))
    assert np.mean(decisions) == pytest.approx(0.1587, abs=0.02)


def test_noise_is_seeded():
    def run(seed):
        side = AnalogSide(parameters(noise=2 * PS), TABLE, Setting(BAND, FINE, 16), 0.0,
                          frequency_offset=ON_TARGET, seed=seed)
        bits = []
        for _ in range(200):
            bits.append(side.sample().bb)
            side.advance(Setting(BAND, FINE, 16))
        return bits
    assert run(3) == run(3)
    assert run(3) != run(4)


# ==============================================================================
# Divided edges
# ==============================================================================

def test_edges_in_a_cycle():
    """On target from -1 ns, div125 falls at 3 ns and rises at 7 ns."""
    side = analog(-1 * NS)
    edges = side.edges()
    assert [level for _, level in edges] == [0, 1]
    assert [time for time, _ in edges] == pytest.approx([3 * NS, 7 * NS], abs=1e-18)
    side.advance(Setting(BAND, FINE, 16))
    assert side.sample().error == pytest.approx(-1 * NS, abs=1e-18)


@pytest.mark.parametrize("start, first", [(3 * NS, 1), (-3 * NS, 0), (-1 * PS, 0), (1 * PS, 1)])
def test_div_count_counts_to_the_falling_edge(start, first):
    """An edge at +3 ns comes before the falling edge at 4 ns and is counted
    in cycle 0; an edge at -3 ns came before the start."""
    side = analog(start)
    counts = []
    for _ in range(5):
        counts.append(side.sample().div_count)
        side.advance(Setting(BAND, FINE, 16))
    assert counts == [first + k for k in range(5)]


@pytest.mark.parametrize("offset, expected", [(0.005, 1029), (-0.005, 1018)])
def test_div_count_with_a_frequency_offset(offset, expected):
    """1,024 cycles at 1.005 times the target hold 1,029.1 divided periods,
    at 0.995 times 1,018.9."""
    side = analog(0.0, offset=(1 + ON_TARGET) * (1 + offset) - 1)
    first = side.sample().div_count
    for _ in range(1024):
        side.advance(Setting(BAND, FINE, 16))
    assert side.sample().div_count - first in (expected, expected + 1)


# ==============================================================================
# Phase and codes
# ==============================================================================

def scripted_codes(count, seed=2):
    generator = np.random.default_rng(seed)
    return [Setting(int(band), int(fine), int(prop)) for band, fine, prop in
            zip(generator.integers(6, 9, count), generator.integers(100, 160, count),
                generator.integers(8, 25, count))]


def periods_between(start, stop, frequencies, delay, t_ref=8 * NS):
    """Oscillator periods from start to stop, frequencies[n] holding from
    delay * t_ref after edge n and frequencies[0] before that."""
    def frequency(n):
        return frequencies[min(max(n, 0), len(frequencies) - 1)]

    switches = [n * t_ref + delay * t_ref
                for n in range(math.floor(start / t_ref) - 1, math.ceil(stop / t_ref) + 1)]
    total = 0.0
    for n, (begin, end) in enumerate(zip(switches[:-1], switches[1:]),
                                     start=math.floor(start / t_ref) - 1):
        overlap = min(end, stop) - max(begin, start)
        if overlap > 0:
            total += overlap * frequency(n)
    return total


def held_frequencies(trace, offset=0.0):
    return [TABLE.frequency(int(band), int(fine), int(prop)) * (1 + offset)
            for band, fine, prop in zip(trace.wire_count, trace.fine, trace.prop)]


@pytest.mark.parametrize("delay", [0.0, DECK_DELAY, 0.6])
def test_32_periods_between_divided_edges(delay):
    """Codes jump by up to a band each cycle; however they fall, 32 periods
    of the codes in force lie between divided edges n and n + 1, and the
    codes held through cycle n are those the step of cycle n - 1 returned."""
    codes = scripted_codes(40)
    trace = run_loop(parameters(output_delay=delay), TABLE, Scripted(codes), 40,
                     Setting(BAND, FINE, 16), -20 * PS)
    held = [Setting(BAND, FINE, 16)] + codes[:-1]
    assert [tuple(int(value) for value in row) for row in
            zip(trace.wire_count, trace.fine, trace.prop)] == [code[:3] for code in held]
    frequencies = held_frequencies(trace)
    for n in range(39):
        periods = periods_between(n * 8 * NS + trace.errors[n],
                                  (n + 1) * 8 * NS + trace.errors[n + 1], frequencies, delay)
        assert periods == pytest.approx(32, abs=1e-9)


def test_decision_sets_the_next_codes():
    """In acquisition the decision on e[n] sets the proportional code held
    through cycle n + 1, below 16 for an early edge, and the early start edge
    moves later from cycle 1 on."""
    controller = FACTORY(BAND, FINE, 1)
    trace = run_loop(parameters(), TABLE, controller, 12, controller.codes, -20 * PS,
                     frequency_offset=ON_TARGET)
    assert set(trace.state) == {2}
    assert trace.prop[0] == 16
    for n in range(11):
        assert (trace.prop[n + 1] < 16) == bool(trace.decisions[n])
    assert trace.decisions[0] == 1
    assert trace.errors[1] == pytest.approx(trace.errors[0], abs=1e-18)
    assert trace.errors[2] > trace.errors[1]


@pytest.mark.parametrize("delay", [0.0, DECK_DELAY, 0.6])
def test_phase_follows_delayed_codes(delay):
    """To first order e[n + 1] - e[n] = (1 - delay) * step(codes n)
    + delay * step(codes n - 1), with step(codes) = 32 / f - T_ref. The
    remainder is (f[n] - f[n - 1]) / f[n] * (delay (T_ref - 32 / f[n - 1]) - e[n]),
    of the order of 0.01 ps here."""
    fine_codes = np.random.default_rng(3).integers(FINE - 2, FINE + 3, 30)
    codes = [Setting(BAND, int(fine), 16) for fine in fine_codes]
    trace = run_loop(parameters(output_delay=delay), TABLE, Scripted(codes), 30,
                     Setting(BAND, FINE, 16), -20 * PS, frequency_offset=ON_TARGET)
    frequencies = held_frequencies(trace, ON_TARGET)
    frequencies = [frequencies[0]] + frequencies
    for n in range(29):
        before, after = frequencies[n], frequencies[n + 1]
        linear = (1 - delay) * (32 / after - 8 * NS) + delay * (32 / before - 8 * NS)
        remainder = (after - before) / after * (delay * (8 * NS - 32 / before) - trace.errors[n])
        assert abs(trace.errors[n + 1] - trace.errors[n] - linear) <= abs(remainder) + 1e-19
        assert abs(trace.errors[n + 1] - trace.errors[n] - linear) <= 0.05 * PS


def test_delay_two_cycles_by_hand():
    """On target from -20 ps, the typical table scaled by 1.0080, codes of
    proportional 8 from cycle 1 run the oscillator 2.3673 MHz slow (8
    half-units of 0.4858 of a 0.6096 MHz fine unit, to first order), which
    moves the edge 32 / 3997.6327 MHz - 8 ns = 4.7374 ps a cycle. With the
    switch 2 ns into cycle 1 and the divided period starting at -20 ps,
    5.98 ns of 8 ns run slow there (3.5412 ps) and all of cycle 2."""
    slow = Setting(BAND, FINE, 8)
    trace = run_loop(parameters(output_delay=0.25), TABLE, Scripted([slow] * 4), 4,
                     Setting(BAND, FINE, 16), -20 * PS, frequency_offset=ON_TARGET)
    assert list(trace.prop) == [16, 8, 8, 8]
    assert trace.errors[1] == pytest.approx(-20 * PS, abs=1e-18)
    assert trace.errors[2] == pytest.approx(-16.4588 * PS, abs=1e-4 * PS)
    assert trace.errors[3] == pytest.approx(-11.7215 * PS, abs=1e-4 * PS)


def test_band_step_follows_the_table():
    """Band 8 at fine code 60 runs at 4.0185 GHz in the typical table, which
    moves the edge 36.7 ps earlier a cycle."""
    trace = run_loop(parameters(), TABLE, Scripted([Setting(8, 60, 16)] * 3), 3,
                     Setting(BAND, FINE, 16), 0.0)
    step = DIVIDE / TABLE.frequency(8, 60) - 8 * NS
    assert step == pytest.approx(-36.74 * PS, abs=0.05 * PS)
    assert trace.errors[2] - trace.errors[1] == pytest.approx(step, rel=1e-9, abs=0)


# ==============================================================================
# First-order loop
# ==============================================================================

@pytest.mark.parametrize("step", [8, 2])
@pytest.mark.parametrize("latency", [1, 2])
def test_first_order_limit_cycle(step, latency):
    """With the integral path off, e[n + 1] = e[n] + a u[n - D], u = +1 when
    bb = 1. Once e crosses zero upward at n0 with e[n0] = x, 0 <= x < a, it
    rises D more steps to x + D a and falls 2D + 1 steps to x - (D + 1) a,
    crossing zero at n0 + 2D + 1. The runs of equal decisions are 2D + 1
    long, the period is 4D + 2 cycles and the swing (2D + 1) a peak to peak:
    6 cycles and 3 a for D = 1, 10 cycles and 5 a for D = 2."""
    # Each cycle adds 8 ns times its frequency to the phase, so e keeps its
    # place through the limit cycle only when the slow and fast frequencies
    # average to the target. Centring their periods instead leaves the
    # oscillator (2.37 MHz / 4 GHz)^2 = 3.5e-7 fast at step 8, and e slides
    # 2.8 fs a cycle until a run comes out a cycle long or short, near cycle
    # 370 with this table.
    slow, fast = (TABLE.frequency(BAND, FINE, 16 + sign * step) for sign in (-1, 1))
    centred = 8e9 / (slow + fast) - 1
    trace = run_loop(parameters(output_delay=0.0), TABLE, Proportional(step, latency), 400,
                     Setting(BAND, FINE, 16), 20 * PS, frequency_offset=centred)
    steady = trace.errors[100:]
    decisions = trace.decisions[100:]

    changes = np.nonzero(np.diff(decisions))[0]
    assert np.all(np.diff(changes) == 2 * latency + 1), np.unique(np.diff(changes))

    # a is 8 ns times the half-unit over 4 GHz, the half-unit being 0.4858 of
    # the 0.6096 MHz fine unit: 0.5923 ps
    a = prop_phase(step)
    assert a == pytest.approx(step * 0.5923 * PS, rel=3e-3, abs=0)
    period = 4 * latency + 2
    spans = [np.ptp(steady[k:k + period]) for k in range(0, steady.size - period, period)]
    assert spans == pytest.approx([(2 * latency + 1) * a] * len(spans), rel=0.01, abs=0)


@pytest.mark.parametrize("offset", [10 * PS, -10 * PS])
def test_first_order_centres_on_offset(offset):
    trace = run_loop(parameters(offset=offset), TABLE, Proportional(8), 400,
                     Setting(BAND, FINE, 16), 20 * PS, frequency_offset=ON_TARGET)
    assert abs(np.mean(trace.errors[100:]) - offset) <= prop_phase(8) / 2


# ==============================================================================
# Linear loop against the control library
# ==============================================================================

def test_linear_loop_matches_the_step_response():
    """A linear detector drives a proportional and integral path with one cycle
    of latency, c[n] - c0 = kp e[n - 1] + ki sum(e[0..n - 1]), around a
    frequency step d from cycle 0. With g the relative frequency of one fine
    unit, e[n + 1] = e[n] - T d - T g (c[n] - c0), so
    E / U = -T d (z^2 - z) / (z^3 - 2 z^2 + (1 + T g (kp + ki)) z - T g kp).
    With T g kp = 0.4, T g ki = 0.05 and T d = 0.16 ps the first errors are
    0, -0.16, -0.32 and -0.32 - 0.16 + 0.45 * 0.16 = -0.408 ps."""
    t_ref, step = 8 * NS, 2e-5
    gain = TABLE.fine_unit(BAND, FINE) / TABLE.frequency(BAND, FINE)
    kp, ki = 0.4 / (t_ref * gain), 0.05 / (t_ref * gain)

    side = AnalogSide(parameters(), TABLE, Setting(BAND, FINE, 16), 0.0,
                      frequency_offset=(1 + ON_TARGET) * (1 + step) - 1)
    errors, total = [], 0.0
    for _ in range(80):
        error = side.sample().error
        errors.append(error)
        total += error
        side.advance(Setting(BAND, FINE + kp * error + ki * total, 16))

    loop = control.tf([-t_ref * step, t_ref * step, 0],
                      [1, -2, 1 + t_ref * gain * (kp + ki), -t_ref * gain * kp], dt=True)
    response = control.step_response(loop, T=np.arange(80))
    expected = np.squeeze(response.outputs)
    peak = np.max(np.abs(expected))
    assert expected[:4] == pytest.approx(np.array([0.0, -0.16, -0.32, -0.408]) * PS, abs=1e-18)
    assert errors[:4] == pytest.approx([0.0, -0.16 * PS, -0.32 * PS, -0.408 * PS], abs=1e-3 * PS)
    assert np.max(np.abs(np.array(errors) - expected)) < 2e-3 * peak
    assert abs(errors[-1]) < 0.05 * peak


# ==============================================================================
# Measurement
# ==============================================================================

def test_lock_cycle_known_answer():
    """|e - offset| is 8 ps up to edge 99 and 1 ps after. The window ending at
    edge n holds 131 - n large cycles, so its mean (949 - 7 n) / 32 ps first
    drops under 5 ps at n = 113 (4.94 ps; 5.16 ps at 112)."""
    errors = np.r_[np.full(100, 11.0), np.full(200, 4.0)] * PS
    assert lock_cycle(errors, 3 * PS) == 113
    assert lock_cycle(-errors + 6 * PS, 3 * PS) == 113


def test_lock_cycle_must_stay():
    """A burst of 40 cycles at 9 ps lifts the mean to 5 ps or more while a
    window holds 18 of them, up to the window ending at edge 153."""
    errors = np.r_[np.zeros(100), np.full(40, 9.0), np.zeros(100)] * PS
    assert lock_cycle(errors, 0.0) == 154
    assert lock_cycle(np.r_[np.zeros(100), np.full(40, 9.0)] * PS, 0.0) is None


@pytest.mark.parametrize("errors, window, message", [
    (np.zeros(10), 32, "fewer than the window"),
    (np.r_[np.zeros(40), math.nan], 32, "nan or inf"),
    (np.zeros(40), 0, "window must be a positive integer"),
    (np.zeros(40), 2.5, "window must be a positive integer"),
])
def test_lock_cycle_garbled_input_fails(errors, window, message):
    with pytest.raises(MeasurementError, match=message):
        lock_cycle(errors, 0.0, window=window)


def cold(time):
    return ColdResult(3, 0.0, time, 0, 7)


@pytest.mark.parametrize("times, expected", [
    ([2e-6, 7e-6, 4e-6], 7e-6),
    ([4e-6, 7e-6, 2e-6], 7e-6),
    ([7e-6, 2e-6, None], None),
    ([None, 7e-6, 2e-6], None),
])
def test_worst_cold_start_in_both_orders(times, expected):
    assert worst([cold(time) for time in times], lambda r: r.lock_time).lock_time == expected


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


@pytest.mark.parametrize("swings, expected", [([13e-12, 57e-12, 20e-12], 57e-12),
                                              ([57e-12, 20e-12, 13e-12], 57e-12)])
def test_worst_drift_in_both_orders(swings, expected):
    results = [DriftResult(k, True, 100, swing, 20, 60) for k, swing in enumerate(swings)]
    assert worst(results, lambda r: r.largest_error).largest_error == expected


def test_worst_needs_results():
    with pytest.raises(LoopError, match="no results"):
        worst([], lambda r: r)


# ==============================================================================
# Parameters
# ==============================================================================

GOOD = dict(TYPICAL)


@pytest.mark.parametrize("name", sorted(GOOD))
def test_missing_parameter_fails(name):
    values = {key: value for key, value in GOOD.items() if key != name}
    with pytest.raises(LoopError, match=f"missing loop parameter {name}"):
        LoopParameters.from_mapping(values)


@pytest.mark.parametrize("name, value, message", [
    ("t_ref",        "8e-9",   "must be a finite number"),
    ("offset",       math.nan, "must be a finite number"),
    ("noise",        None,     "must be a finite number"),
    ("retime_delay", True,     "must be a finite number"),
    ("t_ref",        math.inf, "must be a finite number"),
    ("t_ref",        -8e-9,    "must be positive"),
    ("noise",        -1e-12,   "must be zero or more"),
    ("output_delay", 1.0,      "must be a fraction of a cycle"),
    ("output_delay", -0.1,     "must be a fraction of a cycle"),
    ("retime_delay", 1.958e-9, "must lie within a sixteenth of t_ref"),
])
def test_garbled_parameter_fails(name, value, message):
    with pytest.raises(LoopError, match=f"loop parameter {name} {message}"):
        LoopParameters.from_mapping({**GOOD, name: value})


def test_unknown_parameter_fails():
    with pytest.raises(LoopError, match="unknown loop parameter div125q_lag_ns"):
        LoopParameters.from_mapping({**GOOD, "div125q_lag_ns": 1.958})


@pytest.mark.parametrize("codes, error, message", [
    (Setting(15, 128, 16), OscillatorError, "wire count"),
    (Setting(7, 256, 16),  OscillatorError, "fine code"),
    (Setting(7, 128, 40),  OscillatorError, "proportional code"),
    ((7, 128, 16),         LoopError,       "codes need wire_count"),
])
def test_garbled_codes_fail(codes, error, message):
    side = analog()
    with pytest.raises(error, match=message):
        side.advance(codes)


@pytest.mark.parametrize("start_error, message", [(4.2 * NS, "beyond half a divided period"),
                                                  (math.nan, "start error must be a finite")])
def test_garbled_start_fails(start_error, message):
    with pytest.raises(LoopError, match=message):
        analog(start_error)


def test_run_needs_cycles():
    with pytest.raises(LoopError, match="cycles"):
        run_loop(parameters(), TABLE, Proportional(8), 0, Setting(BAND, FINE, 16))


# ==============================================================================
# Start grid with the logic's transcription
# ==============================================================================

FACTORY = controller_factory(TABLE)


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
    result = run_case(parameters(retime_delay=TYPICAL["retime_delay"]), TABLE, FACTORY,
                      start_error, offset, units)
    assert result.passed, result.describe()


@pytest.mark.parametrize("start_error, offset, units", grid_cases(DELAYED_OFFSETS, DELAYED_MISSES))
def test_delayed_grid_case(start_error, offset, units):
    result = run_case(LoopParameters.from_mapping(TYPICAL), TABLE, FACTORY,
                      start_error, offset, units)
    assert result.passed, result.describe()


def worst_of_others(results, misses):
    listed = [result for result in results
              if (result.start_error, result.offset, result.start_units) in misses]
    others = [result for result in results if result not in listed]
    for result in listed:
        print(f"listed miss: {result.describe()}")
    return worst_case(others)


def test_grid_worst_settling(record_property):
    results = run_grid(parameters(retime_delay=TYPICAL["retime_delay"]), TABLE, FACTORY)
    assert len(results) == len(START_ERRORS) * len(OFFSETS) * len(START_UNITS) == 102
    worst_result = worst_of_others(results, KNOWN_MISSES)
    print(f"worst settling of the grid, listed misses aside: {worst_result.describe()}")
    record_property("worst_settling", worst_result.describe())
    assert worst_result.settle is not None and worst_result.settle <= SETTLE_LIMIT


def test_delayed_grid_worst_settling(record_property):
    results = run_grid(LoopParameters.from_mapping(TYPICAL), TABLE, FACTORY, DELAYED_OFFSETS)
    assert len(results) == len(START_ERRORS) * len(DELAYED_OFFSETS) * len(START_UNITS) == 170
    worst_result = worst_of_others(results, DELAYED_MISSES)
    print(f"worst settling of the delayed grid, listed misses aside: {worst_result.describe()}")
    record_property("delayed_worst_settling", worst_result.describe())
    assert worst_result.settle is not None and worst_result.settle <= SETTLE_LIMIT


# ==============================================================================
# Cold start and drift with the logic's transcription
# ==============================================================================

def cold_cases(cases):
    return [pytest.param(band, start, id=f"band{band}-start{start / PS:+.0f}ps",
                         marks=[pytest.mark.xfail(strict=True, reason=COLD_MISSES[band, start])]
                         if (band, start) in COLD_MISSES else [])
            for band, start in cases]


@pytest.mark.parametrize("band, start_error", cold_cases([(0, 3.0e-9), (0, -3.5e-9), (5, -3.5e-9),
                                                          (7, 3.5e-9), (7, 0.0), (14, 0.5e-9)]))
def test_cold_start_case(band, start_error):
    result = cold_case(LoopParameters.from_mapping(TYPICAL), TABLE, FACTORY, band, start_error)
    assert result.passed, result.describe()


@pytest.mark.parametrize("edge, upward", [(6, True), (7, False)])
def test_drift_across_an_edge(edge, upward):
    result = drift_case(LoopParameters.from_mapping(TYPICAL), TABLE, FACTORY, edge, upward)
    assert result.step_cycle is not None, result.describe()
    assert result.to_lock is not None, result.describe()


def test_register_values_come_from_the_table():
    steps, gain = register_values(TABLE)
    assert steps == TABLE.band_steps() and len(steps) == 14
    band = TABLE.band_holding(4.0e9)
    assert gain == TABLE.fine_gain(band, TABLE.fine_code(band, 4.0e9))
    # 4 GHz over twice the 0.6097 MHz unit of band 7 at code 127.9: 3280
    assert 3200 < gain < 3400


# ==============================================================================
# Reference phase step
# ==============================================================================

@pytest.mark.parametrize("step", [20 * PS, 1.5 * NS])
def test_reference_step_lowers_e_from_its_cycle(step):
    """With the codes held on target, a later reference edge lowers e by the
    step from the step cycle on, across a div125 edge for the large step."""
    held = Setting(BAND, FINE, 16)
    trace = run_loop(parameters(), TABLE, Scripted([held] * 8), 8, held, 1 * PS,
                     frequency_offset=ON_TARGET, reference_step=(3, step))
    expected = np.where(np.arange(8) < 3, 1 * PS, 1 * PS - step)
    assert trace.errors == pytest.approx(expected, abs=1e-3 * PS)


@pytest.mark.parametrize("start", [1 * PS, 30 * PS, -3 * PS])
def test_earlier_reference_raises_e_from_its_cycle(start):
    """A step of -20 ps raises e by 20 ps, also where it takes the edge back
    over a div125 rise, and a later +20 ps step takes it back."""
    held = Setting(BAND, FINE, 16)
    trace = run_loop(parameters(), TABLE, Scripted([held] * 8), 8, held, start,
                     frequency_offset=ON_TARGET, reference_steps=((2, -20 * PS), (5, 20 * PS)))
    expected = np.where((np.arange(8) >= 2) & (np.arange(8) < 5), start + 20 * PS, start)
    assert trace.errors == pytest.approx(expected, abs=1e-3 * PS)


def test_reference_step_keeps_the_divided_count():
    held = Setting(BAND, FINE, 16)
    trace = run_loop(parameters(), TABLE, Scripted([held] * 6), 6, held, -0.2 * NS,
                     frequency_offset=ON_TARGET, reference_step=(2, 0.5 * NS))
    assert list(np.diff(trace.div_count)) == [1] * 5


@pytest.mark.parametrize("delay, message", [(-3 * NS, "within a quarter"),
                                            (3 * NS, "within a quarter"),
                                            (float("nan"), "finite")])
def test_garbled_reference_step_fails(delay, message):
    with pytest.raises(LoopError, match=message):
        analog().delay_reference(delay)


def test_reference_step_after_the_sample_fails():
    side = analog()
    side.sample()
    with pytest.raises(LoopError, match="sampled before"):
        side.delay_reference(20 * PS)


# ==============================================================================
# Shifts of the divided edge at the detector
# ==============================================================================

KICKBACK = EdgeShift(leads=(-10 * PS, 0.0, 17 * PS, 50 * PS),
                     shifts=(0.0, -0.5 * PS, 2.0 * PS, 1.0 * PS))


@pytest.mark.parametrize("error, expected", [(-40 * PS, 0.0), (-5 * PS, -0.25 * PS),
                                             (17 * PS, 2.0 * PS), (80 * PS, 1.0 * PS)])
def test_kickback_table(error, expected):
    """Interpolated inside the table, held at its ends."""
    assert KICKBACK.kickback(error) == pytest.approx(expected)


@pytest.mark.parametrize("start", [17 * PS, -5 * PS])
def test_kickback_moves_the_reported_error_only(start):
    """e carries the shift at its own lead, and the decision and the next
    cycle's error do not."""
    held = Setting(BAND, FINE, 16)
    plain = run_loop(parameters(offset=3 * PS), TABLE, Scripted([held] * 3), 3, held, start,
                     frequency_offset=ON_TARGET)
    kicked = run_loop(parameters(offset=3 * PS, edge_shift=KICKBACK), TABLE,
                      Scripted([held] * 3), 3, held, start, frequency_offset=ON_TARGET)
    shift = KICKBACK.kickback(start)
    assert kicked.errors == pytest.approx(plain.errors + shift, abs=1e-4 * PS)
    assert list(kicked.decisions) == list(plain.decisions)


@pytest.mark.parametrize("prop, shift", [(24, 0.84 * PS), (8, -1.2 * PS), (16, 0.0)])
def test_feedthrough_moves_the_edges_after_a_code_change(prop, shift):
    """A rise of 4 units at 0.21 ps a unit delays every later edge by
    0.84 ps, a fall of 4 at 0.3 ps a unit brings them 1.2 ps earlier, and
    no change moves nothing."""
    held, moved = Setting(BAND, FINE, 16), Setting(BAND, FINE, prop)
    plan = [moved] * 6
    feed = EdgeShift(rise=0.21 * PS, fall=0.3 * PS)
    plain = run_loop(parameters(output_delay=0.133), TABLE, Scripted(plan), 6, held, 1 * PS,
                     frequency_offset=ON_TARGET)
    fed = run_loop(parameters(output_delay=0.133, edge_shift=feed), TABLE, Scripted(list(plan)),
                   6, held, 1 * PS, frequency_offset=ON_TARGET)
    difference = fed.errors - plain.errors
    assert difference[:2] == pytest.approx([0.0, 0.0], abs=1e-4 * PS)
    assert difference[2:] == pytest.approx(np.full(4, shift), abs=1e-3 * PS)


@pytest.mark.parametrize("values, message", [
    ({"leads": (0.0,), "shifts": (1e-12,)}, "two or more"),
    ({"leads": (1e-12, 0.0), "shifts": (0.0, 0.0)}, "rising order"),
    ({"leads": (0.0, 1e-12), "shifts": (0.0,)}, "leads and"),
    ({"leads": (0.0, math.nan), "shifts": (0.0, 0.0)}, "finite"),
    ({"rise": None}, "finite"),
])
def test_garbled_edge_shift_fails(values, message):
    with pytest.raises(LoopError, match=message):
        EdgeShift(**values)


def test_edge_shift_of_the_wrong_kind_fails():
    with pytest.raises(LoopError, match="EdgeShift"):
        LoopParameters.from_mapping({**TYPICAL, "edge_shift": (0.0, 1.0)})


def test_grid_window_shows_a_settle_past_the_limit():
    """The judged window holds the grid rule's limit, the hold and room past
    both, so a case settling a little late gives its cycle count (and fails
    the rule) instead of no figure."""
    assert SETTLE_RUN - SETTLE_HOLD >= SETTLE_LIMIT + 32


# ==============================================================================
# Drift over every band edge and back
# ==============================================================================

def crossing_trace():
    """Bands 0, 1, 2 out to cycle 30 and back to 0 by cycle 60, offset 3 ps."""
    wires = np.array([0] * 10 + [1] * 10 + [2] * 15 + [1] * 10 + [0] * 15)
    errors = np.full(wires.size, 3 * PS)
    lock = np.ones(wires.size, dtype=int)
    errors[5] = 43 * PS            # before any step
    errors[13] = 15 * PS           # edge 0, first: |e - offset| 12 ps
    errors[17] = -12 * PS          # edge 0, first: 15 ps
    errors[24] = 10 * PS           # edge 1, first: 7 ps
    errors[31] = 23 * PS           # past the turn, before the step back: 20 ps
    errors[36] = -2 * PS           # edge 1, second: 5 ps
    errors[50] = 30 * PS           # edge 0, second: 27 ps
    lock[10:14] = 0                # edge 0, first: 4 cycles
    lock[20:22] = 0                # edge 1, first: 2
    lock[35:41] = 0                # edge 1, second: 6
    lock[45:53] = 0                # edge 0, second: 8
    return errors, wires, lock


def test_edge_crossings_known_answer():
    errors, wires, lock = crossing_trace()
    found = {(result.edge, result.crossing): result
             for result in edge_crossings(errors, wires, lock, 3 * PS, 30, edges=range(2))}
    expected = {(0, 1): (10, 15, 4, True), (1, 1): (20, 7, 2, True),
                (1, 2): (35, 5, 6, False), (0, 2): (45, 27, 8, False)}
    assert set(found) == set(expected)
    for key, (step, peak, unlocked, upward) in expected.items():
        result = found[key]
        assert result.step_cycle == step and result.upward == upward
        assert result.peak == pytest.approx(peak * PS)
        assert result.unlocked == unlocked


def test_edge_crossings_keep_a_step_back_with_its_edge():
    # up over edge 0, back, up again, then over edge 1
    wires = np.array([0] * 5 + [1] * 5 + [0] * 5 + [1] * 5 + [2] * 10)
    errors = np.zeros(wires.size)
    errors[12] = 40 * PS
    lock = np.ones(wires.size, dtype=int)
    lock[5:20] = 0
    first, second = edge_crossings(errors, wires, lock, 0.0, 25, edges=range(2))[:2]
    assert (first.step_cycle, first.unlocked) == (5, 15)
    assert first.peak == pytest.approx(40 * PS)
    assert second.step_cycle == 20 and second.peak == 0.0


def test_edge_crossings_downward_first():
    wires = np.array([2] * 10 + [1] * 10 + [2] * 10)
    errors = np.zeros(wires.size)
    errors[12] = -9 * PS
    errors[25] = 6 * PS
    lock = np.ones(wires.size, dtype=int)
    results = edge_crossings(errors, wires, lock, 0.0, 20, first_upward=False, edges=[1])
    assert [(result.crossing, result.upward, result.step_cycle) for result in results] == \
        [(1, False, 10), (2, True, 20)]
    assert results[0].peak == pytest.approx(9 * PS) and results[1].peak == pytest.approx(6 * PS)


def test_edge_not_crossed_gives_no_figure():
    errors, wires, lock = crossing_trace()
    results = edge_crossings(errors, wires, lock, 3 * PS, 30, edges=range(3))
    missing = [result for result in results if result.edge == 2]
    assert len(missing) == 2 and all(result.step_cycle is None and result.peak is None
                                     and result.unlocked is None for result in missing)
    assert "no step" in missing[0].describe()


@pytest.mark.parametrize("change, message", [
    (lambda trace: (trace[0][:-1], *trace[1:]), "shapes"),
    (lambda trace: (np.where(np.arange(60) == 7, np.nan, trace[0]), *trace[1:]), "nan"),
    (lambda trace: (trace[0], trace[1] + 0.5, trace[2]), "integers from 0 to 14"),
    (lambda trace: (trace[0], trace[1] + 13, trace[2]), "integers from 0 to 14"),
    (lambda trace: (*trace[:2], trace[2] * 2), "0 or 1"),
    (lambda trace: (*trace[:2], trace[2].astype(float)), "0 or 1"),
])
def test_edge_crossings_garbled_input_fails(change, message):
    errors, wires, lock = change(crossing_trace())
    with pytest.raises(MeasurementError, match=message):
        edge_crossings(errors, wires, lock, 3 * PS, 30)


@pytest.mark.parametrize("turn", [0, 60, 30.0, None, True])
def test_edge_crossings_turn_outside_fails(turn):
    with pytest.raises(MeasurementError, match="turn"):
        edge_crossings(*crossing_trace(), 3 * PS, turn)


def test_sweep_path_ends_and_rate():
    settings = LoopParameters.from_mapping(TYPICAL)
    start, path, turn, rate = sweep_path(settings, TABLE, (0, 14), (64, 192), 100, 0.25)
    assert TABLE.frequency(0, 64) * (1 + start) == pytest.approx(4e9, rel=1e-12)
    assert TABLE.frequency(14, 192) * (1 + start + path[turn - 1]) == pytest.approx(4e9, rel=1e-12)
    assert np.all(path[:100] == 0) and np.all(path[-100:] == 0)
    assert path.size == 2 * (turn - 100) + 100
    # a quarter of 1/64 unit a cycle in band 0, the smallest unit for its frequency
    assert rate == pytest.approx(TABLE.fine_unit(0, 127) / TABLE.frequency(0, 127) / 256)
    assert np.max(np.abs(np.diff(path))) <= rate * (1 + 1e-9)
    assert np.all(np.diff(path[:turn]) <= 0) and np.all(np.diff(path[turn:]) >= 0)


def test_sweep_path_must_rise():
    with pytest.raises(LoopError, match="does not rise"):
        sweep_path(LoopParameters.from_mapping(TYPICAL), TABLE, (7, 6), (128, 128))


def test_frequency_path_adds_to_the_offset():
    steady = run_loop(parameters(), TABLE, Scripted([Setting(BAND, FINE, 16)] * 20), 20,
                      Setting(BAND, FINE, 16), frequency_offset=ON_TARGET + 1e-3)
    moved = run_loop(parameters(), TABLE, Scripted([Setting(BAND, FINE, 16)] * 20), 20,
                     Setting(BAND, FINE, 16), frequency_offset=ON_TARGET,
                     frequency_path=np.full(20, 1e-3))
    assert np.allclose(moved.errors, steady.errors, rtol=0, atol=1e-16)
    # 0.1 % fast takes 8 ps a cycle off e
    assert moved.errors[10] - moved.errors[0] == pytest.approx(-80 * PS, rel=0.01)


@pytest.mark.parametrize("path, message", [
    (np.full(5, 1e-4), "ends before cycle 5"),
    (np.array([0.0, np.nan] + [0.0] * 18), "finite"),
    (np.full(20, 0.6), "0.5"),
])
def test_garbled_frequency_path_fails(path, message):
    with pytest.raises(LoopError, match=message):
        run_loop(parameters(), TABLE, Scripted([Setting(BAND, FINE, 16)] * 20), 20,
                 Setting(BAND, FINE, 16), frequency_offset=ON_TARGET, frequency_path=path)


def test_sweep_over_two_edges_learns_both():
    settings = LoopParameters.from_mapping(TYPICAL)
    sweep = drift_sweep(settings, TABLE, sweep_factory(TABLE), bands=(6, 8), settle=256,
                        slew=0.5)
    assert [(result.edge, result.crossing) for result in sweep.crossings] == \
        [(6, 1), (7, 1), (6, 2), (7, 2)]
    for result in sweep.crossings:
        assert result.step_cycle is not None, result.describe()
        assert (result.step_cycle < sweep.turn) == (result.crossing == 1)
        assert result.peak < 30 * PS, result.describe()
        # the reset steps drop the lock bit, and the learned ones hold it
        assert (result.unlocked > 0) == (result.crossing == 1), result.describe()
    assert sweep.learned == 0b11 << 6
    for edge in (6, 7):
        assert abs(sweep.registers[edge] - sweep.needed[edge]) <= 3
    assert sweep.registers[:6] == tuple(BAND_TABLE[:6])
    assert sweep.trace.lock[sweep.turn - 1] == 1 and sweep.trace.lock[-1] == 1


@pytest.mark.parametrize("bands, pivot", [
    ((2, 4), 3),
    pytest.param((6, 8), 7, marks=pytest.mark.xfail(
        strict=True, reason="listed miss learning_below_the_mean in signoff/pending: edges 6 and "
                            "7 are learned 2 units under their steps")),
])
def test_sweep_learns_within_the_deadline(bands, pivot):
    """The bands spaced at 0.85 times the typical table about the middle one,
    so the reset registers are 14 to 15 units over the steps: each first step
    throws the loop out of lock for about 110 cycles, within the learning's
    deadline, and both edges are learned within a unit, so that the second
    crossings hold lock.

    The learned step is the step up less the drift between the word's sums
    before and after the step, 0.6 to 1.0 unit at this slew, and the step
    the register should hold is the mean of the steps up and down. At edges
    2 and 3 the steps up lie 0.65 and 1.11 units over their means (88.84
    and 89.55 against 88.19 and 88.43), so 88 and 89 are learned against 88
    and 88. At edges 6 and 7 they lie 0.83 and 0.94 units under, and the
    79 and 81 learned there are 2 units under 81 and 83, which fails."""
    from benches.logic_cases import spaced_table
    table = spaced_table(TABLE, 0.85, pivot=pivot)
    settings = LoopParameters.from_mapping(TYPICAL)
    sweep = drift_sweep(settings, table, sweep_factory(table), bands=bands, settle=256,
                        slew=0.5)
    edges = (bands[0], bands[0] + 1)
    assert sweep.learned == 0b11 << bands[0]
    for edge in edges:
        assert abs(sweep.registers[edge] - sweep.needed[edge]) <= 1
        assert abs(sweep.needed[edge] - BAND_TABLE[edge]) >= 10
    second = [crossing for crossing in sweep.crossings if crossing.crossing == 2]
    assert [crossing.unlocked for crossing in second] == [0, 0]
    assert max(crossing.peak for crossing in second) < 30 * PS


def test_sweep_leaves_a_long_first_crossing_unlearned():
    """At 0.6 times the typical table the reset registers are some 40 units
    over the steps, each first crossing is out of lock past the 190-cycle
    deadline, and neither register is written: a drift through
    so long a drop would be written as part of the step."""
    from benches.logic_cases import spaced_table
    table = spaced_table(TABLE, 0.6, pivot=7)
    settings = LoopParameters.from_mapping(TYPICAL)
    sweep = drift_sweep(settings, table, sweep_factory(table), bands=(6, 8), settle=256,
                        slew=0.5)
    assert sweep.learned == 0
    assert [sweep.registers[edge] for edge in (6, 7)] == [BAND_TABLE[6], BAND_TABLE[7]]
    first = [crossing for crossing in sweep.crossings if crossing.crossing == 1]
    assert min(crossing.unlocked for crossing in first) > 190


# ==============================================================================
# Pull-in through a reference frequency step (design review R49)
# ==============================================================================

PULL_IN_STEP   = 0.002        # reference frequency step
PULL_IN_CYCLE  = 2            # cycles from the warm start to the step
PULL_IN_CYCLES = 600


@pytest.mark.parametrize("sign", [1, -1])
def test_pull_in_follows_a_reference_step(sign):
    """A warm start with 20 ps of phase error meets a 0.2 % reference step
    two cycles later, before the first sign change: the integral's hold
    must end on the long run, so fd never goes high, and lock comes and
    stays. The oscillator offset stands for the step, the loop seeing only
    the ratio of the two frequencies."""
    from model.sampled_loop import grid_start, start_codes
    settings = LoopParameters.from_mapping(TYPICAL)
    band, fine = grid_start(settings, TABLE)
    controller = FACTORY(band, fine, 1)
    held = start_codes(controller, band, fine)
    step = 1 / (1 + sign * PULL_IN_STEP) - 1
    path = np.concatenate([np.zeros(PULL_IN_CYCLE), np.full(PULL_IN_CYCLES - PULL_IN_CYCLE, step)])
    trace = run_loop(settings, TABLE, controller, PULL_IN_CYCLES, held, 20 * PS,
                     frequency_offset=4e9 / TABLE.frequency(band, fine) - 1, frequency_path=path)
    assert trace.state[PULL_IN_CYCLE] == 2
    assert not trace.fd.any(), f"fd high at cycle {int(np.nonzero(trace.fd)[0][0])}"
    locked = np.nonzero(trace.lock)[0]
    assert locked.size, "no lock"
    assert np.all(trace.lock[locked[0]:] == 1)
    print(f"reference step {sign * PULL_IN_STEP:+.3f}: largest |e| "
          f"{np.max(np.abs(trace.errors)) * 1e12:.1f} ps, lock at cycle {int(locked[0])}")
