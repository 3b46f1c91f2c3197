# ------------------------------------------------------------------------------
# phase_noise.py     Jitter estimate from sensitivities and device noise
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np
from scipy import signal

from model.measure import MeasurementError


def _array(name, values, minimum=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < minimum:
        raise MeasurementError(f"{name} needs at least {minimum} values, not {array.size}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds nan or inf")
    return array


# ==============================================================================
# Crossings
# ==============================================================================

def crossings(time, wave, level=0.0):
    """Times and directions (+1 rising, -1 falling) of every crossing of level,
    each placed by a cubic through the four samples around it."""
    time = _array("time", time, 4)
    wave = _array("wave", wave, 4) - level
    if time.size != wave.size:
        raise MeasurementError(f"time has {time.size} samples and the wave {wave.size}")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")

    above = wave >= 0
    found = np.nonzero(above[1:] != above[:-1])[0]
    times, directions = [], []
    for k in found:
        if k < 1 or k + 2 >= wave.size:
            continue
        span = time[k - 1:k + 3] - time[k]
        fit = np.polyfit(span, wave[k - 1:k + 3], 3)
        roots = np.roots(fit)
        width = time[k + 1] - time[k]
        real = [root.real for root in roots
                if abs(root.imag) < 1e-6 * width and -1e-9 * width <= root.real <= width * (1 + 1e-9)]
        if real:
            times.append(time[k] + min(real, key=lambda root: abs(root - width / 2)))
        else:
            times.append(time[k] - wave[k] * width / (wave[k + 1] - wave[k]))
        directions.append(1 if wave[k + 1] > wave[k] else -1)
    return np.array(times), np.array(directions, dtype=int)


# ==============================================================================
# Impulse sensitivity function
# ==============================================================================

@dataclass(frozen=True)
class Isf:
    """Delay of the tank's crossings per charge injected into p and out of n,
    against the phase at the kick in cycles from a rising crossing of p - n.

    h(x) = a[0] + sum_k a[k] cos(2 pi k x) + b[k] sin(2 pi k x), in s/C.
    """

    a:         tuple
    b:         tuple
    period:    float          # s
    phases:    tuple          # cycles, one per kick
    values:    tuple          # s/C, one per kick
    residual:  float          # s/C rms, kicks against the fit

    def __call__(self, phase):
        phase = np.asarray(phase, dtype=float)
        total = np.full_like(phase, self.a[0])
        for k in range(1, len(self.a)):
            total = total + self.a[k] * np.cos(2 * np.pi * k * phase) \
                + self.b[k] * np.sin(2 * np.pi * k * phase)
        return total

    @property
    def dc(self):
        return self.a[0]

    @property
    def rms(self):
        return math.sqrt(self.a[0] ** 2 + sum((a * a + b * b) / 2
                                              for a, b in zip(self.a[1:], self.b[1:])))

    def amplitude(self, k):
        """Peak of harmonic k, or the magnitude of the DC term for k = 0."""
        return abs(self.a[0]) if k == 0 else math.hypot(self.a[k], self.b[k])

    def even_terms(self):
        """DC and even harmonics by order, which an odd ISF holds at zero."""
        return {k: self.amplitude(k) for k in range(0, len(self.a), 2)}

    def harmonic_power(self, k):
        """Mean square weight of the noise near k times the oscillation frequency."""
        if k == 0:
            return self.a[0] ** 2
        return (self.a[k] ** 2 + self.b[k] ** 2) / 2


def fit_isf(phases, values, harmonics=4, period=1.0):
    phases = _array("kick phases", phases, 2 * harmonics + 2)
    values = _array("kick sensitivities", values, phases.size)
    if values.size != phases.size:
        raise MeasurementError(f"{phases.size} phases against {values.size} sensitivities")
    columns = [np.ones_like(phases)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * k * phases), np.sin(2 * np.pi * k * phases)]
    matrix = np.column_stack(columns)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise MeasurementError("kick phases too clustered to fit the ISF harmonics")
    solution, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    residual = float(np.sqrt(np.mean((matrix @ solution - values) ** 2)))
    a = (solution[0],) + tuple(solution[1::2])
    b = (0.0,) + tuple(solution[2::2])
    return Isf(tuple(float(x) for x in a), tuple(float(x) for x in b), float(period),
               tuple(phases), tuple(values), residual)


