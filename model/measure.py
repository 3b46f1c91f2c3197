# ------------------------------------------------------------------------------
# measure.py      Waveform measurements for the clock generator benches
# ------------------------------------------------------------------------------

import numpy as np


class MeasurementError(ValueError):
    pass


def _finite(name, *arrays):
    for array in arrays:
        if not np.all(np.isfinite(array)):
            raise MeasurementError(f"{name}: input holds nan or inf")


# ==============================================================================
# Waveform input
# ==============================================================================

def read_wrdata(path, names):
    """Read an ngspice wrdata file of len(names) vectors against one time axis.

    wrdata writes a (time, value) column pair for every vector.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: cannot read waveform ({error})") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise MeasurementError(
            f"{path}: expected {2 * len(names)} columns for {names}, found "
            f"{data.shape[1]} in {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: waveform holds nan or inf")
    time = data[:, 0]
    if any(not np.array_equal(data[:, 2 * k], time) for k in range(1, len(names))):
        raise MeasurementError(f"{path}: vectors do not share one time axis")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time axis is not increasing")
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


# ==============================================================================
# Crossings
# ==============================================================================

def crossings(time, value, level, edge="rise"):
    """Times where value crosses level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal arrays of two or more points")
    _finite("crossings", time, value)
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("crossings: time axis is not increasing")
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"unknown edge {edge!r}")

    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]

    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _check_periods(edges, spread=0.1):
    periods = np.diff(edges)
    median = np.median(periods)
    if np.any(np.abs(periods - median) > spread * median):
        raise MeasurementError("periods differ by more than 10 % from their median (a glitch)")


def frequency(time, value, level, skip=2):
    """Mean frequency from rising crossings, after skipping the first few."""
    edges = crossings(time, value, level, "rise")[skip:]
    if edges.size < 3:
        raise MeasurementError(f"too few rising edges ({edges.size}) to measure frequency")
    _check_periods(edges)
    return (edges.size - 1) / (edges[-1] - edges[0])


def settled_frequency(time, value, span, unit):
    """Mean frequency over span, from rising zero crossings, once settled.

    The frequencies over the two halves of span must differ by less than
    unit (Hz), so a tank still pulling in over the span fails.
    """
    start, stop = span
    if not (np.isfinite(unit) and unit > 0):
        raise MeasurementError(f"settling bound must be a positive frequency, not {unit!r}")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    # a run's last sample may round below its stop time
    slack = 1e-6 * (stop - start)
    if time.shape != value.shape or time.size < 2 or not time[0] - slack <= start < stop <= time[-1] + slack:
        raise MeasurementError("span lies outside the samples")
    middle = 0.5 * (start + stop)
    halves = []
    for first, last in ((start, middle), (middle, stop)):
        keep = (time >= first) & (time <= last)
        halves.append(frequency(time[keep], value[keep], 0.0, skip=0))
    if abs(halves[1] - halves[0]) >= unit:
        raise MeasurementError(
            f"not settled from {start * 1e9:.2f} to {stop * 1e9:.2f} ns: its halves read "
            f"{halves[0] / 1e9:.6f} and {halves[1] / 1e9:.6f} GHz, "
            f"{abs(halves[1] - halves[0]) / 1e6:.3f} MHz apart against {unit / 1e6:.3f} MHz")
    keep = (time >= start) & (time <= stop)
    return frequency(time[keep], value[keep], 0.0, skip=0)


def duty_cycle(time, value, level, skip=2):
    """High time over period, in percent, averaged over whole periods."""
    rises = crossings(time, value, level, "rise")[skip:]
    falls = crossings(time, value, level, "fall")
    if rises.size < 2:
        raise MeasurementError("too few rising edges to measure duty cycle")
    _check_periods(rises)
    high = []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if inside.size != 1:
            raise MeasurementError("period without exactly one falling edge")
        high.append((inside[0] - start) / (end - start))
    return 100.0 * float(np.mean(high))


# ==============================================================================
# Loop figures
# ==============================================================================

