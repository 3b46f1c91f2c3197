# ------------------------------------------------------------------------------
# sampled_loop.py    Loop sampled once per reference cycle
# ------------------------------------------------------------------------------

import argparse
import math
import sys
import time
from dataclasses import dataclass, fields
from typing import NamedTuple

import numpy as np

from model.controller import BAND_EDGES, Controller
from model.measure import MeasurementError, settle_cycles
from model.monitors import BAND_STEP, LEARNED
from model.oscillator_model import HIGH_THRESHOLD, LOW_THRESHOLD, TYPICAL as TYPICAL_TABLE

DIVIDE           = 32
TRACKING         = 3          # state code of the tracking state
SEED             = 1

# Delay of the codes after the rising edge, in reference cycles: 1.06 ns from
# the buffered reference in the loop decks
DECK_DELAY       = 0.133

# Typical corner: bbpd offset, and div125q lag of 1.958 ns at 4.0 GHz less 2 ns
TYPICAL = {
    "t_ref":        8e-9,
    "offset":       3.21e-12,
    "noise":        0.0,
    "retime_delay": -42e-12,
    "output_delay": DECK_DELAY,
}

# Reference edges from reset release to the edge that loads the presets: two
# synchroniser flops, the enable cycle and the load cycle
RELEASE_CYCLES   = 4

# Cold start
COLD_TOLERANCE   = 5e-12      # s, mean of |e - offset|
COLD_WINDOW      = 32         # cycles
COLD_LIMIT       = 10e-6      # s
COLD_CYCLES      = 2500
COLD_PHASES      = 16
COLD_FINE        = 128

# Start grid
SETTLE_TOLERANCE = 5e-12      # s
# The settling is judged over the first SETTLE_RUN cycles against the mean of
# the last SETTLE_HOLD of them, so that a case settling past SETTLE_LIMIT still
# gives its figure and fails the grid rule rather than giving none.
SETTLE_RUN       = 128        # cycles
SETTLE_HOLD      = 24
SETTLE_LIMIT     = 40
LOCK_RUN         = 1000
START_ERRORS     = (20e-12, -20e-12)
OFFSETS          = (0.0, 2e-12, -2e-12)
DELAYED_OFFSETS  = (0.0, 2e-12, -2e-12, 4e-12, -4e-12)
START_UNITS      = tuple(k / 8 for k in range(-8, 9))

# Band-edge drift, relative frequency a cycle
DRIFT            = 2e-7
DRIFT_MARGIN     = 12         # fine units from the threshold at the start
DRIFT_CYCLES     = 16000

# Drift over every band edge and back
SWEEP_SLEW       = 0.25       # of the tracking gear's slew
SWEEP_BANDS      = (0, 14)
SWEEP_CODES      = (64, 192)  # fine codes held in the two end bands
SWEEP_SETTLE     = 2048       # cycles held at each end
SWEEP_BUDGET     = 30e-12     # s, peak |e - offset| after a learned step


class LoopError(ValueError):
    pass


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LoopError(f"{name} must be a finite number, not {value!r}")
    return float(value)


@dataclass(frozen=True)
class EdgeShift:
    """Shifts of div125's crossing at the detector's data pin.

    leads and shifts tabulate kickback: with the reference leading the
    undisturbed crossing by leads[k] (that is, e = leads[k]), the crossing
    comes shifts[k] later, and the shift falls linearly to zero one table
    step beyond either end. A code change moves every later crossing by
    rise (or fall) seconds a fine unit of rise (or fall), a proportional
    half-unit counting half a fine unit.
    """

    leads:  tuple = ()
    shifts: tuple = ()
    rise:   float = 0.0
    fall:   float = 0.0

    def __post_init__(self):
        leads = tuple(_finite("kickback lead", value) for value in self.leads)
        shifts = tuple(_finite("kickback shift", value) for value in self.shifts)
        if len(leads) != len(shifts):
            raise LoopError(f"kickback table of {len(leads)} leads and {len(shifts)} shifts")
        if len(leads) == 1 or any(b <= a for a, b in zip(leads, leads[1:])):
            raise LoopError("kickback leads must be two or more, in rising order")
        object.__setattr__(self, "leads", leads)
        object.__setattr__(self, "shifts", shifts)
        for name in ("rise", "fall"):
            _finite(f"feedthrough {name}", getattr(self, name))

    def kickback(self, error):
        if not self.leads:
            return 0.0
        first, last = self.leads[0] - (self.leads[1] - self.leads[0]), \
            self.leads[-1] + (self.leads[-1] - self.leads[-2])
        return float(np.interp(error, (first, *self.leads, last), (0.0, *self.shifts, 0.0)))

    def feedthrough(self, units):
        return units * (self.rise if units > 0 else self.fall)


NO_SHIFT = EdgeShift()


# Longest band switch delay the model takes, in reference cycles
BAND_DELAY_CYCLES = 8


