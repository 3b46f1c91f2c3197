# ------------------------------------------------------------------------------
# sampled_loop.py    Loop sampled once per reference cycle
# ------------------------------------------------------------------------------

import math
import sys
from dataclasses import dataclass, fields

import numpy as np

from model.controller import MID_CODE, TRACKING, Controller
from model.measure import MeasurementError, settle_cycles

DIVIDE           = 32
SLIP_BOUNDARY    = 2e-9       # s, fd changes where the phase crosses +-2 ns

SETTLE_TOLERANCE = 5e-12      # s
SETTLE_RUN       = 64         # cycles
SETTLE_HOLD      = 24
SETTLE_LIMIT     = 40
LOCK_RUN         = 1000

PRESET_FINE      = 128
START_ERRORS     = (20e-12, -20e-12)
OFFSETS          = (0.0, 2e-12, -2e-12)
START_UNITS      = tuple(k / 8 for k in range(-8, 9))

# Delay of the codes after the rising edge, in reference cycles: 1.06 ns from
# the buffered reference in the loop decks
DECK_DELAY       = 0.133
DELAYED_OFFSETS  = (0.0, 2e-12, -2e-12, 4e-12, -4e-12)

# Typical gains, a fine unit being 0.94 ps of phase a cycle
TYPICAL = {"t_ref": 8e-9, "k_fine": 0.47e6, "k_prop": 0.235e6}


class LoopError(ValueError):
    pass


@dataclass(frozen=True)
class LoopParameters:
    t_ref:       float        # s
    k_fine:      float        # Hz per fine unit
    k_prop:      float        # Hz per proportional half-unit
    fine_target: float        # fine code that puts the oscillator on target
    offset:      float        # s, detector offset

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value):
                raise LoopError(f"loop parameter {field.name} must be a finite number, "
                                f"not {value!r}")
        for name in ("t_ref", "k_fine", "k_prop"):
            if getattr(self, name) <= 0:
                raise LoopError(f"loop parameter {name} must be positive, "
                                f"not {getattr(self, name)!r}")

    @classmethod
    def from_mapping(cls, values):
        names = [field.name for field in fields(cls)]
        missing = [name for name in names if name not in values]
        unknown = [name for name in values if name not in names]
        if missing:
            raise LoopError(f"missing loop parameter {', '.join(missing)}")
        if unknown:
            raise LoopError(f"unknown loop parameter {', '.join(map(str, unknown))}")
        return cls(**values)

    @property
    def f_target(self):
        return DIVIDE / self.t_ref


# ==============================================================================
# Loop
# ==============================================================================

@dataclass(frozen=True)
class Trace:
    errors:    np.ndarray     # e[n] at reference edge n, s
    decisions: np.ndarray     # bb taken on e[n]
    fine:      np.ndarray     # codes held through cycle n
    prop:      np.ndarray
    gear:      np.ndarray


def detect(parameters, error):
    """bb and fd sampled at a reference edge with phase error e = t_div - t_ref."""
    phase = (error + parameters.t_ref / 2) % parameters.t_ref - parameters.t_ref / 2
    bb = int(phase - parameters.offset < 0)
    fd = int(abs(phase) >= SLIP_BOUNDARY)
    return bb, fd


def frequency(parameters, codes):
    return (parameters.f_target
            + parameters.k_fine * (codes.fine_code - parameters.fine_target)
            + parameters.k_prop * (codes.prop_code - MID_CODE))


def phase_step(parameters, codes):
    """Phase moved in one cycle by codes held through all of it, 32 / f - T_ref."""
    return DIVIDE / frequency(parameters, codes) - parameters.t_ref


def check_delay(output_delay):
    if isinstance(output_delay, bool) or not isinstance(output_delay, (int, float)) \
            or not 0 <= output_delay < 1:
        raise LoopError(f"output delay must be a fraction of a cycle from 0 to below 1, "
                        f"not {output_delay!r}")
    return float(output_delay)


