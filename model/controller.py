# ------------------------------------------------------------------------------
# controller.py      Cycle model of the loop logic, bit-exact to the RTL
# ------------------------------------------------------------------------------

from dataclasses import dataclass

from model.monitors import (BAND_STEP, FINE_GAIN, FreqMonitor, MonitorError, RegisterFile,
                            RunlengthMonitor)

MID_CODE = 16
WORD_MAX = (1 << 14) - 1

# Loop states
FREQUENCY   = 0
SLEW        = 1
ACQUISITION = 2
TRACKING    = 3

BAND_EDGES = 14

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
    state:         int
    gear:          int
    lock:          int
    cal_fail:      int
    freq_flag:     int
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

    def __init__(self, preset_band, high_threshold=240, low_threshold=15,
                 persist_cycles=16, wire_max=14):
        self.high_threshold = high_threshold
        self.low_threshold  = low_threshold
        self.persist_cycles = persist_cycles
        self.wire_max       = wire_max

        self.wire_count    = min(preset_band, wire_max)
        self.direction_up  = 0
        self.persist_count = 0
        self.stepped       = 0
        self.last_up       = 0
        self.cal_fail      = 0

    def excursion(self, integral_word, enable, lock_seen, band_steps):
        integer_part = integral_word >> 6
        self.high = int(integer_part > self.high_threshold)
        low = int(integer_part < self.low_threshold)

        if not (self.high or low):
            self.persist_next = 0
        elif self.persist_count != 0 and self.high == self.direction_up:
            self.persist_next = (self.persist_count + 1) & 0x1F
        else:
            self.persist_next = 1

        # A step back before lock means that no band holds the target
        self.persisted = int(enable and self.persist_next == self.persist_cycles)
        if self.high:
            at_end = self.wire_count == self.wire_max
        else:
            at_end = self.wire_count == 0
        reversal = self.stepped and self.high != self.last_up and not lock_seen
        self.refused = int(at_end or reversal or self.cal_fail)
        step_up   = int(self.persisted and self.high and not self.refused)
        step_down = int(self.persisted and low and not self.refused)

        # Step register of the band edge crossed
        edge = self.wire_count if self.high else (self.wire_count - 1) & 0xF
        band_step = band_steps[edge] if edge < self.wire_max else 0
        return step_up, step_down, band_step

    def clock(self, step_up, step_down):
        self.direction_up  = self.high
        self.persist_count = 0 if self.persisted else self.persist_next

        if step_up or step_down:
            self.wire_count += 1 if step_up else -1
            self.stepped     = 1
            self.last_up     = step_up

        # Band held at the end of the range or on a reversal
        if self.persisted and self.refused:
            self.cal_fail = 1


# ==============================================================================
# Lock status and loss of lock (lock_detect)
# ==============================================================================

class LockDetect:

    def __init__(self, lock_quiet=32, loss_run=32):
        self.lock_quiet = lock_quiet
        self.loss_run   = loss_run
        self.lock       = 0
        self.lock_seen  = 0

    def loss(self, tracking, run_next, freq_flag):
        return int(tracking and (run_next >= self.loss_run or freq_flag))

    def clock(self, tracking_next, quiet_next):
        self.lock      = int(tracking_next and (self.lock or quiet_next >= self.lock_quiet))
        self.lock_seen = int(self.lock_seen or self.lock)


# ==============================================================================
# Loop states, integral and proportional paths (loop_filter)
# ==============================================================================