def phase_errors(ref_edges, div_edges, period):
    """Per-cycle phase error e[n] = t_div - t_ref for each reference edge.

    Each reference edge is paired with the nearest divided edge, which must lie
    within half a reference period.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if ref_edges.size == 0 or div_edges.size == 0:
        raise MeasurementError("no edges to pair")
    _finite("phase_errors", ref_edges, div_edges)
    if not period > 0:
        raise MeasurementError("phase_errors: period must be positive")
    errors = []
    for t_ref in ref_edges:
        nearest = div_edges[np.argmin(np.abs(div_edges - t_ref))]
        if abs(nearest - t_ref) > period / 2:
            raise MeasurementError(f"no divided edge within half a period of {t_ref:.4e} s")
        errors.append(nearest - t_ref)
    return np.array(errors)


def settle_cycles(errors, tolerance, hold):
    """First cycle after which e stays within tolerance of its final mean.

    The final mean is taken over the last `hold` cycles, which must all lie
    within tolerance of it; otherwise the run has not settled.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.size < hold or hold < 1:
        raise MeasurementError(f"{errors.size} cycles, fewer than the hold of {hold}")
    final = float(np.mean(errors[-hold:]))
    inside = np.abs(errors - final) <= tolerance
    if not np.all(inside[-hold:]):
        raise MeasurementError("phase error did not hold within tolerance over the last cycles")
    outside = np.nonzero(~inside)[0]
    return 0 if outside.size == 0 else int(outside[-1]) + 1


def supply_power(time, current, vdd, start, stop):
    """Mean power drawn from a supply over [start, stop].

    current is the ngspice branch current of the supply source, negative when
    the source delivers power.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape:
        raise MeasurementError("supply_power: time and current differ in length")
    _finite("supply_power", time, current)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasurementError("power window holds fewer than two points")
    t, i = time[window], current[window]
    delivered = -vdd * np.trapezoid(i, t) / (t[-1] - t[0])
    if delivered < 0:
        raise MeasurementError("supply absorbs power; check the current's sign")
    return delivered


# ==============================================================================
# Band table
# ==============================================================================

def band_coverage(low, high, target):
    """Hole-free frequency range covered by the bands around target.

    low[k] and high[k] are band k's frequencies at the lowest and highest fine
    code. Returns (cover_min, cover_max), or raises if no band holds target.
    """
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    _check_bands(low, high)
    holding = [(a, b) for a, b in zip(low, high) if a <= target <= b]
    if not holding:
        raise MeasurementError(f"no band holds {target}")
    cover_min = min(a for a, _ in holding)
    cover_max = max(b for _, b in holding)

    # grow the covered interval until no band touches it from outside
    grown = True
    while grown:
        grown = False
        for a, b in zip(low, high):
            if a <= cover_max and b >= cover_min and (a < cover_min or b > cover_max):
                cover_min, cover_max = min(cover_min, a), max(cover_max, b)
                grown = True
    return float(cover_min), float(cover_max)


def _check_bands(low, high):
    if low.size == 0 or low.shape != high.shape:
        raise MeasurementError("band table must have equal, non-empty low and high lists")
    _finite("band table", low, high)
    if np.any(high <= low):
        raise MeasurementError("a band's high end does not lie above its low end")


def band_overlap(low, high):
    """Least overlap of adjacent bands, in percent of the larger fine span."""
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.size < 2 or low.shape != high.shape:
        raise MeasurementError("need two or more bands of equal low and high lists")
    _check_bands(low, high)
    order = np.argsort(low)
    low, high = low[order], high[order]
    overlaps = []
    for k in range(low.size - 1):
        shared = high[k] - low[k + 1]
        span = max(high[k] - low[k], high[k + 1] - low[k + 1])
        overlaps.append(100.0 * shared / span)
    return float(min(overlaps))


# ==============================================================================
# Detector offset
# ==============================================================================

def offset_from_decisions(skews, ones_fraction):
    """Skew at which the detector's decisions split evenly.

    skews are the data-minus-clock timings tried, ones_fraction the share of
    ones at each. The split is interpolated between the two skews that
    bracket one half.
    """
    skews = np.asarray(skews, dtype=float)
    ones = np.asarray(ones_fraction, dtype=float)
    if skews.size < 2 or skews.shape != ones.shape:
        raise MeasurementError("need two or more skews with a fraction each")
    _finite("offset_from_decisions", skews, ones)
    if np.any((ones < 0) | (ones > 1)):
        raise MeasurementError("decision fractions must lie between 0 and 1")
    order = np.argsort(skews)
    skews, ones = skews[order], ones[order]
    above = ones >= 0.5
    change = np.nonzero(above[:-1] != above[1:])[0]
    if change.size == 0:
        raise MeasurementError("decisions never split evenly over the skews tried")
    k = change[0]
    return skews[k] + (0.5 - ones[k]) * (skews[k + 1] - skews[k]) / (ones[k + 1] - ones[k])
