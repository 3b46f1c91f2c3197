# ------------------------------------------------------------------------------
# test_div_measure.py      Known-answer and garbled-input cases for div_measure
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from model.div_measure import (chain_delay, crossing_skew, divides_by, range_edge,
                               half_period_counts, stage_delay, start_current,
                               transition_time, worst_skew)
from model.measure import MeasurementError

PS = 1e-12
NS = 1e-9
PERIOD = 250 * PS


def divided(ratio, cycles=100, rise_delay=30 * PS, fall_delay=110 * PS, slip=None):
    """Input edges and the rises and falls of a divide-by-ratio output."""
    ticks = np.arange(cycles) * PERIOD
    rises, falls = [], []
    count = 0
    for k, t in enumerate(ticks):
        if slip is not None and k == slip:
            continue
        if count % (ratio // 2) == 0:
            high = (count // (ratio // 2)) % 2 == 0
            (rises if high else falls).append(t + (rise_delay if high else fall_delay))
        count += 1
    return ticks, np.array(rises), np.array(falls)


# ==============================================================================
# Division ratio
# ==============================================================================

def test_divides_by_32_with_unequal_edge_delays():
    ticks, rises, falls = divided(32)
    assert divides_by(ticks, rises, falls, 32, start=0.0)


def test_half_periods_count_sixteen():
    ticks, rises, falls = divided(32)
    counts = half_period_counts(ticks, rises, falls, start=0.0)
    assert list(counts) == [16] * counts.size and counts.size >= 4


def test_divide_by_16_is_not_32():
    ticks, rises, falls = divided(16)
    assert not divides_by(ticks, rises, falls, 32, start=0.0)


def test_divide_by_64_is_not_32():
    ticks, rises, falls = divided(64, cycles=200)
    assert not divides_by(ticks, rises, falls, 32, start=0.0)


def test_swallowed_input_edge_fails():
    ticks, rises, falls = divided(32, slip=40)
    assert not divides_by(ticks, rises, falls, 32, start=0.0)


def test_too_short_a_run_fails():
    ticks, rises, falls = divided(32, cycles=30)
    assert not divides_by(ticks, rises, falls, 32, start=0.0)


def test_edges_that_do_not_alternate_fail():
    ticks, rises, falls = divided(32)
    assert not divides_by(ticks, rises, np.sort(np.append(falls, rises[1] + PS)), 32, 0.0)


def test_odd_ratio_is_refused():
    ticks, rises, falls = divided(32)
    with pytest.raises(MeasurementError):
        divides_by(ticks, rises, falls, 31, start=0.0)


def test_garbled_edges_are_refused():
    ticks, rises, falls = divided(32)
    with pytest.raises(MeasurementError):
        divides_by(ticks, rises[::-1], falls, 32, start=0.0)
    with pytest.raises(MeasurementError):
        divides_by(ticks, np.append(rises, np.nan), falls, 32, start=0.0)
    with pytest.raises(MeasurementError):
        divides_by([], rises, falls, 32, start=0.0)


# ==============================================================================
# Delays and skew
# ==============================================================================

def test_stage_delay_known_answer():
    clock = np.arange(10) * 2 * PERIOD
    output = clock[::2] + 120 * PS
    assert stage_delay(clock, output, 2 * PERIOD) == pytest.approx(120 * PS)


def test_stage_delay_is_not_the_gap_to_the_next_edge():
    clock = np.arange(10) * 2 * PERIOD
    output = clock[1:] - 40 * PS
    assert stage_delay(clock, output, 2 * PERIOD) == pytest.approx(2 * PERIOD - 40 * PS)


def test_stage_delay_at_the_limit_fails():
    clock = np.arange(10) * PERIOD
    with pytest.raises(MeasurementError):
        stage_delay(clock[::4], clock[::4] + 1.5 * PERIOD, PERIOD)


def test_stage_delay_needs_edges():
    with pytest.raises(MeasurementError):
        stage_delay([1 * NS], [0.5 * NS], PERIOD)
    with pytest.raises(MeasurementError):
        stage_delay([], [1 * NS], PERIOD)


def test_chain_delay_sums_stages():
    clock = np.arange(8) * PERIOD
    first = clock + 50 * PS
    second = first[::2] + 70 * PS
    assert chain_delay([(clock, first, PERIOD), (first, second, 2 * PERIOD)]) == \
        pytest.approx(120 * PS)
    with pytest.raises(MeasurementError):
        chain_delay([])


def test_worst_skew_keeps_sign_in_both_orders():
    first = np.array([1.0, 2.0, 3.0]) * NS
    late = first + np.array([1, -4, 2]) * PS
    early = first + np.array([-1, 4, -2]) * PS
    assert worst_skew(first, late, 100 * PS) == pytest.approx(-4 * PS)
    assert worst_skew(first, early, 100 * PS) == pytest.approx(4 * PS)


def test_crossing_skew_picks_the_worse_edge_in_both_orders():
    rises = np.array([1.0, 3.0]) * NS
    falls = np.array([2.0, 4.0]) * NS
    small, large = 1 * PS, -6 * PS
    assert crossing_skew(rises, falls, falls + small, rises + large, 100 * PS) == \
        pytest.approx(large)
    assert crossing_skew(rises, falls, falls + large, rises + small, 100 * PS) == \
        pytest.approx(large)


def test_crossing_skew_without_a_partner_fails():
    rises = np.array([1.0, 3.0]) * NS
    falls = np.array([2.0, 4.0]) * NS
    with pytest.raises(MeasurementError):
        crossing_skew(rises, falls, rises + 500 * PS, falls, 100 * PS)


def test_start_current_is_the_drawn_current_at_time_zero():
    time = np.array([0.0, 1.0, 2.0]) * NS
    assert start_current(time, np.array([-65e-6, -2e-3, -1e-3])) == pytest.approx(65e-6)
    assert start_current(time, np.array([30e-6, -2e-3, -1e-3])) == pytest.approx(-30e-6)


def test_start_current_needs_the_operating_point():
    time = np.array([0.0, 1.0]) * NS
    with pytest.raises(MeasurementError):
        start_current(time + 1 * PS, np.array([-1e-6, -1e-6]))
    with pytest.raises(MeasurementError):
        start_current(time, np.array([np.nan, -1e-6]))
    with pytest.raises(MeasurementError):
        start_current([], [])


# ==============================================================================
# Input range
# ==============================================================================

def counted(test):
    tried = []

    def divides(ghz):
        tried.append(ghz)
        return test(ghz)
    return divides, tried


def test_upper_edge_is_refined_between_pass_and_failure():
    divides, tried = counted(lambda ghz: ghz <= 6.3)
    passed, failed = range_edge(divides, [4.6, 5.3, 6.1, 7.0, 8.0], 2)
    assert (passed, failed) == pytest.approx((6.1, 6.325))
    assert tried == pytest.approx([4.6, 5.3, 6.1, 7.0, 6.55, 6.325])


def test_lower_edge_runs_downward():
    divides, _ = counted(lambda ghz: ghz >= 2.45)
    passed, failed = range_edge(divides, [3.4, 2.8, 2.2, 1.6], 2)
    assert (passed, failed) == pytest.approx((2.5, 2.35))


def test_edge_stops_at_the_first_failure():
    divides, tried = counted(lambda ghz: ghz != 5.3)
    passed, failed = range_edge(divides, [4.6, 5.3, 6.1], 0)
    assert (passed, failed) == (4.6, 5.3)
    assert tried == [4.6, 5.3]


def test_every_point_dividing_gives_no_failure():
    divides, _ = counted(lambda ghz: True)
    assert range_edge(divides, [4.6, 5.3], 3) == (5.3, None)


def test_failing_first_point_and_bad_points_are_refused():
    with pytest.raises(MeasurementError):
        range_edge(lambda ghz: False, [4.6, 5.3], 1)
    with pytest.raises(MeasurementError):
        range_edge(lambda ghz: True, [4.6, 5.3, 5.0], 1)
    with pytest.raises(MeasurementError):
        range_edge(lambda ghz: True, [], 1)


# ==============================================================================
# Edge time
# ==============================================================================

def trapezoid(rise, fall, vdd=1.2, period=8 * NS, cycles=3, step=0.5 * PS):
    """A clock of ramps with the given 0 to 100 % rise and fall times."""
    time = np.arange(0, cycles * period, step)
    phase = np.mod(time, period)
    high = period / 2
    value = np.clip(phase / rise, 0, 1)
    value = np.where(phase >= high, np.clip(1 - (phase - high) / fall, 0, 1), value)
    return time, vdd * value


def test_transition_time_known_answer():
    time, value = trapezoid(50 * PS, 100 * PS)
    assert transition_time(time, value, 1.2, "rise") == pytest.approx(40 * PS, abs=0.1 * PS)
    assert transition_time(time, value, 1.2, "fall") == pytest.approx(80 * PS, abs=0.1 * PS)


def test_transition_time_keeps_edges_apart_in_both_orders():
    time, value = trapezoid(100 * PS, 50 * PS)
    assert transition_time(time, value, 1.2, "rise") == pytest.approx(80 * PS, abs=0.1 * PS)
    assert transition_time(time, value, 1.2, "fall") == pytest.approx(40 * PS, abs=0.1 * PS)


def test_transition_time_takes_the_slowest_edge():
    time, value = trapezoid(50 * PS, 50 * PS)
    slow = (time > 8 * NS) & (time < 8 * NS + 100 * PS)
    value = value.copy()
    value[slow] = 1.2 * np.clip((time[slow] - 8 * NS) / (100 * PS), 0, 1)
    assert transition_time(time, value, 1.2, "rise") == pytest.approx(80 * PS, abs=0.1 * PS)


def test_transition_time_needs_a_whole_edge():
    time = np.arange(0, 1 * NS, PS)
    with pytest.raises(MeasurementError):
        transition_time(time, np.full(time.size, 0.6), 1.2)
    half = np.clip(time / (200 * PS), 0, 0.5) * 1.2
    with pytest.raises(MeasurementError):
        transition_time(time, half, 1.2)


def test_transition_time_refuses_garbled_levels():
    time, value = trapezoid(50 * PS, 50 * PS)
    with pytest.raises(MeasurementError):
        transition_time(time, value, 1.2, low=0.9, high=0.1)
    with pytest.raises(MeasurementError):
        transition_time(time, value, 0.0)
    with pytest.raises(MeasurementError):
        transition_time(time, value, 1.2, edge="sideways")
