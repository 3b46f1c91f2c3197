# ------------------------------------------------------------------------------
# test_phase_noise.py      Known answers of the jitter estimate
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from model import phase_noise as pn
from model.measure import MeasurementError

PS = 1e-12
FC = 1e-15


# ==============================================================================
# Integration
# ==============================================================================

def closed_form(level_dbc, corner, carrier, low, high):
    """rms jitter of L(f) = L0 (corner / f)^2 over [low, high]."""
    level = 10 ** (level_dbc / 10)
    return math.sqrt(2 * level * corner ** 2 * (1 / low - 1 / high)) / (2 * math.pi * carrier)


@pytest.mark.parametrize("per_decade", [2, 50])
def test_one_over_f_squared_known_answer(per_decade):
    offset = np.logspace(3, 9, 6 * per_decade + 1)
    level = -110 - 20 * np.log10(offset / 1e6)
    result = pn.jitter_from_phase_noise(offset, level, 4e9, 1e4, 62.5e6)
    expected = closed_form(-110, 1e6, 4e9, 1e4, 62.5e6)
    assert result == pytest.approx(expected, rel=1e-6)
    # sqrt(2e-11 * 1e12 * 1e-4) / (2 pi 4 GHz), worked by hand
    assert expected == pytest.approx(1.7794 * PS, rel=1e-4)


def test_one_over_f_squared_band_edges_count():
    offset = np.logspace(3, 9, 61)
    level = -110 - 20 * np.log10(offset / 1e6)
    wide = pn.jitter_from_phase_noise(offset, level, 4e9, 1e4, 62.5e6)
    narrow = pn.jitter_from_phase_noise(offset, level, 4e9, 4e4, 62.5e6)
    # 1/f^2 is dominated by the lower edge: a four times higher edge halves it
    assert narrow / wide == pytest.approx(closed_form(-110, 1e6, 4e9, 4e4, 62.5e6)
                                          / closed_form(-110, 1e6, 4e9, 1e4, 62.5e6), rel=1e-6)
    assert narrow / wide == pytest.approx(0.5, rel=0.01)


def test_flat_density_integrates_to_its_width():
    assert pn.integrate_power_law([1, 10, 100], [2.0, 2.0, 2.0], 5, 50) == pytest.approx(90.0)


def test_one_over_f_integrates_to_a_logarithm():
    frequency = np.array([1e3, 1e6])
    assert pn.integrate_power_law(frequency, 1e-3 / frequency, 1e3, 1e6) == \
        pytest.approx(1e-3 * math.log(1e3))


@pytest.mark.parametrize("low, high", [(1e2, 1e6), (1e4, 1e10)])
def test_integration_refuses_a_band_outside_the_grid(low, high):
    with pytest.raises(MeasurementError, match="outside"):
        pn.integrate_power_law(np.logspace(3, 9, 7), np.ones(7), low, high)


def test_integration_refuses_garbage():
    with pytest.raises(MeasurementError, match="nan"):
        pn.jitter_from_phase_noise([1e3, 1e6], [-100, float("nan")], 4e9, 1e3, 1e6)
    with pytest.raises(MeasurementError, match="positive"):
        pn.integrate_power_law([1e3, 1e6], [1.0, 0.0], 1e3, 1e6)


def test_welch_jitter_of_a_known_tone():
    rate = 125e6
    count = 2 ** 17
    time = np.arange(count) / rate
    tone = 0.8 * PS * np.sin(2 * np.pi * 1.0e6 * time)
    rms, _, _ = pn.welch_jitter(tone, rate, 1e4, 62.5e6)
    assert rms == pytest.approx(0.8 * PS / math.sqrt(2), rel=0.02)
    outside, _, _ = pn.welch_jitter(tone, rate, 5e6, 62.5e6)
    assert outside < 0.05 * PS


def test_welch_jitter_refuses_a_short_run():
    with pytest.raises(MeasurementError, match="too few"):
        pn.welch_jitter(np.zeros(1000), 125e6, 1e4, 62.5e6)


def fixed_spectrum(level, count, rate, random):
    """Sequence whose every bin holds exactly level(f), at random phases."""
    frequency = np.fft.rfftfreq(count, 1 / rate)
    amplitude = np.zeros_like(frequency)
    amplitude[1:] = np.sqrt(level(frequency[1:]) * count * rate / 2)
    spectrum = amplitude * np.exp(2j * np.pi * random.uniform(size=frequency.size))
    spectrum[-1] = amplitude[-1]
    return np.fft.irfft(spectrum, n=count)


