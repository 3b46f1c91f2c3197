# ------------------------------------------------------------------------------
# oscillator_model.py  Band table and LC law of the oscillator
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

BANDS     = 15
FINE_MAX  = 255
PROP_MAX  = 32
PROP_MID  = 16
SEGMENT   = 16            # fine units a segment

LOW_THRESHOLD  = 15
HIGH_THRESHOLD = 240

# Typical band table from the settled band runs of the osc bench at typ (2.5 ps
# step, rounded to 0.1 MHz), and the proportional half-unit over the fine unit
# from its gain runs (0.2968 / 0.6109 MHz)
TYPICAL_TABLE = {
    "code0_hz":   [3.5384e9, 3.5903e9, 3.6508e9, 3.7008e9, 3.7530e9, 3.8081e9, 3.8691e9,
                   3.9242e9, 3.9825e9, 4.0359e9, 4.0885e9, 4.1396e9, 4.1947e9, 4.2466e9,
                   4.2999e9],
    "code255_hz": [3.6520e9, 3.7099e9, 3.7790e9, 3.8353e9, 3.8953e9, 3.9545e9, 4.0205e9,
                   4.0798e9, 4.1424e9, 4.1990e9, 4.2556e9, 4.3105e9, 4.3696e9, 4.4244e9,
                   4.4808e9],
    "prop_ratio": 0.2968 / 0.6109,
}


class OscillatorError(ValueError):
    pass


def lc_frequency(inductance, capacitance):
    """f = 1 / (2 pi sqrt(L C))."""
    if not (inductance > 0 and capacitance > 0):
        raise OscillatorError(f"L and C must be positive, not {inductance!r} and {capacitance!r}")
    return 1.0 / (2 * math.pi * math.sqrt(inductance * capacitance))


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise OscillatorError(f"band table entry {name} must be a finite number, not {value!r}")
    return float(value)


def _code(name, value, top):
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not 0 <= value <= top:
        raise OscillatorError(f"{name} must be a number from 0 to {top}, not {value!r}")
    return value