@dataclass(frozen=True)
class LoopParameters:
    t_ref:        float       # s
    offset:       float       # s, detector offset; bb decides on e - offset
    noise:        float       # s rms, detector noise
    retime_delay: float       # s, div125q lag beyond eight oscillator periods
    output_delay: float       # reference cycles from the rising edge to the codes
    edge_shift:   EdgeShift = NO_SHIFT
    band_open_delay:  float = 0.0   # s from the band code to the lower band's frequency
    band_close_delay: float = 0.0   # s from the band code to the higher band's frequency

    def __post_init__(self):
        for field in fields(self):
            if field.name != "edge_shift":
                _finite(f"loop parameter {field.name}", getattr(self, field.name))
        if not isinstance(self.edge_shift, EdgeShift):
            raise LoopError("loop parameter edge_shift must be an EdgeShift")
        if self.t_ref <= 0:
            raise LoopError(f"loop parameter t_ref must be positive, not {self.t_ref!r}")
        if self.noise < 0:
            raise LoopError(f"loop parameter noise must be zero or more, not {self.noise!r}")
        if not 0 <= self.output_delay < 1:
            raise LoopError(f"loop parameter output_delay must be a fraction of a cycle from 0 "
                            f"to below 1, not {self.output_delay!r}")
        if abs(self.retime_delay) >= self.t_ref / 16:
            raise LoopError(f"loop parameter retime_delay must lie within a sixteenth of t_ref, "
                            f"not {self.retime_delay!r}")
        for name in ("band_open_delay", "band_close_delay"):
            if not 0 <= getattr(self, name) < BAND_DELAY_CYCLES * self.t_ref:
                raise LoopError(f"loop parameter {name} must lie from 0 to below "
                                f"{BAND_DELAY_CYCLES} reference cycles, not {getattr(self, name)!r}")

    @classmethod
    def from_mapping(cls, values):
        names = [field.name for field in fields(cls)]
        optional = ("edge_shift", "band_open_delay", "band_close_delay")
        missing = [name for name in names if name not in values and name not in optional]
        unknown = [str(name) for name in values if name not in names]
        if missing:
            raise LoopError(f"missing loop parameter {', '.join(missing)}")
        if unknown:
            raise LoopError(f"unknown loop parameter {', '.join(unknown)}")
        return cls(**values)

    @property
    def f_target(self):
        return DIVIDE / self.t_ref


class Sample(NamedTuple):
    bb:        int
    fd:        int
    div_count: int
    error:     float


class Setting(NamedTuple):
    wire_count: int
    fine_code:  int
    prop_code:  int
    state:      int = 0
    gear:       int = 0
    lock:       int = 0


# ==============================================================================
# Analog side
# ==============================================================================

