# ------------------------------------------------------------------------------
# osc_measure.py      Resonance, loop gain and start-up measurements
# ------------------------------------------------------------------------------

import numpy as np

from model.measure import MeasurementError, crossings


# ==============================================================================
# AC data
# ==============================================================================

def read_ac(path, names):
    """Read an ngspice wrdata file of complex vectors written as real and imag.

    Each name stands for two vectors (real part, imaginary part), and wrdata
    writes a (frequency, value) column pair for every vector.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: cannot read AC data ({error})") from error
    if data.shape[0] < 3 or data.shape[1] != 4 * len(names):
        raise MeasurementError(
            f"{path}: expected {4 * len(names)} columns for {names}, found "
            f"{data.shape[1]} in {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: AC data holds nan or inf")
    freq = data[:, 0]
    if np.any(np.diff(freq) <= 0):
        raise MeasurementError(f"{path}: frequency axis is not increasing")
    values = {name: data[:, 4 * k + 1] + 1j * data[:, 4 * k + 3] for k, name in enumerate(names)}
    return freq, values


# ==============================================================================
# Resonance
# ==============================================================================

def resonance_q(freq, admittance, tune=None):
    """Peak frequency and Q of a one-port from its admittance.

    With tune given, a lossless capacitance (or inductance, if negative) is
    added at the port so that the port resonates at tune. Q is the peak
    frequency over the -3 dB width of the impedance magnitude.
    """
    freq = np.asarray(freq, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if freq.size < 3 or freq.shape != admittance.shape:
        raise MeasurementError("need equal frequency and admittance arrays of three or more points")
    if np.any(admittance.real <= 0):
        raise MeasurementError("port is not passive over the sweep")
    if tune is not None:
        if not freq[0] < tune < freq[-1]:
            raise MeasurementError(f"tuning frequency {tune:.4g} lies outside the sweep")
        susceptance = np.interp(tune, freq, admittance.imag)
        if susceptance < 0:
            admittance = admittance - 1j * susceptance * freq / tune
        else:
            admittance = admittance - 1j * susceptance * tune / freq
    magnitude = np.abs(1 / admittance)
    peak = int(np.argmax(magnitude))
    if peak == 0 or peak == freq.size - 1:
        raise MeasurementError("impedance peak lies at the edge of the sweep")
    half = magnitude[peak] / np.sqrt(2)
    below = np.nonzero(magnitude[:peak] < half)[0]
    above = np.nonzero(magnitude[peak:] < half)[0]
    if below.size == 0 or above.size == 0:
        raise MeasurementError("the -3 dB points lie outside the sweep")
    i = below[-1]
    low = np.interp(half, [magnitude[i], magnitude[i + 1]], [freq[i], freq[i + 1]])
    j = peak + above[0]
    high = np.interp(half, [magnitude[j], magnitude[j - 1]], [freq[j], freq[j - 1]])
    f0 = _vertex(freq, magnitude, peak)
    return f0, f0 / (high - low)


def _vertex(freq, magnitude, k):
    """Peak of a parabola through three points around index k."""
    f = freq[k - 1:k + 2]
    m = magnitude[k - 1:k + 2]
    denominator = m[0] - 2 * m[1] + m[2]
    if denominator == 0:
        return f[1]
    return f[1] + 0.5 * (f[2] - f[0]) / 2 * (m[0] - m[2]) / denominator


# ==============================================================================
# Start-up
# ==============================================================================

def loop_gain(freq, total, passive):
    """Small-signal loop gain of an oscillator at its operating point.

    total is the admittance of the whole oscillator at the tank port, passive
    that of the tank alone. At the frequency where the total susceptance
    crosses zero upward, the gain is the active part's negative conductance
    over the tank's conductance.
    """
    freq = np.asarray(freq, dtype=float)
    total = np.asarray(total, dtype=complex)
    passive = np.asarray(passive, dtype=complex)
    if freq.size < 3 or freq.shape != total.shape or freq.shape != passive.shape:
        raise MeasurementError("need equal frequency and admittance arrays of three or more points")
    b = total.imag
    rising = np.nonzero((b[:-1] < 0) & (b[1:] >= 0))[0]
    if rising.size != 1:
        raise MeasurementError(f"total susceptance crosses zero upward {rising.size} times, expected once")
    k = rising[0]
    share = -b[k] / (b[k + 1] - b[k])
    f0 = freq[k] + share * (freq[k + 1] - freq[k])
    active = (total - passive).real
    g_active = active[k] + share * (active[k + 1] - active[k])
    g_tank = passive.real[k] + share * (passive.real[k + 1] - passive.real[k])
    if g_tank <= 0:
        raise MeasurementError("tank conductance is not positive at resonance")
    return f0, -g_active / g_tank


def cycle_amplitudes(time, value):
    """Peak of |value| in each cycle between rising zero crossings."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    edges = crossings(time, value, 0.0, "rise")
    if edges.size < 3:
        raise MeasurementError(f"too few cycles ({edges.size} rising edges) to follow the amplitude")
    index = np.searchsorted(time, edges)
    return edges[:-1], np.array([np.max(np.abs(value[a:b])) for a, b in zip(index[:-1], index[1:])])


