# ------------------------------------------------------------------------------
# test_bias_enable.py      Known-answer and garbled-input cases for the lead bench
# ------------------------------------------------------------------------------

import json

import numpy as np
import pytest

from benches import bias_enable
from benches.bias_enable import (BenchError, error_at, final_value, normal_start,
                                 read_corner, settling_time, summary, worst_lead)
from model.measure import MeasurementError

US = 1e-6
START = 0.1 * US
TAU = 1.0 * US
FINAL = 3.0e-3


def exponential(tau=TAU, final=FINAL, initial=0.0, stop=40 * US, points=4001):
    """Single-pole settling from initial to final, starting at START."""
    time = np.linspace(0, stop, points)
    value = np.where(time < START, initial,
                     final + (initial - final) * np.exp(-(time - START) / tau))
    return time, value


# ==============================================================================
# Settling time
# ==============================================================================

def test_rising_exponential_gives_its_known_time():
    time, value = exponential()
    assert settling_time(time, value, START) == pytest.approx(TAU * np.log(100), rel=2e-3)


def test_time_follows_the_time_constant():
    time, value = exponential(tau=2 * TAU)
    assert settling_time(time, value, START) == pytest.approx(2 * TAU * np.log(100), rel=2e-3)


def test_falling_exponential_gives_the_same_time():
    time, value = exponential(final=1.0e-3, initial=3.0e-3)
    assert settling_time(time, value, START) == pytest.approx(TAU * np.log(200), rel=2e-3)


def test_negative_final_value_uses_its_magnitude():
    time, value = exponential(final=-FINAL)
    assert settling_time(time, value, START) == pytest.approx(TAU * np.log(100), rel=2e-3)


def test_time_is_counted_from_the_start():
    time, value = exponential()
    assert settling_time(time, value, 0.0) == pytest.approx(START + TAU * np.log(100), rel=2e-3)


def test_late_excursion_sets_the_time():
    time, value = exponential()
    value = value.copy()
    value[(time > 10 * US) & (time < 10.5 * US)] *= 1.05
    assert settling_time(time, value, START) == pytest.approx(10.5 * US - START, abs=0.02 * US)


def test_tolerance_sets_the_band():
    time, value = exponential()
    assert settling_time(time, value, START, tolerance=0.1) == pytest.approx(TAU * np.log(10), rel=2e-3)


def test_value_that_never_leaves_the_band_fails():
    time, value = exponential(initial=FINAL)
    with pytest.raises(MeasurementError, match="no step"):
        settling_time(time, value, START)


def test_tail_still_moving_fails():
    time, value = exponential(tau=8 * TAU)
    with pytest.raises(MeasurementError, match="still moves"):
        settling_time(time, value, START)


def test_run_shorter_than_the_tail_fails():
    time, value = exponential(stop=15 * US)
    with pytest.raises(MeasurementError, match="shorter"):
        settling_time(time, value, START)


def test_start_outside_the_run_fails():
    time, value = exponential()
    with pytest.raises(MeasurementError, match="outside"):
        settling_time(time, value, 50 * US)


def test_nan_fails():
    time, value = exponential()
    value = value.copy()
    value[100] = np.nan
    with pytest.raises(MeasurementError, match="nan"):
        settling_time(time, value, START)


def test_time_axis_out_of_order_fails():
    time, value = exponential()
    time = time.copy()
    time[[10, 11]] = time[[11, 10]]
    with pytest.raises(MeasurementError, match="increasing"):
        settling_time(time, value, START)


def test_unequal_lengths_fail():
    time, value = exponential()
    with pytest.raises(MeasurementError, match="equal"):
        settling_time(time, value[:-1], START)


def test_zero_final_value_fails():
    time, _ = exponential()
    value = np.where(time < 5 * US, 1.0, 0.0)
    with pytest.raises(MeasurementError, match="zero"):
        final_value(time, value)


def test_error_at_a_moment():
    time, value = exponential()
    assert error_at(time, value, START + 3 * TAU) == pytest.approx(np.exp(-3), rel=1e-3)


# ==============================================================================
# Normal start
# ==============================================================================

def test_start_within_slack_is_normal():
    assert normal_start(0.47e-9, 1.05, 0.46e-9, 1.06)


def test_late_start_is_not_normal():
    assert not normal_start(0.60e-9, 1.06, 0.46e-9, 1.06)


