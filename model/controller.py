# ------------------------------------------------------------------------------
# controller.py      Cycle model of the loop logic, bit-exact to the RTL
# ------------------------------------------------------------------------------

from dataclasses import dataclass

MID_CODE = 16
WORD_MAX = (1 << 14) - 1
ACQUISITION = 0
TRACKING = 1

# Reciprocals of the period length at the shift, 2^20 / N rounded
RECIPROCAL_BITS = 20
RUN_MAX         = 63
PERIOD_MAX      = 15
RECIPROCALS     = [0] + [round((1 << RECIPROCAL_BITS) / n) for n in range(1, PERIOD_MAX + 1)]


class ControllerError(ValueError):
    pass


def _bit(name, value):
    if value not in (0, 1) or isinstance(value, float):
        raise ControllerError(f"{name} must be 0 or 1, not {value!r}")
    return int(value)


def _code(name, value, top):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= top:
        raise ControllerError(f"{name} must be an integer from 0 to {top}, not {value!r}")
    return value


@dataclass(frozen=True)
class Codes:
    wire_count:    int
    fine_code:     int
    prop_code:     int
    gear:          int
    lock:          int
    cal_fail:      int
    integral_word: int


# ==============================================================================
# Detector decode (freq_detect)
# ==============================================================================

class FreqDetect:

    def __init__(self):
        # History as after start-up with bb and fd held low
        self.decision    = 0
        self.fd_state    = 0
        self.captured    = 1
        self.bb_previous = 0
        self.fd_previous = 0
        self.primed      = 0

    def falling_edge(self, bb, fd):
        self.decision = bb
        self.fd_state = fd
        self.captured = 1

    def decode(self):
        fd_toggle = int(self.primed and self.fd_state != self.fd_previous)
        slip = 0
        if fd_toggle and self.decision == self.bb_previous:
            slip = -1 if self.fd_state == self.decision else 1
        return fd_toggle, slip

    def rising_edge(self, enable):
        self.bb_previous = self.decision
        self.fd_previous = self.fd_state
        self.primed      = int(self.captured and enable)


# ==============================================================================
# Band search (band_search)
# ==============================================================================

class BandSearch:

    def __init__(self, preset_band, band_step_init, high_threshold=240,
                 low_threshold=15, persist_cycles=16, wire_max=14):
        self.high_threshold = high_threshold
        self.low_threshold  = low_threshold
        self.persist_cycles = persist_cycles
        self.wire_max       = wire_max

        self.wire_count    = min(preset_band, wire_max)
        self.band_step     = band_step_init
        self.direction_up  = 0
        self.persist_count = 0
        self.cal_fail      = 0

    def excursion(self, integral_word, enable):
        integer_part = integral_word >> 6
        self.high = int(integer_part > self.high_threshold)
        low = int(integer_part < self.low_threshold)

        if not (self.high or low):
            self.persist_next = 0
        elif self.persist_count != 0 and self.high == self.direction_up:
            self.persist_next = (self.persist_count + 1) & 0x1F
        else:
            self.persist_next = 1

        self.persisted = int(enable and self.persist_next == self.persist_cycles)
        if self.high:
            self.at_end = int(self.wire_count == self.wire_max)
        else:
            self.at_end = int(self.wire_count == 0)
        step_up   = int(self.persisted and self.high and not self.at_end)
        step_down = int(self.persisted and low and not self.at_end)
        return step_up, step_down

    def clock(self, step_up, step_down):
        self.direction_up  = self.high
        self.persist_count = 0 if self.persisted else self.persist_next

        if step_up:
            self.wire_count += 1
        elif step_down:
            self.wire_count -= 1

        # Held at the end of the range
        if self.persisted and self.at_end:
            self.cal_fail = 1


# ==============================================================================
# Integral and proportional paths with gear control (loop_filter)
# ==============================================================================