class AnalogSide:
    """Oscillator, divider and detector, stepped one reference cycle at a time.

    AnalogSide(parameters, table, codes, start_error=0.0, seed=SEED,
               frequency_offset=0.0, drift=0.0, oscillator_noise=None,
               frequency_path=None)
        Stands at reference edge 0, the edge that loads the presets. codes
        (any object with wire_count, fine_code and prop_code) hold through
        cycle 0. start_error is e[0], the time from that edge to the nearest
        div125 rising edge, within half a divided period. In cycle n the
        oscillator runs at (1 + frequency_offset + drift * n) times the band
        table, plus frequency_path[n] when a path is given, and at
        (1 - oscillator_noise[n] / t_ref) times that when a noise sequence
        is given, so oscillator_noise[n] is the time by which cycle n delays
        the oscillator (s).
    sample() -> Sample(bb, fd, div_count, error)
        The detector at the present reference edge n. error is e[n]; bb is 1
        when e[n] - offset + noise < 0; fd is div125q sampled there, div125q
        being div125 retimed eight oscillator periods later plus
        retime_delay; div_count counts div125 rising edges from edge 0 up to
        the falling clock edge half a cycle after edge n. Repeated calls in
        one cycle return the same sample.
    edges() -> ((time, level), ...)
        div125 transitions from the present reference edge to the next, in s
        after it, level 1 for a rising edge.
    delay_reference(delay)
        Delays the present reference edge and every later one, a phase step
        of the reference, before the edge is sampled.
    advance(codes)
        Crosses to the next reference edge. codes are those the logic returns
        for the decisions of the present edge, which it drives from the next
        edge on; the codes held until then give way to them output_delay of
        a cycle after that edge. A new wire count takes effect band_close_delay
        (more strips closed) or band_open_delay (fewer) later still, and the
        oscillator runs in the old band at the new fine and proportional codes
        until then. A later band change that takes effect first cancels any
        still pending after it.

    A closed loop runs sample(), the logic's step, then advance(codes), once a
    cycle. A logic bench does the same at each rising clock edge after the
    load: advance() with the codes the logic now drives, then sample() for bb
    and fd and edges() for div_tap within the cycle.

    The oscillator phase is counted in oscillator periods; div125 rises
    where it crosses a multiple of 32 and falls 16 periods later.
    """

    def __init__(self, parameters, table, codes, start_error=0.0, seed=SEED,
                 frequency_offset=0.0, drift=0.0, oscillator_noise=None, frequency_path=None):
        if not isinstance(parameters, LoopParameters):
            raise LoopError("parameters must be LoopParameters")
        self.parameters = parameters
        self.table = table
        self.frequency_offset = _finite("frequency offset", frequency_offset)
        self.drift = _finite("drift", drift)
        if abs(self.frequency_offset) >= 0.5:
            raise LoopError(f"frequency offset must lie within +-0.5, not {frequency_offset!r}")
        self.oscillator_noise = None
        if oscillator_noise is not None:
            noise = np.asarray(oscillator_noise, dtype=float)
            if noise.ndim != 1 or not np.all(np.isfinite(noise)):
                raise LoopError("oscillator noise must be a finite sequence of delays")
            if np.any(np.abs(noise) >= parameters.t_ref / 1000):
                raise LoopError("oscillator noise holds a delay of a thousandth of t_ref or more")
            self.oscillator_noise = noise
        self.frequency_path = None
        if frequency_path is not None:
            path = np.asarray(frequency_path, dtype=float)
            if path.ndim != 1 or not np.all(np.isfinite(path)):
                raise LoopError("frequency path must be a finite sequence of relative offsets")
            if np.any(np.abs(self.frequency_offset + path) >= 0.5):
                raise LoopError("frequency path leaves +-0.5 with the frequency offset")
            self.frequency_path = path
        self.random = np.random.default_rng(seed)
        self._frequencies = {}

        self.cycle = 0
        self.held = self._check(codes)
        self.previous = self.held
        self.wire_count = self.held[0]      # band in force at the present edge
        self.band_changes = []              # (s after the present edge, wire count)
        self._cycle_segments = None

        # Phase at the first edge from the start error, the held codes running before it
        frequency = self._frequency(self.held)
        start_error = _finite("start error", start_error)
        if not -DIVIDE / 2 <= start_error * frequency < DIVIDE / 2:
            raise LoopError(f"start error {start_error!r} s lies beyond half a divided period")
        if start_error <= 0:
            self.phase = -start_error * frequency
            self.last_rise = start_error
        else:
            self.phase = DIVIDE - start_error * frequency
            self.last_rise = start_error - DIVIDE / frequency
        self.count = 0
        self._sample = None

    # ==========================================================================
    # Oscillator
    # ==========================================================================

    def _check(self, codes):
        try:
            key = (codes.wire_count, codes.fine_code, codes.prop_code)
        except AttributeError as error:
            raise LoopError(f"codes need wire_count, fine_code and prop_code ({error})") from error
        if key not in self._frequencies:
            self._frequencies[key] = self.table.frequency(*key)
        return key

    def _frequency(self, key):
        if key not in self._frequencies:
            self._frequencies[key] = self.table.frequency(*key)
        scale = 1 + self.frequency_offset + self.drift * self.cycle
        if self.frequency_path is not None:
            if self.cycle >= self.frequency_path.size:
                raise LoopError(f"frequency path ends before cycle {self.cycle}")
            scale += self.frequency_path[self.cycle]
        if self.oscillator_noise is not None:
            if self.cycle >= self.oscillator_noise.size:
                raise LoopError(f"oscillator noise ends before cycle {self.cycle}")
            scale *= 1 - self.oscillator_noise[self.cycle] / self.parameters.t_ref
        return self._frequencies[key] * scale

    def _segments(self):
        """(duration, frequency, phase jump at its start) of the parts of the
        present cycle: before the codes change, after it, and after each band
        change that falls within the cycle."""
        if self._cycle_segments is not None:
            return self._cycle_segments
        t_ref = self.parameters.t_ref
        switch = self.parameters.output_delay * t_ref
        changes = [change for change in self.band_changes if change[0] < t_ref]
        cuts = sorted({switch, *(time for time, _ in changes if time > 0)})
        feedthrough = self.parameters.edge_shift.feedthrough(self._units_moved())

        # first part: codes of the last cycle in the band in force at the edge
        segments = [(cuts[0], self._frequency((self.wire_count, *self.previous[1:])), 0.0)]
        for index, start in enumerate(cuts):
            stop = cuts[index + 1] if index + 1 < len(cuts) else t_ref
            codes = self.held if start >= switch else self.previous
            wire_count = self.wire_count
            for time, count in changes:
                if time <= start:
                    wire_count = count
            frequency = self._frequency((wire_count, *codes[1:]))
            jump = -feedthrough * frequency if start == switch else 0.0
            segments.append((stop - start, frequency, jump))
        self._cycle_segments = tuple(segments)
        return self._cycle_segments

    def _schedule_band(self, wire_count):
        """Band change of the codes just taken, after its switches' delay."""
        parameters = self.parameters
        delay = parameters.band_close_delay if wire_count > self.previous[0] \
            else parameters.band_open_delay
        time = parameters.output_delay * parameters.t_ref + delay
        self.band_changes = [change for change in self.band_changes if change[0] < time]
        self.band_changes.append((time, wire_count))

    def _shift_bands(self, time):
        """Band changes after the present edge moves time later."""
        if not self.band_changes:
            return
        moved = [(change - time, count) for change, count in self.band_changes]
        for change, count in moved:
            if change <= 0:
                self.wire_count = count
        self.band_changes = [(change, count) for change, count in moved if change > 0]

    def _units_moved(self):
        fine = self.held[1] - self.previous[1]
        prop = self.held[2] - self.previous[2]
        return fine + prop / 2

    def _phase_at(self, time):
        """Phase time after the present edge (or a little before it)."""
        segments = self._segments()
        if time < 0:
            return self.phase + time * segments[0][1]
        phase = self.phase
        for index, (duration, frequency, jump) in enumerate(segments):
            phase += jump
            if time <= duration or index == len(segments) - 1:
                return phase + time * frequency
            phase += duration * frequency
            time -= duration

    def _time_of(self, target):
        """Time after the present edge at which the phase first reaches target."""
        start, phase = 0.0, self.phase
        for duration, frequency, jump in self._segments():
            phase += jump
            if target <= phase:
                return start
            end = phase + duration * frequency
            if target <= end:
                return start + (target - phase) / frequency
            start, phase = start + duration, end
        return None

    # ==========================================================================
    # Detector
    # ==========================================================================

    @staticmethod
    def _high(phase):
        """div125 after a rising edge and up to its falling edge."""
        return 0 < phase % DIVIDE <= DIVIDE / 2

    def sample(self):
        if self._sample is not None:
            return self._sample
        parameters = self.parameters
        bb_noise = fd_noise = 0.0
        if parameters.noise > 0:
            bb_noise, fd_noise = self.random.normal(0.0, parameters.noise, 2)

        if self.phase < DIVIDE / 2:
            error = self.last_rise
        else:
            error = self._time_of(DIVIDE)
        error += parameters.edge_shift.kickback(error)

        bb = int(self._high(self._phase_at(parameters.offset - bb_noise)))
        retimed = self._phase_at(parameters.offset - fd_noise - parameters.retime_delay)
        fd = int(self._high(retimed - DIVIDE / 4))
        div_count = self.count + math.floor(self._phase_at(parameters.t_ref / 2) / DIVIDE)

        self._sample = Sample(bb, fd, div_count, error)
        return self._sample

    def edges(self):
        end = self._phase_at(self.parameters.t_ref)
        half = DIVIDE / 2
        level = math.floor(self.phase / half) + 1
        transitions = []
        while level * half <= end:
            transitions.append((self._time_of(level * half), int(level % 2 == 0)))
            level += 1
        return tuple(transitions)

    # ==========================================================================
    # Cycle
    # ==========================================================================

    def delay_reference(self, delay):
        """Moves the present reference edge and every later one by delay, a
        phase step of the reference, before the edge is sampled. A negative
        delay brings the edges earlier."""
        delay = _finite("reference delay", delay)
        if not -self.parameters.t_ref / 4 < delay < self.parameters.t_ref / 4:
            raise LoopError(f"reference delay must lie within a quarter of t_ref either way, "
                            f"not {delay!r}")
        if self._sample is not None:
            raise LoopError("the reference edge was sampled before its delay")
        if delay >= 0:
            self._move_edge(delay)
            return

        # back over a div125 rise when the phase falls below zero
        phase = self._phase_at(delay)
        if phase < 0:
            self.count -= 1
            self.phase = phase + DIVIDE
            self.last_rise = self.last_rise - delay - DIVIDE / self._segments()[0][1]
        else:
            self.phase = phase
            self.last_rise -= delay
        self._shift_bands(delay)
        self._cycle_segments = None

    def advance(self, codes):
        key = self._check(codes)
        self._move_edge(self.parameters.t_ref)
        self.previous, self.held = self.held, key
        if key[0] != self.previous[0]:
            self._schedule_band(key[0])
        self.cycle += 1
        self._sample = None
        self._cycle_segments = None

    def _move_edge(self, time):
        """Takes the present edge time later, counting the div125 rises passed."""
        phase = self._phase_at(time)
        rises = math.floor(phase / DIVIDE)
        if rises:
            self.last_rise = self._time_of(rises * DIVIDE) - time
        else:
            self.last_rise -= time
        self.count += rises
        self.phase = phase - rises * DIVIDE
        self._shift_bands(time)
        self._cycle_segments = None


