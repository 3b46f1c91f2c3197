# ------------------------------------------------------------------------------
# div_measure.py      Edge counts and delays of the divider chain
# ------------------------------------------------------------------------------

import numpy as np

from model.measure import MeasurementError, crossings


def _edges(values, name):
    edges = np.asarray(values, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasurementError(f"{name}: edge times must be a finite list")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError(f"{name}: edge times are not increasing")
    return edges


# ==============================================================================
# Division ratio
# ==============================================================================

def half_period_counts(input_edges, rises, falls, start):
    """Input edges inside each half period of the output after start.

    A half period runs from one output edge to the next, and only whole half
    periods up to the last input edge are counted. Output edges that do not
    alternate give None.
    """
    input_edges = _edges(input_edges, "input")
    rises = _edges(rises, "rises")
    falls = _edges(falls, "falls")
    if input_edges.size < 2:
        raise MeasurementError("too few input edges to count")
    stop = input_edges[-1]
    marks = sorted([(t, 1) for t in rises if start <= t <= stop]
                   + [(t, 0) for t in falls if start <= t <= stop])
    kinds = [kind for _, kind in marks]
    if any(a == b for a, b in zip(kinds[:-1], kinds[1:])):
        return None
    times = np.array([t for t, _ in marks])
    counts = np.diff(np.searchsorted(input_edges, times))
    return counts


def divides_by(input_edges, rises, falls, ratio, start, periods=1):
    """True when every whole output period after start holds ratio input edges.

    Periods run from rise to rise and from fall to fall, so unequal rise and
    fall delays cannot move an edge across an input edge. Output edges that do
    not alternate, or fewer than `periods` whole periods, count as a failure
    to divide.
    """
    if ratio < 2 or ratio % 2:
        raise MeasurementError(f"ratio {ratio} is not an even whole number")
    halves = half_period_counts(input_edges, rises, falls, start)
    if halves is None or halves.size < 2:
        return False
    whole = halves[:-1] + halves[1:]
    return bool(whole.size >= periods and np.all(whole == ratio))


# ==============================================================================
# Delays and skew
# ==============================================================================

def stage_delay(triggers, outputs, limit):
    """Mean time from each output edge's latest preceding trigger edge.

    Output edges before the first trigger are left out. A delay at or above
    limit means the pairing is ambiguous, which is an error.
    """
    triggers = _edges(triggers, "triggers")
    outputs = _edges(outputs, "outputs")
    outputs = outputs[outputs > triggers[0]] if triggers.size else outputs[:0]
    if outputs.size == 0:
        raise MeasurementError("no output edge follows a trigger edge")
    latest = triggers[np.searchsorted(triggers, outputs) - 1]
    delays = outputs - latest
    if np.any(delays >= limit):
        raise MeasurementError(f"a delay of {delays.max():.4g} s reaches the limit {limit:.4g} s")
    return float(np.mean(delays))


def chain_delay(stages):
    """Sum of stage delays, each given as (triggers, outputs, limit)."""
    if not stages:
        raise MeasurementError("no stages")
    return sum(stage_delay(*stage) for stage in stages)


def worst_skew(first, second, window):
    """Signed skew second - first of largest magnitude over paired edges.

    Each edge of first pairs with the nearest edge of second, which must lie
    within window.
    """
    first = _edges(first, "first")
    second = _edges(second, "second")
    if first.size == 0 or second.size == 0:
        raise MeasurementError("no edges to pair")
    skews = []
    for t in first:
        nearest = second[np.argmin(np.abs(second - t))]
        if abs(nearest - t) > window:
            raise MeasurementError(f"no edge within {window:.4g} s of {t:.4g} s")
        skews.append(nearest - t)
    skews = np.array(skews)
    return float(skews[np.argmax(np.abs(skews))])


def crossing_skew(rises, falls, rises_b, falls_b, window):
    """Worst skew of a complementary pair, from either edge of the true side.

    Rising edges of the true side pair with falling edges of the complement
    and the other way round.
    """
    pairs = [worst_skew(rises, falls_b, window), worst_skew(falls, rises_b, window)]
    return max(pairs, key=abs)


def transition_time(time, value, vdd, edge="rise", low=0.1, high=0.9):
    """Worst 10 to 90 % time of the edges of one kind, as a positive time.

    Each crossing of the lower level pairs with the next crossing of the
    upper one for a rising edge, and the other way round for a falling edge.
    An edge that starts but never finishes is an error.
    """
    if not 0 < low < high < 1:
        raise MeasurementError(f"levels {low} and {high} are not a rising pair inside (0, 1)")
    if vdd <= 0:
        raise MeasurementError(f"supply {vdd} is not positive")
    first, last = (low, high) if edge == "rise" else (high, low)
    starts = crossings(time, value, first * vdd, edge)
    ends = crossings(time, value, last * vdd, edge)
    if starts.size == 0 or ends.size == 0:
        raise MeasurementError(f"no whole {edge} edge between {low:.0%} and {high:.0%} of vdd")
    times = []
    for start in starts:
        later = ends[ends > start]
        if later.size == 0:
            if start == starts[-1]:
                break
            raise MeasurementError(f"a {edge} edge from {start:.4g} s never reaches {last:.0%} of vdd")
        times.append(later[0] - start)
    if not times:
        raise MeasurementError(f"no whole {edge} edge between {low:.0%} and {high:.0%} of vdd")
    return float(max(times))


def start_current(time, current):
    """Supply current drawn at the first sample, which must lie at time 0.

    The current is that of an ngspice voltage source, negative while the
    source delivers, so the result is positive for a drawing load.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.size == 0 or time.shape != current.shape:
        raise MeasurementError("time and current must be equal, non-empty arrays")
    if not np.isfinite(current[0]):
        raise MeasurementError("the first current sample is not finite")
    if time[0] != 0:
        raise MeasurementError(f"the run starts at {time[0]:.4g} s, not at its operating point")
    return float(-current[0])


# ==============================================================================
# Input range
# ==============================================================================

def range_edge(divides, points, bisections):
    """Edge of the unbroken dividing run along points, from the first.

    points run outward from the centre, rising for the upper edge and falling
    for the lower. After the first point that fails, the gap to the last
    passing point is halved `bisections` times. Returns the last passing
    frequency and the nearest failing one, or None where every point divides.
    """
    points = [float(point) for point in points]
    if not points:
        raise MeasurementError("no points to search")
    steps = np.diff(points)
    if steps.size and not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasurementError(f"points {points} do not run one way")
    if bisections < 0:
        raise MeasurementError("bisections must not be negative")

    passed, failed = None, None
    for point in points:
        if not divides(point):
            failed = point
            break
        passed = point
    if passed is None:
        raise MeasurementError(f"the chain does not divide at {points[0]:g} GHz")
    if failed is None:
        return passed, None

    for _ in range(bisections):
        middle = (passed + failed) / 2
        if divides(middle):
            passed = middle
        else:
            failed = middle
    return passed, failed