def test_welch_jitter_reaches_the_band_edge_of_a_one_over_f_squared_spectrum():
    level = 1e-30
    exact = level * (1 / 1e4 - 1 / 62.5e6)
    random = np.random.default_rng(17)
    powers = [pn.welch_jitter(fixed_spectrum(lambda f: level / f ** 2, 2 ** 17, 125e6, random),
                              125e6, 1e4, 62.5e6)[0] ** 2 for _ in range(64)]
    # a segment of 2^14 starting at its 15.3 kHz bin gave 0.884 of this
    assert math.sqrt(np.mean(powers) / exact) == pytest.approx(1.0, abs=0.03)


def test_welch_segment_puts_four_bins_below_the_band():
    assert pn.welch_segment(2 ** 17, 125e6, 1e4) == 2 ** 16
    assert pn.welch_segment(2 ** 17, 125e6, 4e4) == 2 ** 14
    with pytest.raises(MeasurementError, match="too few"):
        pn.welch_segment(2 ** 16, 125e6, 1e4)


def test_welch_jitter_refuses_a_segment_that_misses_the_band_edge():
    with pytest.raises(MeasurementError, match="outside the spectrum"):
        pn.welch_jitter(np.random.default_rng(1).normal(size=2 ** 17), 125e6, 1e4, 62.5e6,
                        segment=2 ** 14)


# ==============================================================================
# Crossings and the ISF
# ==============================================================================

PERIOD = 250 * PS
STEP = 1.25 * PS


def test_crossings_of_a_sine():
    time = np.arange(0, 2e-9, STEP)
    times, directions = pn.crossings(time, np.sin(2 * np.pi * (time - 17 * PS) / PERIOD))
    rising = times[directions > 0]
    falling = times[directions < 0]
    assert rising[0] == pytest.approx(17 * PS, abs=1e-16)
    assert falling[0] == pytest.approx(17 * PS + PERIOD / 2, abs=1e-16)
    assert np.allclose(np.diff(rising), PERIOD, atol=1e-16)


TAIL = 1.65e-9                  # slow mode of the kick response
CYCLES = 3 + 1 / 12
KICKS = 6e-9 + PERIOD * (CYCLES * np.arange(12) + 0.5 / 12)


def odd_isf(phase):
    return 10.0 * np.sin(2 * np.pi * phase) - 3.0 * np.cos(2 * np.pi * phase) \
        + 1.5 * np.sin(6 * np.pi * phase)


def kicked_runs(h, charge, kicks, stop=16e-9, tail=0.0, drift=0.0):
    """Crossings of an unkicked sine and of the same sine whose phase steps by
    h(x) q at each kick, x taken on the kicked sine. A part tail of each step
    arrives with time constant TAIL, and drift adds an exponential of the
    same time constant to the period."""
    time = np.arange(0, stop, STEP)
    cycles = time / PERIOD - drift / PERIOD * TAIL / PERIOD * (1 - np.exp(-time / TAIL))
    delay, total = np.zeros_like(time), 0.0
    for moment in kicks:
        step = h(((moment - total) / PERIOD) % 1.0) * charge
        late = time >= moment
        delay[late] += step * (1 - tail * np.exp(-(time[late] - moment) / TAIL))
        total += step
    return (pn.crossings(time, np.sin(2 * np.pi * cycles)),
            pn.crossings(time, np.sin(2 * np.pi * (cycles - delay / PERIOD))))


def test_kick_sensitivities_give_back_an_odd_isf():
    reference, kicked = kicked_runs(odd_isf, 20 * FC, KICKS)
    phases, values, period = pn.kick_sensitivities(reference, kicked, KICKS, 20 * FC, 0.05 * PS)
    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert np.allclose(phases, (np.arange(12) + 0.5) / 12, atol=0.01)
    assert np.allclose(values, odd_isf(phases), atol=0.01)
    isf = pn.fit_isf(phases, values, 3, period)
    assert isf.dc == pytest.approx(0.0, abs=0.01)
    assert isf.b[1] == pytest.approx(10.0, abs=0.01) and isf.a[1] == pytest.approx(-3.0, abs=0.01)
    assert isf.b[3] == pytest.approx(1.5, abs=0.01)
    assert max(isf.even_terms().values()) < 0.01
    pn.check_odd(isf, 0.02)


