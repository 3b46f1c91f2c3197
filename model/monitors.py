# ------------------------------------------------------------------------------
# monitors.py        Self-test monitors and registers, bit-exact to the RTL
# ------------------------------------------------------------------------------

COUNT_BITS = 12
COUNT_SIZE = 1 << COUNT_BITS

STATUS      = 0x00
FINE_GAIN   = 0x01
CODES       = 0x02
FREQ_COUNT  = 0x03
FREQ_FLAGS  = 0x04
RUN_MAX     = 0x05
RUN_CHANGES = 0x06
LEARNED     = 0x07
BAND_STEP   = 0x10

BAND_TABLE      = [120, 133, 103, 103, 101, 109, 95, 98, 87, 84, 80, 84, 77, 78]
FINE_GAIN_RESET = 3280
FINE_GAIN_MIN   = 1024
FINE_GAIN_MAX   = 8191
STEP_MIN        = 15
STEP_MAX        = 225


class MonitorError(ValueError):
    pass


def _bit(name, value):
    if isinstance(value, float) or value not in (0, 1):
        raise MonitorError(f"{name} must be 0 or 1, not {value!r}")
    return int(value)


def _code(name, value, top):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= top:
        raise MonitorError(f"{name} must be an integer from 0 to {top}, not {value!r}")
    return value


def _integer(name, value):
    if isinstance(value, bool) or not isinstance(value, int):
        raise MonitorError(f"{name} must be an integer, not {value!r}")
    return value


def _setting(name, value, low, high):
    if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
        raise MonitorError(f"{name} must be an integer from {low} to {high}, not {value!r}")
    return value


def binary_to_gray(value):
    return value ^ (value >> 1)


def gray_to_binary(gray):
    value = 0
    for i in reversed(range(COUNT_BITS)):
        value |= (((value >> (i + 1)) & 1) ^ ((gray >> i) & 1)) << i
    return value


# ==============================================================================
# Frequency monitor (freq_monitor)
# ==============================================================================

class FreqMonitor:
    """Each reference cycle, call falling_edge(div_count) for the falling clock
    edge and then rising_edge(active, load) for the rising edge after it.
    div_count is the number of divided rising edges before that falling edge."""

    # div_count is the count held at both synchroniser stages at the load, as
    # when div_tap has been still for the two cycles before it.
    def __init__(self, div_count=0, window_cycles=1024, expected=1024, tolerance=3):
        div_count = _integer("div_count", div_count)
        self.window_cycles = _setting("window_cycles", window_cycles, 1, 1 << 16)
        self.expected      = _setting("expected", expected, 0, COUNT_SIZE - 1)
        self.tolerance     = _setting("tolerance", tolerance, 1, COUNT_SIZE - 1)

        gray = binary_to_gray(div_count % COUNT_SIZE)
        self.gray_first   = gray
        self.gray_second  = gray
        self.window_cycle = 0
        self.window_start = div_count % COUNT_SIZE
        self.count        = 0
        self.flag         = 0
        self.flag_count   = 0

    def falling_edge(self, div_count):
        div_count = _integer("div_count", div_count)
        self.gray_first = binary_to_gray(div_count % COUNT_SIZE)

    def rising_edge(self, active, load=0):
        active = _bit("active", active)
        load = _bit("load", load)

        synced = gray_to_binary(self.gray_second)
        difference = (synced - self.window_start) % COUNT_SIZE
        low = (self.expected - self.tolerance) % COUNT_SIZE
        high = (self.expected + self.tolerance) % COUNT_SIZE
        off_target = int(difference >= high or difference <= low)

        # Flagged windows are counted a cycle after the flag
        if not load and self.flag and self.flag_count != 0xFFFF:
            self.flag_count += 1

        if load:
            self.window_cycle = 0
            self.window_start = synced
            self.count        = 0
            self.flag         = 0
            self.flag_count   = 0
        elif not active:
            self.window_cycle = 0
            self.window_start = synced
            self.flag         = 0
        elif self.window_cycle == self.window_cycles - 1:
            self.window_cycle = 0
            self.window_start = synced
            self.count        = difference
            self.flag         = off_target
        else:
            self.window_cycle += 1
            self.flag = 0

        self.gray_second = self.gray_first


# ==============================================================================
# Run-length monitor (runlength_monitor)
# ==============================================================================