def test_early_start_is_normal():
    assert normal_start(0.30e-9, 1.06, 0.46e-9, 1.06)


def test_small_swing_is_not_normal():
    assert not normal_start(0.46e-9, 1.00, 0.46e-9, 1.06)


def test_large_swing_is_not_normal():
    assert not normal_start(0.46e-9, 1.12, 0.46e-9, 1.06)


def test_start_and_reference_are_not_interchangeable():
    assert not normal_start(0.60e-9, 1.06, 0.46e-9, 1.06)
    assert normal_start(0.46e-9, 1.06, 0.60e-9, 1.06)


def test_non_positive_start_fails():
    with pytest.raises(MeasurementError, match="positive"):
        normal_start(-0.46e-9, 1.06, 0.46e-9, 1.06)


# ==============================================================================
# Summary
# ==============================================================================

FIGURES = {"lead_us": 4.2, "vsg_lead_us": 2.9, "diode_ma": 3.1, "error_at_stated_pct": 0.4,
           "osc_en_us": 4.3, "start_ns": 0.46, "start_swing_v": 1.04, "reference_ns": 0.46,
           "reference_swing_v": 1.04, "normal_start": 1}


def corner(tmp_path, name, **changes):
    folder = tmp_path / name / "spec" / "enable" / name
    folder.mkdir(parents=True)
    (folder / "enable.json").write_text(json.dumps({**FIGURES, **changes}))
    return tmp_path / name


def test_worst_lead_is_picked_in_both_orders():
    low, high = dict(FIGURES, lead_us=4.2), dict(FIGURES, lead_us=6.1)
    assert worst_lead({"typ": low, "slow_cold": high})[0] == "slow_cold"
    assert worst_lead({"slow_cold": high, "typ": low})[0] == "slow_cold"


def test_summary_passes_within_the_stated_lead(tmp_path, capsys):
    folders = {"typ": corner(tmp_path, "typ"), "slow": corner(tmp_path, "slow", lead_us=4.8)}
    assert summary(folders)
    assert "worst lead 4.80 us at slow" in capsys.readouterr().out


def test_summary_fails_past_the_stated_lead(tmp_path, capsys):
    folders = {"typ": corner(tmp_path, "typ"), "slow_cold": corner(tmp_path, "slow_cold", lead_us=6.1)}
    assert not summary(folders)
    assert "does not cover" in capsys.readouterr().out


def test_summary_fails_on_an_abnormal_start(tmp_path):
    assert not summary({"typ": corner(tmp_path, "typ", normal_start=0)})


def test_missing_corner_fails(tmp_path):
    (tmp_path / "typ").mkdir()
    with pytest.raises(BenchError, match="one enable.json"):
        read_corner(tmp_path / "typ")


def test_garbled_figures_fail(tmp_path):
    folder = corner(tmp_path, "typ")
    next(folder.rglob("enable.json")).write_text("lead_us = 4.2\n")
    with pytest.raises(BenchError, match="unreadable"):
        read_corner(folder)


def test_missing_figure_fails(tmp_path):
    folder = corner(tmp_path, "typ")
    path = next(folder.rglob("enable.json"))
    figures = json.loads(path.read_text())
    del figures["lead_us"]
    path.write_text(json.dumps(figures))
    with pytest.raises(BenchError, match="lacks lead_us"):
        read_corner(folder)


def test_text_in_place_of_a_figure_fails(tmp_path):
    folder = corner(tmp_path, "typ", lead_us="4.2")
    with pytest.raises(BenchError, match="not a number"):
        read_corner(folder)


# ==============================================================================
# Deck
# ==============================================================================

def test_deck_fills_every_field():
    text = bias_enable.deck("settle", "header.spice", "cells.spice", START, None, 40 * US, 10e-9)
    assert "@" not in text.replace("$", "")
    assert "pwl(0 0 1e-07 0 1.001e-07 {vdd})" in text


def test_deck_with_a_field_left_over_fails():
    with pytest.raises(BenchError, match="keeps @OTHER@"):
        bias_enable.fill("@NAME@ @OTHER@", {"NAME": "settle"})


def test_deck_without_a_field_fails():
    with pytest.raises(BenchError, match="has no @NAME@"):
        bias_enable.fill("text", {"NAME": "settle"})
