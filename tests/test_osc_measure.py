# ------------------------------------------------------------------------------
# test_osc_measure.py      Known-answer and garbled-input cases for osc_measure
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from model.measure import MeasurementError
from model.osc_measure import (cycle_amplitudes, loop_gain, read_ac,
                               resonance_q, startup, startup_time)

GHZ = 1e9


def tank(freq, f0, q, resistance=100.0):
    """Admittance of a parallel RLC tank."""
    omega0 = 2 * np.pi * f0
    capacitance = q / (omega0 * resistance)
    inductance = 1 / (omega0 ** 2 * capacitance)
    omega = 2 * np.pi * freq
    return 1 / resistance + 1j * (omega * capacitance - 1 / (omega * inductance))


FREQ = np.linspace(2 * GHZ, 7 * GHZ, 2001)


# ==============================================================================
# Resonance
# ==============================================================================

@pytest.mark.parametrize("q", [5.0, 11.0])
def test_resonance_q_known_tank(q):
    f0, found = resonance_q(FREQ, tank(FREQ, 4 * GHZ, q))
    assert f0 == pytest.approx(4 * GHZ, rel=1e-3)
    assert found == pytest.approx(q, rel=0.02)


def test_resonance_q_tuned_from_above_and_below():
    # a lossless tuning element keeps the conductance, so Q = 2 pi f R C
    # rises by 5/4 with added capacitance and by 4/3.5 with added inductance
    f0, found = resonance_q(FREQ, tank(FREQ, 5 * GHZ, 10.0), tune=4 * GHZ)
    assert f0 == pytest.approx(4 * GHZ, rel=2e-3)
    assert found == pytest.approx(12.5, rel=0.03)
    f0, found = resonance_q(FREQ, tank(FREQ, 3.5 * GHZ, 10.0), tune=4 * GHZ)
    assert f0 == pytest.approx(4 * GHZ, rel=2e-3)
    assert found == pytest.approx(10.0 * 4 / 3.5, rel=0.03)


def test_resonance_q_rejects_bad_input():
    with pytest.raises(MeasurementError):
        resonance_q(FREQ, -tank(FREQ, 4 * GHZ, 10.0))
    with pytest.raises(MeasurementError):
        resonance_q(FREQ[:2], tank(FREQ[:2], 4 * GHZ, 10.0))
    with pytest.raises(MeasurementError):
        resonance_q(FREQ, tank(FREQ, 8 * GHZ, 10.0))
    with pytest.raises(MeasurementError):
        resonance_q(FREQ, tank(FREQ, 4 * GHZ, 10.0), tune=9 * GHZ)


# ==============================================================================
# Loop gain
# ==============================================================================

@pytest.mark.parametrize("gain", [0.5, 3.0])
def test_loop_gain_known_answer(gain):
    passive = tank(FREQ, 4 * GHZ, 8.0, resistance=80.0)
    total = passive - gain / 80.0
    f0, found = loop_gain(FREQ, total, passive)
    assert f0 == pytest.approx(4 * GHZ, rel=1e-3)
    assert found == pytest.approx(gain, rel=1e-3)


def test_loop_gain_sign_of_a_lossy_core():
    passive = tank(FREQ, 4 * GHZ, 8.0, resistance=80.0)
    _, found = loop_gain(FREQ, passive + 1 / 80.0, passive)
    assert found == pytest.approx(-1.0, rel=1e-3)


def test_loop_gain_rejects_bad_input():
    passive = tank(FREQ, 4 * GHZ, 8.0)
    with pytest.raises(MeasurementError):
        loop_gain(FREQ, -1j * np.ones_like(FREQ), passive)
    with pytest.raises(MeasurementError):
        loop_gain(FREQ[:-1], passive[:-1], passive)


# ==============================================================================
# Start-up
# ==============================================================================

def burst(growth_time, final, start=0.02, cycles=40, f0=4 * GHZ):
    time = np.arange(0, cycles / f0, 1.25e-12)
    envelope = final / (1 + (final / start - 1) * np.exp(-time / growth_time))
    return time, envelope * np.sin(2 * np.pi * f0 * time + 0.3)


def test_startup_growth_and_amplitude():
    time, value = burst(0.3e-9, 0.9)
    growth, amplitude = startup(time, value, settle=5e-9)
    assert amplitude == pytest.approx(0.9, rel=0.01)
    assert growth > 10


def test_cycle_amplitudes_follow_an_envelope():
    time, value = burst(0.3e-9, 0.9)
    starts, peaks = cycle_amplitudes(time, value)
    assert peaks[-1] > peaks[0]
    assert np.all(np.diff(starts) > 0)


def test_startup_rejects_decay_and_drift():
    time, value = burst(0.3e-9, 0.9)
    with pytest.raises(MeasurementError):
        startup(time, value[::-1].copy(), settle=5e-9)
    with pytest.raises(MeasurementError):
        startup(time, value, settle=0.5e-9)
    with pytest.raises(MeasurementError):
        startup(time, np.zeros_like(time), settle=1e-9)


@pytest.mark.parametrize("growth_time", [0.15e-9, 0.3e-9])
def test_startup_time_known_envelope(growth_time):
    # the logistic envelope reaches 0.9 of final at tau ln(9 (final/start - 1))
    final, start = 0.9, 0.02
    time, value = burst(growth_time, final, start=start)
    expected = growth_time * np.log(9 * (final / start - 1))
    found = startup_time(time, value, final)
    assert expected - 0.25e-9 <= found <= expected


def test_startup_time_rejects_no_growth():
    time, value = burst(0.3e-9, 0.9)
    with pytest.raises(MeasurementError):
        startup_time(time, value, 2.0)
    with pytest.raises(MeasurementError):
        startup_time(time, 0.9 * np.sin(2 * np.pi * 4 * GHZ * time + 0.3), 0.9)
    with pytest.raises(MeasurementError):
        startup_time(time, value, -0.9)
    with pytest.raises(MeasurementError):
        startup_time(time[:100], value[:100], 0.9)


# ==============================================================================
# AC input
# ==============================================================================

def test_read_ac_pairs_columns(tmp_path):
    freq = np.linspace(1e9, 2e9, 5)
    z = (1 + 2j) * freq / 1e9
    path = tmp_path / "ac.dat"
    np.savetxt(path, np.column_stack([freq, z.real, freq, z.imag]))
    read_freq, values = read_ac(path, ["z"])
    assert np.allclose(read_freq, freq)
    assert np.allclose(values["z"], z)


def test_read_ac_rejects_garbled(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text("1 2 3\n4 5 6\n")
    with pytest.raises(MeasurementError):
        read_ac(path, ["z"])
    with pytest.raises(MeasurementError):
        read_ac(tmp_path / "missing.dat", ["z"])
