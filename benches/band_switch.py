# ------------------------------------------------------------------------------
# band_switch.py     Settling of a band switch in the running oscillator
# ------------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.measure import MeasurementError, crossings, read_wrdata  # noqa: E402

# Strips 0 and 1 carry the widest switches, whose gates and junctions take
# longest to charge. Strip 0 is band edge 0, wire count 1 against 0.
STRIP      = 0
FINE_CODE  = 128
STEP       = 2.5e-12
EDGE       = 50e-12          # source rise and fall, as in the loop decks
CLOSE_AT   = 5.0003e-9       # off the step grid, after the start-up drift
OPEN_AT    = 25.0003e-9
STOP       = 60e-9

WINDOW     = 4               # tank periods a sliding window
TAIL       = 4e-9            # settled frequency over the last part of a half
TAIL_DRIFT = 0.25            # fine units between the tail's two halves
BEFORE     = 1e-9            # old band over the last part before an edge
CLEAR_HOLD = 1e-9            # ends clear at least this long before a half ends

NAMES      = ("tank", "band", "end_a", "end_b", "gate")
OSDI       = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")


@dataclass(frozen=True)
class Switching:
    opening:   bool
    code_edge: float          # s, band line at the core crossing vdd/2
    clear:     float | None   # s after the code edge; None when not clear by the half's end
    settle:    float | None   # s after the code edge, within one fine unit; None when not
    step:      float          # s after the code edge, phase-equivalent band step
    old_hz:    float
    new_hz:    float          # over the half's last TAIL
    unit_hz:   float
    drift:     float          # fine units between the two halves of the tail

    def describe(self):
        name = "opening" if self.opening else "closing"
        clear = "not clear by the end" if self.clear is None else \
            f"clear after {self.clear * 1e9:.2f} ns"
        if self.drift > TAIL_DRIFT:
            settle = f"not settled, {self.drift:.2f} units apart over the last {TAIL * 1e9:.0f} ns"
        elif self.settle is None:
            settle = "never within one fine unit of the end"
        else:
            settle = f"within one fine unit of the end after {self.settle * 1e9:.2f} ns"
        return (f"{name}: ends {clear}, frequency {settle} (unit {self.unit_hz / 1e6:.3f} MHz), "
                f"phase-equivalent step after {self.step * 1e9:.2f} ns, "
                f"{self.old_hz / 1e9:.5f} to {self.new_hz / 1e9:.5f} GHz")


# ==============================================================================
# Deck
# ==============================================================================

def deck(header, netlist, strip=STRIP, close_at=CLOSE_AT, open_at=OPEN_AT, stop=STOP):
    """Deck text of benches/band_switch.sp for one strip; the strips below
    it stay closed and those above it open."""
    bands = []
    for k in range(14):
        if k != strip:
            level = "0" if k < strip else "{vdd}"
            bands += [f"vband{k:<2d} s_band{k:<3d} 0  dc {level}",
                      f"xiband{k:<2d} c_band{k:<3d} s_band{k:<3d} vlogic 0 sg13g2_inv_1"]
    tokens = {"HEADER": header, "NETLIST": netlist, "SWO": ROOT / "analog" / "swo.sp",
              "STRIP": strip, "BANDS": "\n".join(bands), "STEP": f"{STEP:.4g}",
              "STOP": f"{stop:.4g}", "OPEN": f"{open_at:.6e}", "OPEN_END": f"{open_at + EDGE:.6e}",
              "CLOSE": f"{close_at:.6e}", "CLOSE_END": f"{close_at + EDGE:.6e}"}
    text = (ROOT / "benches" / "band_switch.sp").read_text()
    for key, value in tokens.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise MeasurementError(f"benches/band_switch.sp keeps {left[0]}, which the bench "
                               f"did not fill")
    return text


# ==============================================================================
# Measurement
# ==============================================================================

def sliding_frequency(time, tank, periods=WINDOW):
    """Start times and frequencies of windows of periods tank periods, one
    window from every rising zero crossing."""
    if isinstance(periods, bool) or not isinstance(periods, int) or periods < 1:
        raise MeasurementError(f"a window must hold a whole number of periods, not {periods!r}")
    rises = crossings(time, tank, 0.0, "rise")
    if rises.size < periods + 2:
        raise MeasurementError(f"{rises.size} tank periods, too few for a window of {periods}")
    spans = rises[periods:] - rises[:-periods]
    if np.any(spans <= 0):
        raise MeasurementError("tank crossings out of order")
    return rises[:-periods], periods / spans


def settled_frequency(starts, frequencies, begin, end, unit, periods=WINDOW):
    """Mean frequency of the windows that lie inside the last TAIL of the
    span from begin to end, and the difference of the tail's two halves in
    units of unit. More than TAIL_DRIFT means the span has not settled."""
    starts, frequencies = _windows(starts, frequencies)
    window = periods / np.median(frequencies)
    tail = (starts >= max(begin, end - TAIL)) & (starts + window <= end)
    if np.count_nonzero(tail) < 4:
        raise MeasurementError(f"too few windows between {begin * 1e9:.2f} and "
                               f"{end * 1e9:.2f} ns for a settled frequency")
    values = frequencies[tail]
    half = values.size // 2
    if not (math.isfinite(unit) and unit > 0):
        raise MeasurementError(f"fine unit must be positive, not {unit!r}")
    drift = abs(np.mean(values[half:]) - np.mean(values[:half])) / unit
    return float(np.mean(values)), float(drift)