class LoopFilter:

    def __init__(self, preset_fine, warm_start=0, acquisition_proportional=8,
                 ramp_proportional=3, tracking_proportional=1, ramp_cycles=8,
                 acquisition_integral=16, ramp_integral=4, tracking_integral=1,
                 quiet_run=5, shift_quiet=12, lock_quiet=32, loss_run=32,
                 hold_limit=16, slip_free=128, correction_cap=64, slew_offset=48,
                 slew_limit=511, rail_cycles=64, high_threshold=240, low_threshold=15):
        self.acquisition_proportional = acquisition_proportional
        self.ramp_proportional        = ramp_proportional
        self.tracking_proportional    = tracking_proportional
        self.ramp_cycles              = ramp_cycles
        self.acquisition_integral     = acquisition_integral
        self.ramp_integral            = ramp_integral
        self.tracking_integral        = tracking_integral
        self.quiet_run                = quiet_run
        self.shift_quiet              = shift_quiet
        self.lock_quiet               = lock_quiet
        self.hold_limit               = hold_limit
        self.slip_free_cycles         = slip_free
        self.correction_cap           = correction_cap
        self.slew_offset              = slew_offset
        self.slew_limit               = slew_limit
        self.rail_cycles              = rail_cycles
        self.high_threshold           = high_threshold
        self.low_threshold            = low_threshold
        self.lock_detect              = LockDetect(lock_quiet, loss_run)
        self.loss_run                 = loss_run

        # Load values; decision_previous keeps its reset value
        self.integral_word     = preset_fine << 6
        self.prop_base         = MID_CODE
        self.fine_offset       = 0
        self.state             = ACQUISITION if warm_start else FREQUENCY
        self.decision_previous = 0
        self.run_length        = 0
        self.quiet_count       = 0
        self.ramp_count        = 0
        self.counting          = 0
        self.hold_count        = 0
        self.rail_count        = 0
        self.slew_count        = 0
        self.since_slip        = 0
        self.last_slip         = 0
        self.slip_free         = 0
        self.run_sum           = 0
        self.run_cycles        = 0
        self.last_run_sum      = 0
        self.last_run_cycles   = 0

    @property
    def lock(self):
        return self.lock_detect.lock

    @property
    def lock_seen(self):
        return self.lock_detect.lock_seen

    def loss(self, decision, freq_flag):
        return self.lock_detect.loss(self.state == TRACKING, self._run_next(decision), freq_flag)

    def _sign_change(self, decision):
        return int(self.run_length != 0 and decision != self.decision_previous)

    def _run_next(self, decision):
        if self._sign_change(decision):
            return 1
        if self.run_length >= self.loss_run:
            return self.loss_run
        return self.run_length + 1

    def clock(self, decision, fd_state, fd_toggle, slip, step_up, step_down, band_step,
              fine_gain, freq_flag, hold_acquisition):

        # Decision history
        sign_change = self._sign_change(decision)
        run_next = self._run_next(decision)
        quiet_cycle = int(run_next <= self.quiet_run and not fd_toggle)

        if not quiet_cycle or not (self.counting or sign_change):
            quiet_advance = 0
        elif self.quiet_count >= self.lock_quiet:
            quiet_advance = self.lock_quiet
        else:
            quiet_advance = self.quiet_count + 1

        loss = self.lock_detect.loss(self.state == TRACKING, run_next, freq_flag)

        # Slip intervals
        since_slip_next = 0 if slip else min(self.since_slip + 1, 4095)
        slip_free_next  = 0 if slip else min(self.slip_free + 1, 255)
        same_direction  = slip != 0 and slip == self.last_slip
        correction      = (fine_gain << 6) // (self.since_slip + 1)
        correction      = min(correction, self.correction_cap << 6)

        # State rules
        integer_part = self.integral_word >> 6
        in_range     = self.low_threshold <= integer_part <= self.high_threshold
        at_rail      = integer_part in (0, 255)
        stepping     = step_up or step_down

        state_next    = self.state
        quiet_next    = quiet_advance
        counting_next = int(self.counting or sign_change)
        hold_next     = self.hold_count if self.hold_count >= self.hold_limit else self.hold_count + 1
        ramp_next     = self.ramp_count if self.ramp_count >= self.ramp_cycles else self.ramp_count + 1
        slew_next     = self.slew_count if self.slew_count == self.slew_limit else self.slew_count + 1
        slew_end      = sign_change and not fd_state
        shift         = 0

        if self.state == ACQUISITION and at_rail:
            rail_next = min(self.rail_count + 1, self.rail_cycles)
        else:
            rail_next = 0

        if self.state == FREQUENCY:
            if hold_acquisition:
                state_next = ACQUISITION
            elif slip_free_next >= self.slip_free_cycles and in_range and not stepping:
                state_next = SLEW
        elif self.state == SLEW:
            if hold_acquisition or slew_end:
                state_next = ACQUISITION
            elif self.slew_count == self.slew_limit:
                state_next = FREQUENCY
        elif self.state == ACQUISITION:
            if stepping:
                state_next = SLEW
            elif hold_acquisition:
                quiet_next = 0
            elif rail_next >= self.rail_cycles:
                state_next = FREQUENCY
            elif not counting_next and fd_state:
                # A phase beyond 2 ns before the first sign change is slewed in
                state_next = SLEW
            elif self.quiet_count >= self.shift_quiet and sign_change and quiet_cycle:
                state_next = TRACKING
                ramp_next  = 0
                shift      = 1
        elif stepping or hold_acquisition or loss:
            state_next = ACQUISITION

        # Entry to another state restarts the qualification
        enter_frequency = state_next == FREQUENCY and self.state != FREQUENCY
        if state_next != self.state and state_next != TRACKING:
            quiet_next    = 0
            counting_next = 0
            hold_next     = 0 if self.state == SLEW else self.hold_limit
            rail_next     = 0
            slew_next     = 0

        # Loop gains
        proportional_step = self.acquisition_proportional
        integral_step     = self.acquisition_integral
        frequency_term    = 0
        offset_next       = 0

        if state_next == FREQUENCY:
            if self.state == FREQUENCY and same_direction:
                frequency_term = slip * correction
        elif state_next == SLEW:
            # Short way only, clipped to the room left in the fine range
            integral_step     = 0
            proportional_step = 0
            room = integer_part if decision else 255 - integer_part
            offset_next = -min(room, self.slew_offset) if decision else min(room, self.slew_offset)

            # The offset starts after the recentre of a band step
            if stepping:
                offset_next = 0
        elif state_next == ACQUISITION:
            # The pull-in from a phase error is no frequency error
            if not counting_next and self.hold_count < self.hold_limit:
                integral_step = 0
        else:
            ramping = ramp_next < self.ramp_cycles
            proportional_step = self.ramp_proportional if ramping else self.tracking_proportional
            integral_step     = self.ramp_integral if ramping else self.tracking_integral

        # A band step moves the word by the recentre alone
        if stepping:
            integral_step = 0

        if step_up:
            recentre = band_step << 6
        elif step_down:
            recentre = -(band_step << 6)
        else:
            recentre = 0

        # Frequency code held through the cycle, dither aside, in 1/64 unit
        held = self.integral_word + 32 * (self.prop_base - MID_CODE)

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
        self.lock_detect.clock(state_next == TRACKING, quiet_next)

        if sign_change:
            self.last_run_sum    = self.run_sum
            self.last_run_cycles = self.run_cycles
            self.run_sum         = held
            self.run_cycles      = 1
        elif self.run_cycles < RUN_MAX:
            self.run_sum        += held
            self.run_cycles     += 1

        if enter_frequency:
            self.since_slip = 0
            self.slip_free  = 0
            self.last_slip  = 0
        else:
            self.since_slip = since_slip_next
            self.slip_free  = slip_free_next
            if slip:
                self.last_slip = slip

        self.integral_word     = integral_sum
        self.prop_base         = (MID_CODE - proportional_step if decision
                                  else MID_CODE + proportional_step)
        self.fine_offset       = offset_next
        self.state             = state_next
        self.decision_previous = decision
        self.run_length        = run_next
        self.quiet_count       = quiet_next
        self.ramp_count        = ramp_next
        self.counting          = counting_next
        self.hold_count        = hold_next
        self.rail_count        = rail_next
        self.slew_count        = slew_next
        return loss


