# ------------------------------------------------------------------------------
# test_band_switch.py      Band switch settling and the delayed band step
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from benches import band_switch as switch
from model.measure import MeasurementError
from model.oscillator_model import TYPICAL as TABLE
from model.sampled_loop import DIVIDE, TYPICAL, AnalogSide, LoopError, LoopParameters, Setting

NS = 1e-9
PS = 1e-12
STEP = 2.5 * PS
VDD = 1.2

OLD = 3.7269e9
NEW = 3.6798e9
UNIT = 0.42e6


# ==============================================================================
# Synthetic runs
# ==============================================================================

def stepped_tank(change, old=OLD, new=NEW, stop=30 * NS, ramp=0.0):
    """Tank voltage whose frequency steps (or ramps over ramp seconds) from
    old to new at change."""
    time = np.arange(0.0, stop, STEP)
    if ramp:
        share = np.clip((time - change) / ramp, 0.0, 1.0)
    else:
        share = (time >= change).astype(float)
    frequency = old + (new - old) * share
    phase = np.concatenate(([0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * STEP)))
    return time, 0.8 * np.sin(2 * np.pi * phase + 0.3)


def windows(change, **changes):
    time, tank = stepped_tank(change, **changes)
    return switch.sliding_frequency(time, tank)


@pytest.mark.parametrize("change", [7.3 * NS, 14.6 * NS])
def test_settle_time_gives_a_step_back(change):
    edge = 4 * NS
    starts, frequencies = windows(change)
    settle = switch.settle_time(starts, frequencies, edge, 30 * NS, NEW, UNIT)
    assert settle == pytest.approx(change - edge, abs=1 / NEW)


@pytest.mark.parametrize("change", [7.3 * NS, 14.6 * NS])
def test_step_delay_gives_a_step_back(change):
    edge = 4 * NS
    time, tank = stepped_tank(change)
    delay = switch.step_delay(time, tank, edge, 26 * NS, OLD, NEW)
    assert delay == pytest.approx(change - edge, abs=STEP)


def test_step_delay_of_a_ramp_is_its_middle():
    """A linear ramp of the frequency gives the phase of a step at its middle."""
    time, tank = stepped_tank(8 * NS, ramp=6 * NS)
    assert switch.step_delay(time, tank, 4 * NS, 26 * NS, OLD, NEW) == \
        pytest.approx(7 * NS, abs=STEP)


def test_settle_time_of_a_ramp_is_near_its_end():
    starts, frequencies = windows(8 * NS, ramp=6 * NS)
    settle = switch.settle_time(starts, frequencies, 4 * NS, 30 * NS, NEW, UNIT)
    # within one unit of 47 MHz from the end of the ramp, less one window
    assert 9.5 * NS < settle < 10.1 * NS


def test_settle_time_never_settled():
    starts, frequencies = windows(8 * NS)
    assert switch.settle_time(starts, frequencies, 4 * NS, 30 * NS, NEW + 5 * UNIT, UNIT) is None


def test_settled_frequency_and_its_drift():
    starts, frequencies = windows(8 * NS)
    new, drift = switch.settled_frequency(starts, frequencies, 4 * NS, 30 * NS, UNIT)
    assert new == pytest.approx(NEW, rel=1e-7) and drift < 0.01

    # a ramp still running through the tail
    starts, frequencies = windows(20 * NS, ramp=40 * NS)
    _, drift = switch.settled_frequency(starts, frequencies, 4 * NS, 30 * NS, UNIT)
    assert drift > switch.TAIL_DRIFT


def test_frequency_before_the_edge():
    starts, frequencies = windows(8 * NS)
    assert switch.frequency_before(starts, frequencies, 8 * NS) == pytest.approx(OLD, rel=1e-7)


@pytest.mark.parametrize("starts, frequencies", [
    ([1e-9, 2e-9, np.nan], [4e9, 4e9, 4e9]),
    ([1e-9, 2e-9], [4e9, 4e9, 4e9]),
    ([2e-9, 1e-9, 3e-9], [4e9, 4e9, 4e9]),
    ([], []),
])
def test_garbled_windows_fail(starts, frequencies):
    with pytest.raises(MeasurementError):
        switch.settle_time(starts, frequencies, 0.0, 5e-9, 4e9, UNIT)