@pytest.mark.parametrize("leads, even", [(0, 0.25), (2, 0.1)])
def test_kick_sensitivities_carry_a_slow_tail_into_the_next_window(leads, even):
    # A fifth of each step arrives with TAIL, and 0.13 of it is still to come
    # at the next kick. It moves each reading by up to 14 % of the peak, as a
    # lag that lowers the fundamental by 8 %, and the lead kicks at the last
    # phases, which the fit leaves out, give the first readings the same lag
    # as the later ones.
    kicks = np.concatenate((KICKS[0] - CYCLES * PERIOD * np.arange(leads, 0, -1), KICKS))
    reference, kicked = kicked_runs(odd_isf, 20 * FC, kicks, tail=0.2)
    phases, values, period = pn.kick_sensitivities(reference, kicked, kicks, 20 * FC, 0.05 * PS)
    isf = pn.fit_isf(phases[leads:], values[leads:], 3, period)
    assert 1.0 < np.max(np.abs(values[leads:] - odd_isf(phases[leads:]))) < 1.5
    assert max(isf.even_terms().values()) < even < 2 * max(isf.even_terms().values())
    assert 0.90 < isf.amplitude(1) / math.hypot(10, 3) < 0.93


def test_kick_sensitivities_sign_of_a_delay():
    reference, kicked = kicked_runs(lambda x: 5.0, 20 * FC, KICKS)
    _, values, _ = pn.kick_sensitivities(reference, kicked, KICKS, 20 * FC, 0.05 * PS)
    assert np.allclose(values, 5.0, rtol=1e-3)
    _, values, _ = pn.kick_sensitivities(reference, kicked, KICKS, -20 * FC, 0.05 * PS)
    assert np.allclose(values, -5.0, rtol=1e-3)
    # with the runs swapped, the kicks move the period of the run taken as unkicked
    with pytest.raises(MeasurementError, match="unkicked period moves by"):
        pn.kick_sensitivities(kicked, reference, KICKS, 20 * FC, 0.05 * PS)


def test_kick_sensitivities_refuse_an_unsettled_period():
    # 0.26 ps of period still to decay at the first kick, the same in both runs
    reference, kicked = kicked_runs(odd_isf, 20 * FC, KICKS, drift=10 * PS)
    with pytest.raises(MeasurementError, match="unkicked period moves by"):
        pn.kick_sensitivities(reference, kicked, KICKS, 20 * FC, 0.05 * PS)
    reference, kicked = kicked_runs(odd_isf, 20 * FC, KICKS, drift=10 * PS * math.exp(-2))
    pn.kick_sensitivities(reference, kicked, KICKS, 20 * FC, 0.05 * PS)


def test_kick_sensitivities_refuse_a_period_still_moving_at_the_next_kick():
    # nearly all of a 600 fs step arrives late, 0.08 ps a period at the next kick
    reference, kicked = kicked_runs(lambda x: 30.0, 20 * FC, KICKS, tail=0.9)
    with pytest.raises(MeasurementError, match="period after kick 0"):
        pn.kick_sensitivities(reference, kicked, KICKS, 20 * FC, 0.05 * PS)


def test_kick_sensitivities_refuse_runs_that_differ_before_the_first_kick():
    reference, kicked = kicked_runs(odd_isf, 20 * FC, KICKS)
    moved = (kicked[0] + np.where(kicked[0] < KICKS[0], 2e-15, 0.0), kicked[1])
    with pytest.raises(MeasurementError, match="before the first kick"):
        pn.kick_sensitivities(reference, moved, KICKS, 20 * FC, 0.05 * PS)