def startup(time, value, settle, tolerance=0.05):
    """Growth and final amplitude of an oscillation started from rest.

    Returns (growth, amplitude): the mean cycle peak after settle over the
    initial value, and that mean. Raises when the oscillation does not grow
    or when the cycle peaks after settle drift by more than tolerance.
    """
    value = np.asarray(value, dtype=float)
    if value.size == 0 or value[0] == 0:
        raise MeasurementError("no initial offset to grow from")
    starts, peaks = cycle_amplitudes(time, value)
    late = peaks[starts >= settle]
    if late.size < 3:
        raise MeasurementError("fewer than three cycles after the settling time")
    amplitude = float(np.mean(late))
    if (late.max() - late.min()) > tolerance * amplitude:
        raise MeasurementError(f"amplitude still moves by {(late.max() - late.min()) / amplitude:.1%} after settling")
    growth = amplitude / abs(value[0])
    if growth <= 1:
        raise MeasurementError("the oscillation did not grow")
    return growth, amplitude


def startup_time(time, value, amplitude, fraction=0.9):
    """Start of the first cycle from which every cycle peak stays above
    fraction of amplitude. Raises when the oscillation never gets there or
    starts there already."""
    if not amplitude > 0 or not 0 < fraction < 1:
        raise MeasurementError("amplitude must be positive and fraction between 0 and 1")
    starts, peaks = cycle_amplitudes(time, value)
    # the stretch before the first rising edge counts as a cycle of its own
    time = np.asarray(time, dtype=float)
    first = np.abs(np.asarray(value, dtype=float)[time < starts[0]])
    if first.size:
        starts = np.concatenate([[time[0]], starts])
        peaks = np.concatenate([[first.max()], peaks])
    low = np.nonzero(peaks < fraction * amplitude)[0]
    if low.size == 0:
        raise MeasurementError("the first cycle already reaches the amplitude, no start-up seen")
    if low[-1] == peaks.size - 1:
        raise MeasurementError(f"the last cycle stays below {fraction:.0%} of the amplitude")
    return float(starts[low[-1] + 1])


# ==============================================================================
# Band strips
# ==============================================================================

def port_extremes(ports):
    """Lowest and highest voltage over a set of strip ports, and the ports
    that reach them. ports maps a port name to its waveform."""
    if not ports:
        raise MeasurementError("no strip port to measure")
    low, high = None, None
    for name, value in ports.items():
        value = np.asarray(value, dtype=float)
        if value.size == 0 or not np.all(np.isfinite(value)):
            raise MeasurementError(f"strip port {name} has no finite samples")
        if low is None or value.min() < low[0]:
            low = (float(value.min()), name)
        if high is None or value.max() > high[0]:
            high = (float(value.max()), name)
    return low[0], high[0], low[1], high[1]