def settled_start(times, directions, tolerance):
    """First rising crossing from which every later period of the run lies
    within a band of tolerance."""
    rising = _array("crossing times", times, 1)[np.asarray(directions) > 0]
    if rising.size < 3:
        raise MeasurementError(f"only {rising.size} rising crossings of p - n")
    periods = np.diff(rising)
    high = np.maximum.accumulate(periods[::-1])[::-1]
    low = np.minimum.accumulate(periods[::-1])[::-1]
    inside = np.nonzero(high - low <= tolerance)[0]
    return float(rising[inside[0]])


def _paired(reference, kicked):
    """Delay of each crossing of the kicked run against the same crossing of
    the unkicked run, with the crossings' times and directions."""
    times, directions = (np.asarray(part) for part in reference)
    kicked_times, kicked_directions = (np.asarray(part) for part in kicked)
    if kicked_times.size < 4:
        raise MeasurementError(f"only {kicked_times.size} crossings of p - n in the kicked run")
    if times.size < kicked_times.size or times[kicked_times.size - 1] < kicked_times[-1] - 1e-10:
        raise MeasurementError("the unkicked run ends before the kicked run")
    times, directions = times[:kicked_times.size], directions[:kicked_times.size]
    if np.any(directions != kicked_directions):
        raise MeasurementError("the two runs' crossings do not alternate alike")
    delays = kicked_times - times
    quarter = np.min(np.diff(times)) / 2
    if np.any(np.abs(delays) >= quarter):
        raise MeasurementError(f"a kick moved a crossing by {np.max(np.abs(delays)) * 1e12:.1f} ps, "
                               f"a quarter period or more")
    return times, directions, delays


def check_odd(isf, bound):
    """Refuses an ISF whose DC or even harmonic exceeds bound times its
    fundamental."""
    if len(isf.a) < 2:
        raise MeasurementError("the ISF holds no fundamental")
    limit = bound * isf.amplitude(1)
    for order, value in isf.even_terms().items():
        if not value <= limit:
            name = "DC term" if order == 0 else f"harmonic {order}"
            raise MeasurementError(f"the differential ISF's {name} is {value:.3g} s/C, more than "
                                   f"{bound:g} of its fundamental ({isf.amplitude(1):.3g} s/C)")


def kick_sensitivities(reference, kicked, kick_times, charge, tolerance, agreement=1e-15,
                       guard=10e-12):
    """Phase at each kick and the delay of the crossings per charge.

    reference and kicked are the (times, directions) of the crossings of
    p - n in the unkicked run and in the kicked run of the same deck. Each
    kick's delay is the change of the delay against the unkicked run between
    the ends of the windows before and after it. A window ends guard before
    the next kick, the last one as long after its kick as the one before,
    and its end is the mean of its last rising and last falling crossing.
    The phase is taken in cycles from the kicked run's rising crossing
    before the kick.

    The runs must agree before the first kick, the unkicked period must hold
    within tolerance from the period before the first kick to the end of the
    kicked run, and the kicked run's last period in every window must lie
    within tolerance of the unkicked one. Returns (phases, s/C, mean period).
    """
    kick_times = _array("kick times", kick_times, 2)
    if np.any(np.diff(kick_times) <= 0):
        raise MeasurementError("kick times do not increase")
    if not charge:
        raise MeasurementError("kick charge must not be zero")
    times, directions, delays = _paired(reference, kicked)
    rising = times[directions > 0]
    if rising.size < 3 or not rising[0] < kick_times[0] or not times[-1] > kick_times[-1]:
        raise MeasurementError("the kicked run does not span the kicks")

    before = times < kick_times[0]
    if np.any(np.abs(delays[before]) > agreement):
        raise MeasurementError(f"the runs differ by {np.max(np.abs(delays[before])) * 1e15:.2f} fs "
                               f"before the first kick")

    # settling of the unkicked run from the period before the first kick
    first = np.searchsorted(rising, kick_times[0]) - 2
    if first < 0:
        raise MeasurementError("no whole period before the first kick")
    periods = np.diff(rising[first:])
    spread = float(np.max(periods) - np.min(periods))
    if spread > tolerance:
        raise MeasurementError(f"the unkicked period moves by {spread * 1e12:.3f} ps from the "
                               f"first kick on, more than {tolerance * 1e12:.3f} ps")

    kicked_times = times + delays
    ends = np.append(kick_times, 2 * kick_times[-1] - kick_times[-2])
    if kicked_times[-1] < ends[-1] - guard:
        raise MeasurementError("the kicked run ends before the last kick's window")
    readings = []
    for window, (start, end) in enumerate(zip(np.concatenate(([times[0]], kick_times)), ends)):
        inside = (kicked_times > start) & (kicked_times < end - guard)
        up = np.nonzero(inside & (directions > 0))[0]
        down = np.nonzero(inside & (directions < 0))[0]
        name = "the first kick" if window == 0 else f"kick {window - 1}"
        if up.size < 2 or down.size < 1:
            raise MeasurementError(f"the window {'before' if window == 0 else 'after'} "
                                   f"{name} holds no whole period")
        if window:
            moved = (kicked_times[up[-1]] - kicked_times[up[-2]]) - (times[up[-1]] - times[up[-2]])
            if abs(moved) > tolerance:
                raise MeasurementError(f"the period after {name} is {moved * 1e12:.3f} ps off the "
                                       f"unkicked run at the next kick, more than "
                                       f"{tolerance * 1e12:.3f} ps")
        readings.append((delays[up[-1]] + delays[down[-1]]) / 2)

    # phase of the kicked tank, which the earlier kicks have moved
    shifted = kicked_times[directions > 0]
    latest = np.searchsorted(shifted, kick_times) - 1
    phases = (kick_times - shifted[latest]) / (rising[latest + 1] - rising[latest])
    period = float(np.mean(periods))
    return phases, np.diff(readings) / charge, period