# ==============================================================================
# Loop
# ==============================================================================

@dataclass(frozen=True)
class Trace:
    errors:     np.ndarray    # e[n] at reference edge n, s
    decisions:  np.ndarray    # bb sampled at edge n
    fd:         np.ndarray
    div_count:  np.ndarray
    wire_count: np.ndarray    # codes held through cycle n
    fine:       np.ndarray
    prop:       np.ndarray
    state:      np.ndarray
    gear:       np.ndarray
    lock:       np.ndarray
    cal_fail:   np.ndarray
    freq_flag:  np.ndarray


def _status(codes):
    state = getattr(codes, "state", None)
    gear = getattr(codes, "gear", None)
    if state is None and gear is None:
        raise LoopError("codes carry neither state nor gear")
    if state is None:
        state = TRACKING if gear else 0
    if gear is None:
        gear = int(state == TRACKING)
    return (state, gear, getattr(codes, "lock", 0), getattr(codes, "cal_fail", 0),
            getattr(codes, "freq_flag", 0))


def run_loop(parameters, table, controller, cycles, start_codes, start_error=0.0, seed=SEED,
             frequency_offset=0.0, drift=0.0, hold_acquisition=0, hold_open=0,
             reference_step=None, oscillator_noise=None, reference_steps=(),
             frequency_path=None):
    """Closes the loop around the controller for a count of cycles.

    controller.step(bb, fd, div_count=, hold_acquisition=, hold_open=) takes
    the sample of edge n and returns the codes that hold from edge n + 1.
    start_codes hold through cycle 0; they are the controller's codes after
    the preset load. reference_step = (n, delay) delays reference edge n and
    every later one, and reference_steps holds any number of such pairs.
    frequency_path[n] is added to the oscillator's relative frequency in
    cycle n.
    """
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 1:
        raise LoopError(f"cycles must be a positive integer, not {cycles!r}")
    analog = AnalogSide(parameters, table, start_codes, start_error, seed, frequency_offset, drift,
                        oscillator_noise, frequency_path)
    columns = {field.name: np.empty(cycles, dtype=float if field.name == "errors" else int)
               for field in fields(Trace)}

    steps = {}
    for step_cycle, step_delay in ([reference_step] if reference_step is not None else []) \
            + list(reference_steps):
        steps[step_cycle] = steps.get(step_cycle, 0.0) + step_delay
    codes = start_codes

    # Holds asserted through a whole run were asserted at the load as well
    controller.hold_through_load(hold_acquisition, hold_open)
    for n in range(cycles):
        if n in steps:
            analog.delay_reference(steps[n])
        bb, fd, div_count, error = analog.sample()
        state, gear, lock, cal_fail, freq_flag = _status(codes)
        for name, value in (("errors", error), ("decisions", bb), ("fd", fd),
                            ("div_count", div_count), ("wire_count", codes.wire_count),
                            ("fine", codes.fine_code), ("prop", codes.prop_code),
                            ("state", state), ("gear", gear), ("lock", lock),
                            ("cal_fail", cal_fail), ("freq_flag", freq_flag)):
            columns[name][n] = value

        codes = controller.step(bb, fd, div_count=div_count, hold_acquisition=hold_acquisition,
                                hold_open=hold_open)
        analog.advance(codes)

    return Trace(**columns)