def test_kick_sensitivities_refuse_missing_or_garbled_runs():
    reference, kicked = kicked_runs(odd_isf, 20 * FC, KICKS)
    short, _ = kicked_runs(odd_isf, 20 * FC, [], stop=10e-9)
    with pytest.raises(MeasurementError, match="ends before"):
        pn.kick_sensitivities(short, kicked, KICKS, 20 * FC, 0.05 * PS)
    with pytest.raises(MeasurementError, match="does not span"):
        pn.kick_sensitivities(short, short, KICKS, 20 * FC, 0.05 * PS)
    with pytest.raises(MeasurementError, match="alternate"):
        pn.kick_sensitivities(reference, (kicked[0], -kicked[1]), KICKS, 20 * FC, 0.05 * PS)
    with pytest.raises(MeasurementError, match="crossings"):
        pn.kick_sensitivities(reference, (kicked[0][:2], kicked[1][:2]), KICKS, 20 * FC, 0.05 * PS)
    with pytest.raises(MeasurementError, match="nan"):
        pn.kick_sensitivities(reference, kicked, np.append(KICKS, np.nan), 20 * FC, 0.05 * PS)
    with pytest.raises(MeasurementError, match="do not increase"):
        pn.kick_sensitivities(reference, kicked, KICKS[::-1], 20 * FC, 0.05 * PS)
    with pytest.raises(MeasurementError, match="no whole period"):
        pn.kick_sensitivities(reference, kicked, KICKS[0] + 0.6 * PERIOD * np.arange(12),
                              20 * FC, 0.05 * PS)


def test_kick_sensitivities_refuse_a_flat_wave():
    time = np.arange(0, 11e-9, STEP)
    flat = pn.crossings(time, np.zeros_like(time))
    reference, _ = kicked_runs(odd_isf, 20 * FC, KICKS)
    with pytest.raises(MeasurementError, match="crossings"):
        pn.kick_sensitivities(reference, flat, KICKS, 20 * FC, 0.05 * PS)


def test_settled_start_of_a_decaying_period():
    # 0.4 ps decaying with TAIL reaches a band of 0.05 ps at TAIL ln 8
    (times, directions), _ = kicked_runs(odd_isf, 0.0, [], stop=25e-9, drift=0.4 * PS)
    settled = pn.settled_start(times, directions, 0.05 * PS)
    assert settled == pytest.approx(TAIL * math.log(8), abs=1.5 * PERIOD)
    with pytest.raises(MeasurementError, match="rising crossings"):
        pn.settled_start(times[:3], directions[:3], 0.05 * PS)


@pytest.mark.parametrize("dc, second", [(0.3, 0.1), (0.1, 0.3)])
def test_check_odd_refuses_a_dc_term_or_an_even_harmonic(dc, second):
    phases = (np.arange(12) + 0.5) / 12
    values = dc + 10 * np.sin(2 * np.pi * phases) + second * np.cos(4 * np.pi * phases)
    isf = pn.fit_isf(phases, values, 3, PERIOD)
    assert isf.even_terms()[0] == pytest.approx(dc) and isf.even_terms()[2] == pytest.approx(second)
    pn.check_odd(isf, 0.04)
    with pytest.raises(MeasurementError, match="DC term" if dc > second else "harmonic 2"):
        pn.check_odd(isf, 0.02)


def test_fit_isf_refuses_clustered_phases():
    with pytest.raises(MeasurementError, match="clustered"):
        pn.fit_isf(np.full(20, 0.25), np.ones(20), 4)


# ==============================================================================
# Noise sources
# ==============================================================================

def test_white_and_flicker_known_answer():
    frequency = np.logspace(3, 10, 36)
    white, flicker = pn.white_and_flicker(frequency, 4e-22 + 2e-15 / frequency)
    assert white == pytest.approx(4e-22, rel=1e-6)
    assert flicker == pytest.approx(2e-15, rel=1e-6)


FLAT_TANK = (np.array([1e6, 1e11]), np.array([1e-23, 1e-23]))


def flat_isf(value):
    return pn.fit_isf(np.arange(20) / 20, np.full(20, value), 2, PERIOD)


def test_oscillator_noise_known_answer():
    points = np.arange(16) / 16
    # uncorrelated p and n, so i_p - i_n carries the sum of both
    core = [((4e-22, 1e-15), (2e-22, 4e-15), (6e-22, 5e-15))] * 16
    noise = pn.oscillator_noise(flat_isf(3.0), flat_isf(2.0), points, core, *FLAT_TANK)
    # modes of (i_p -+ i_n)/2: S_dd = S_cc = 1.5e-22, cross (S_p - S_n)/4 = 0.5e-22
    assert noise.parts["core"][0] == pytest.approx(9 * 1.5e-22, rel=1e-6)
    assert noise.parts["cm"][0] == pytest.approx(4 * 1.5e-22 + 2 * 3 * 2 * 0.5e-22, rel=1e-6)
    assert noise.parts["tank"][0] == pytest.approx(9 * 1e-23, rel=1e-6)
    assert noise.white == pytest.approx(1.35e-21 + 1.2e-21 + 9e-23, rel=1e-6)
    assert noise.parts["core"][1] == pytest.approx(9 * 1.25e-15, rel=1e-6)
    assert noise.parts["cm"][1] == pytest.approx(4 * 1.25e-15, rel=1e-6)
    assert noise.frequency == pytest.approx(4e9)


