# ------------------------------------------------------------------------------
# test_osc_measure.py      Known-answer and garbled-input cases for osc_measure
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from model.measure import MeasurementError
from model.osc_measure import (channel_current, cycle_amplitudes,
                               loaded_admittance, loop_gain, port_extremes,
                               read_ac, resonance_q, startup, startup_time,
                               swing_q, time_mean)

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


# ==============================================================================
# Band strips
# ==============================================================================

def strip_wave(low, high, f0=4 * GHZ, cycles=8):
    time = np.arange(0, cycles / f0, 1e-12)
    middle, half = 0.5 * (high + low), 0.5 * (high - low)
    return time, middle + half * np.sin(2 * np.pi * f0 * time)


def test_port_extremes_known_ports():
    _, deep = strip_wave(-0.54, 0.63)
    _, shallow = strip_wave(-0.33, 0.37)
    low, high, low_port, high_port = port_extremes({"bw6": shallow, "bw12": deep})
    assert low == pytest.approx(-0.54, abs=1e-3)
    assert high == pytest.approx(0.63, abs=1e-3)
    assert (low_port, high_port) == ("bw12", "bw12")


def test_port_extremes_in_both_orders():
    # the lowest and the highest port differ, and the order given must not matter
    _, lower = strip_wave(-0.50, 0.20)
    _, higher = strip_wave(-0.10, 0.70)
    for ports in ({"bw1": lower, "bw2": higher}, {"bw2": higher, "bw1": lower}):
        low, high, low_port, high_port = port_extremes(ports)
        assert low == pytest.approx(-0.50, abs=1e-3)
        assert high == pytest.approx(0.70, abs=1e-3)
        assert (low_port, high_port) == ("bw1", "bw2")


def test_port_extremes_rejects_bad_input():
    with pytest.raises(MeasurementError):
        port_extremes({})
    with pytest.raises(MeasurementError):
        port_extremes({"bw0": np.array([])})
    with pytest.raises(MeasurementError):
        port_extremes({"bw0": np.array([0.1, np.nan])})


def test_time_mean_weights_uneven_steps():
    # 1 for the first 3 ps and 0 for the last 1 ps gives 3/4, not the
    # sample mean of 2/3 or 1/2
    time = np.array([0.0, 1e-12, 3e-12, 3.5e-12, 4e-12])
    value = np.array([1.0, 1.0, 1.0, 0.0, 0.0])
    assert time_mean(time, value) == pytest.approx((3.0 + 0.25) / 4, rel=1e-9)
    with pytest.raises(MeasurementError):
        time_mean(time[::-1], value)
    with pytest.raises(MeasurementError):
        time_mean(time[:1], value[:1])


def switch_wave(resistance, capacitance, offset=0.0, cycles=8):
    """One switch terminal at 0.25 V peak and 4 GHz, the other in antiphase,
    with a channel of the given resistance, a capacitance from the terminal
    to ground, and a mean leak. Returns time, terminal voltage and current."""
    time = np.arange(0, cycles / (4 * GHZ) + 1e-12, 0.3e-12)
    omega = 2 * np.pi * 4 * GHZ
    terminal = 1.2 + 0.25 * np.sin(omega * time)
    current = 0.5 * np.sin(omega * time) / resistance + capacitance * 0.25 * omega * np.cos(omega * time) + offset
    return time, terminal, current


def test_channel_current_known_resistor():
    # 0.5 V peak across 10 kohm is 35.4 uA rms, and the terminal's half of
    # the swing takes 6.25 uW
    current, power = channel_current(*switch_wave(10e3, 0.0))
    assert current == pytest.approx(0.5 / np.sqrt(2) / 10e3, rel=0.01)
    assert power == pytest.approx(0.25 * 0.5 / 2 / 10e3, rel=0.01)


def test_channel_current_ignores_capacitive_current():
    # 1 pF at 4 GHz carries 6.3 mA peak, which must not show, while a
    # 100 kohm channel beside it still reads 3.5 uA
    found, _ = channel_current(*switch_wave(100e3, 1e-12))
    assert found == pytest.approx(0.5 / np.sqrt(2) / 100e3, rel=0.05)
    alone, _ = channel_current(*switch_wave(1e15, 1e-12))
    assert alone < 0.1e-6


def test_channel_current_sign_free_and_adds_mean():
    # the leg's orientation flips the current, the figure must not change,
    # and a 3 uA leak adds to the in-phase part
    time, terminal, current = switch_wave(100e3, 0.5e-12, offset=3e-6)
    up = channel_current(time, terminal, current)
    down = channel_current(time, terminal, -current)
    assert up[0] == pytest.approx(down[0], rel=1e-6)
    assert up[0] == pytest.approx(0.5 / np.sqrt(2) / 100e3 + 3e-6, rel=0.02)


def test_channel_current_rejects_bad_input():
    time, terminal, current = switch_wave(10e3, 0.0)
    with pytest.raises(MeasurementError):
        channel_current(time, terminal[:-1], current)
    with pytest.raises(MeasurementError):
        channel_current(time, terminal, np.full_like(current, np.nan))
    with pytest.raises(MeasurementError):
        channel_current(time, np.ones_like(terminal), current)
    with pytest.raises(MeasurementError):
        channel_current(time[:300], terminal[:300], current[:300])


# ==============================================================================
# Loaded tank
# ==============================================================================

def test_loaded_admittance_takes_out_the_pair():
    # a tank of Q 8 at 80 ohm with a pair of gm_n 20 mS and gm_p 12 mS:
    # the pair adds -16 mS, and the loaded tank comes back with Q 8
    passive = tank(FREQ, 4 * GHZ, 8.0, resistance=80.0)
    total = passive - (20e-3 + 12e-3) / 2
    loaded = loaded_admittance(total, [20e-3, 20e-3, -12e-3, -12e-3])
    assert np.allclose(loaded, passive)
    assert resonance_q(FREQ, loaded)[1] == pytest.approx(8.0, rel=0.02)
    _, gain = loop_gain(FREQ, total, loaded)
    assert gain == pytest.approx(16e-3 * 80.0, rel=1e-3)


def test_loaded_admittance_rejects_bad_input():
    total = tank(FREQ, 4 * GHZ, 8.0)
    with pytest.raises(MeasurementError):
        loaded_admittance(total, [1e-3, 1e-3, 1e-3])
    with pytest.raises(MeasurementError):
        loaded_admittance(total, [1e-3, 1e-3, 0.0, 1e-3])
    with pytest.raises(MeasurementError):
        loaded_admittance(total, [1e-3, 1e-3, np.nan, 1e-3])


@pytest.mark.parametrize("loss, expected", [(0.0, 10.0), (0.5e-3, 10.0 / 1.5), (1.5e-3, 4.0)])
def test_swing_q_known_losses(loss, expected):
    # 2 mS at 1.0 V peak loses 1 mW in the tank
    assert swing_q(10.0, 2e-3, 1.0, loss) == pytest.approx(expected, rel=1e-9)


def test_swing_q_rejects_bad_input():
    with pytest.raises(MeasurementError):
        swing_q(10.0, 2e-3, 1.0, -1e-6)
    with pytest.raises(MeasurementError):
        swing_q(10.0, 0.0, 1.0, 0.0)
    with pytest.raises(MeasurementError):
        swing_q(-1.0, 2e-3, 1.0, 0.0)