def lock_cycle(errors, offset, tolerance=COLD_TOLERANCE, window=COLD_WINDOW):
    """First edge n at which the mean of |e - offset| over edges n - window + 1
    to n lies under tolerance and stays under it to the end of the run.
    None when the last window is not under it."""
    errors = np.asarray(errors, dtype=float)
    if isinstance(window, bool) or not isinstance(window, int) or window < 1:
        raise MeasurementError(f"window must be a positive integer, not {window!r}")
    if errors.ndim != 1 or errors.size < window:
        raise MeasurementError(f"{errors.size} cycles, fewer than the window of {window}")
    if not np.all(np.isfinite(errors)) or not math.isfinite(offset):
        raise MeasurementError("lock_cycle: input holds nan or inf")
    if not tolerance > 0:
        raise MeasurementError(f"tolerance must be positive, not {tolerance!r}")
    means = np.convolve(np.abs(errors - offset), np.ones(window) / window, mode="valid")
    above = np.nonzero(means >= tolerance)[0]
    if above.size and above[-1] == means.size - 1:
        return None
    first = 0 if above.size == 0 else int(above[-1]) + 1
    return first + window - 1


def worst(results, key):
    """Result with the largest key, a key of None counting as largest."""
    if not results:
        raise LoopError("no results to pick the worst from")
    return max(results, key=lambda result: (key(result) is None, key(result) or 0))


# ==============================================================================
# Controllers
# ==============================================================================

def register_values(table, t_ref=TYPICAL["t_ref"]):
    """Band steps and FINE_GAIN that the benches write, from table."""
    target = DIVIDE / t_ref
    band = table.band_holding(target)
    fine = min(max(table.fine_code(band, target), 0), 255)
    return table.band_steps(), table.fine_gain(band, fine, t_ref, DIVIDE)


def controller_factory(table, t_ref=TYPICAL["t_ref"], reset_registers=False):
    """Builds controllers whose band-step and fine-gain registers come from
    table, or keep their reset values."""
    band_steps = fine_gain = None
    if not reset_registers:
        band_steps, fine_gain = register_values(table, t_ref)

    def build(preset_band, preset_fine, warm_start):
        return Controller(preset_band=preset_band, preset_fine=preset_fine,
                          warm_start=warm_start, band_steps=band_steps, fine_gain=fine_gain)
    return build


# Register errors that a cold start must ride out: FINE_GAIN and every band
# step off the corner's own, each alone and then in all four combinations
GAIN_ERRORS = (0.35, -0.35)
STEP_ERRORS = (0.20, -0.20)


def register_errors(gain_errors=GAIN_ERRORS, step_errors=STEP_ERRORS):
    """(FINE_GAIN error, band-step error) pairs, relative to the corner's."""
    return ([(gain, 0.0) for gain in gain_errors] + [(0.0, step) for step in step_errors]
            + [(gain, step) for gain in gain_errors for step in step_errors])


def scaled_factory(table, t_ref, gain_error, step_error):
    """Builds controllers whose FINE_GAIN and band steps are the table's
    scaled by 1 + gain_error and 1 + step_error."""
    band_steps, fine_gain = register_values(table, t_ref)
    fine_gain = int(round(fine_gain * (1 + gain_error)))
    band_steps = [int(round(step * (1 + step_error))) for step in band_steps]

    def build(preset_band, preset_fine, warm_start):
        return Controller(preset_band=preset_band, preset_fine=preset_fine,
                          warm_start=warm_start, band_steps=band_steps, fine_gain=fine_gain)
    return build


def start_codes(controller, preset_band, preset_fine):
    """Codes just after the preset load."""
    codes = getattr(controller, "codes", None)
    if codes is not None:
        return codes
    return Setting(preset_band, preset_fine, 16)


# ==============================================================================
# Cold start
# ==============================================================================

@dataclass(frozen=True)
class ColdResult:
    band:        int
    start_error: float        # s
    lock_time:   float | None # s from reset release
    cal_fail:    int
    final_band:  int

    @property
    def passed(self):
        return self.lock_time is not None and self.lock_time <= COLD_LIMIT

    def describe(self):
        time = "never" if self.lock_time is None else f"{self.lock_time * 1e6:.3f} us"
        flag = ", cal_fail" if self.cal_fail else ""
        return (f"band {self.band:2d}, start {self.start_error * 1e12:+7.0f} ps: "
                f"locked at {time} in band {self.final_band}{flag}")


def cold_case(parameters, table, factory, band, start_error, cycles=COLD_CYCLES, seed=SEED):
    controller = factory(band, COLD_FINE, 0)
    codes = start_codes(controller, band, COLD_FINE)
    trace = run_loop(parameters, table, controller, cycles, codes, start_error, seed)
    edge = lock_cycle(trace.errors, parameters.offset)
    time = None if edge is None else (RELEASE_CYCLES + edge) * parameters.t_ref
    return ColdResult(band, start_error, time, int(trace.cal_fail.max()),
                      int(trace.wire_count[-1]))


def cold_start(parameters, table, factory, bands=range(15), phases=COLD_PHASES,
               cycles=COLD_CYCLES):
    """Every start band and start phases evenly over the reference period."""
    results = []
    for band in bands:
        frequency = table.frequency(band, COLD_FINE)
        for k in range(phases):
            # Phase k of the reference period, wrapped into the divided period
            start = (k / phases - 0.5) * parameters.t_ref
            period = DIVIDE / frequency
            start = (start + period / 2) % period - period / 2
            results.append(cold_case(parameters, table, factory, band, start, cycles))
    return results


