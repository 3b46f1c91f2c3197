# ------------------------------------------------------------------------------
# test_measure.py      Known-answer and garbled-input cases for measure
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from model.measure import (MeasurementError, band_coverage, band_overlap,
                           crossings, duty_cycle, frequency,
                           offset_from_decisions, phase_errors, read_wrdata,
                           settle_cycles, settled_frequency, supply_power)

PS = 1e-12
NS = 1e-9
VDD = 1.2
PERIOD = 250 * PS
STEP = 1.25 * PS


def clock(duty, cycles=12, rise=20 * PS):
    """Sampled trapezoid clock with its rising mid-level crossing at rise/2."""
    time = np.arange(0.0, cycles * PERIOD, STEP)
    corners = [0.0, rise, duty * PERIOD, duty * PERIOD + rise, PERIOD]
    value = np.interp(np.mod(time, PERIOD), corners, [0, VDD, VDD, 0, 0])
    return time, value


# ==============================================================================
# Waveform input
# ==============================================================================

def write_rows(path, rows):
    path.write_text("".join(" ".join(str(x) for x in row) + "\n" for row in rows))
    return path


def test_read_wrdata_pairs_columns(tmp_path):
    rows = [(k * PS, 0.1 * k, k * PS, -0.2 * k) for k in range(5)]
    time, vectors = read_wrdata(write_rows(tmp_path / "two.dat", rows), ["out", "outb"])
    assert time == pytest.approx([k * PS for k in range(5)])
    assert vectors["out"] == pytest.approx([0.1 * k for k in range(5)])
    assert vectors["outb"] == pytest.approx([-0.2 * k for k in range(5)])


@pytest.mark.parametrize("rows, names", [
    ([(0, 0.1, 0, 0.2), (1e-12, 0.3, 1e-12, 0.4)], ["out"]),
    ([(0, 0.1), (1e-12, 0.3)], ["out", "outb"]),
    ([(0, 0.1), (1e-12, "nan"), (2e-12, 0.3)], ["out"]),
    ([(0, 0.1), (2e-12, 0.2), (2e-12, 0.3)], ["out"]),
    ([(0, 0.1), (2e-12, 0.2), (1e-12, 0.3)], ["out"]),
    ([(0, 0.1)], ["out"]),
    ([(0, 0.1, 0, 0.2), (1e-12, 0.3)], ["out", "outb"]),
    ([("time", "v(out)"), (0, 0.1), (1e-12, 0.3)], ["out"]),
    (None, ["out"]),
], ids=["extra pair", "missing pair", "nan", "repeated time", "time backward",
        "one row", "truncated row", "text", "missing file"])
def test_read_wrdata_garbled(tmp_path, rows, names):
    path = tmp_path / "bad.dat"
    with pytest.raises(MeasurementError):
        read_wrdata(path if rows is None else write_rows(path, rows), names)


# ==============================================================================
# Crossings, frequency, duty cycle
# ==============================================================================

def test_crossings_rise_and_fall():
    time, value = clock(0.3)
    rises = crossings(time, value, VDD / 2, "rise")
    falls = crossings(time, value, VDD / 2, "fall")
    assert rises[:3] == pytest.approx(np.array([10, 260, 510]) * PS, abs=1e-3 * PS)
    assert falls[:3] == pytest.approx(np.array([85, 335, 585]) * PS, abs=1e-3 * PS)


TIME, VALUE = clock(0.5)
SAMPLE = np.arange(TIME.size)