class RunlengthMonitor:
    """Each reference cycle, call rising_edge(decision, enable, load) with the
    decision captured at the falling clock edge before it."""

    def __init__(self, window_cycles=256, slew_run=16):
        self.window_cycles = _setting("window_cycles", window_cycles, 1, 1 << 16)
        self.slew_run      = _setting("slew_run", slew_run, 0, 63)

        self.decision_previous = 0
        self.run_length        = 0
        self.window_max        = 0
        self.window_changes    = 0
        self.window_cycle      = 0
        self.run_max           = 0
        self.changes           = 0
        self.slewing           = 0

    def rising_edge(self, decision, enable, load=0):
        decision = _bit("decision", decision)
        enable = _bit("enable", enable)
        load = _bit("load", load)

        sign_change = int(self.run_length != 0 and decision != self.decision_previous)
        if sign_change:
            run_next = 1
        else:
            run_next = min(self.run_length + 1, 63)
        max_next = max(run_next, self.window_max)
        changes_next = min(self.window_changes + sign_change, 511)

        if load:
            self.run_length     = 0
            self.window_max     = 0
            self.window_changes = 0
            self.window_cycle   = 0
            self.run_max        = 0
            self.changes        = 0
            self.slewing        = 0
        elif enable:
            self.decision_previous = decision
            self.run_length        = run_next
            if self.window_cycle == self.window_cycles - 1:
                self.run_max        = max_next
                self.changes        = changes_next
                self.slewing        = int(max_next >= self.slew_run)
                self.window_max     = 0
                self.window_changes = 0
                self.window_cycle   = 0
            else:
                self.window_max     = max_next
                self.window_changes = changes_next
                self.window_cycle  += 1


# ==============================================================================
# Register block (regfile)
# ==============================================================================

class RegisterFile:
    """Each reference cycle, call rising_edge(freq_flag_pulse, loss_pulse, write)
    with the pulses as they stood before that edge and write = (index, value)
    for a transfer in its access phase there. read(index, ...) gives prdata of
    a read in its access phase, from the live inputs of that cycle."""

    def __init__(self):
        self.fine_gain  = FINE_GAIN_RESET
        self.band_steps = list(BAND_TABLE)
        self.learned    = 0
        self.freq_flag  = 0
        self.clip_flag  = 0
        self.loss_flag  = 0

    def rising_edge(self, freq_flag_pulse, loss_pulse, write=None, learn=None, clear=None):
        """learn = (edge, step) writes a learned step, clear = edge clears a
        learned bit; a register write of the same edge wins over both."""
        freq_flag_pulse = _bit("freq_flag_pulse", freq_flag_pulse)
        loss_pulse = _bit("loss_pulse", loss_pulse)
        written = None

        clip_set = 0
        cleared = 0
        if write is not None:
            try:
                index, value = write
            except (TypeError, ValueError):
                raise MonitorError(f"write must be a pair (index, value), not {write!r}") from None
            index = _code("register index", index, 63)
            value = _code("register value", value, 0xFFFF)

            if index == STATUS:
                cleared = value
            elif index == FINE_GAIN:
                self.fine_gain = min(max(value, FINE_GAIN_MIN), FINE_GAIN_MAX)
                clip_set = int(self.fine_gain != value)
            elif BAND_STEP <= index < BAND_STEP + len(BAND_TABLE):
                step = min(max(value, STEP_MIN), STEP_MAX)
                written = index - BAND_STEP
                self.band_steps[written] = step
                self.learned &= ~(1 << written)
                clip_set = int(step != value)

        if learn is not None and learn[0] != written:
            self.band_steps[learn[0]] = learn[1]
            self.learned |= 1 << learn[0]
        elif clear is not None and clear != written and clear < len(BAND_TABLE):
            self.learned &= ~(1 << clear)

        self.freq_flag = int(freq_flag_pulse or (self.freq_flag and not (cleared >> 8) & 1))
        self.clip_flag = int(clip_set or (self.clip_flag and not (cleared >> 10) & 1))
        self.loss_flag = int(loss_pulse or (self.loss_flag and not (cleared >> 11) & 1))

    def read(self, index, *, state, lock, cal_fail, wire_count, slewing, fine_code,
             prop_code, freq_count, freq_flag_count, run_max, run_changes):
        index = _code("register index", index, 63)
        state = _code("state", state, 3)
        lock = _bit("lock", lock)
        cal_fail = _bit("cal_fail", cal_fail)
        wire_count = _code("wire_count", wire_count, 15)
        slewing = _bit("slewing", slewing)
        fine_code = _code("fine_code", fine_code, 255)
        prop_code = _code("prop_code", prop_code, 63)
        freq_count = _code("freq_count", freq_count, 0xFFF)
        freq_flag_count = _code("freq_flag_count", freq_flag_count, 0xFFFF)
        run_max = _code("run_max", run_max, 63)
        run_changes = _code("run_changes", run_changes, 511)

        if index == STATUS:
            return (state | lock << 2 | cal_fail << 3 | wire_count << 4 | self.freq_flag << 8
                    | slewing << 9 | self.clip_flag << 10 | self.loss_flag << 11)
        if index == FINE_GAIN:
            return self.fine_gain
        if index == CODES:
            return fine_code | prop_code << 8
        if index == FREQ_COUNT:
            return freq_count
        if index == FREQ_FLAGS:
            return freq_flag_count
        if index == RUN_MAX:
            return run_max | slewing << 6
        if index == RUN_CHANGES:
            return run_changes
        if index == LEARNED:
            return self.learned
        if BAND_STEP <= index < BAND_STEP + len(BAND_TABLE):
            return self.band_steps[index - BAND_STEP]
        return 0