def test_too_few_periods_fail():
    time = np.arange(0.0, 1 * NS, STEP)
    with pytest.raises(MeasurementError, match="too few"):
        switch.sliding_frequency(time, np.sin(2 * np.pi * 4e9 * time + 0.3))


def test_step_delay_needs_a_step():
    time, tank = stepped_tank(8 * NS)
    with pytest.raises(MeasurementError):
        switch.step_delay(time, tank, 4 * NS, 26 * NS, OLD, OLD)


# ==============================================================================
# Strip ends
# ==============================================================================

def opening_ends(rise_a, rise_b, stop=40 * NS):
    """Ends recharging from 0 V toward vdd with time constants rise_a and
    rise_b, each with a 0.3 V swing, and a gate falling at once."""
    time = np.arange(0.0, stop, 10 * PS)
    swing = 0.3 * np.sin(2 * np.pi * 3.7e9 * time)
    end_a = VDD * (1 - np.exp(-time / rise_a)) + swing
    end_b = VDD * (1 - np.exp(-time / rise_b)) - swing
    gate = np.full_like(time, 0.01)
    return time, end_a, end_b, gate


def crossing_of_swing(rise):
    """Time at which an end charging with time constant rise reaches 0.3 V."""
    return -rise * math.log(1 - 0.3 / VDD)


@pytest.mark.parametrize("rise_a, rise_b", [(10 * NS, 20 * NS), (20 * NS, 10 * NS)])
def test_opening_clears_with_the_later_end(rise_a, rise_b):
    time, end_a, end_b, gate = opening_ends(rise_a, rise_b)
    clear = switch.clear_time(time, end_a, end_b, gate, 0.0, 40 * NS, VDD, opening=True)
    # the swing's last trough under the gate comes within a period of the crossing
    assert clear == pytest.approx(crossing_of_swing(20 * NS), abs=1 / 3.7e9)


def test_closing_needs_the_gate_up():
    time = np.arange(0.0, 20 * NS, 10 * PS)
    ends = VDD * np.exp(-time / (1 * NS))
    gate = VDD * np.clip(time / (8 * NS), 0.0, 1.0)
    clear = switch.clear_time(time, ends, ends, gate, 0.0, 20 * NS, VDD, opening=False)
    assert clear == pytest.approx(7.2 * NS, abs=20 * PS)


def test_ends_not_clear_by_the_end():
    time, end_a, end_b, gate = opening_ends(10 * NS, 200 * NS)
    assert switch.clear_time(time, end_a, end_b, gate, 0.0, 40 * NS, VDD, opening=True) is None


def test_garbled_ends_fail():
    time, end_a, end_b, gate = opening_ends(10 * NS, 20 * NS)
    end_b[100] = np.nan
    with pytest.raises(MeasurementError):
        switch.clear_time(time, end_a, end_b, gate, 0.0, 40 * NS, VDD, opening=True)
    with pytest.raises(MeasurementError):
        switch.clear_time(time, end_a, end_b[:-1], gate, 0.0, 40 * NS, VDD, opening=True)


# ==============================================================================
# Whole run
# ==============================================================================

def write_run(path, close_at=switch.CLOSE_AT, open_at=switch.OPEN_AT, stop=switch.STOP):
    """A run that closes at close_at and opens at open_at, each switch taking
    3 ns after its band line."""
    time = np.arange(0.0, stop, STEP)
    closed = (time >= close_at + 3 * NS) & (time < open_at + 3 * NS)
    frequency = np.where(closed, OLD, NEW)
    phase = np.concatenate(([0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * STEP)))
    tank = 0.8 * np.sin(2 * np.pi * phase + 0.3)
    band = np.where((time >= close_at + 40 * PS) & (time < open_at + 40 * PS), VDD, 0.0)
    ends = np.where(closed, 0.0, VDD)
    gate = np.where(closed, VDD, 0.0)
    columns = [time, tank, time, band, time, ends, time, ends, time, gate]
    np.savetxt(path, np.column_stack(columns))