def frequency_before(starts, frequencies, edge, periods=WINDOW):
    """Mean frequency of the windows ending within BEFORE ahead of edge."""
    starts, frequencies = _windows(starts, frequencies)
    window = periods / np.median(frequencies)
    inside = (starts >= edge - BEFORE - window) & (starts + window <= edge)
    if not inside.any():
        raise MeasurementError(f"no window ends within {BEFORE * 1e9:.1f} ns before "
                               f"{edge * 1e9:.2f} ns")
    return float(np.mean(frequencies[inside]))


def settle_time(starts, frequencies, edge, end, target, tolerance, periods=WINDOW):
    """Time after edge from which every window that starts there and ends by
    end lies within tolerance of target; None when the last one does not.

    A window's start is its time, so a frequency that steps at time T gives
    the first crossing after T, within one period of T."""
    starts, frequencies = _windows(starts, frequencies)
    if not tolerance > 0:
        raise MeasurementError(f"tolerance must be positive, not {tolerance!r}")
    window = periods / np.median(frequencies)
    inside = (starts >= edge) & (starts + window <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"no windows between {edge * 1e9:.2f} and {end * 1e9:.2f} ns")
    times, values = starts[inside], frequencies[inside]
    outside = np.nonzero(np.abs(values - target) > tolerance)[0]
    if not outside.size:
        return 0.0
    if outside[-1] == values.size - 1:
        return None
    return float(times[outside[-1] + 1] - edge)


def step_delay(time, tank, edge, end, old, new):
    """Delay after edge of a frequency step from old to new that gives the
    tank's phase at the last rising crossing before end."""
    if not (math.isfinite(old) and math.isfinite(new)) or old == new:
        raise MeasurementError(f"no frequency step from {old!r} to {new!r} Hz")
    rises = crossings(time, tank, 0.0, "rise")
    after = rises[(rises > edge) & (rises <= end)]
    if after.size < 2:
        raise MeasurementError(f"too few tank periods between {edge * 1e9:.2f} and "
                               f"{end * 1e9:.2f} ns")
    cycles = (after.size - 1) + (after[0] - edge) * old
    return float((cycles - new * (after[-1] - edge)) / (old - new))


def code_edge(time, band, after, vdd):
    """Crossing of vdd/2 by the band line at the core after the time after."""
    edges = np.concatenate((crossings(time, band, vdd / 2, "rise"),
                            crossings(time, band, vdd / 2, "fall")))
    edges = np.sort(edges[edges > after])
    if not edges.size:
        raise MeasurementError(f"the band line does not cross vdd/2 after {after * 1e9:.2f} ns")
    return float(edges[0])


def clear_time(time, end_a, end_b, gate, edge, end, vdd, opening):
    """Time after edge from which the strip's ends stay clear of the swing
    up to end; None when they have not stayed clear for CLEAR_HOLD by then.

    Opening, the gate must sit under a tenth of vdd and both ends above the
    gate, so neither end ever takes the channel on. Closing, the gate must
    sit above nine tenths of vdd and both ends under a tenth of it."""
    time = np.asarray(time, dtype=float)
    waves = [np.asarray(wave, dtype=float) for wave in (end_a, end_b, gate)]
    if any(wave.shape != time.shape for wave in waves) or time.size < 2:
        raise MeasurementError("strip ends and gate must share the time axis")
    if not all(np.all(np.isfinite(wave)) for wave in (time, *waves)):
        raise MeasurementError("strip ends or gate hold nan or inf")
    inside = (time >= edge) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"no points between {edge * 1e9:.2f} and {end * 1e9:.2f} ns")
    first, second, gate = (wave[inside] for wave in waves)
    if opening:
        busy = (np.minimum(first, second) < gate) | (gate > 0.1 * vdd)
    else:
        busy = (np.maximum(first, second) > 0.1 * vdd) | (gate < 0.9 * vdd)
    if not busy.any():
        return 0.0
    times = time[inside]
    last = np.nonzero(busy)[0][-1]
    if last == busy.size - 1 or times[last] > times[-1] - CLEAR_HOLD:
        return None
    return float(times[last + 1] - edge)