@pytest.mark.parametrize("time, value, edge", [
    (TIME, np.where(SAMPLE == 60, np.nan, VALUE), "rise"),
    (np.where(SAMPLE == 1008, TIME[1000], TIME), VALUE, "rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], "rise"),
    ([0.0, 1.0], [0.0, 1.0], "both"),
], ids=["nan", "time backward", "unequal arrays", "unknown edge"])
def test_crossings_garbled(time, value, edge):
    with pytest.raises(MeasurementError):
        crossings(time, value, VDD / 2, edge)


def test_frequency_square_and_sine():
    assert frequency(*clock(0.5), VDD / 2) == pytest.approx(4e9, rel=1e-9)
    time = np.arange(0.0, 20 * PERIOD, STEP)
    sine = VDD / 2 + 0.3 * np.sin(2 * np.pi * 4e9 * time + 0.4)
    assert frequency(time, sine, VDD / 2) == pytest.approx(4e9, rel=1e-6)


@pytest.mark.parametrize("measure", [frequency, duty_cycle])
def test_too_few_edges(measure):
    with pytest.raises(MeasurementError):
        measure(*clock(0.3, cycles=3), VDD / 2)


def pulling_sine(start_hz, final_hz, tau=1 * NS, stop=12 * NS, step=2.5 * PS):
    """Sine whose frequency moves from start_hz to final_hz with time constant tau."""
    time = np.linspace(0.0, stop, int(round(stop / step)) + 1)
    pull = (start_hz - final_hz) * tau * (1 - np.exp(-time / tau))
    return time, np.sin(2 * np.pi * (final_hz * time + pull))


@pytest.mark.parametrize("start", [3.9e9, 4.1e9])
def test_settled_frequency_reads_the_final_frequency(start):
    time, value = pulling_sine(start, 4.0e9)
    measured = settled_frequency(time, value, (10 * NS, 12 * NS), 0.4e6)
    assert measured == pytest.approx(4.0e9, rel=2e-5)
    time, value = pulling_sine(start / 2, 2.0e9)
    assert settled_frequency(time, value, (8 * NS, 12 * NS), 0.4e6) == pytest.approx(2.0e9, rel=2e-5)


@pytest.mark.parametrize("start", [3.9e9, 4.1e9])
def test_settled_frequency_refuses_a_tank_still_pulling(start):
    time, value = pulling_sine(start, 4.0e9)
    with pytest.raises(MeasurementError, match="not settled"):
        settled_frequency(time, value, (1 * NS, 3 * NS), 0.4e6)
    # a bound one fine unit wide passes what moves by less
    assert settled_frequency(time, value, (1 * NS, 3 * NS), 100e6) == pytest.approx(4.0e9, rel=0.01)


@pytest.mark.parametrize("span, unit", [((10 * NS, 13 * NS), 0.4e6), ((-1 * NS, 2 * NS), 0.4e6),
                                        ((3 * NS, 2 * NS), 0.4e6), ((10 * NS, 12 * NS), 0.0),
                                        ((10 * NS, 12 * NS), float("nan")),
                                        ((10 * NS, 10.2 * NS), 0.4e6)])
def test_settled_frequency_garbled(span, unit):
    time, value = pulling_sine(3.9e9, 4.0e9)
    with pytest.raises(MeasurementError):
        settled_frequency(time, value, span, unit)


@pytest.mark.parametrize("duty", [0.3, 0.7])
def test_duty_cycle(duty):
    assert duty_cycle(*clock(duty), VDD / 2) == pytest.approx(100 * duty, abs=1e-6)


def test_duty_cycle_glitch():
    time, value = clock(0.3)

    # dropout to ground in one high phase
    value[(time > 1550 * PS) & (time < 1560 * PS)] = 0.0
    with pytest.raises(MeasurementError):
        duty_cycle(time, value, VDD / 2)


# ==============================================================================
# Loop figures
# ==============================================================================

REFERENCE = np.arange(6) * 8 * NS


@pytest.mark.parametrize("lags", [
    np.full(6, 12.0), np.full(6, -7.0), np.array([20, -3, 6, -1, 0, 2])],
    ids=["late", "early", "per cycle"])
def test_phase_errors(lags):
    divided = np.concatenate([[-4 * NS], REFERENCE + lags * PS])
    assert phase_errors(REFERENCE, divided, 8 * NS) == pytest.approx(lags * PS, abs=1e-6 * PS)


@pytest.mark.parametrize("divided", [
    REFERENCE[:3], [], np.where(REFERENCE == 16 * NS, np.nan, REFERENCE)],
    ids=["missing edges", "no edges", "nan"])
def test_phase_errors_garbled(divided):
    with pytest.raises(MeasurementError):
        phase_errors(REFERENCE, divided, 8 * NS)


def settle_run(excursion=None, value=9.0):
    errors = np.full(64, 3.0)
    errors[:6] = [20.0, 15.0, 11.0, 9.0, 8.5, 7.5]

    # inside 5 ps of the final mean, outside 5 ps of zero
    errors[[8, 20, 30]] = 7.5
    if excursion is not None:
        errors[excursion] = value
    return errors


@pytest.mark.parametrize("errors, cycle", [
    (settle_run(), 5), (settle_run(12), 13), (settle_run(27, -3.0), 28),
    (settle_run(39), 40), (np.zeros(30), 0)])
def test_settle_cycles(errors, cycle):
    assert settle_cycles(errors, 5.0, 24) == cycle


@pytest.mark.parametrize("errors", [
    settle_run(50), settle_run()[:20], np.where(np.arange(64) == 60, np.nan, 3.0)],
    ids=["excursion in hold", "short run", "nan"])
def test_settle_cycles_unsettled(errors):
    with pytest.raises(MeasurementError):
        settle_cycles(errors, 5.0, 24)


SUPPLY_TIME = np.linspace(0.0, 10 * NS, 101)
DRAWN = -(10e-3 + 2e-3 * SUPPLY_TIME / NS)


def test_supply_power():
    power = supply_power(SUPPLY_TIME, DRAWN, VDD, 1.95 * NS, 6.05 * NS)
    assert power == pytest.approx(VDD * 18e-3)


@pytest.mark.parametrize("current, start, stop", [
    (-DRAWN, 1.95 * NS, 6.05 * NS), (DRAWN, 11 * NS, 12 * NS),
    (np.where(SUPPLY_TIME == SUPPLY_TIME[40], np.nan, DRAWN), 1.95 * NS, 6.05 * NS),
    (DRAWN[:80], 1.95 * NS, 6.05 * NS),
], ids=["absorbed", "empty window", "nan", "short current"])
def test_supply_power_garbled(current, start, stop):
    with pytest.raises(MeasurementError):
        supply_power(SUPPLY_TIME, current, VDD, start, stop)


# ==============================================================================
# Band table
# ==============================================================================

# bands in GHz, holes at 3.75-3.80 and 4.15-4.20
BANDS = [(3.60, 3.75), (3.80, 3.95), (3.90, 4.05), (4.00, 4.15), (4.20, 4.30)]


@pytest.mark.parametrize("bands, target, cover", [
    (BANDS, 4.0, (3.80, 4.15)), (BANDS, 3.7, (3.60, 3.75)),
    ([(3.60, 3.85), (3.70, 3.75), (3.80, 4.10)], 4.0, (3.60, 4.10)),
    ([(4.15, 4.40), (4.25, 4.30), (3.90, 4.20)], 4.0, (3.90, 4.40)),
], ids=["middle", "lowest", "short band below", "short band above"])
def test_band_coverage(bands, target, cover):
    for order in (1, -1):
        low, high = zip(*bands[::order])
        assert band_coverage(low, high, target) == pytest.approx(cover)


def test_band_coverage_garbled():
    low, high = zip(*BANDS)
    with pytest.raises(MeasurementError):
        band_coverage(low, high, 4.17)
    with pytest.raises(MeasurementError):
        band_coverage([3.9, 4.1], [4.0, 4.0], 3.95)
    with pytest.raises(MeasurementError):
        band_coverage([], [], 4.0)


@pytest.mark.parametrize("bands, least", [
    ([(3.80, 3.90), (3.87, 3.97), (3.93, 4.03)], 30.0),
    ([(3.80, 3.90), (3.86, 3.96), (3.93, 4.03)], 30.0),
    ([(3.80, 3.90), (3.86, 4.06)], 20.0),
    ([(3.80, 3.90), (3.95, 4.05), (4.00, 4.10)], -50.0),
], ids=["least first", "least last", "unequal spans", "hole"])
def test_band_overlap(bands, least):
    for order in (1, -1):
        low, high = zip(*bands[::order])
        assert band_overlap(low, high) == pytest.approx(least)


@pytest.mark.parametrize("low, high", [([3.8], [3.9]), ([3.80, 3.86], [3.90, 3.70])],
                         ids=["one band", "high below low"])
def test_band_overlap_garbled(low, high):
    with pytest.raises(MeasurementError):
        band_overlap(low, high)


# ==============================================================================
# Detector offset
# ==============================================================================

SKEWS = np.array([-4, -2, 0, 2, 4]) * PS


@pytest.mark.parametrize("ones, split", [
    ([0.0, 0.2, 0.6, 0.9, 1.0], -0.5 * PS),
    ([1.0, 0.9, 0.7, 0.3, 0.0], 1.0 * PS),
    ([0.0, 0.1, 0.5, 0.8, 1.0], 0.0),
])
def test_offset_from_decisions(ones, split):
    shuffle = [2, 0, 4, 1, 3]
    assert offset_from_decisions(SKEWS, ones) == pytest.approx(split, abs=1e-6 * PS)
    assert offset_from_decisions(SKEWS[shuffle], np.array(ones)[shuffle]) == pytest.approx(
        split, abs=1e-6 * PS)


@pytest.mark.parametrize("skews, ones", [
    (SKEWS, [0.0, 0.1, 0.2, 0.3, 0.4]),
    (SKEWS, [0.6, 0.7, 0.8, 0.9, 1.0]),
    (SKEWS[:1], [0.5]),
    (SKEWS, [0.0, 0.2]),
    (SKEWS, [0.0, 0.2, np.nan, 0.9, 1.0]),
], ids=["all zeros", "all ones", "one skew", "short fractions", "nan"])
def test_offset_from_decisions_garbled(skews, ones):
    with pytest.raises(MeasurementError):
        offset_from_decisions(skews, ones)