# ==============================================================================
# Start grid
# ==============================================================================

@dataclass(frozen=True)
class CaseResult:
    start_error: float        # s
    offset:      float        # s
    start_units: float        # fine units, positive when fast
    settle:      int | None   # None when the run never holds within tolerance
    shift_cycle: int | None
    loss_cycle:  int | None

    @property
    def passed(self):
        return (self.settle is not None and self.settle <= SETTLE_LIMIT
                and self.shift_cycle is not None and self.loss_cycle is None)

    def describe(self):
        settle = "never" if self.settle is None else f"{self.settle} cycles"
        loss = "" if self.loss_cycle is None else f", lost lock at cycle {self.loss_cycle}"
        shift = "no shift" if self.shift_cycle is None else f"shift at cycle {self.shift_cycle}"
        return (f"start {self.start_error * 1e12:+.0f} ps, offset {self.offset * 1e12:+.0f} ps, "
                f"start frequency {self.start_units:+.3f} units: settled {settle}, {shift}{loss}")


def grid_start(parameters, table):
    """Band and preset fine code nearest the target."""
    band = table.band_holding(parameters.f_target)
    return band, int(round(table.fine_code(band, parameters.f_target)))


def run_case(parameters, table, factory, start_error, offset, start_units, cycles=LOCK_RUN):
    """Warm start in acquisition at the preset codes, start_units fine units fast."""
    parameters = LoopParameters.from_mapping(
        {**{field.name: getattr(parameters, field.name) for field in fields(parameters)},
         "offset": offset})
    band, fine = grid_start(parameters, table)
    unit = table.fine_unit(band, fine)
    frequency_offset = (parameters.f_target + start_units * unit) / table.frequency(band, fine) - 1

    controller = factory(band, fine, 1)
    codes = start_codes(controller, band, fine)
    trace = run_loop(parameters, table, controller, cycles, codes, start_error,
                     frequency_offset=frequency_offset)

    # The run is long enough that settle_cycles fails only on an unsettled loop
    try:
        settle = settle_cycles(trace.errors[:SETTLE_RUN], SETTLE_TOLERANCE, SETTLE_HOLD)
    except MeasurementError:
        settle = None

    tracking = np.nonzero(trace.gear == 1)[0]
    shift_cycle = int(tracking[0]) if tracking.size else None
    loss_cycle = None
    if shift_cycle is not None:
        left = np.nonzero(trace.gear[shift_cycle:] != 1)[0]
        loss_cycle = shift_cycle + int(left[0]) if left.size else None
    return CaseResult(start_error, offset, start_units, settle, shift_cycle, loss_cycle)


def run_grid(parameters, table, factory, offsets=OFFSETS):
    return [run_case(parameters, table, factory, start_error, offset, units)
            for start_error in START_ERRORS for offset in offsets for units in START_UNITS]


def worst_case(results):
    """Slowest case to settle, a case that never settles counting as slowest."""
    if not results:
        raise LoopError("no cases to pick the worst from")
    return worst(results, lambda result: result.settle)


# ==============================================================================
# Band-edge drift
# ==============================================================================

@dataclass(frozen=True)
class DriftResult:
    edge:          int        # band edge k between wire counts k and k + 1
    upward:        bool
    step_cycle:    int | None
    largest_error: float | None  # s, largest |e| from the step to lock
    to_tracking:   int | None # cycles from the step
    to_lock:       int | None
    locked_before: bool = True
    flagged:       bool = False

    def describe(self):
        direction = f"{self.edge} to {self.edge + 1}" if self.upward \
            else f"{self.edge + 1} to {self.edge}"
        if self.step_cycle is None:
            return f"band {direction}: no step"
        tracking = "never" if self.to_tracking is None else f"{self.to_tracking}"
        lock = "never" if self.to_lock is None else f"{self.to_lock}"
        notes = ("" if self.locked_before else ", not locked before the step") \
            + (", frequency monitor flagged" if self.flagged else "")
        return (f"band {direction}: step at cycle {self.step_cycle}, largest |e| "
                f"{self.largest_error * 1e12:.1f} ps, tracking after {tracking} cycles, "
                f"lock after {lock}{notes}")


def drift_case(parameters, table, factory, edge, upward, drift=DRIFT, cycles=DRIFT_CYCLES):
    """Locked near a threshold, the oscillator drifts across band edge k.

    A slowing oscillator raises the word, so an upward step needs a
    negative drift.
    """
    if upward:
        band, fine, sign = edge, HIGH_THRESHOLD - DRIFT_MARGIN, -1
    else:
        band, fine, sign = edge + 1, LOW_THRESHOLD + DRIFT_MARGIN, 1
    frequency_offset = parameters.f_target / table.frequency(band, fine) - 1

    controller = factory(band, fine, 1)
    codes = start_codes(controller, band, fine)
    analog_drift = sign * abs(drift) * (1 + frequency_offset)
    trace = run_loop(parameters, table, controller, cycles, codes, 0.0,
                     frequency_offset=frequency_offset, drift=analog_drift)

    stepped = np.nonzero(trace.wire_count != band)[0]
    if not stepped.size:
        return DriftResult(edge, upward, None, None, None, None)
    step = int(stepped[0])
    tracking = np.nonzero(trace.gear[step:] == 1)[0]
    locked = np.nonzero(trace.lock[step:] == 1)[0]
    to_tracking = int(tracking[0]) if tracking.size else None
    to_lock = int(locked[0]) if locked.size else None
    end = step + (to_lock if to_lock is not None else trace.errors.size - step)
    largest = float(np.max(np.abs(trace.errors[step:end + 1])))
    return DriftResult(edge, upward, step, largest, to_tracking, to_lock,
                       bool(step > 0 and trace.lock[step - 1]), bool(trace.freq_flag.any()))