def test_oscillator_noise_common_source_reaches_only_the_common_mode():
    points = np.arange(16) / 16
    # a footer's current reaches p and n alike, so i_p - i_n holds none of it
    core = [((1e-22, 2e-15), (1e-22, 2e-15), (1e-40, 1e-40))] * 16
    noise = pn.oscillator_noise(flat_isf(3.0), flat_isf(2.0), points, core, *FLAT_TANK)
    assert noise.parts["core"][0] == pytest.approx(0.0, abs=1e-30)
    assert noise.parts["cm"][0] == pytest.approx(4 * 1e-22, rel=1e-6)
    assert noise.parts["cm"][1] == pytest.approx(4 * 2e-15, rel=1e-6)
    swapped = pn.oscillator_noise(flat_isf(2.0), flat_isf(3.0), points, core, *FLAT_TANK)
    assert swapped.parts["cm"][0] == pytest.approx(9 * 1e-22, rel=1e-6)


def test_oscillator_noise_odd_isf_cancels_even_flicker():
    phases = np.arange(20) / 20
    isf = pn.fit_isf(phases, 10 * np.sin(2 * np.pi * phases), 2, PERIOD)
    points = np.arange(16) / 16
    core = [((0.0, 1e-15), (0.0, 1e-15), (0.0, 2e-15))] * 16
    noise = pn.oscillator_noise(isf, flat_isf(0.0), points, core,
                                np.array([1e6, 1e11]), np.array([1e-30, 1e-30]))
    assert noise.flicker < 1e-6 * 25 * 1e-15


def test_oscillator_noise_refuses_a_missing_sweep_and_unequal_periods():
    points = np.arange(16) / 16
    with pytest.raises(MeasurementError, match="p - n"):
        pn.oscillator_noise(flat_isf(3.0), flat_isf(2.0), points,
                            [((1e-22, 0.0), (1e-22, 0.0))] * 16, *FLAT_TANK)
    other = pn.fit_isf(np.arange(20) / 20, np.full(20, 2.0), 2, 1.1 * PERIOD)
    with pytest.raises(MeasurementError, match="periods"):
        pn.oscillator_noise(flat_isf(3.0), other, points,
                            [((1e-22, 0.0), (1e-22, 0.0), (2e-22, 0.0))] * 16, *FLAT_TANK)


def test_mode_noise_clips_a_cross_term_past_the_bound():
    # p and n fully correlated but fitted a little apart
    dd, cc, dc = pn.mode_noise(1.0, 1.0, -0.01)
    assert dd >= 0 and cc >= 0 and dc ** 2 <= dd * cc * (1 + 1e-9)
    assert pn.mode_noise(1.0, 0.0, 1.0) == pytest.approx((0.25, 0.25, 0.25))


def test_tank_current_noise_known_answer():
    # 4kT / 1.8 ohm at 27 C, about 9.6e-11 A/sqrt(Hz)
    density = pn.tank_current_noise([1e6, 1e9], [1.8, 1.8 + 1.8j], 27.0)
    assert math.sqrt(density[0]) == pytest.approx(9.596e-11, rel=1e-3)
    assert density[1] == pytest.approx(density[0] / 2, rel=1e-9)
    hot = pn.tank_current_noise([1e6, 1e9], [1.8, 1.8], 125.0)
    assert hot[0] / density[0] == pytest.approx(398.15 / 300.15, rel=1e-9)


@pytest.mark.parametrize("impedance, temperature, message", [
    ([1.8, -5.0], 27.0, "Re\\(Y\\)"),
    ([1.8, 0.0], 27.0, "zero"),
    ([1.8, float("nan")], 27.0, "finite"),
    ([1.8], 27.0, "finite"),
    ([1.8, 1.8], -300.0, "temperature"),
])
def test_tank_current_noise_refuses_garbage(impedance, temperature, message):
    with pytest.raises(MeasurementError, match=message):
        pn.tank_current_noise([1e6, 1e9], impedance, temperature)


