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

RUN_MAX        = 63
PERIOD_MAX     = 15
QUIET_MAX      = 32
QUOTIENT_STEPS = 10             # cycles of two quotient bits
MEAN_STAGES    = 4              # edges from the shift to the mean
BUDGET_MAX     = (1 << 18) - 1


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
    learned:       int = 0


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

@dataclass
class BandDecision:
    """Combinational outputs of band_search in one cycle."""
    step_up:        int
    step_down:      int
    recentre:       int
    end_band:       int
    busy:           int
    jump_done:      int
    jump_remainder: int
    jump_up:        int
    step_learned:   int
    learn_write:    int
    learn_edge:     int
    learn_value:    int
    learn_clear:    int
    clear_edge:     int
    learning:       int = 0


class BandSearch:

    def __init__(self, preset_band, high_threshold=240, low_threshold=15,
                 persist_cycles=16, wire_max=14, end_cycles=2048, learn_cycles=64,
                 learn_deadline=190, correction_cap=64, step_min=15, step_max=225):
        self.high_threshold = high_threshold
        self.low_threshold  = low_threshold
        self.persist_cycles = persist_cycles
        self.wire_max       = wire_max
        self.end_cycles     = end_cycles
        self.learn_cycles   = learn_cycles
        self.learn_deadline = learn_deadline
        self.correction_cap = correction_cap
        self.step_min       = step_min
        self.step_max       = step_max

        self.wire_count     = min(preset_band, wire_max)
        self.direction_up   = 0
        self.persist_count  = 0
        self.persist_sum    = 0
        self.stepped        = 0
        self.last_up        = 0
        self.last_reversal  = 0
        self.cal_fail       = 0
        self.jump_active    = 0
        self.jump_acting    = 0
        self.jump_covers    = 0
        self.jump_budget    = 0
        self.jump_direction = 0
        self.learning       = 0
        self.learn_up       = 0
        self.learn_index    = 0
        self.learn_before   = 0
        self.learn_sum      = 0
        self.learn_count    = 0
        self.learn_age      = 0
        self.learn_first    = 0
        self.end_count      = 0

    @property
    def end_band(self):
        return int(self.wire_count in (0, self.wire_max))

    def busy(self, quotient_ready):
        return int(self.jump_active or quotient_ready)

    def evaluate(self, integral_word, enable, state, lock, lock_seen, settled, quotient_ready,
                 quotient, quotient_up, learned, band_steps, hold_acquisition=0):
        integer_part = integral_word >> 6
        high = int(integer_part > self.high_threshold)
        low = int(integer_part < self.low_threshold)

        # Excursion persistence, waiting at its end while a jump runs
        if not (high or low):
            persist_next = 0
        elif self.persist_count != 0 and high == self.direction_up:
            persist_next = min(self.persist_count + 1, self.persist_cycles)
        else:
            persist_next = 1
        if persist_next == 1:
            persist_sum_next = integral_word
        else:
            persist_sum_next = (self.persist_sum + integral_word) & 0x3FFFF

        # Jump of several bands from the slip quotient, a compare cycle and
        # an act cycle in turn
        step_above = band_steps[self.wire_count] if self.wire_count < self.wire_max else 0
        step_below = band_steps[self.wire_count - 1] if self.wire_count != 0 else 0
        deciding = int(self.jump_active and self.jump_acting and state == FREQUENCY)
        starting = int(not self.jump_active and quotient_ready and state == FREQUENCY)
        busy = self.busy(quotient_ready)

        # Step choice
        persisted = int(enable and not busy and persist_next == self.persist_cycles)
        want_up = self.jump_direction if deciding else high
        edge = self.wire_count if want_up else (self.wire_count - 1) & 0xF
        edge_step = step_above if want_up else step_below
        jump_step = int(deciding and self.jump_covers)
        want = int(enable and (persisted or jump_step))

        at_end = self.wire_count == (self.wire_max if want_up else 0)
        reversal = int(self.stepped and want_up != self.last_up)
        flag_reversal = int(reversal and self.last_reversal and not lock_seen)
        refused = int(at_end or flag_reversal or self.cal_fail)
        step_up = int(want and want_up and not refused)
        step_down = int(want and not want_up and not refused)
        stepping = step_up or step_down

        # Step learning; the write comes from the registered sums
        tracking_step = int(stepping and state == TRACKING and lock)
        learn_start = int(tracking_step and persisted)
        step_learned = int(tracking_step and edge < self.wire_max and (learned >> edge) & 1)
        # A drop out of tracking while the word is summed restarts the sum,
        # but only while a new window can still end by the deadline, because
        # a drift through a long drop would be taken for part of the step
        late = int(self.learn_age > self.learn_deadline - self.learn_cycles)
        dropped = int(self.learn_count != 0 and state != TRACKING)
        learn_restart = int(self.learning and not stepping and dropped and not late)
        learn_abort = int(stepping or (self.learning and late
                                       and (dropped or self.learn_count == 0)))
        learn_end = int(self.learning and not learn_abort and self.learn_count == self.learn_cycles)
        after = self.learn_sum
        difference = self.learn_before - after if self.learn_up else after - self.learn_before
        units = (difference + 2048) >> 12
        # The two halves of the window must agree within one unit, and a
        # value beyond the register's range is never taken as learned
        second = self.learn_sum - self.learn_first
        halves_agree = abs(self.learn_first - second) <= (self.learn_cycles // 2) << 6
        in_range = difference >= 0 and self.step_min <= units <= self.step_max
        learn_value = units & 0xFF

        # The count runs only while acquisition is not held
        end_counting = int(self.end_band and state != TRACKING)
        end_timeout = int(end_counting and not hold_acquisition
                          and self.end_count == self.end_cycles - 1)

        self._cycle = dict(high=high, persist_next=persist_next, persist_sum_next=persist_sum_next,
                           persisted=persisted, deciding=deciding, starting=starting,
                           quotient=quotient, quotient_up=quotient_up,
                           quotient_edge_step=step_above if quotient_up else step_below,
                           jump_edge_step=step_above if self.jump_direction else step_below,
                           edge=edge, edge_step=edge_step,
                           want=want, at_end=at_end, reversal=reversal,
                           flag_reversal=flag_reversal, refused=refused, step_up=step_up,
                           stepping=stepping, learn_start=learn_start,
                           learn_abort=learn_abort, learn_end=learn_end,
                           learn_restart=learn_restart,
                           end_timeout=end_timeout, end_counting=end_counting,
                           hold_acquisition=hold_acquisition,
                           settled=settled, state=state,
                           integral_word=integral_word, enable=enable)

        return BandDecision(
            step_up=step_up, step_down=step_down,
            recentre=edge_step if persisted else 0,
            end_band=self.end_band, busy=busy,
            jump_done=int(enable and deciding and not stepping),
            jump_remainder=min(self.jump_budget, self.correction_cap << 6),
            jump_up=self.jump_direction, step_learned=step_learned,
            learn_write=int(enable and learn_end and halves_agree and in_range),
            learn_edge=self.learn_index,
            learn_value=learn_value,
            learn_clear=int(stepping and not learn_start), clear_edge=edge,
            learning=self.learning)

    def clock(self, leave_frequency):
        c = self._cycle
        if not c["enable"]:
            return

        if c["step_up"]:
            self.wire_count += 1
        elif c["stepping"]:
            self.wire_count -= 1
        self.direction_up  = c["high"]
        self.persist_count = 0 if c["persisted"] else c["persist_next"]
        self.persist_sum   = c["persist_sum_next"]

        if c["stepping"]:
            self.stepped       = 1
            self.last_up       = c["step_up"]
            self.last_reversal = c["reversal"]

        # Band held at a reversal of a reversal, or after the end-band time-out
        if (c["want"] and c["flag_reversal"] and not c["at_end"]) or c["end_timeout"]:
            self.cal_fail = 1

        if leave_frequency:
            self.jump_active    = 0
        elif c["starting"]:
            quotient = c["quotient"]
            # Its gain carries the errors of both registers, up to 1.7 with
            # FINE_GAIN 35 % and the steps 20 % off, so a jump takes three
            # quarters of the quotient while that covers a band
            share = quotient - (quotient >> 2)
            if share >= c["quotient_edge_step"] << 6:
                quotient = share
            self.jump_active    = 1
            self.jump_acting    = 1
            self.jump_covers    = int(quotient >= c["quotient_edge_step"] << 6)
            self.jump_budget    = quotient
            self.jump_direction = c["quotient_up"]
        elif c["deciding"]:
            self.jump_active    = c["stepping"]
            self.jump_acting    = 0
            self.jump_budget    = (self.jump_budget - (c["edge_step"] << 6)) & 0x3FFFF
        elif self.jump_active:
            self.jump_acting    = 1
            self.jump_covers    = int(self.jump_budget >= c["jump_edge_step"] << 6)

        if c["learn_start"]:
            self.learning     = 1
            self.learn_up     = c["step_up"]
            self.learn_index  = c["edge"]
            self.learn_before = c["persist_sum_next"] << 2
            self.learn_sum    = 0
            self.learn_count  = 0
            self.learn_age    = 0
        elif c["learn_abort"] or c["learn_end"]:
            self.learning     = 0
            self.learn_count  = 0
        elif c["learn_restart"]:
            self.learn_sum    = 0
            self.learn_count  = 0
        elif self.learning and c["settled"] and self.learn_count < self.learn_cycles:
            self.learn_sum    = (self.learn_sum + c["integral_word"]) & 0xFFFFF
            self.learn_count += 1
            if self.learn_count == self.learn_cycles // 2:
                self.learn_first = self.learn_sum
        if self.learning and not c["learn_start"]:
            self.learn_age    = min(self.learn_age + 1, 255)

        if not c["end_counting"]:
            self.end_count = 0
        elif not c["end_timeout"] and not c["hold_acquisition"]:
            self.end_count += 1


# ==============================================================================
# Lock status and loss of lock (lock_detect)
# ==============================================================================

class LockDetect:

    def __init__(self, lock_cycles=32, loss_run=32):
        self.lock_cycles = lock_cycles
        self.loss_run    = loss_run
        self.lock        = 0
        self.lock_seen   = 0
        self.lock_count  = 0
        self.lock_hold   = 0

    def loss(self, tracking, run_next, freq_flag):
        return int(tracking and (run_next >= self.loss_run or freq_flag))

    def clock(self, state, state_next, fd_state, step_learned):
        tracking_next = state_next == TRACKING
        if state != TRACKING or not tracking_next or fd_state:
            count_next = 0
        else:
            count_next = min(self.lock_count + 1, self.lock_cycles)

        # Lock holds through a step whose band edge has been learned
        hold_next = int((step_learned or self.lock_hold) and state_next == ACQUISITION)
        if tracking_next:
            lock_next = int(self.lock or count_next >= self.lock_cycles)
        else:
            lock_next = int(self.lock and hold_next)

        self.lock       = lock_next
        self.lock_seen  = int(self.lock_seen or lock_next)
        self.lock_count = count_next
        self.lock_hold  = hold_next


# ==============================================================================
# Loop states, integral and proportional paths (loop_filter)
# ==============================================================================

class LoopFilter:

    def __init__(self, preset_fine, warm_start=0, acquisition_proportional=8,
                 ramp_proportional=3, tracking_proportional=1, ramp_cycles=8,
                 acquisition_integral=16, ramp_integral=4, tracking_integral=1,
                 quiet_run=5, shift_quiet=12, lock_cycles=32, loss_run=32,
                 hold_run=10, slip_free=128, exit_room=33, slew_offset=48, slew_limit=511,
                 rail_cycles=64, high_threshold=240, low_threshold=15):
        self.acquisition_proportional = acquisition_proportional
        self.ramp_proportional        = ramp_proportional
        self.tracking_proportional    = tracking_proportional
        self.ramp_cycles              = ramp_cycles
        self.acquisition_integral     = acquisition_integral
        self.ramp_integral            = ramp_integral
        self.tracking_integral        = tracking_integral
        self.quiet_run                = quiet_run
        self.shift_quiet              = shift_quiet
        self.hold_run                 = hold_run
        self.slip_free_cycles         = slip_free
        self.exit_room                = exit_room
        self.slew_offset              = slew_offset
        self.slew_limit               = slew_limit
        self.rail_cycles              = rail_cycles
        self.high_threshold           = high_threshold
        self.low_threshold            = low_threshold
        self.lock_detect              = LockDetect(lock_cycles, loss_run)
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
        self.holding           = 1
        self.after_slew        = 0
        self.rail_count        = 0
        self.slew_count        = 0
        self.since_slip        = 0
        self.last_slip         = 0
        self.slip_free         = 0
        self.dividing          = 0
        self.divide_count      = 0
        self.dividend          = 0
        self.divisor           = 0
        self.quotient_up       = 0
        self.run_sum           = 0
        self.run_cycles        = 0
        self.last_run_sum      = 0
        self.last_run_cycles   = 0
        self.mean_count        = 0
        self.mean_total        = 0
        self.mean_period       = 1
        self.mean_stages       = [0, 0, 0]

    @property
    def lock(self):
        return self.lock_detect.lock

    @property
    def lock_seen(self):
        return self.lock_detect.lock_seen

    @property
    def settled(self):
        return int(self.state == TRACKING and self.mean_count == 0)

    @property
    def quotient_ready(self):
        return int(self.dividing and self.divide_count == QUOTIENT_STEPS)

    @property
    def quotient(self):
        """One slip period over the interval, in 1/64 unit, as the divider
        leaves it after its last step."""
        return min(self.dividend // self.divisor, BUDGET_MAX) if self.divisor else 0

    def loss(self, decision, freq_flag):
        return self.lock_detect.loss(self.state == TRACKING, self._run_next(decision), freq_flag)

    def _slew_down(self, decision, integer_part, end_band):
        """The slew's way: short, as bb gives, unless that way has less room
        than the residual error that the frequency state's exit lets through,
        or in an end band less than the offset; then the long way."""
        down = decision
        least = self.slew_offset if end_band else self.exit_room
        if (integer_part if down else 255 - integer_part) < least:
            down = not down
        return down

    def _sign_change(self, decision):
        return int(self.run_length != 0 and decision != self.decision_previous)

    def _run_next(self, decision):
        if self._sign_change(decision):
            return 1
        if self.run_length >= self.loss_run:
            return self.loss_run
        return self.run_length + 1

    def clock(self, decision, fd_state, fd_toggle, slip, band, fine_gain, freq_flag,
              hold_acquisition):
        """One enabled rising edge; returns whether the frequency state is left."""

        # Decision history
        sign_change = self._sign_change(decision)
        run_next = self._run_next(decision)
        quiet_cycle = int(run_next <= self.quiet_run and not fd_toggle)

        if not quiet_cycle or not (self.counting or sign_change):
            quiet_advance = 0
        else:
            quiet_advance = min(self.quiet_count + 1, QUIET_MAX)

        loss = self.lock_detect.loss(self.state == TRACKING, run_next, freq_flag)

        # Slip intervals
        interval        = self.since_slip + 1
        since_slip_next = 0 if slip else min(self.since_slip + 1, 4095)
        slip_free_next  = 0 if slip else min(self.slip_free + 1, 255)
        same_direction  = slip != 0 and slip == self.last_slip

        # State rules
        integer_part = self.integral_word >> 6
        in_range     = self.low_threshold <= integer_part <= self.high_threshold
        at_rail      = integer_part in (0, 255)
        # In an end band the word may end the frequency state at a rail too,
        # because with the integral held only a slip moves it off the rail
        end_range    = band.end_band
        stepping     = band.step_up or band.step_down

        state_next    = self.state
        quiet_next    = quiet_advance
        counting_next = int(self.counting or sign_change)
        ramp_next     = self.ramp_count if self.ramp_count >= self.ramp_cycles else self.ramp_count + 1
        slew_next     = self.slew_count if self.slew_count == self.slew_limit else self.slew_count + 1
        mean_next     = max(self.mean_count - 1, 0)
        slew_end      = sign_change and not fd_state

        if self.state == ACQUISITION and at_rail:
            rail_next = min(self.rail_count + 1, self.rail_cycles)
        else:
            rail_next = 0

        if self.state == FREQUENCY:
            if hold_acquisition:
                state_next = ACQUISITION
            elif (slip_free_next >= self.slip_free_cycles and (in_range or end_range)
                  and not stepping and not self.dividing and not band.busy):
                state_next = SLEW
        elif self.state == SLEW:
            if hold_acquisition or slew_end:
                state_next = ACQUISITION
            elif self.slew_count == self.slew_limit:
                state_next = FREQUENCY
        elif self.state == ACQUISITION:
            if stepping:
                # The step register may be a fifth of a band off before it is
                # learned, so the frequency state takes the residual error;
                # after a step over a learned edge a slew pulls the phase in
                state_next = SLEW if self.lock_detect.lock_hold else FREQUENCY
            elif hold_acquisition:
                quiet_next = 0
            elif rail_next >= self.rail_cycles:
                state_next = FREQUENCY
            elif same_direction:
                # A frequency error that the acquisition gear cannot hold
                state_next = FREQUENCY
            elif not counting_next and fd_state:
                # A phase beyond 2 ns before the first sign change is slewed in
                # Once a slew has not held it, the error is one of frequency
                state_next = FREQUENCY if self.after_slew else SLEW
            elif self.quiet_count >= self.shift_quiet and sign_change and quiet_cycle:
                state_next = TRACKING
                ramp_next  = 0
                mean_next  = MEAN_STAGES
        elif stepping or hold_acquisition or loss:
            state_next = ACQUISITION

        # Entry to another state restarts the qualification
        enter_frequency = state_next == FREQUENCY and self.state != FREQUENCY
        hold_gate = int(self.holding and not counting_next and run_next <= self.hold_run)
        holding_next = hold_gate
        after_slew_next = self.after_slew
        if state_next != self.state and state_next != TRACKING:
            quiet_next    = 0
            counting_next = 0
            holding_next  = int(self.state == SLEW)
            after_slew_next = int(self.state == SLEW)
            rail_next     = 0
            slew_next     = 0
        if state_next != TRACKING:
            mean_next = 0

        # The ramp's cycles start once the period mean is in the word
        if mean_next != 0:
            ramp_next = 0

        leave_frequency = int(state_next != FREQUENCY)
        launch = (self.state == FREQUENCY and not leave_frequency and same_direction
                  and not self.dividing and not band.busy)

        # Loop gains
        proportional_step = self.acquisition_proportional
        integral_step     = self.acquisition_integral
        offset_next       = 0

        if state_next == FREQUENCY:
            # The bb integral would move the word away from the target through
            # the first half of every crossing and bias the slip interval, so
            # the word moves by the slip corrections alone
            integral_step     = 0
        elif state_next == SLEW:
            # The way of _slew_down, clipped to the room left in the fine range
            integral_step     = 0
            proportional_step = 0
            down = self._slew_down(decision, integer_part, band.end_band)
            room = integer_part if down else 255 - integer_part
            offset_next = -min(room, self.slew_offset) if down else min(room, self.slew_offset)

            # The offset starts after the recentre of a band step
            if stepping:
                offset_next = 0
        elif state_next == ACQUISITION:
            # The pull-in from a phase error is no frequency error, until a
            # run grows longer than a phase error in the start range gives
            if hold_gate:
                integral_step = 0
            elif self.lock_detect.lock_hold or band.learning:
                # After a step over a learned edge the frequency error is what
                # the register misses in that direction, and while a step is
                # being learned the loop must be back in tracking before the
                # learning's deadline
                integral_step = 2 * self.acquisition_integral
        elif state_next == TRACKING:
            ramping = ramp_next < self.ramp_cycles
            proportional_step = self.ramp_proportional if ramping else self.tracking_proportional
            integral_step     = self.ramp_integral if ramping else self.tracking_integral
            if mean_next != 0:
                integral_step = 0


        # Integral word
        word = self.integral_word
        if self.mean_count == 1 and state_next == TRACKING:
            word_sum = self.mean_stages[-1]
        elif stepping:
            word_sum = word - (band.recentre << 6) if band.step_up else word + (band.recentre << 6)
        elif band.jump_done:
            landed = word + band.jump_remainder if band.jump_up else word - band.jump_remainder
            word_sum = landed - integral_step if decision else landed + integral_step
        else:
            word_sum = word - integral_step if decision else word + integral_step
        word_sum = min(max(word_sum, 0), WORD_MAX)

        # Frequency code held through the cycle, dither aside, in 1/64 unit
        held = self.integral_word + 32 * (self.prop_base - MID_CODE)
        period = min(self.run_cycles + self.last_run_cycles, PERIOD_MAX)
        period_sum = self.run_sum + self.last_run_sum + (period >> 1)

        # State
        self.lock_detect.clock(self.state, state_next, fd_state, band.step_learned)

        enter_acquisition = state_next == ACQUISITION and self.state != ACQUISITION
        if enter_frequency or enter_acquisition:
            self.since_slip = 0
            self.slip_free  = 0
            self.last_slip  = 0
        else:
            self.since_slip = since_slip_next
            self.slip_free  = slip_free_next
            if slip:
                self.last_slip = slip
            elif band.jump_done:
                self.last_slip = 0

        if launch:
            self.dividing     = 1
            self.divide_count = 0
            self.dividend     = fine_gain << 6
            self.divisor      = interval
            self.quotient_up  = int(slip == 1)
        elif leave_frequency or self.quotient_ready:
            self.dividing     = 0
        elif self.dividing:
            self.divide_count += 1

        if sign_change:
            self.last_run_sum    = self.run_sum
            self.last_run_cycles = self.run_cycles
            self.run_sum         = held
            self.run_cycles      = 1
        elif self.run_cycles < RUN_MAX:
            self.run_sum        += held
            self.run_cycles     += 1

        # Period mean over two cycles
        # Period mean in a pipeline of a sum and three division stages, the
        # quotient clipped to the word range
        self.mean_stages = [min(self.mean_total // self.mean_period, WORD_MAX)] + self.mean_stages[:2]
        self.mean_total  = min(max(period_sum, 0), BUDGET_MAX)
        self.mean_period = max(period, 1)

        self.integral_word     = word_sum
        self.prop_base         = (MID_CODE - proportional_step if decision
                                  else MID_CODE + proportional_step)
        self.fine_offset       = offset_next
        self.state             = state_next
        self.decision_previous = decision
        self.run_length        = run_next
        self.quiet_count       = quiet_next
        self.ramp_count        = ramp_next
        self.counting          = counting_next
        self.holding           = holding_next
        self.after_slew        = after_slew_next
        self.rail_count        = rail_next
        self.slew_count        = slew_next
        self.mean_count        = mean_next
        return leave_frequency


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

        # Holds as registered at the port, released before the first update
        self.hold_open_q        = 0
        self.hold_acquisition_q = 0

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
                     integral_word=word,
                     learned=self.registers.learned)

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

    @property
    def learned(self):
        return self.registers.learned

    def hold_through_load(self, hold_acquisition=0, hold_open=0):
        """Holds already asserted at the load edge, which the port registers
        then hold from the first update on."""
        self.hold_acquisition_q = _bit("hold_acquisition", hold_acquisition)
        self.hold_open_q = _bit("hold_open", hold_open)

    def step(self, bb, fd, div_count=None, hold_acquisition=0, hold_open=0, write=None):
        """The holds act from the rising edge after the one they are sampled at,
        because the logic registers them at its port."""
        bb = _bit("bb", bb)
        fd = _bit("fd", fd)
        hold_acquisition = _bit("hold_acquisition", hold_acquisition)
        hold_open = _bit("hold_open", hold_open)
        enable = not self.hold_open_q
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
        band = self.search.evaluate(
            word, enable, state, self.filter.lock, self.filter.lock_seen, self.filter.settled,
            self.filter.quotient_ready, self.filter.quotient, self.filter.quotient_up,
            self.registers.learned, self.registers.band_steps, self.hold_acquisition_q)
        loss = self.filter.loss(decision, freq_flag) if enable else 0

        try:
            self.registers.rising_edge(
                freq_flag, loss, write,
                learn=(band.learn_edge, band.learn_value) if band.learn_write else None,
                clear=band.clear_edge if band.learn_clear else None)
        except MonitorError as error:
            raise ControllerError(str(error)) from error
        self.freq_monitor.rising_edge(int(state == TRACKING))
        self.run_monitor.rising_edge(decision, int(enable))
        if enable:
            leave_frequency = self.filter.clock(decision, self.detect.fd_state, fd_toggle, slip,
                                                band, fine_gain, freq_flag,
                                                self.hold_acquisition_q)
            self.search.clock(leave_frequency)
            self.dither.clock(word)
        self.detect.rising_edge(enable)
        self.hold_open_q = hold_open
        self.hold_acquisition_q = hold_acquisition
        return self.codes