def run_loop(parameters, controller, start_error, cycles, output_delay=0.0):
    """Steps the loop from the controller's present codes for a count of cycles.

    The decision on e[n] is captured on the falling edge and the codes it
    gives take effect output_delay of a cycle after the next rising edge, so
    it first moves the oscillator during cycle n + 1 and first shows in
    e[n + 2]. The codes before the start are the present ones.
    """
    delay = check_delay(output_delay)
    if cycles < 1:
        raise LoopError(f"cycles must be positive, not {cycles!r}")
    errors = np.empty(cycles)
    decisions = np.empty(cycles, dtype=int)
    fine = np.empty(cycles, dtype=int)
    prop = np.empty(cycles, dtype=int)
    gear = np.empty(cycles, dtype=int)

    codes = controller.codes
    previous = codes
    wire_count = codes.wire_count
    error = float(start_error)
    for n in range(cycles):
        bb, fd = detect(parameters, error)
        errors[n], decisions[n] = error, bb
        fine[n], prop[n], gear[n] = codes.fine_code, codes.prop_code, codes.gear

        # e[n + 1] = e[n] + (1 - delay) * step(codes n) + delay * step(codes n - 1)
        error += (1 - delay) * phase_step(parameters, codes) \
            + delay * phase_step(parameters, previous)

        previous = codes
        codes = controller.step(bb, fd)
        if codes.wire_count != wire_count:
            raise LoopError(f"band stepped at cycle {n}; the sampled loop has no band table")

    return Trace(errors, decisions, fine, prop, gear)


# ==============================================================================
# Gear-shift grid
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


def run_case(gains, start_error, offset, start_units, centred_shift=True, cycles=LOCK_RUN,
             output_delay=0.0):
    parameters = LoopParameters.from_mapping(
        {**gains, "fine_target": PRESET_FINE - start_units, "offset": offset})
    controller = Controller(preset_fine=PRESET_FINE, centred_shift=centred_shift)
    trace = run_loop(parameters, controller, start_error, cycles, output_delay)

    # The run is long enough that settle_cycles fails only on an unsettled loop
    try:
        settle = settle_cycles(trace.errors[:SETTLE_RUN], SETTLE_TOLERANCE, SETTLE_HOLD)
    except MeasurementError:
        settle = None

    tracking = np.nonzero(trace.gear == TRACKING)[0]
    shift_cycle = int(tracking[0]) if tracking.size else None
    loss_cycle = None
    if shift_cycle is not None:
        left = np.nonzero(trace.gear[shift_cycle:] != TRACKING)[0]
        loss_cycle = shift_cycle + int(left[0]) if left.size else None
    return CaseResult(start_error, offset, start_units, settle, shift_cycle, loss_cycle)


def run_grid(gains, centred_shift=True, output_delay=0.0, offsets=OFFSETS):
    return [run_case(gains, start_error, offset, units, centred_shift, output_delay=output_delay)
            for start_error in START_ERRORS for offset in offsets for units in START_UNITS]


def worst_case(results):
    """Slowest case to settle, a case that never settles counting as slowest."""
    if not results:
        raise LoopError("no cases to pick the worst from")
    return max(results, key=lambda result: (result.settle is None, result.settle or 0))


# ==============================================================================
# Report
# ==============================================================================

def main():
    rows = []
    for rule, centred_shift in (("centred shift", True), ("shift at the peak", False)):
        for delay, offsets in ((0.0, OFFSETS), (DECK_DELAY, DELAYED_OFFSETS)):
            results = run_grid(TYPICAL, centred_shift, delay, offsets)
            failed = [result for result in results if not result.passed]
            passed = [result for result in results if result.passed]
            rows.append((rule, delay, len(results), len(failed),
                         worst_case(passed) if passed else None))
            for result in failed:
                print(f"{rule:18s} delay {delay:.3f} fails: {result.describe()}")

    print()
    print(f"{'Rule':18s} {'Delay':>6s} {'Cases':>6s} {'Failed':>7s}  Slowest passing case")
    for rule, delay, cases, failed, worst in rows:
        slowest = "none" if worst is None else worst.describe()
        print(f"{rule:18s} {delay:6.3f} {cases:6d} {failed:7d}  {slowest}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