class LoopFilter:

    # centred_shift=False gives the earlier shift rule for comparison: quiet
    # cycles count from entry with runs of up to 4, the integral runs through
    # the pull-in, the word is kept at the shift and the ramp uses the tracking
    # integral step.
    def __init__(self, preset_fine, acquisition_proportional=8, ramp_proportional=3,
                 tracking_proportional=1, ramp_cycles=8, acquisition_integral=16,
                 ramp_integral=4, tracking_integral=1, frequency_step=512,
                 quiet_run=None, shift_quiet=12, lock_quiet=32, loss_run=32,
                 centred_shift=True):
        if quiet_run is None:
            quiet_run = 5 if centred_shift else 4
        self.acquisition_proportional = acquisition_proportional
        self.ramp_proportional        = ramp_proportional
        self.tracking_proportional    = tracking_proportional
        self.ramp_cycles              = ramp_cycles
        self.acquisition_integral     = acquisition_integral
        self.ramp_integral            = ramp_integral if centred_shift else tracking_integral
        self.tracking_integral        = tracking_integral
        self.frequency_step           = frequency_step
        self.quiet_run                = quiet_run
        self.shift_quiet              = shift_quiet
        self.lock_quiet               = lock_quiet
        self.loss_run                 = loss_run
        self.centred_shift            = centred_shift

        # Load values; decision_previous keeps its reset value
        self.integral_word     = preset_fine << 6
        self.prop_code         = MID_CODE
        self.gear              = ACQUISITION
        self.lock              = 0
        self.decision_previous = 0
        self.run_length        = 0
        self.quiet_count       = 0
        self.ramp_count        = 0
        self.counting          = 0
        self.run_sum           = 0
        self.run_cycles        = 0
        self.last_run_sum      = 0
        self.last_run_cycles   = 0

    def clock(self, decision, fd_toggle, slip, step_up, step_down, band_step,
              hold_acquisition):

        # Decision history
        if self.centred_shift:
            sign_change = int(self.run_length != 0 and decision != self.decision_previous)
        else:
            sign_change = int(decision != self.decision_previous)

        if sign_change:
            run_next = 1
        elif self.run_length >= self.loss_run:
            run_next = self.loss_run
        else:
            run_next = self.run_length + 1

        quiet_cycle = int(run_next <= self.quiet_run and not fd_toggle)
        counting = self.counting or sign_change or not self.centred_shift

        if not quiet_cycle or not counting:
            quiet_advance = 0
        elif self.quiet_count >= self.lock_quiet:
            quiet_advance = self.lock_quiet
        else:
            quiet_advance = self.quiet_count + 1

        # Gear rules
        gear_next     = self.gear
        quiet_next    = quiet_advance
        counting_next = int(self.counting or sign_change)
        ramp_next     = self.ramp_count if self.ramp_count >= self.ramp_cycles else self.ramp_count + 1
        shift         = 0

        if step_up or step_down:
            gear_next     = ACQUISITION
            quiet_next    = 0
            counting_next = 0
        elif hold_acquisition:
            gear_next  = ACQUISITION
            quiet_next = 0
        elif self.gear == ACQUISITION:
            if self.quiet_count >= self.shift_quiet and sign_change and quiet_cycle:
                gear_next = TRACKING
                ramp_next = 0
                shift     = int(self.centred_shift)
        elif run_next >= self.loss_run:
            gear_next     = ACQUISITION
            quiet_next    = 0
            counting_next = 0

        lock_next = int(gear_next == TRACKING and (self.lock or quiet_next >= self.lock_quiet))

        # Loop gains
        if gear_next == ACQUISITION:
            proportional_step = self.acquisition_proportional
            integral_step     = self.acquisition_integral
            frequency_term    = self.frequency_step * slip

            # The pull-in from a phase error is no frequency error
            if self.centred_shift and not counting_next:
                integral_step = 0
        else:
            ramping = ramp_next < self.ramp_cycles
            proportional_step = self.ramp_proportional if ramping else self.tracking_proportional
            integral_step     = self.ramp_integral if ramping else self.tracking_integral
            frequency_term    = 0

        if step_up:
            recentre = band_step << 6
        elif step_down:
            recentre = -(band_step << 6)
        else:
            recentre = 0

        # Frequency code held through the cycle, in 1/64 unit
        held = self.integral_word + 32 * (self.prop_code - MID_CODE)

        if shift:
            period = min(self.run_cycles + self.last_run_cycles, PERIOD_MAX)
            total = self.run_sum + self.last_run_sum
            half = 1 << (RECIPROCAL_BITS - 1)
            integral_sum = (total * RECIPROCALS[period] + half) >> RECIPROCAL_BITS
        else:
            integral_sum = (self.integral_word + frequency_term - recentre
                            + (-integral_step if decision else integral_step))
        integral_sum = min(max(integral_sum, 0), WORD_MAX)

        # State
        if sign_change:
            self.last_run_sum    = self.run_sum
            self.last_run_cycles = self.run_cycles
            self.run_sum         = held
            self.run_cycles      = 1
        elif self.run_cycles < RUN_MAX:
            self.run_sum        += held
            self.run_cycles     += 1

        self.integral_word     = integral_sum
        self.prop_code         = (MID_CODE - proportional_step if decision
                                  else MID_CODE + proportional_step) & 0x3F
        self.gear              = gear_next
        self.lock              = lock_next
        self.decision_previous = decision
        self.run_length        = run_next
        self.quiet_count       = quiet_next
        self.ramp_count        = ramp_next
        self.counting          = counting_next