def test_phase_noise_of_a_known_random_walk():
    noise = pn.OscillatorNoise(white=1e-19, flicker=0.0, frequency=4e9, parts={})
    # S_x = 1e-19 / (2 pi 1e6)^2, L = (2 pi 4e9)^2 S_x / 2
    expected = 10 * math.log10((2 * math.pi * 4e9) ** 2 * 1e-19 / (2 * math.pi * 1e6) ** 2 / 2)
    assert noise.phase_noise(1e6) == pytest.approx(expected)
    assert noise.phase_noise(2e6) == pytest.approx(expected - 6.0206, abs=1e-3)


def test_edge_jitter_of_a_flat_density():
    slope = 30e-3 / PS
    sigma = pn.edge_jitter(1e-16, 0.0, slope, 20 * PS, low=1e4)
    assert sigma == pytest.approx(math.sqrt(1e-16 * (25e9 - 1e4)) / slope, rel=1e-9)
    assert pn.edge_jitter(1e-16, 0.0, -slope, 20 * PS, low=1e4) == pytest.approx(sigma)
    # twice the edge time halves the bandwidth
    assert pn.edge_jitter(1e-16, 0.0, slope, 40 * PS) == pytest.approx(sigma / math.sqrt(2),
                                                                      rel=1e-6)


def test_edge_jitter_adds_flicker_as_a_logarithm():
    slope = 30e-3 / PS
    sigma = pn.edge_jitter(0.0, 1e-9, slope, 50 * PS, low=1e4)
    assert sigma == pytest.approx(math.sqrt(1e-9 * math.log(1e10 / 1e4)) / slope, rel=1e-9)


@pytest.mark.parametrize("white, flicker, slope, edge", [
    (1e-16, 0.0, 0.0, 20 * PS), (-1e-16, 0.0, 0.03 / PS, 20 * PS),
    (1e-16, 0.0, 0.03 / PS, 0.0), (1e-16, 0.0, 0.03 / PS, 1.0)])
def test_edge_jitter_refuses_garbage(white, flicker, slope, edge):
    with pytest.raises(MeasurementError):
        pn.edge_jitter(white, flicker, slope, edge)


def test_slope_at_a_known_ramp():
    time = np.arange(0, 200 * PS, 0.5 * PS)
    wave = np.clip((time - 50 * PS) / (40 * PS), 0, 1) * 1.2
    slope, edge = pn.slope_at(time, wave, 0.6)
    assert slope == pytest.approx(1.2 / (40 * PS), rel=1e-6)
    assert edge == pytest.approx(0.6 * 40 * PS, rel=1e-6)


def test_slope_at_refuses_the_wrong_edge():
    time = np.arange(0, 200 * PS, 0.5 * PS)
    falling = 1.2 - np.clip((time - 50 * PS) / (40 * PS), 0, 1) * 1.2
    with pytest.raises(MeasurementError, match="rising"):
        pn.slope_at(time, falling, 0.6)
    slope, _ = pn.slope_at(time, falling, 0.6, rising=False)
    assert slope < 0


# ==============================================================================
# Sequences and the linearised loop
# ==============================================================================

def test_shaped_noise_white_level():
    random = np.random.default_rng(3)
    sequence = pn.shaped_noise(lambda f: np.full_like(f, 2e-24), 2 ** 16, 125e6, random)
    assert np.var(sequence) == pytest.approx(2e-24 * 62.5e6, rel=0.05)


def test_shaped_noise_flicker_slope():
    random = np.random.default_rng(5)
    sequence = pn.shaped_noise(lambda f: 1e-20 / f, 2 ** 17, 125e6, random)
    _, frequency, density = pn.welch_jitter(sequence, 125e6, 1e4, 62.5e6)
    low = np.mean(density[(frequency > 1e5) & (frequency < 2e5)])
    high = np.mean(density[(frequency > 1e7) & (frequency < 2e7)])
    assert low / high == pytest.approx(100, rel=0.3)
    assert low == pytest.approx(1e-20 / 1.5e5, rel=0.3)


def test_oscillator_increments_are_a_random_walk():
    noise = pn.OscillatorNoise(white=1e-19, flicker=0.0, frequency=4e9, parts={})
    random = np.random.default_rng(11)
    steps = pn.oscillator_increments(noise, 2 ** 16, 8e-9, random)
    # variance a cycle of S/2 T for a one-sided rate density S
    assert np.var(steps) == pytest.approx(1e-19 * 8e-9 / 2, rel=0.05)