def test_whole_run_known_answer(tmp_path):
    write_run(tmp_path / "switch.dat")
    closing, opening = switch.measure(tmp_path / "switch.dat", VDD, {0: UNIT, 1: UNIT})
    assert not closing.opening and opening.opening
    for result in (closing, opening):
        assert result.step == pytest.approx(3 * NS - 40 * PS, abs=STEP)
        assert result.settle == pytest.approx(3 * NS - 40 * PS, abs=1 / NEW)
        assert result.clear == pytest.approx(3 * NS - 40 * PS, abs=STEP)
    assert closing.new_hz == pytest.approx(OLD, rel=1e-7)
    assert opening.new_hz == pytest.approx(NEW, rel=1e-7)


def test_whole_run_needs_units(tmp_path):
    write_run(tmp_path / "switch.dat")
    with pytest.raises(MeasurementError, match="wire count 1"):
        switch.measure(tmp_path / "switch.dat", VDD, {0: UNIT})


def test_whole_run_cut_short_fails(tmp_path):
    write_run(tmp_path / "switch.dat", stop=40 * NS)
    with pytest.raises(MeasurementError, match="before"):
        switch.measure(tmp_path / "switch.dat", VDD, {0: UNIT, 1: UNIT})


def test_whole_run_garbled_fails(tmp_path):
    path = tmp_path / "switch.dat"
    write_run(path)
    lines = path.read_text().splitlines()
    lines[500] = "0.0 nan"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        switch.measure(path, VDD, {0: UNIT, 1: UNIT})
    with pytest.raises(MeasurementError):
        switch.measure(tmp_path / "missing.dat", VDD, {0: UNIT, 1: UNIT})


def test_deck_fills_every_field():
    text = switch.deck("header.spice", "cells.spice")
    assert "@" not in text
    assert "xiswitch c_band0 s_switch" in text
    assert "vband1  s_band1   0  dc {vdd}" in text


# ==============================================================================
# Delayed band step in the model
# ==============================================================================

BAND, FINE = 6, 128
ON_TARGET = 4e9 / TABLE.frequency(BAND, FINE) - 1


def parameters(**changes):
    return LoopParameters.from_mapping({**TYPICAL, "offset": 0.0, "retime_delay": 0.0,
                                        "output_delay": 0.125, "band_open_delay": 0.0,
                                        "band_close_delay": 0.0, **changes})


def errors_after(codes, cycles, **changes):
    """e at each edge with codes taken at edge 0 and held."""
    side = AnalogSide(parameters(**changes), TABLE, Setting(BAND, FINE, 16), -20 * PS,
                      frequency_offset=ON_TARGET)
    errors = [side.sample().error]
    for _ in range(cycles):
        side.advance(codes)
        errors.append(side.sample().error)
    return np.array(errors)


@pytest.mark.parametrize("band, fine, name, delay", [
    (BAND + 1, FINE - 95, "band_close_delay", 11.3 * NS),
    (BAND - 1, FINE + 95, "band_open_delay", 9.1 * NS),
    (BAND + 1, FINE - 95, "band_close_delay", 3.0 * NS),
])
def test_delayed_band_step_moves_the_edge_by_its_integral(band, fine, name, delay):
    """Until the delay has passed the oscillator runs in the old band at the
    new fine code, so the divided edge, once the new band holds, lies later
    by delay times (f_new - f_mixed) / f_new."""
    codes = Setting(band, fine, 16)
    prompt = errors_after(codes, 5)
    late = errors_after(codes, 5, **{name: delay})
    scale = 1 + ON_TARGET
    mixed = TABLE.frequency(BAND, fine) * scale
    new = TABLE.frequency(band, fine) * scale
    lag = delay * (new - mixed) / new
    # edge 3 and on lie wholly beyond the change; the edge at 0 and 1 do not move
    assert late[:2] == pytest.approx(prompt[:2], abs=1e-18)
    assert late[4] - prompt[4] == pytest.approx(lag, rel=1e-6)
    assert late[5] - prompt[5] == pytest.approx(lag, rel=1e-6)