def time_mean(time, value):
    """Mean of value over time, weighted by the (uneven) time steps."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.shape != value.shape:
        raise MeasurementError("need equal time and value arrays of two or more points")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time axis is not increasing")
    step = np.diff(time)
    return float(np.sum(0.5 * (value[1:] + value[:-1]) * step) / (time[-1] - time[0]))


def clip(time, values, start, stop):
    """Samples from start to stop, with both ends interpolated onto the span."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("span lies outside the samples")
    inside = (time > start) & (time < stop)
    span = np.concatenate([[start], time[inside], [stop]])
    return span, [np.concatenate([[np.interp(start, time, v)], np.asarray(v, dtype=float)[inside],
                                  [np.interp(stop, time, v)]]) for v in values]


def channel_current(time, terminal, current, settle=None):
    """Conduction current of an open switch, and the power it takes.

    terminal is the voltage at one switch terminal and current the branch
    current in that terminal's leg. Over whole cycles, current into a
    capacitance (linear or not) from that terminal to any fixed node carries
    no mean power against the terminal's voltage, so the in-phase part of the
    current is conduction alone. The result is the rms of that part plus the
    magnitude of the mean current, and the mean power.
    """
    time = np.asarray(time, dtype=float)
    terminal = np.asarray(terminal, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != terminal.shape or time.shape != current.shape or time.size < 3:
        raise MeasurementError("time, voltage and current differ in length or are too short")
    if not (np.all(np.isfinite(terminal)) and np.all(np.isfinite(current))):
        raise MeasurementError("switch voltage or current is not finite")
    if settle is not None:
        keep = time >= settle
        time, terminal, current = time[keep], terminal[keep], current[keep]
    swing = terminal - np.mean(terminal)
    if np.ptp(swing) <= 0:
        raise MeasurementError("no swing at the switch terminal")
    edges = crossings(time, swing, 0.0, "rise")
    if edges.size < 2:
        raise MeasurementError(f"too few cycles ({edges.size} rising edges) at the switch terminal")
    time, (terminal, current) = clip(time, [terminal, current], edges[0], edges[-1])
    swing = terminal - time_mean(time, terminal)
    flow = current - time_mean(time, current)
    rms = np.sqrt(time_mean(time, swing ** 2))
    in_phase = abs(time_mean(time, flow * swing)) / rms
    return in_phase + abs(time_mean(time, current)), abs(time_mean(time, flow * swing))


# ==============================================================================
# Loaded tank
# ==============================================================================

def loaded_admittance(total, pair_gm):
    """Admittance of the tank with every load at the tank port, from that of
    the whole oscillator at rest.

    pair_gm lists the transconductances of the four pair devices. At the
    differential port the cross-coupled pair adds -(gm_n + gm_p)/2, which is
    a quarter of their sum, and everything else it adds stays in the tank.
    """
    gm = np.abs(np.asarray(pair_gm, dtype=float))
    if gm.size != 4 or not np.all(np.isfinite(gm)) or np.any(gm == 0):
        raise MeasurementError(f"need four finite, non-zero pair transconductances, got {list(gm)}")
    return np.asarray(total, dtype=complex) + gm.sum() / 4


def swing_q(q, conductance, amplitude, loss):
    """Q of a tank whose small-signal Q and port conductance are known, with
    a further loss at a differential peak amplitude.

    The tank's own loss at that amplitude is conductance * amplitude**2 / 2,
    and Q falls by the ratio of that loss to the whole.
    """
    if not (q > 0 and conductance > 0 and amplitude > 0):
        raise MeasurementError("Q, conductance and amplitude must be positive")
    if loss < 0:
        raise MeasurementError(f"negative loss {loss:.4g} W")
    tank = 0.5 * conductance * amplitude ** 2
    return q * tank / (tank + loss)