# ==============================================================================
# Half-unit dither (sigma_delta)
# ==============================================================================

class SigmaDelta:

    def __init__(self):
        self.accumulator = 0

    def dither(self, integral_word):
        carry = (self.accumulator + (integral_word & 0x1F)) >> 5
        return ((integral_word >> 5) & 1) + carry

    def clock(self, integral_word):
        self.accumulator = (self.accumulator + (integral_word & 0x1F)) & 0x1F


# ==============================================================================
# Controller (clockgen_ctrl after the preset load)
# ==============================================================================

class Controller:
    """State of clockgen_ctrl just after the edge that loads the presets.

    step() takes the detector outputs sampled at one reference edge, which
    the logic captures on the falling edge, and returns the codes that hold
    from the next rising edge.
    """

    def __init__(self, preset_band=7, preset_fine=128, warm_start=0, band_steps=None,
                 fine_gain=None, div_count=0, **gains):
        _code("preset_band", preset_band, 15)
        _code("preset_fine", preset_fine, 255)
        warm_start = _bit("warm_start", warm_start)
        writes = []
        if fine_gain is not None:
            writes.append((FINE_GAIN, _code("fine_gain", fine_gain, 0xFFFF)))
        if band_steps is not None:
            if len(band_steps) != BAND_EDGES:
                raise ControllerError(f"band_steps must hold {BAND_EDGES} steps, "
                                      f"not {len(band_steps)}")
            writes += [(BAND_STEP + edge, _code(f"band_steps[{edge}]", step, 0xFFFF))
                       for edge, step in enumerate(band_steps)]

        # Register writes made before the loop runs
        self.registers = RegisterFile()
        for write in writes:
            self.registers.rising_edge(0, 0, write)

        self.detect = FreqDetect()
        try:
            self.filter = LoopFilter(preset_fine, warm_start, **gains)
        except TypeError as error:
            raise ControllerError(f"unknown loop filter parameter ({error})") from error
        self.search = BandSearch(preset_band)
        self.dither = SigmaDelta()
        try:
            self.freq_monitor = FreqMonitor(div_count)
        except MonitorError as error:
            raise ControllerError(str(error)) from error
        self.run_monitor = RunlengthMonitor()
        self.div_count = div_count

    @property
    def codes(self):
        word = self.filter.integral_word
        return Codes(wire_count=self.search.wire_count,
                     fine_code=(word >> 6) + self.filter.fine_offset,
                     prop_code=self.filter.prop_base + self.dither.dither(word),
                     state=self.filter.state,
                     gear=int(self.filter.state == TRACKING),
                     lock=self.filter.lock,
                     cal_fail=self.search.cal_fail,
                     freq_flag=self.registers.freq_flag,
                     integral_word=word)

    def read(self, index):
        """prdata of a read in its access phase before the next step."""
        codes = self.codes
        return self.registers.read(index, state=codes.state, lock=codes.lock,
                                   cal_fail=codes.cal_fail, wire_count=codes.wire_count,
                                   slewing=self.run_monitor.slewing, fine_code=codes.fine_code,
                                   prop_code=codes.prop_code, freq_count=self.freq_monitor.count,
                                   freq_flag_count=self.freq_monitor.flag_count,
                                   run_max=self.run_monitor.run_max,
                                   run_changes=self.run_monitor.changes)

    def step(self, bb, fd, div_count=None, hold_acquisition=0, hold_open=0, write=None):
        bb = _bit("bb", bb)
        fd = _bit("fd", fd)
        hold_acquisition = _bit("hold_acquisition", hold_acquisition)
        enable = not _bit("hold_open", hold_open)
        if div_count is None:
            div_count = self.div_count + 1
        elif isinstance(div_count, bool) or not isinstance(div_count, int):
            raise ControllerError(f"div_count must be an integer, not {div_count!r}")
        self.div_count = div_count

        # Falling edge
        self.detect.falling_edge(bb, fd)
        self.freq_monitor.falling_edge(div_count)

        # Rising edge, every block from the values before it
        fd_toggle, slip = self.detect.decode()
        decision = self.detect.decision
        word = self.filter.integral_word
        state = self.filter.state
        freq_flag = self.freq_monitor.flag
        fine_gain = self.registers.fine_gain
        step_up, step_down, band_step = self.search.excursion(
            word, enable, self.filter.lock_seen, self.registers.band_steps)
        loss = self.filter.loss(decision, freq_flag) if enable else 0

        try:
            self.registers.rising_edge(freq_flag, loss, write)
        except MonitorError as error:
            raise ControllerError(str(error)) from error
        self.freq_monitor.rising_edge(int(state == TRACKING))
        self.run_monitor.rising_edge(decision, int(enable))
        if enable:
            self.filter.clock(decision, self.detect.fd_state, fd_toggle, slip, step_up,
                              step_down, band_step, fine_gain, freq_flag, hold_acquisition)
            self.search.clock(step_up, step_down)
            self.dither.clock(word)
        self.detect.rising_edge(enable)
        return self.codes