def band_drift(parameters, table, factory, edges=range(14), drift=DRIFT, cycles=DRIFT_CYCLES):
    return [drift_case(parameters, table, factory, edge, upward, drift, cycles)
            for edge in edges for upward in (True, False)]


# ==============================================================================
# Drift over every band edge and back
# ==============================================================================

@dataclass(frozen=True)
class Crossing:
    edge:       int           # band edge k between wire counts k and k + 1
    crossing:   int           # 1 on the way out, 2 on the way back
    upward:     bool
    step_cycle: int | None
    peak:       float | None  # s, largest |e - offset| from the step to the next edge's step
    unlocked:   int | None    # cycles with the lock bit low over the same span

    def describe(self):
        name = "first" if self.crossing == 1 else "second"
        bands = f"{self.edge} to {self.edge + 1}" if self.upward \
            else f"{self.edge + 1} to {self.edge}"
        if self.step_cycle is None:
            return f"edge {self.edge}, {name} crossing (band {bands}): no step"
        return (f"edge {self.edge}, {name} crossing (band {bands}): step at cycle "
                f"{self.step_cycle}, peak |e - offset| {self.peak * 1e12:.1f} ps, "
                f"{self.unlocked} cycles unlocked")


def edge_crossings(errors, wire_count, lock, offset, turn, first_upward=True,
                   edges=range(BAND_EDGES)):
    """Peak |e - offset| and unlocked cycles at each band edge, crossed in
    one direction before cycle turn and in the other from it on.

    A crossing starts at the first cycle of its half whose wire count has
    passed the edge in that half's direction, and runs up to the next cycle
    at which a further edge is first passed, or to the end of its half, so
    any step back and forth over the same edge counts with it. An edge not
    passed in a half gives a crossing without figures.
    """
    errors = np.asarray(errors, dtype=float)
    wires = np.asarray(wire_count)
    locks = np.asarray(lock)
    if errors.ndim != 1 or wires.shape != errors.shape or locks.shape != errors.shape:
        raise MeasurementError(f"edge_crossings: errors, wire counts and lock bits of shapes "
                               f"{errors.shape}, {wires.shape} and {locks.shape}")
    if not np.all(np.isfinite(errors)) or not math.isfinite(offset):
        raise MeasurementError("edge_crossings: input holds nan or inf")
    if not np.issubdtype(wires.dtype, np.integer) or wires.size and (
            wires.min() < 0 or wires.max() > BAND_EDGES):
        raise MeasurementError(f"edge_crossings: wire counts must be integers from 0 to "
                               f"{BAND_EDGES}")
    if not np.issubdtype(locks.dtype, np.integer) or not np.all((locks == 0) | (locks == 1)):
        raise MeasurementError("edge_crossings: lock bits must be 0 or 1")
    if isinstance(turn, bool) or not isinstance(turn, (int, np.integer)) \
            or not 0 < turn < errors.size:
        raise MeasurementError(f"edge_crossings: turn {turn!r} lies outside the "
                               f"{errors.size} cycles")

    moves = np.nonzero(wires[1:] != wires[:-1])[0] + 1
    results = []
    for crossing, start, stop, upward in ((1, 0, turn, first_upward),
                                          (2, turn, errors.size, not first_upward)):
        first = {}
        for cycle in moves[(moves >= start) & (moves < stop)]:
            before, after = int(wires[cycle - 1]), int(wires[cycle])
            passed = range(before, after) if upward else range(after, before)
            for edge in passed:
                first.setdefault(edge, int(cycle))
        for edge in edges:
            step = first.get(edge)
            if step is None:
                results.append(Crossing(edge, crossing, upward, None, None, None))
                continue
            end = min((cycle for cycle in first.values() if cycle > step), default=stop)
            span = slice(step, end)
            results.append(Crossing(edge, crossing, upward, step,
                                    float(np.max(np.abs(errors[span] - offset))),
                                    int(np.count_nonzero(locks[span] == 0))))
    return results


@dataclass(frozen=True)
class Sweep:
    crossings:  tuple         # Crossing, first crossings then second
    turn:       int
    rate:       float         # relative frequency a cycle
    registers:  tuple         # band-step registers at the turn
    learned:    int           # learned bits at the turn
    needed:     tuple         # band steps of the oscillator's own table
    trace:      Trace


def sweep_factory(table, t_ref=TYPICAL["t_ref"]):
    """Controllers that keep every register's reset value, as a chip does
    from power-up (the band steps and FINE_GAIN of model.monitors)."""
    return controller_factory(table, t_ref, reset_registers=True)


def sweep_path(parameters, table, bands=SWEEP_BANDS, codes=SWEEP_CODES, settle=SWEEP_SETTLE,
               slew=SWEEP_SLEW):
    """Start offset, relative frequency path, turn cycle and rate of a drift
    that takes the target from fine code codes[0] of band bands[0] to
    codes[1] of band bands[1] and back.

    Both ends lie beyond the code at which the next band's threshold is
    met, so every edge is crossed. The rate is slew times the tracking
    gear's 1/64 unit a cycle, in the band whose unit at mid-range is the
    smallest part of its frequency.
    """
    target = parameters.f_target
    start = target / table.frequency(bands[0], codes[0]) - 1
    end = target / table.frequency(bands[1], codes[1]) - 1
    if not end < start:
        raise LoopError(f"a sweep from code {codes[0]} of band {bands[0]} to code {codes[1]} "
                        f"of band {bands[1]} does not rise")
    middle = (LOW_THRESHOLD + HIGH_THRESHOLD) // 2
    rate = slew / 64 * min(table.fine_unit(band, middle) / table.frequency(band, middle)
                           for band in range(BAND_EDGES + 1))
    ramp = np.arange(1, math.ceil((start - end) / rate) + 1) * -rate
    ramp = np.maximum(ramp, end - start)
    hold = np.zeros(settle)
    path = np.concatenate((hold, ramp, hold + ramp[-1], ramp[::-1], hold))
    return start, path, settle + ramp.size + settle, rate