# ==============================================================================
# Fraction dither (sigma_delta)
# ==============================================================================

class SigmaDelta:

    def __init__(self):
        self.accumulator = 0

    def fine_code(self, integral_word):
        integer_part = integral_word >> 6
        carry = (self.accumulator + (integral_word & 0x3F)) >> 6
        return integer_part + 1 if carry and integer_part != 255 else integer_part

    def clock(self, integral_word):
        self.accumulator = (self.accumulator + (integral_word & 0x3F)) & 0x3F


# ==============================================================================
# Controller (clockgen_ctrl after the preset load)
# ==============================================================================

class Controller:
    """State of clockgen_ctrl just after the edge that loads the presets.

    step() takes the detector outputs sampled at one reference edge, which
    the logic captures on the falling edge, and returns the codes that hold
    from the next rising edge.
    """

    def __init__(self, preset_band=7, preset_fine=128, band_step_init=100, **gains):
        _code("preset_band", preset_band, 15)
        _code("preset_fine", preset_fine, 255)
        _code("band_step_init", band_step_init, 255)
        self.detect = FreqDetect()
        try:
            self.filter = LoopFilter(preset_fine, **gains)
        except TypeError as error:
            raise ControllerError(f"unknown loop filter parameter ({error})") from error
        self.search = BandSearch(preset_band, band_step_init)
        self.dither = SigmaDelta()

    @property
    def codes(self):
        return Codes(wire_count=self.search.wire_count,
                     fine_code=self.dither.fine_code(self.filter.integral_word),
                     prop_code=self.filter.prop_code,
                     gear=self.filter.gear,
                     lock=self.filter.lock,
                     cal_fail=self.search.cal_fail,
                     integral_word=self.filter.integral_word)

    def step(self, bb, fd, hold_acquisition=0, hold_open=0):
        bb = _bit("bb", bb)
        fd = _bit("fd", fd)
        hold_acquisition = _bit("hold_acquisition", hold_acquisition)
        enable = not _bit("hold_open", hold_open)

        # Falling edge
        self.detect.falling_edge(bb, fd)

        # Rising edge
        fd_toggle, slip = self.detect.decode()
        step_up, step_down = self.search.excursion(self.filter.integral_word, enable)
        if enable:
            word = self.filter.integral_word
            self.filter.clock(self.detect.decision, fd_toggle, slip, step_up, step_down,
                              self.search.band_step, hold_acquisition)
            self.search.clock(step_up, step_down)
            self.dither.clock(word)
        self.detect.rising_edge(enable)
        return self.codes