def test_band_delay_by_direction():
    """The opening delay never applies to a closing step, nor the other way."""
    closing = Setting(BAND + 1, FINE - 95, 16)
    assert errors_after(closing, 4, band_open_delay=9 * NS) == \
        pytest.approx(errors_after(closing, 4), abs=1e-18)
    opening = Setting(BAND - 1, FINE + 95, 16)
    assert errors_after(opening, 4, band_close_delay=9 * NS) == \
        pytest.approx(errors_after(opening, 4), abs=1e-18)


def test_band_step_back_before_it_lands_cancels_it():
    side = AnalogSide(parameters(band_open_delay=20 * NS), TABLE, Setting(BAND, FINE, 16),
                      -20 * PS, frequency_offset=ON_TARGET)
    side.advance(Setting(BAND - 1, FINE + 95, 16))
    side.advance(Setting(BAND, FINE, 16))
    for _ in range(4):
        side.advance(Setting(BAND, FINE, 16))
    assert side.wire_count == BAND and not side.band_changes


def test_divided_edges_count_32_periods_of_the_band_in_force():
    """With a delay of 1.4 cycles, 32 periods of the band in force lie between
    divided edges: the phase over each cycle integrates the old band until
    the change."""
    delay = 11.2 * NS
    side = AnalogSide(parameters(band_close_delay=delay), TABLE, Setting(BAND, FINE, 16),
                      0.0, frequency_offset=ON_TARGET)
    scale = 1 + ON_TARGET
    codes = Setting(BAND + 1, FINE - 95, 16)
    change = 8 * NS + 0.125 * 8 * NS + delay
    frequency_of = [(0.0, TABLE.frequency(BAND, FINE) * scale),
                    (9 * NS, TABLE.frequency(BAND, FINE - 95) * scale),
                    (change, TABLE.frequency(BAND + 1, FINE - 95) * scale)]

    def phase(time):
        total, edges = 0.0, [point for point, _ in frequency_of[1:]] + [math.inf]
        for (start, frequency), stop in zip(frequency_of, edges):
            if time > start:
                total += (min(time, stop) - start) * frequency
        return total

    for n in range(1, 6):
        side.advance(codes)
        edge = n * 8 * NS + side.sample().error
        assert phase(edge) == pytest.approx(DIVIDE * round(phase(edge) / DIVIDE), abs=1e-6)


@pytest.mark.parametrize("name, value", [("band_open_delay", -1 * NS),
                                         ("band_close_delay", 64 * NS),
                                         ("band_open_delay", math.nan)])
def test_garbled_band_delay_fails(name, value):
    with pytest.raises(LoopError, match=name):
        parameters(**{name: value})


# ==============================================================================
# Model bench
# ==============================================================================

def bench_parameters(**changes):
    return {"t_ref": 8 * NS, "offset": 3 * PS, "fd_early": -2 * NS, "fd_late": 2.05 * NS,
            "band_low": list(TABLE.code0_hz), "band_high": list(TABLE.code255_hz),
            "prop_unit": 0.2942e6, "fine_unit": 0.6689e6, **changes}


def test_bench_takes_each_delay_from_its_direction(tmp_path):
    from benches import model_bench
    write_run(tmp_path / "switch.dat", open_at=switch.OPEN_AT)
    parameters = bench_parameters()
    measured = model_bench.switching(tmp_path, VDD, parameters)
    assert measured["band_open_delay"] == pytest.approx(3 * NS - 40 * PS, abs=STEP)
    assert measured["band_close_delay"] == pytest.approx(3 * NS - 40 * PS, abs=STEP)
    assert measured["band_switch"]["switch_open_shift_mhz"] < 0 < \
        measured["band_switch"]["switch_close_shift_mhz"]

    settings = model_bench.loop_settings({**parameters, "band_open_delay": 9 * NS,
                                          "band_close_delay": 4 * NS})
    assert (settings.band_open_delay, settings.band_close_delay) == (9 * NS, 4 * NS)
    settings = model_bench.loop_settings(parameters)
    assert (settings.band_open_delay, settings.band_close_delay) == (0.0, 0.0)


def test_bench_fails_without_a_run(tmp_path):
    from benches import model_bench
    with pytest.raises(MeasurementError):
        model_bench.switching(tmp_path, VDD, bench_parameters())