# ==============================================================================
# Noise spectra
# ==============================================================================

def white_and_flicker(frequency, density, top=1e9):
    """Fits S(f) = W + K / f to a current or voltage density squared below top.

    Weighted by 1/S, so every decade counts alike. Returns (W, K)."""
    frequency = _array("frequency", frequency, 2)
    density = _array("noise density", density, frequency.size)
    keep = frequency <= top
    if np.count_nonzero(keep) < 2:
        raise MeasurementError(f"fewer than two noise points at or below {top:.3g} Hz")
    if np.any(density[keep] <= 0):
        raise MeasurementError("noise density of zero or less")
    frequency, density = frequency[keep], density[keep]
    matrix = np.column_stack((1 / density, 1 / (frequency * density)))
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(density), rcond=None)
    return max(float(white), 0.0), max(float(flicker), 0.0)


def interpolate_log(frequency, density, at):
    frequency = _array("frequency", frequency, 2)
    density = _array("noise density", density, frequency.size)
    if np.any(density <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("noise density must be positive on increasing frequencies")
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if np.any(at < frequency[0]) or np.any(at > frequency[-1]):
        raise MeasurementError(f"frequency {at} outside the noise sweep "
                               f"{frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(density)))


BOLTZMANN = 1.380649e-23


@dataclass(frozen=True)
class OscillatorNoise:
    """Time deviation of the free-running oscillator, dx/dt = white + flicker / f.

    white in 1/Hz and flicker dimensionless, both one-sided. parts maps each
    source to its (white, flicker) pair, and the pairs add to the totals."""

    white:       float
    flicker:     float
    frequency:   float        # Hz, oscillation
    parts:       dict         # (white, flicker) by source

    def rate_density(self, offset, source=None):
        offset = np.asarray(offset, dtype=float)
        white, flicker = (self.white, self.flicker) if source is None else self.parts[source]
        return white + flicker / offset

    def time_density(self, offset):
        """One-sided S_x(f) in s^2/Hz."""
        offset = np.asarray(offset, dtype=float)
        return self.rate_density(offset) / (2 * np.pi * offset) ** 2

    def phase_noise(self, offset):
        """L(f) in dBc/Hz."""
        return 10 * np.log10((2 * np.pi * self.frequency) ** 2 * self.time_density(offset) / 2)

    def share(self, source):
        """Fraction of the white level from one source."""
        return self.parts[source][0] / self.white


def tank_current_noise(frequency, impedance, temperature):
    """4kT Re(Y) in A^2/Hz of the tank seen across p and n, from its
    impedance in ohm (complex) at each frequency."""
    frequency = _array("frequency", frequency, 2)
    impedance = np.asarray(impedance, dtype=complex)
    if impedance.shape != frequency.shape or not np.all(np.isfinite(impedance)):
        raise MeasurementError("one finite tank impedance is needed at each frequency")
    if np.any(impedance == 0):
        raise MeasurementError("tank impedance of zero")
    if not -273.15 < temperature < 500:
        raise MeasurementError(f"temperature {temperature!r} C is out of range")
    conductance = np.real(1 / impedance)
    if np.any(conductance <= 0):
        worst = frequency[int(np.argmin(conductance))]
        raise MeasurementError(f"the passive tank shows Re(Y) of zero or less at {worst:.3g} Hz")
    return 4 * BOLTZMANN * (temperature + 273.15) * conductance


def mode_noise(node_p, node_n, difference):
    """Differential and common-mode parts of the core's noise at one point.

    node_p and node_n are the densities of the short-circuit currents at p
    and at n, difference that of i_p - i_n. The modes are i_d = (i_p - i_n)/2,
    which a differential kick weighs, and i_c = (i_p + i_n)/2, which a
    common-mode kick weighs. Returns (S_dd, S_cc, S_dc), the last the real
    cross density, limited to what a positive matrix allows, because three
    fitted sweeps can leave it a rounding error outside."""
    dd = difference / 4
    cc = (2 * node_p + 2 * node_n - difference) / 4
    dc = (node_p - node_n) / 4
    values, vectors = np.linalg.eigh(np.array([[dd, dc], [dc, cc]]))
    matrix = vectors @ np.diag(np.maximum(values, 0.0)) @ vectors.T
    return float(matrix[0, 0]), float(matrix[1, 1]), float(matrix[0, 1])


def oscillator_noise(isf, cm_isf, points, core, tank_frequency, tank_density):
    """Combines both ISFs with the core's noise at points along the cycle
    and the tank's stationary noise.

    points are the phases of the bias points in cycles. core holds, for each
    point, the (W, K) pairs of the short-circuit current at p, at n and of
    i_p - i_n. isf weighs the differential mode and cm_isf the common mode.
    The white parts add in power over the cycle. Each mode's flicker is one
    source modulated along the cycle, so it adds in amplitude with its ISF,
    and the two modes' flicker are taken as independent. The tank's noise is
    taken at each harmonic that the differential ISF weights.
    """
    points = _array("bias point phases", points, 2)
    if len(core) != points.size:
        raise MeasurementError(f"{len(core)} core noise points for {points.size} bias points")
    if not math.isclose(isf.period, cm_isf.period, rel_tol=1e-3):
        raise MeasurementError(f"the ISFs hold periods of {isf.period:.4g} and {cm_isf.period:.4g} s")
    differential, common = isf(points), cm_isf(points)

    white, flicker = [], []
    for point in core:
        if len(point) != 3 or any(len(pair) != 2 for pair in point):
            raise MeasurementError("each core noise point needs (W, K) at p, at n and of p - n")
        (white_p, flicker_p), (white_n, flicker_n), (white_d, flicker_d) = point
        white.append(mode_noise(white_p, white_n, white_d))
        flicker.append(mode_noise(flicker_p, flicker_n, flicker_d))
    white, flicker = np.array(white), np.array(flicker)

    core_white = float(np.mean(differential ** 2 * white[:, 0]))
    cm_white = float(np.mean(common ** 2 * white[:, 1] + 2 * differential * common * white[:, 2]))
    core_flicker = float(np.mean(differential * np.sqrt(flicker[:, 0])) ** 2)
    cm_flicker = float(np.mean(common * np.sqrt(flicker[:, 1])) ** 2)

    period = isf.period
    tank_white = 0.0
    for k in range(len(isf.a)):
        at = max(k / period, tank_frequency[0])
        tank_white += isf.harmonic_power(k) * float(interpolate_log(tank_frequency, tank_density, at)[0])

    # The common mode's cross term with the differential one can be negative,
    # so its part is signed and only the total must be positive.
    parts = {"core": (core_white, core_flicker), "cm": (cm_white, cm_flicker),
             "tank": (tank_white, 0.0)}
    total = sum(pair[0] for pair in parts.values())
    if not total > 0:
        raise MeasurementError(f"oscillator white noise of {total:.3g} /Hz is not positive")
    return OscillatorNoise(total, sum(pair[1] for pair in parts.values()), 1 / period, parts)


# ==============================================================================
# Edge jitter
# ==============================================================================

def edge_jitter(white, flicker, slope, edge_time, low=1e4):
    """rms jitter of an edge from the noise referred to the block's input.

    The density W + K / f (V^2/Hz) is integrated from low to the edge's own
    bandwidth, 1 / (2 edge_time), and divided by the input slope at the
    crossing."""
    if not slope or not math.isfinite(slope):
        raise MeasurementError(f"edge slope must be finite and non-zero, not {slope!r}")
    if not edge_time > 0:
        raise MeasurementError(f"edge time must be positive, not {edge_time!r}")
    if not (white >= 0 and flicker >= 0):
        raise MeasurementError(f"noise levels must be zero or more, not {white!r} and {flicker!r}")
    top = 1 / (2 * edge_time)
    if not top > low:
        raise MeasurementError(f"edge bandwidth {top:.3g} Hz lies below {low:.3g} Hz")
    variance = white * (top - low) + flicker * math.log(top / low)
    return math.sqrt(variance) / abs(slope)


def slope_at(time, wave, level, rising=True):
    """Slope and 20-80 % edge time at the first crossing of level."""
    time = _array("time", time, 3)
    wave = _array("wave", wave, time.size)
    low, high = float(np.min(wave)), float(np.max(wave))
    if not low < level < high:
        raise MeasurementError(f"the wave never crosses {level:.3g}")
    sign = 1 if rising else -1
    found = np.nonzero((sign * (wave[:-1] - level) < 0) & (sign * (wave[1:] - level) >= 0))[0]
    if not found.size:
        raise MeasurementError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g}")
    k = int(found[0])
    slope = (wave[k + 1] - wave[k]) / (time[k + 1] - time[k])
    swing = high - low
    first = low + 0.2 * swing if rising else high - 0.2 * swing
    last = low + 0.8 * swing if rising else high - 0.8 * swing
    edge = abs(last - first) / abs(slope)
    return float(slope), float(edge)


# ==============================================================================
# Integration
# ==============================================================================

def integrate_power_law(frequency, density, low, high):
    """Integral of a density known on a grid, log-log interpolated, so that
    each power-law segment is integrated exactly."""
    frequency = _array("frequency", frequency, 2)
    density = _array("density", density, frequency.size)
    if np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
        raise MeasurementError("density must be positive on increasing frequencies")
    if not frequency[0] <= low < high <= frequency[-1]:
        raise MeasurementError(f"band {low:.3g} to {high:.3g} Hz lies outside the grid "
                               f"{frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    edges = np.unique(np.concatenate(([low, high], frequency[(frequency > low) & (frequency < high)])))
    values = interpolate_log(frequency, density, edges)
    total = 0.0
    for f1, f2, s1, s2 in zip(edges[:-1], edges[1:], values[:-1], values[1:]):
        exponent = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(exponent + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return total


def jitter_from_phase_noise(offset, phase_noise_dbc, carrier, low, high):
    """rms time jitter in s of a carrier with L(f) in dBc/Hz over [low, high]."""
    if not carrier > 0:
        raise MeasurementError(f"carrier must be positive, not {carrier!r}")
    density = 2 * 10 ** (np.asarray(phase_noise_dbc, dtype=float) / 10)
    return math.sqrt(integrate_power_law(offset, density, low, high)) / (2 * math.pi * carrier)


def welch_segment(count, rate, low):
    """Shortest power-of-two segment whose bins lie a quarter of low apart or
    closer, so the band's lower edge falls past the window's own spread."""
    segment = 2 ** math.ceil(math.log2(4 * rate / low))
    if segment > count // 2:
        raise MeasurementError(f"{count} samples are too few for a segment of {segment}, "
                               f"which a band from {low:.3g} Hz needs")
    return segment


def welch_jitter(errors, rate, low, high, segment=None):
    """rms of a sampled time error over [low, high] from its Welch spectrum.

    The density is integrated from exactly low to high, linearly between the
    bins. Returns (rms, frequency, density)."""
    errors = _array("time errors", errors, 8)
    if segment is None:
        segment = welch_segment(errors.size, rate, low)
    if errors.size < 2 * segment:
        raise MeasurementError(f"{errors.size} samples are too few for a segment of {segment}")
    frequency, density = signal.welch(errors - np.mean(errors), fs=rate, window="hann",
                                      nperseg=segment, detrend="linear",
                                      return_onesided=True, scaling="density")
    # the top bin lands a rounding error below half the rate
    top = frequency[-1] * (1 + 1e-9)
    if low < 2 * frequency[1] or high > top or not low < high:
        raise MeasurementError(f"band {low:.3g} to {high:.3g} Hz lies outside the spectrum "
                               f"{2 * frequency[1]:.3g} to {frequency[-1]:.3g} Hz")
    high = min(high, frequency[-1])
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    values = np.interp(grid, frequency, density)
    rms = math.sqrt(np.trapezoid(values, grid))
    return rms, frequency, density


# ==============================================================================
# Sampled noise sequences
# ==============================================================================

def shaped_noise(density, count, rate, random):
    """Real Gaussian sequence whose one-sided spectrum is density(f), with
    nothing at DC. density takes an array of frequencies in Hz."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 4:
        raise MeasurementError(f"count must be an integer of 4 or more, not {count!r}")
    frequency = np.fft.rfftfreq(count, 1 / rate)
    levels = np.zeros_like(frequency)
    levels[1:] = np.asarray(density(frequency[1:]), dtype=float)
    if np.any(levels < 0) or not np.all(np.isfinite(levels)):
        raise MeasurementError("noise density must be finite and not negative")
    amplitude = np.sqrt(levels * count * rate / 4)
    spectrum = amplitude * (random.normal(size=frequency.size) + 1j * random.normal(size=frequency.size))
    if count % 2 == 0:
        spectrum[-1] = amplitude[-1] * random.normal() * math.sqrt(2)
    return np.fft.irfft(spectrum, n=count)


def oscillator_increments(noise, count, period, random):
    """Change of the oscillator's time deviation over each reference cycle."""
    rate = 1 / period
    return shaped_noise(lambda f: period ** 2 * noise.rate_density(f), count, rate, random)


# ==============================================================================
# Linearised tracking loop
# ==============================================================================

@dataclass(frozen=True)
class TrackingLoop:
    """Bang-bang loop in the tracking gear with the detector replaced by its
    gain for Gaussian input, sqrt(2/pi) / sigma.

    prop and integral are the frequency steps in Hz of one decision, delay
    the codes' output delay as a fraction of a cycle. The codes answer a
    decision one cycle later.
    """

    period:     float         # s, reference
    frequency:  float         # Hz, oscillator
    prop:       float         # Hz a decision
    integral:   float         # Hz a decision, accumulated
    delay:      float         # cycles
    sigma:      float         # s rms at the detector

    @property
    def gain(self):
        return math.sqrt(2 / math.pi) / self.sigma

    def open_loop(self, offset):
        z = np.exp(2j * np.pi * np.asarray(offset, dtype=float) * self.period)
        codes = (self.prop + self.integral / (1 - 1 / z)) / z
        weight = (1 - self.delay) + self.delay / z
        return self.gain * (self.period / self.frequency) * weight * codes / (z - 1)

    def detector_transfer(self, offset):
        """|E / N|^2 for noise at the detector input."""
        loop = self.open_loop(offset)
        return np.abs(loop / (1 + loop)) ** 2

    def oscillator_transfer(self, offset):
        """|E / W|^2 for the oscillator's increments a cycle."""
        z = np.exp(2j * np.pi * np.asarray(offset, dtype=float) * self.period)
        return np.abs(1 / ((z - 1) * (1 + self.open_loop(offset)))) ** 2


def closed_loop_parts(loop, noise, detector_sigmas, low, high, points=2000):
    """rms of each source at the output over [low, high].

    Each part of the oscillator noise is a source of its own, named osc_
    and its part. detector_sigmas maps a source to its white timing noise
    per decision (s rms). A part whose density is negative, as the common
    mode's cross term can be, gives a negative rms. Returns (rms by
    source, frequency grid, density by source)."""
    grid = np.geomspace(low, high, points)
    rate = 1 / loop.period
    transfer = loop.oscillator_transfer(grid)
    densities = {f"osc_{name}": loop.period ** 2 * noise.rate_density(grid, name) * transfer
                 for name in noise.parts}
    for name, sigma in detector_sigmas.items():
        densities[name] = 2 * sigma ** 2 / rate * loop.detector_transfer(grid)
    parts = {}
    for name, density in densities.items():
        power = float(np.trapezoid(density, grid))
        parts[name] = math.copysign(math.sqrt(abs(power)), power)
    return parts, grid, densities