def _windows(starts, frequencies):
    starts = np.asarray(starts, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if starts.ndim != 1 or starts.shape != frequencies.shape or starts.size == 0:
        raise MeasurementError("window starts and frequencies must be equal, non-empty arrays")
    if not (np.all(np.isfinite(starts)) and np.all(np.isfinite(frequencies))):
        raise MeasurementError("windows hold nan or inf")
    if np.any(frequencies <= 0) or np.any(np.diff(starts) <= 0):
        raise MeasurementError("windows out of order or of no frequency")
    return starts, frequencies


# ==============================================================================
# Whole run
# ==============================================================================

def measure(path, vdd, units, strip=STRIP, close_at=CLOSE_AT, open_at=OPEN_AT, stop=STOP):
    """Closing and then opening of the run in path. units maps the wire
    count of each new band, strip + 1 and strip, to its fine unit in Hz.

    The opening comes last, since its ends take longest to settle, and
    each new band's frequency is that of the last TAIL of its half."""
    time, waves = read_wrdata(path, NAMES)
    if time[-1] < stop * 0.999:
        raise MeasurementError(f"{path.name} ends at {time[-1] * 1e9:.2f} ns, before "
                               f"{stop * 1e9:.1f} ns")
    starts, frequencies = sliding_frequency(time, waves["tank"])
    closed = code_edge(time, waves["band"], close_at, vdd)
    opened = code_edge(time, waves["band"], open_at, vdd)
    if not close_at < closed < open_at < opened:
        raise MeasurementError(f"band line edges at {closed * 1e9:.3f} and {opened * 1e9:.3f} ns "
                               f"do not follow the sources")

    results = []
    for opening, edge, end, count in ((False, closed, open_at, strip + 1),
                                      (True, opened, time[-1], strip)):
        try:
            unit = float(units[count])
        except (KeyError, TypeError, ValueError) as error:
            raise MeasurementError(f"no fine unit for wire count {count}") from error
        if not (math.isfinite(unit) and unit > 0):
            raise MeasurementError(f"fine unit of wire count {count} is {unit!r}")
        old = frequency_before(starts, frequencies, edge)
        new, drift = settled_frequency(starts, frequencies, edge, end, unit)
        settle = settle_time(starts, frequencies, edge, end, new, unit) \
            if drift <= TAIL_DRIFT else None
        results.append(Switching(
            opening, edge,
            clear_time(time, waves["end_a"], waves["end_b"], waves["gate"], edge, end, vdd,
                       opening),
            settle, step_delay(time, waves["tank"], edge, end - TAIL, old, new),
            old, new, unit, drift))
    return results


def figures(results):
    values = {}
    for result in results:
        name = "open" if result.opening else "close"
        for key, value in (("clear", result.clear), ("settle", result.settle),
                           ("step", result.step)):
            if value is not None:
                values[f"switch_{name}_{key}_ns"] = value * 1e9
        values[f"switch_{name}_unit_mhz"] = result.unit_hz / 1e6
        values[f"switch_{name}_tail_units"] = result.drift
        values[f"switch_{name}_shift_mhz"] = (result.new_hz - result.old_hz) / 1e6
    return values


# ==============================================================================
# Run on its own
# ==============================================================================

def band_units(parameters, fine_code=FINE_CODE):
    """Fine unit of every wire count at fine_code, from a model bench's
    parameters.json."""
    from model.oscillator_model import BandTable
    table = BandTable.from_mapping({
        "code0_hz":   list(parameters["band_low"]),
        "code255_hz": list(parameters["band_high"]),
        "prop_ratio": parameters["prop_unit"] / parameters["fine_unit"]})
    return {count: table.fine_unit(count, fine_code) for count in range(15)}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Band switch opening and closing")
    parser.add_argument("--header", required=True, help="corner header of a signoff run")
    parser.add_argument("--netlist", required=True, help="cells of a signoff run")
    parser.add_argument("--parameters", required=True,
                        help="parameters.json of a model bench run at the same corner")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--open-at", type=float, default=OPEN_AT * 1e9, metavar="NS",
                        help="opening edge of the source")
    parser.add_argument("--stop", type=float, default=STOP * 1e9, metavar="NS")
    options = parser.parse_args(arguments)
    timing = {"open_at": options.open_at * 1e-9, "stop": options.stop * 1e-9}

    folder = Path(options.out)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n"
        + "".join(f"osdi {osdi}/{name}.osdi\n" for name in OSDI))
    (folder / "switch.sp").write_text(deck(Path(options.header).resolve(),
                                           Path(options.netlist).resolve(), **timing))
    with open(folder / "switch.log", "w") as log:
        run = subprocess.run(["ngspice", "-b", "switch.sp"], cwd=folder, stdout=log,
                             stderr=subprocess.STDOUT,
                             env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    failed = [line for line in (folder / "switch.log").read_text(errors="replace").splitlines()
              if "error" in line.lower() and "errors" not in line.lower()]
    if run.returncode != 0 or failed:
        sys.exit(f"band_switch: ngspice failed (exit {run.returncode}): {failed[:2]}")

    try:
        units = band_units(json.loads(Path(options.parameters).read_text()))
        results = measure(folder / "switch.dat", options.vdd, units, **timing)
    except (MeasurementError, OSError, KeyError, ValueError) as error:
        sys.exit(f"band_switch: {error}")
    for result in results:
        print(result.describe())
    for name, value in figures(results).items():
        print(f"{name} = {value:.6g}")
    missing = [result for result in results if None in (result.clear, result.settle)]
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