def linear_run(loop, count, sigma, random):
    """Time-domain linear loop with white detector noise."""
    noise = random.normal(0, sigma, count)
    error = np.zeros(count)
    word = 0.0
    codes = [0.0, 0.0]
    for n in range(count - 1):
        decision = loop.gain * (error[n] + noise[n])
        held = (1 - loop.delay) * codes[-1] + loop.delay * codes[-2]
        error[n + 1] = error[n] - loop.period / loop.frequency * held
        word += loop.integral * decision
        codes.append(loop.prop * decision + word)
    return error


def test_closed_loop_matches_a_time_domain_run():
    loop = pn.TrackingLoop(period=8e-9, frequency=4e9, prop=0.23e6, integral=0.47e6 / 64,
                           delay=0.133, sigma=0.8 * PS)
    noise = pn.OscillatorNoise(white=0.0, flicker=0.0, frequency=4e9, parts={})
    parts, _, _ = pn.closed_loop_parts(loop, noise, {"bbpd": 0.3 * PS}, 1e4, 62.5e6)
    run = linear_run(loop, 2 ** 17 + 4096, 0.3 * PS, np.random.default_rng(2))
    measured, _, _ = pn.welch_jitter(run[4096:], 125e6, 1e4, 62.5e6)
    assert parts["bbpd"] == pytest.approx(measured, rel=0.1)
    assert set(parts) == {"bbpd"}


def test_closed_loop_parts_name_each_oscillator_source_and_keep_a_negative_sign():
    loop = pn.TrackingLoop(period=8e-9, frequency=4e9, prop=0.23e6, integral=0.47e6 / 64,
                           delay=0.133, sigma=0.8 * PS)
    noise = pn.OscillatorNoise(white=3e-19, flicker=0.0, frequency=4e9,
                               parts={"core": (4e-19, 0.0), "cm": (-1e-19, 0.0),
                                      "tank": (0.0, 0.0)})
    parts, _, _ = pn.closed_loop_parts(loop, noise, {}, 1e4, 62.5e6)
    assert set(parts) == {"osc_core", "osc_cm", "osc_tank"}
    assert parts["osc_cm"] == pytest.approx(-parts["osc_core"] / 2, rel=1e-9)
    assert parts["osc_tank"] == 0.0


def test_closed_loop_tracks_the_detector_and_rejects_the_oscillator_in_band():
    loop = pn.TrackingLoop(period=8e-9, frequency=4e9, prop=0.23e6, integral=0.47e6 / 64,
                           delay=0.133, sigma=0.8 * PS)
    assert loop.detector_transfer(1e4) == pytest.approx(1.0, rel=0.01)
    assert loop.oscillator_transfer(1e4) < 1e-2 * loop.oscillator_transfer(30e6)


# ==============================================================================
# Oscillator noise in the sampled loop
# ==============================================================================

from model import sampled_loop                                   # noqa: E402
from model.oscillator_model import TYPICAL as TABLE              # noqa: E402


def open_errors(noise, cycles=40):
    parameters = sampled_loop.LoopParameters.from_mapping(sampled_loop.TYPICAL)
    codes = sampled_loop.Setting(6, 170, 16)
    on_target = 4e9 / TABLE.frequency(6, 170) - 1
    analog = sampled_loop.AnalogSide(parameters, TABLE, codes, -20 * PS,
                                     frequency_offset=on_target, oscillator_noise=noise)
    errors = []
    for _ in range(cycles):
        errors.append(analog.sample().error)
        analog.advance(codes)
    return np.array(errors)


@pytest.mark.parametrize("delay", [0.05 * PS, -0.05 * PS])
def test_oscillator_noise_delays_each_cycle(delay):
    quiet = open_errors(None)
    noisy = open_errors(np.full(40, delay))
    # each cycle's delay adds to every later divided edge
    assert np.allclose(noisy - quiet, delay * np.arange(40), rtol=1e-3, atol=1e-17)


def test_oscillator_noise_must_cover_the_run():
    with pytest.raises(sampled_loop.LoopError, match="ends before cycle 10"):
        open_errors(np.zeros(10), cycles=12)


@pytest.mark.parametrize("noise", [[0.0, float("nan")], [0.0, 1e-11], [[0.0]]])
def test_oscillator_noise_refuses_garbage(noise):
    with pytest.raises(sampled_loop.LoopError, match="oscillator noise"):
        open_errors(noise)