class _Snapshot:
    """Passes each step, and any other call, to a controller, and reads its
    band-step and learned registers before the step of one cycle."""

    def __init__(self, controller, cycle):
        self.controller = controller
        self.cycle = cycle
        self.count = 0
        self.registers = None
        self.learned = None

    def __getattr__(self, name):
        return getattr(self.controller, name)

    def step(self, *arguments, **keywords):
        if self.count == self.cycle:
            self.registers = tuple(self.controller.read(BAND_STEP + edge)
                                   for edge in range(BAND_EDGES))
            self.learned = self.controller.read(LEARNED)
        self.count += 1
        return self.controller.step(*arguments, **keywords)


def drift_sweep(parameters, table, factory, bands=SWEEP_BANDS, codes=SWEEP_CODES,
                settle=SWEEP_SETTLE, slew=SWEEP_SLEW):
    """Locked at codes[0] of band bands[0], the target drifts up across every
    band edge to codes[1] of band bands[1] and back down, the oscillator
    following table."""
    start, path, turn, rate = sweep_path(parameters, table, bands, codes, settle, slew)
    controller = factory(bands[0], codes[0], 1)
    held = start_codes(controller, bands[0], codes[0])
    snapshot = _Snapshot(controller, turn)
    trace = run_loop(parameters, table, snapshot, path.size, held, 0.0,
                     frequency_offset=start, frequency_path=path)
    crossings = edge_crossings(trace.errors, trace.wire_count, trace.lock, parameters.offset,
                               turn, edges=range(bands[0], bands[1]))
    return Sweep(tuple(crossings), turn, rate, snapshot.registers, snapshot.learned,
                 tuple(table.band_steps()), trace)


# ==============================================================================
# Report
# ==============================================================================

def print_cold(results, phases=COLD_PHASES):
    print(f"Cold start, us from reset release to a 32-cycle mean of |e - offset| under "
          f"{COLD_TOLERANCE * 1e12:.0f} ps (-: never)")
    starts = [result.start_error for result in results[:phases]]
    print("band " + "".join(f"{start * 1e9:7.2f}" for start in starts))
    for k in range(0, len(results), phases):
        row = results[k:k + phases]
        cells = "".join("      -" if result.lock_time is None else f"{result.lock_time * 1e6:7.2f}"
                        for result in row)
        print(f"{row[0].band:4d} {cells}")
    failed = [result for result in results if not result.passed]
    for result in failed:
        print(f"cold start fails: {result.describe()}")
    slowest = worst(results, lambda result: result.lock_time)
    print(f"{len(results)} cases, {len(failed)} failed, worst {slowest.describe()}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Runs of the sampled loop at the typical corner")
    parser.add_argument("runs", nargs="*", metavar="run",
                        help="cold, grid or drift; all three when none is named")
    parser.add_argument("--reset-registers", action="store_true",
                        help="keep the reset band steps and fine gain instead of the table's")
    options = parser.parse_args(arguments)
    runs = options.runs or ("cold", "grid", "drift")
    unknown = [run for run in runs if run not in ("cold", "grid", "drift")]
    if unknown:
        parser.error(f"unknown run {', '.join(unknown)}")

    parameters = LoopParameters.from_mapping(TYPICAL)
    table = TYPICAL_TABLE
    factory = controller_factory(table, parameters.t_ref, options.reset_registers)

    if "cold" in runs:
        start = time.process_time()
        print_cold(cold_start(parameters, table, factory))
        print(f"CPU {time.process_time() - start:.1f} s\n")
    if "grid" in runs:
        run_grids(table, factory)
    if "drift" in runs:
        run_drift(parameters, table, factory)
    return 0


def run_grids(table, factory):
    for delay, offsets in ((0.0, OFFSETS), (DECK_DELAY, DELAYED_OFFSETS)):
        start = time.process_time()
        delayed = LoopParameters.from_mapping({**TYPICAL, "output_delay": delay})
        results = run_grid(delayed, table, factory, offsets)
        for result in results:
            if not result.passed:
                print(f"grid at delay {delay:.3f} fails: {result.describe()}")
        print(f"Start grid at an output delay of {delay:.3f} cycles, {len(results)} cases, "
              f"{sum(not result.passed for result in results)} failed, worst "
              f"{worst_case(results).describe()}")
        print(f"CPU {time.process_time() - start:.1f} s\n")


def run_drift(parameters, table, factory):
    start = time.process_time()
    print(f"Drift of {DRIFT:.0e} a cycle across every band edge, from lock")
    drifts = band_drift(parameters, table, factory)
    for result in drifts:
        print(result.describe())
    stepped = [result for result in drifts if result.step_cycle is not None]
    if stepped:
        print(f"largest |e| {worst(stepped, lambda r: r.largest_error).describe()}")
        print(f"slowest to lock {worst(stepped, lambda r: r.to_lock).describe()}")
    print(f"CPU {time.process_time() - start:.1f} s")


if __name__ == "__main__":
    sys.exit(main())