@dataclass(frozen=True)
class BandTable:
    """Oscillator frequency against wire count, fine code and proportional code.

    Each band follows f = 1 / (2 pi sqrt(L_b (C_b + c_f dC_f + c_p dC_p))),
    so 1 / (2 pi f)^2 is linear in both codes. Its two terms per band are
    fitted to the frequencies at fine codes 0 and 255 with 16 proportional
    half-units on, and dC_p is prop_ratio times dC_f in every band.
    """

    code0_hz:   tuple         # Hz per wire count at fine code 0
    code255_hz: tuple         # Hz per wire count at fine code 255
    prop_ratio: float         # proportional half-unit over fine unit

    def __post_init__(self):
        for name in ("code0_hz", "code255_hz"):
            values = getattr(self, name)
            if isinstance(values, (str, bytes)) or not hasattr(values, "__len__") \
                    or len(values) != BANDS:
                raise OscillatorError(f"band table entry {name} must list {BANDS} frequencies, "
                                      f"one per wire count, not {values!r}")
            checked = tuple(_number(f"{name}[{k}]", value) for k, value in enumerate(values))
            if min(checked) <= 0:
                raise OscillatorError(f"band table entry {name} holds a frequency of zero or less")
            object.__setattr__(self, name, checked)
        ratio = _number("prop_ratio", self.prop_ratio)
        if not 0 < ratio < 1:
            raise OscillatorError(f"band table entry prop_ratio must lie between 0 and 1, "
                                  f"not {ratio!r}")

        for k in range(BANDS):
            if self.code255_hz[k] <= self.code0_hz[k]:
                raise OscillatorError(f"band {k} is not monotonic in the fine code: "
                                      f"{self.code255_hz[k]:.6e} Hz at code 255 against "
                                      f"{self.code0_hz[k]:.6e} Hz at code 0")
        for name in ("code0_hz", "code255_hz"):
            values = getattr(self, name)
            for k in range(BANDS - 1):
                if values[k + 1] <= values[k]:
                    raise OscillatorError(f"band table entry {name} is not monotonic in the "
                                          f"wire count at {k} to {k + 1}")

    @classmethod
    def from_mapping(cls, values):
        names = ("code0_hz", "code255_hz", "prop_ratio")
        missing = [name for name in names if name not in values]
        unknown = [str(name) for name in values if name not in names]
        if missing:
            raise OscillatorError(f"missing band table entry {', '.join(missing)}")
        if unknown:
            raise OscillatorError(f"unknown band table entry {', '.join(unknown)}")
        return cls(**{name: values[name] for name in names})

    # ==========================================================================
    # LC law
    # ==========================================================================

    def _terms(self, wire_count):
        """L_b (C_b + 16 dC_p) and L_b dC_f of one band, in s^2 after 4 pi^2."""
        wire_count = _code("wire count", wire_count, BANDS - 1)
        if isinstance(wire_count, float) and not wire_count.is_integer():
            raise OscillatorError(f"wire count must be an integer, not {wire_count!r}")
        low = self.code0_hz[int(wire_count)]
        high = self.code255_hz[int(wire_count)]
        return 1 / low ** 2, (1 / high ** 2 - 1 / low ** 2) / FINE_MAX

    def frequency(self, wire_count, fine_code, prop_code=PROP_MID):
        """Oscillator frequency in Hz; codes may be fractional for analysis."""
        base, fine_term = self._terms(wire_count)
        units = (_code("fine code", fine_code, FINE_MAX)
                 + self.prop_ratio * (_code("proportional code", prop_code, PROP_MAX) - PROP_MID))
        return 1.0 / math.sqrt(base + fine_term * units)

    def fine_code(self, wire_count, frequency, prop_code=PROP_MID):
        """Fractional fine code that gives frequency; may lie outside 0 to 255."""
        base, fine_term = self._terms(wire_count)
        if not frequency > 0:
            raise OscillatorError(f"frequency must be positive, not {frequency!r}")
        prop = _code("proportional code", prop_code, PROP_MAX) - PROP_MID
        return (1 / frequency ** 2 - base) / fine_term - self.prop_ratio * prop

    def fine_unit(self, wire_count, fine_code):
        """Frequency step of one fine unit centred on fine_code, Hz."""
        return (self.frequency(wire_count, min(fine_code + 0.5, FINE_MAX))
                - self.frequency(wire_count, max(fine_code - 0.5, 0))) \
            / (min(fine_code + 0.5, FINE_MAX) - max(fine_code - 0.5, 0))

    def band_holding(self, frequency):
        """Wire count whose fine code for frequency lies closest to mid-range."""
        return min(range(BANDS), key=lambda band: abs(self.fine_code(band, frequency) - 127.5))

    # ==========================================================================
    # Register values
    # ==========================================================================

    def band_steps(self, low=LOW_THRESHOLD, high=HIGH_THRESHOLD):
        """Recentre for each band edge k to k + 1, in whole fine units.

        A step up leaves band k at the high threshold and a step down leaves
        band k + 1 at the low one. The two recentres differ by up to four
        units in the typical table, and one register serves both, so it
        holds their mean.
        """
        steps = []
        for k in range(BANDS - 1):
            up = high - self.fine_code(k + 1, self.frequency(k, high))
            down = self.fine_code(k, self.frequency(k + 1, low)) - low
            steps.append(int(round((up + down) / 2)))
        return steps

    def fine_gain(self, wire_count, fine_code, t_ref=8e-9, divide=32):
        """Half a reference period in fine unit-cycles, the FINE_GAIN register.

        Slips of one direction come every half reference period (4 ns) of
        phase, and one fine unit moves the phase by t_ref * df / f a cycle
        with f = divide / t_ref on target.
        """
        target = divide / t_ref
        phase_per_unit = t_ref * self.fine_unit(wire_count, fine_code) / target
        return int(round((t_ref / 2) / phase_per_unit))


# ==============================================================================
# One band, linear about an anchor
# ==============================================================================

@dataclass(frozen=True)
class PresetBand:
    """Frequency of one band about a measured anchor, for runs short enough
    that the loop leaves neither the band nor a few units of the anchor.

    The fine code drives segments of 16 units and single units, and the two
    move the frequency by their own gains, so the law is straight in the
    segments, the single units and the proportional code.
    """

    wire_count:  int
    anchor_hz:   float        # frequency at anchor_code, PROP_MID half-units on
    anchor_code: int
    fine_gain:   float        # Hz per fine unit, over whole segments
    prop_gain:   float        # Hz per proportional half-unit
    unit_gain:   float        # Hz per single unit within a segment

    def __post_init__(self):
        _code("wire count", self.wire_count, BANDS - 1)
        _code("anchor code", self.anchor_code, FINE_MAX)
        for name in ("anchor_hz", "fine_gain", "prop_gain", "unit_gain"):
            if _number(name, getattr(self, name)) <= 0:
                raise OscillatorError(f"{name} must be positive, not {getattr(self, name)!r}")

    def frequency(self, wire_count, fine_code, prop_code=PROP_MID):
        if wire_count != self.wire_count:
            raise OscillatorError(f"wire count {wire_count!r} lies outside the fitted band "
                                  f"{self.wire_count}")
        segments, units = divmod(_code("fine code", fine_code, FINE_MAX), SEGMENT)
        anchor_segments, anchor_units = divmod(self.anchor_code, SEGMENT)
        return (self.anchor_hz
                + self.fine_gain * SEGMENT * (segments - anchor_segments)
                + self.unit_gain * (units - anchor_units)
                + self.prop_gain * (_code("proportional code", prop_code, PROP_MAX) - PROP_MID))

TYPICAL = BandTable.from_mapping(TYPICAL_TABLE)
