# ------------------------------------------------------------------------------
# logic_cases.py     Cases of the logic bench, RTL closed around the model
# ------------------------------------------------------------------------------

import heapq
import json
import math
import os
import time
from collections import deque
from dataclasses import dataclass, field
from typing import NamedTuple

import cocotb
from cocotb.clock import Clock
from cocotb.handle import Immediate
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from model.controller import ACQUISITION, FREQUENCY, SLEW, TRACKING, Controller
from model.monitors import (BAND_STEP, CODES, FINE_GAIN, FREQ_COUNT, FREQ_FLAGS, LEARNED,
                            RUN_CHANGES, RUN_MAX, STATUS)
from model.oscillator_model import FINE_MAX, HIGH_THRESHOLD, LOW_THRESHOLD
from model.oscillator_model import TYPICAL as TYPICAL_TABLE
from model.oscillator_model import BandTable
from model.sampled_loop import (COLD_CYCLES, COLD_LIMIT, RELEASE_CYCLES, TYPICAL, AnalogSide,
                                LoopParameters, register_values)
from model.sampled_loop import lock_cycle as lock_cycle_of

# ==============================================================================
# Settings
# ==============================================================================

CLOCK_PS        = 8000
FALL_PS         = CLOCK_PS // 2
READ_PS         = 1               # codes read and decisions driven after the rising edge
PRDATA_PS       = 6000            # APB read data sampled in the access phase
RESET_PS        = 20000
RELEASE_PS      = 2 * CLOCK_PS + 3000
START_LIMIT     = 8               # cycles from reset release to osc_en

STATE_NAMES     = ("frequency", "slew", "acquisition", "tracking")

F_TARGET        = 32 / TYPICAL["t_ref"]
TARGET_BAND     = TYPICAL_TABLE.band_holding(F_TARGET)
TARGET_FINE     = int(round(TYPICAL_TABLE.fine_code(TARGET_BAND, F_TARGET)))

COLD_AFTER      = 300             # cycles run on after lock
LOCK_LIMIT      = 400             # cycles from a warm start to lock
SLEW_OFFSET     = 48              # fine units
SLIP_MARGIN     = 20e-12          # s, start phase inside the fd boundary
SLIP_CORRECTION = 2               # fine units in one cycle, above any bb step
SLIP_REQUIRED   = 0.01            # offsets from which two slips of one direction come
FAST_SLIPS      = {((1, 0), (1, 1)), ((0, 1), (0, 0))}
SLOW_SLIPS      = {((1, 1), (1, 0)), ((0, 0), (0, 1))}
SLIP_NAMES      = {1: "fast", -1: "slow"}
DRIFT           = 5e-7            # relative frequency a cycle
DRIFT_MARGIN    = 3               # fine units from the threshold at the start
DRIFT_LIMIT     = 3000
DRIFT_RELOCK    = 500
GAP_UNITS       = 20
GAP_BAND        = TARGET_BAND
GAP_LIMIT       = 8000
GAP_FLAG_LIMIT  = 1250            # cycles from the load edge to cal_fail
GAP_HOLD        = 1000
RANGE_LIMIT     = 8000
RANGE_HOLD      = 500
END_BANDS       = (0, 14)
RAIL_LOW        = 1               # fine codes inside the rails
RAIL_HIGH       = 254
END_STARTS      = {0: 2, 14: 12}  # preset band of each end band's cases
MONITOR_OFFSET  = 0.005
MONITOR_LIMIT   = 4096            # cycles after the offset
MONITOR_LATE    = 540             # window cycle from which an offset gathers under 3 counts
CLOSED_LIMIT    = 3000
WINDOW_CYCLES   = 1024
LOCKED_CYCLES   = 100_000
LOCKED_NOISE    = 1e-12           # s rms, detector noise of the monitor cases

OUTPUT_NAMES = ("osc_en", "state", "gear", "lock", "cal_fail", "freq_flag", "wire_count",
                "fine_code", "prop_code", "band", "fseg", "funit", "prop", "prdata")

RESET_VALUES = {"osc_en": 0, "state": 0, "gear": 0, "lock": 0, "cal_fail": 0, "freq_flag": 0,
                "wire_count": 7, "fine_code": 128, "prop_code": 16, "prdata": 0,
                "band": (1 << 7) - 1, "fseg": (1 << 8) - 1, "funit": 0, "prop": (1 << 16) - 1}

MONITOR_REGISTERS = (STATUS, CODES, FREQ_COUNT, FREQ_FLAGS, RUN_MAX, RUN_CHANGES)


class Codes(NamedTuple):
    wire_count: int
    fine_code:  int
    prop_code:  int
    state:      int
    lock:       int
    cal_fail:   int
    freq_flag:  int


class CaseEnd(Exception):
    """A check whose failure leaves the rest of the case without meaning."""


# ==============================================================================
# Case records
# ==============================================================================

@dataclass
class Record:
    name:       str
    cycles:     int = 0
    checks:     int = 0
    failures:   list = field(default_factory=list)
    figures:    dict = field(default_factory=dict)
    notes:      list = field(default_factory=list)

    def check(self, passed, message):
        self.checks += 1
        if not passed:
            self.failures.append(message)
        return passed

    def write(self, cpu_seconds):
        path = os.environ.get("LOGIC_RECORDS")
        if not path:
            raise RuntimeError("LOGIC_RECORDS names no records file")
        line = {"case": self.name, "cycles": self.cycles, "checks": self.checks,
                "failures": self.failures,
                "figures": self.figures, "notes": self.notes, "cpu_s": round(cpu_seconds, 3)}
        with open(path, "a") as stream:
            stream.write(json.dumps(line) + "\n")


# ==============================================================================
# Loop around the RTL
# ==============================================================================

class Transfer(NamedTuple):
    index: int
    value: int | None              # None for a read


class Loop:

    def __init__(self, dut, record, parameters, table, start_error=0.0, frequency_offset=0.0,
                 drift=0.0, seed=1):
        self.dut = dut
        self.record = record
        self.parameters = parameters
        self.table = table
        self.start_error = start_error
        self.frequency_offset = frequency_offset
        self.drift = drift
        self.seed = seed

        self.outputs = [getattr(dut, name) for name in OUTPUT_NAMES]
        self.bb = dut.bb
        self.fd = dut.fd
        self.div_tap = dut.div_tap
        self.hold_open = 0
        self.held_open = 0

        self.now = 0
        self.edge = 0
        self.cycle = 0
        self.events = []
        self.sequence = 0
        self.rises = 0
        self.codes = None
        self.sample = None
        self.expected = None
        self.analog = None
        self.controller = None
        self.transfers = deque()
        self.phase = None
        self.reads = []
        self.word_handle = None
        self.word = None

    # ==========================================================================
    # Start-up
    # ==========================================================================

    async def start(self, preset_band, preset_fine, warm_start=0, registers=False):
        # A chip starts cold from the reset registers, so only a warm start may
        # have the table's band steps and fine gain written
        if registers and not warm_start:
            raise ValueError("a cold start keeps the reset registers")
        dut = self.dut
        self.now = get_sim_time("ps")
        dut.rst_n.value = 0
        dut.clk.value = 0
        for name in ("bb", "fd", "div_tap", "hold_acquisition", "hold_open", "psel",
                     "penable", "pwrite", "paddr", "pwdata"):
            getattr(dut, name).value = 0
        dut.preset_band.value = preset_band
        dut.preset_fine.value = preset_fine
        dut.warm_start.value = warm_start
        await self.wait(self.now + RESET_PS)

        # Reset values before the first clock edge
        values = self.read_outputs(in_reset=True)
        wrong = {name: value for name, value in values.items() if RESET_VALUES[name] != value}
        self.record.check(not wrong, f"outputs in reset differ from their reset values: {wrong}")

        Clock(dut.clk, CLOCK_PS, "ps", impl="gpi").start(start_high=True)
        self.edge = self.now
        await self.wait(self.edge + RELEASE_PS)
        dut.rst_n.value = 1

        # osc_en rises on an edge, and the presets load on the next one
        self.edge += 2 * CLOCK_PS
        for _ in range(START_LIMIT):
            self.edge += CLOCK_PS
            await self.wait(self.edge + READ_PS)
            self.read_outputs()
            if int(dut.osc_en.value):
                break
        else:
            self.record.check(False, f"osc_en still low {START_LIMIT} cycles after reset release")
            raise CaseEnd("no start-up")
        self.edge += CLOCK_PS

        self.controller = Controller(preset_band=preset_band, preset_fine=preset_fine,
                                     warm_start=warm_start)
        self.expected = _codes(self.controller.codes)
        self.analog = AnalogSide(self.parameters, self.table, self.expected, self.start_error,
                                 self.seed, self.frequency_offset, self.drift)

        # Band steps and fine gain of the table
        if registers:
            band_steps, fine_gain = register_values(self.table, self.parameters.t_ref)
            for edge, step in enumerate(band_steps):
                self.write(BAND_STEP + edge, step)
            self.write(FINE_GAIN, fine_gain)

    # ==========================================================================
    # Signals
    # ==========================================================================

    async def wait(self, until):
        if until > self.now:
            await Timer(until - self.now, "ps")
            self.now = until

    def read_outputs(self, in_reset=False):
        values = {}
        unknown = []
        for name, handle in zip(OUTPUT_NAMES, self.outputs):
            value = handle.value
            try:
                values[name] = int(value)
            except ValueError:
                unknown.append(f"{name}={value}")
        if unknown:
            when = "in reset" if in_reset else f"at cycle {self.cycle}"
            self.record.check(False, f"unknown outputs {when}: {', '.join(unknown)}")
            raise CaseEnd("unknown output")
        return values

    def check_lines(self, values):
        """Thermometer lines, gear and osc_en against the binary codes."""
        codes = self.codes
        lines = (("band", codes.wire_count), ("fseg", codes.fine_code >> 4),
                 ("funit", codes.fine_code & 15), ("prop", codes.prop_code))
        wrong = [f"{name} has {values[name].bit_count()} lines for {count}"
                 for name, count in lines if values[name].bit_count() != count]
        if values["gear"] != int(codes.state == TRACKING):
            wrong.append(f"gear {values['gear']} in state {codes.state}")
        if values["osc_en"] != 1:
            wrong.append("osc_en low")
        if wrong:
            self.record.check(False, f"control lines at cycle {self.cycle}: {'; '.join(wrong)}")
            raise CaseEnd("control lines")

    def watch_word(self):
        """Reads the RTL's integral word with the outputs from the next cycle on."""
        self.word_handle = self.dut.loop_filter.integral_word

    def read_word(self):
        try:
            word = int(self.word_handle.value)
        except ValueError:
            self.record.check(False, f"integral word unknown at cycle {self.cycle}")
            raise CaseEnd("unknown integral word") from None
        expected = self.controller.codes.integral_word
        if word != expected:
            self.record.check(False, f"RTL and controller differ at cycle {self.cycle}: integral "
                                     f"word {word} against {expected}")
            raise CaseEnd("integral words differ")
        return word

    # ==========================================================================
    # Register transfers
    # ==========================================================================

    def write(self, index, value):
        self.transfers.append(Transfer(index, value))

    def read(self, index):
        self.transfers.append(Transfer(index, None))

    def transfer_phase(self):
        """Advances the APB master at the start of a cycle; returns a write in
        its access phase in this cycle."""
        dut = self.dut
        access = None
        if self.phase is not None:
            kind, transfer = self.phase
            if kind == "setup":
                dut.penable.value = Immediate(1)
                self.phase = ("access", transfer)
                access = transfer
                if transfer.value is None:
                    expected = self.controller.read(transfer.index)
                    self.schedule(self.edge + PRDATA_PS, "prdata", (transfer.index, expected))
                return access
            dut.psel.value = Immediate(0)
            dut.penable.value = Immediate(0)
            self.phase = None
        if self.transfers:
            transfer = self.transfers.popleft()
            dut.psel.value = Immediate(1)
            dut.penable.value = Immediate(0)
            dut.pwrite.value = Immediate(int(transfer.value is not None))
            dut.paddr.value = Immediate(transfer.index)
            dut.pwdata.value = Immediate(transfer.value or 0)
            self.phase = ("setup", transfer)
        return access

    def check_prdata(self, index, expected):
        try:
            value = int(self.dut.prdata.value)
        except ValueError:
            self.record.check(False, f"prdata unknown reading register {index:#04x} "
                                     f"at cycle {self.cycle}")
            raise CaseEnd("unknown prdata") from None
        self.reads.append((self.cycle, index, value))
        if not self.record.check(value == expected,
                                 f"register {index:#04x} read {value:#06x} at cycle {self.cycle}, "
                                 f"the controller holds {expected:#06x}"):
            raise CaseEnd("register read")

    @property
    def index(self):
        """Reference edge of the codes last read, counted from the load edge."""
        return self.cycle - 1

    @property
    def idle(self):
        return self.phase is None and not self.transfers

    # ==========================================================================
    # Cycle
    # ==========================================================================

    def schedule(self, when, kind, value):
        self.sequence += 1
        heapq.heappush(self.events, (when, self.sequence, kind, value))

    def drive_edges(self, sample):
        """Schedules div_tap from the model's div125 transitions in this cycle.

        The model counts a rise that lands on the falling clock edge as before
        it, and the monitor's first synchroniser flop would race it there, so
        the counted rises are kept a picosecond ahead of that edge and the
        others a picosecond after it.
        """
        before = sample.div_count - self.rises
        transitions = self.analog.edges()
        rising = sum(level for _, level in transitions)
        if not 0 <= before <= rising:
            raise RuntimeError(f"model counts {before} div125 rises before the falling edge "
                               f"of cycle {self.cycle}, of {rising} in the cycle")
        counted = 0
        for offset, level in transitions:
            when = self.edge + round(offset * 1e12)
            if level:
                if counted < before:
                    when = min(when, self.edge + FALL_PS - 1)
                else:
                    when = max(when, self.edge + FALL_PS + 1)
                counted += 1
            self.schedule(max(when, self.now), "tap", level)
        self.rises += rising

    async def step(self):
        """One reference cycle: every output read and checked after the rising
        edge, decisions and div_tap driven, the controller stepped, and time
        run to the next edge."""
        await self.wait(self.edge + READ_PS)
        values = self.read_outputs()
        self.codes = codes = Codes(*(values[name] for name in Codes._fields))
        self.check_lines(values)
        if codes != self.expected:
            differ = ", ".join(f"{name} {value} against {expected}" for name, value, expected
                               in zip(Codes._fields, codes, self.expected) if value != expected)
            self.record.check(False, f"RTL and controller differ at cycle {self.cycle}: {differ}")
            raise CaseEnd("codes differ")
        if self.word_handle is not None:
            self.word = self.read_word()

        if self.cycle:
            self.analog.advance(codes)
        sample = self.sample = self.analog.sample()
        self.bb.value = Immediate(sample.bb)
        self.fd.value = Immediate(sample.fd)
        if self.hold_open != self.held_open:
            self.dut.hold_open.value = Immediate(self.hold_open)
            self.held_open = self.hold_open
        self.drive_edges(sample)
        access = self.transfer_phase()
        write = None if access is None or access.value is None else access
        self.expected = _codes(self.controller.step(sample.bb, sample.fd,
                                                    div_count=sample.div_count,
                                                    hold_open=self.hold_open, write=write))

        self.edge += CLOCK_PS
        self.cycle += 1
        self.record.cycles += 1
        limit = self.edge + READ_PS
        events = self.events
        while events and events[0][0] < limit:
            when, _, kind, value = heapq.heappop(events)
            await self.wait(when)
            if kind == "tap":
                self.div_tap.value = Immediate(value)
            else:
                self.check_prdata(*value)

    async def settle_transfers(self):
        while not self.idle:
            await self.step()


def _codes(codes):
    return Codes(codes.wire_count, codes.fine_code, codes.prop_code, codes.state, codes.lock,
                 codes.cal_fail, codes.freq_flag)


# ==============================================================================
# Tables and parameters
# ==============================================================================

def parameters(noise=0.0):
    return LoopParameters.from_mapping({**TYPICAL, "noise": noise})


def gap_table(table, band, units, target=F_TARGET):
    """The table with band and those below it scaled to end units / 2 under the
    target, and the bands above it scaled to start units / 2 over it."""
    unit = table.fine_unit(band, 255)
    low = (target - unit * units / 2) / table.code255_hz[band]
    high = (target + unit * units / 2) / table.code0_hz[band + 1]
    scale = [low if k <= band else high for k in range(len(table.code0_hz))]
    return BandTable([f * s for f, s in zip(table.code0_hz, scale)],
                     [f * s for f, s in zip(table.code255_hz, scale)], table.prop_ratio)


def offset_for(table, band, fine):
    """Frequency offset that puts the target at band and fine code."""
    return F_TARGET / table.frequency(band, fine) - 1


def frequency_beyond(table, band, code):
    """Frequency of band at a fine code that may lie past 0 or 255, with
    1 / f^2 carried on linearly in the code as the LC law has it."""
    if isinstance(band, bool) or not isinstance(band, int) \
            or not 0 <= band < len(table.code0_hz):
        raise ValueError(f"no band {band!r} in the table")
    low, high = table.code0_hz[band], table.code255_hz[band]
    inverse = 1 / low ** 2 + (1 / high ** 2 - 1 / low ** 2) / FINE_MAX * code
    if not inverse > 0:
        raise ValueError(f"code {code!r} of band {band} lies beyond any frequency")
    return inverse ** -0.5


def offset_beyond(table, band, code):
    """Frequency offset that puts the target at a code of band, inside the
    fine range or past either end of it."""
    return F_TARGET / frequency_beyond(table, band, code) - 1


def spaced_table(table, scale, pivot=TARGET_BAND):
    """The table with every band's distance from the pivot band scaled by
    scale on a logarithmic axis. Each band keeps its own fine range, so the
    band steps in fine units scale by about scale."""
    if not scale > 0:
        raise ValueError(f"band spacing scale must be positive, not {scale!r}")
    centre = table.code0_hz[pivot]
    low = [centre * (frequency / centre) ** scale for frequency in table.code0_hz]
    high = [start * top / bottom for start, bottom, top
            in zip(low, table.code0_hz, table.code255_hz)]
    return BandTable(low, high, table.prop_ratio)


def edge_steps(table, edge):
    """Recentres over band edge k to k + 1 in fine units, (up, down): a step up
    leaves band k at the high threshold, a step down leaves band k + 1 at the
    low one."""
    up = HIGH_THRESHOLD - table.fine_code(edge + 1, table.frequency(edge, HIGH_THRESHOLD))
    down = table.fine_code(edge, table.frequency(edge + 1, LOW_THRESHOLD)) - LOW_THRESHOLD
    return up, down


def drift_rate(table, band, code, units, frequency_offset=0.0):
    """Drift a cycle, as the model takes it, that moves the oscillator by
    units fine units of band at code a cycle."""
    return units * table.fine_unit(band, code) / table.frequency(band, code) \
        * (1 + frequency_offset)


def drift_change(frequency_offset, drift, new_drift, cycle):
    """Offset and drift that take over at cycle with no step in frequency."""
    return frequency_offset + (drift - new_drift) * cycle, new_drift


def reference_step(fraction):
    """Oscillator offset that stands for a step of the reference frequency by
    fraction, the loop seeing only their ratio."""
    if not -0.5 < fraction < 0.5:
        raise ValueError(f"reference step {fraction!r} lies beyond +-50 %")
    return 1 / (1 + fraction) - 1


class Crossing(NamedTuple):
    cycle:      int
    bands:      tuple
    peak_ps:    float
    lock_low:   int


def crossings(trace, window):
    """Band steps in a trace of (cycle, wire_count, error in s, lock), one
    entry a cycle in order. Each step gives the largest |error| over window
    cycles from the step, and the cycles with lock low from the step to the
    next step or the end of the trace."""
    if isinstance(window, bool) or not isinstance(window, int) or window < 1:
        raise ValueError(f"window must be a positive number of cycles, not {window!r}")
    steps = []
    previous = None
    for entry in trace:
        cycle, band, error, lock = entry
        if previous is not None and cycle != previous[0] + 1:
            raise ValueError(f"trace goes from cycle {previous[0]} to {cycle}")
        if not math.isfinite(error):
            raise ValueError(f"error at cycle {cycle} is {error!r}")
        if lock not in (0, 1):
            raise ValueError(f"lock at cycle {cycle} is {lock!r}")
        if previous is not None and band != previous[1]:
            steps.append([cycle, (previous[1], band), 0.0, 0])
        if steps:
            if cycle < steps[-1][0] + window:
                steps[-1][2] = max(steps[-1][2], abs(error))
            steps[-1][3] += 1 - lock
        previous = entry
    if previous is None:
        raise ValueError("empty trace")
    return [Crossing(cycle, bands, round(peak * 1e12, 2), low)
            for cycle, bands, peak, low in steps]


def frequency_error(loop, codes, cycle):
    """Frequency of the fine code over the target in cycle, in fine units of its
    band, the proportional path at mid code."""
    frequency = loop.table.frequency(codes.wire_count, codes.fine_code) \
        * (1 + loop.analog.frequency_offset + loop.drift * cycle)
    return (frequency - F_TARGET) / loop.table.fine_unit(codes.wire_count, codes.fine_code)


def holds_target(table, band, frequency_offset):
    """The target inside the thresholds of band, or inside the rails of an end
    band, where the frequency state may end with the word anywhere."""
    code = table.fine_code(band, F_TARGET / (1 + frequency_offset))
    if band in END_BANDS:
        return RAIL_LOW <= code <= RAIL_HIGH
    return LOW_THRESHOLD <= code <= HIGH_THRESHOLD


# ==============================================================================
# Case runner
# ==============================================================================

async def run_case(dut, name, body):
    record = Record(name)
    start = time.process_time()
    try:
        await body(dut, record)
    except CaseEnd as reason:
        record.notes.append(f"case ended at its first failed check ({reason})")
    except Exception as error:
        record.check(False, f"case stopped by {type(error).__name__}: {error}")
    finally:
        record.write(time.process_time() - start)
    assert not record.failures, "; ".join(record.failures)


async def wait_lock(loop, limit):
    while loop.index < limit:
        await loop.step()
        if loop.codes.lock:
            return loop.index
    return None


# ==============================================================================
# Cases
# ==============================================================================

CASES = {}


def case(name):
    """Registers body(dut, record) as the cocotb test name."""
    def register(body):
        async def test(dut):
            await run_case(dut, name, body)
        test.__name__ = test.__qualname__ = name
        CASES[name] = cocotb.test(test)
        globals()[name] = CASES[name]
        return body
    return register


def picoseconds(seconds):
    return f"{'m' if seconds < 0 else 'p'}{abs(seconds) * 1e12:.0f}ps"


# ==============================================================================
# Starts and slips
# ==============================================================================

async def start_case(dut, record, band, start_error, fine=128, frequency_offset=0.0,
                     slip_sign=False, clipped_slew=False, table=TYPICAL_TABLE):
    """Cold start from the reset registers judged as the model judges
    cold_start: the phase error settles within 10 us of reset release, and
    lock holds to the end."""
    loop = Loop(dut, record, parameters(), table, start_error, frequency_offset)
    await loop.start(band, fine, warm_start=0)
    errors = []
    states = set()
    lock_cycle = None
    corrections = []
    slews = []
    first_slip = None
    previous = previous_sample = None
    while loop.index < COLD_CYCLES:
        await loop.step()
        codes = loop.codes
        errors.append(loop.sample.error)
        states.add(codes.state)

        # Slip direction from the quadrants, fast through 10, 11, 01, 00
        if first_slip is None and previous_sample is not None:
            quadrants = ((previous_sample.bb, previous_sample.fd), (loop.sample.bb, loop.sample.fd))
            if quadrants in FAST_SLIPS:
                first_slip = (loop.index, 1)
            elif quadrants in SLOW_SLIPS:
                first_slip = (loop.index, -1)
        previous_sample = loop.sample

        if previous is not None and codes.state != previous.state == FREQUENCY \
                and codes.state == SLEW:
            slews.append((loop.index, previous.fine_code, codes.fine_code))

        # Frequency corrections, fine steps beyond any bb step
        if previous is not None and codes.state == previous.state == FREQUENCY \
                and codes.wire_count == previous.wire_count \
                and abs(codes.fine_code - previous.fine_code) >= SLIP_CORRECTION:
            corrections.append((loop.index, codes.fine_code - previous.fine_code,
                                frequency_error(loop, previous, loop.index - 1)))

        if lock_cycle is None and codes.lock:
            lock_cycle = loop.index
        if lock_cycle is not None and loop.index >= lock_cycle + COLD_AFTER:
            break
        previous = codes

    await loop.settle_transfers()
    codes = loop.codes
    settled = lock_cycle_of(errors, loop.parameters.offset)
    settle_time = None if settled is None else (RELEASE_CYCLES + settled) * loop.parameters.t_ref
    record.figures["settle_cycle"] = settled
    record.figures["lock_cycle"] = lock_cycle
    record.figures["cal_fail"] = codes.cal_fail
    record.check(settle_time is not None and settle_time <= COLD_LIMIT,
                 f"phase error settled at cycle {settled}, "
                 f"{'never' if settle_time is None else f'{settle_time * 1e6:.3f} us'} from "
                 f"reset release, limit {COLD_LIMIT * 1e6:g} us")
    record.check(codes.lock and codes.state == TRACKING,
                 f"lock {codes.lock} in the {STATE_NAMES[codes.state]} state at the end")
    record.check(not codes.cal_fail, "cal_fail set")
    record.check(holds_target(loop.table, codes.wire_count, frequency_offset),
                 f"ended in band {codes.wire_count}, which does not hold the target "
                 f"inside the {'rails' if codes.wire_count in END_BANDS else 'thresholds'}")

    if slip_sign:
        sign = 1 if frequency_offset > 0 else -1
        if record.check(first_slip is not None, "no fd slip"):
            record.check(first_slip[1] == sign,
                         f"first fd slip at cycle {first_slip[0]} is {SLIP_NAMES[first_slip[1]]} "
                         f"with the oscillator {SLIP_NAMES[sign]}")
        wrong = [f"{step:+d} units at cycle {cycle} with the word {error:+.1f} units off"
                 for cycle, step, error in corrections if step * error >= 0]
        record.check(not wrong, f"frequency corrections of the wrong sign: {'; '.join(wrong)}")
        if abs(frequency_offset) >= SLIP_REQUIRED:
            record.check(bool(corrections), "no frequency correction in the frequency state")
        record.figures["corrections"] = len(corrections)
        if corrections:
            cycle, step, error = corrections[0]
            record.notes.append(f"first frequency correction {step:+d} units at cycle {cycle}, "
                                f"the word {error:+.1f} units off")

    if clipped_slew:
        clipped = [(cycle, before, after) for cycle, before, after in slews
                   if after in (0, 255) and abs(after - before) < SLEW_OFFSET]
        record.check(bool(clipped), f"no slew clipped at a rail, slews {slews}")

    visited = ", ".join(STATE_NAMES[state] for state in sorted(states))
    record.notes.append(f"settled at cycle {settled}, lock at cycle {lock_cycle}, states "
                        f"{visited}, slews {slews}, final codes {tuple(codes)}")


COLD_STARTS = ((0, -3.5e-9), (3, 2.5e-9), (7, -1.0e-9), (7, 3.9e-9), (11, -2.0e-9),
               (14, 1.0e-9))

for _band, _error in COLD_STARTS:
    case(f"cold_band{_band}_{picoseconds(_error)}")(
        lambda dut, record, band=_band, error=_error: start_case(dut, record, band, error))

# Word near each rail inside the thresholds, with the target at the preset
RAIL_STARTS = (("rail_high", HIGH_THRESHOLD - 4, 3.0e-9),
               ("rail_low", LOW_THRESHOLD + 4, -3.0e-9))

for _name, _fine, _error in RAIL_STARTS:
    case(_name)(lambda dut, record, fine=_fine, error=_error: start_case(
        dut, record, TARGET_BAND, error, fine, offset_for(TYPICAL_TABLE, TARGET_BAND, fine)))

# Starts that leave the frequency state near a rail with fd high, so that the
# slew offset is clipped to the room left (found by a scan of the model over
# presets, targets and 16 start phases)
CLIPPED_STARTS = (("slew_clip_high", 210, 230, -1.0e-9), ("slew_clip_low", 40, 25, 0.5e-9))

for _name, _fine, _target, _error in CLIPPED_STARTS:
    case(_name)(lambda dut, record, fine=_fine, target=_target, error=_error: start_case(
        dut, record, TARGET_BAND, error, fine, offset_for(TYPICAL_TABLE, TARGET_BAND, target),
        clipped_slew=True))

def slip_start(table, band, fine, frequency_offset):
    """Start error SLIP_MARGIN inside the fd boundary that a fast (positive
    offset) or slow oscillator drifts toward, the boundary found by bisection
    of the model's fd at the first edge."""
    side = -1.0 if frequency_offset > 0 else 1.0
    codes = Codes(band, fine, 16, FREQUENCY, 0, 0, 0)
    inside, outside = 1.0e-9, 3.0e-9
    for _ in range(40):
        middle = (inside + outside) / 2
        analog = AnalogSide(parameters(), table, codes, side * middle, 1, frequency_offset)
        if analog.sample().fd:
            outside = middle
        else:
            inside = middle
    return side * (inside - SLIP_MARGIN)


# Oscillator fast (positive) or slow at the preset codes, started just inside
# the slip boundary it drifts toward, so that fd slips each way
SLIPS = (0.001, 0.005, 0.01, 0.04)

for _fraction in SLIPS:
    for _sign, _word in ((1, "fast"), (-1, "slow")):
        case(f"slip_{_word}_{_fraction * 100:g}pct".replace(".", "p"))(
            lambda dut, record, fraction=_sign * _fraction: start_case(
                dut, record, TARGET_BAND,
                slip_start(TYPICAL_TABLE, TARGET_BAND, TARGET_FINE, fraction), TARGET_FINE,
                fraction, slip_sign=True))


# ==============================================================================
# Drift across band edges
# ==============================================================================

async def drift_case(dut, record, edge, upward):
    if upward:
        band, fine, sign = edge, HIGH_THRESHOLD - DRIFT_MARGIN, -1
    else:
        band, fine, sign = edge + 1, LOW_THRESHOLD + DRIFT_MARGIN, 1
    offset = offset_for(TYPICAL_TABLE, band, fine)

    # A slowing oscillator raises the word, so a step up needs a negative drift
    loop = Loop(dut, record, parameters(), TYPICAL_TABLE, 20e-12, offset,
                sign * DRIFT * (1 + offset))
    await loop.start(band, fine, warm_start=1, registers=True)
    lock_cycle = await wait_lock(loop, LOCK_LIMIT)
    record.check(lock_cycle is not None, f"no lock within {LOCK_LIMIT} cycles of the warm start")
    if lock_cycle is None:
        return

    bands = {band}
    states = set()
    step_cycle = relock_cycle = None
    largest = 0.0
    while loop.index < DRIFT_LIMIT:
        await loop.step()
        codes = loop.codes
        bands.add(codes.wire_count)
        states.add(codes.state)
        if step_cycle is None and codes.wire_count != band:
            step_cycle = loop.index
        if step_cycle is not None and relock_cycle is None:
            largest = max(largest, abs(loop.sample.error))
            if codes.lock:
                relock_cycle = loop.index
        if relock_cycle is not None and loop.index >= relock_cycle + COLD_AFTER:
            break

    await loop.settle_transfers()
    codes = loop.codes
    after = band + (1 if upward else -1)
    record.check(step_cycle is not None, f"no band step within {DRIFT_LIMIT} cycles")
    record.check(bands == {band, after}, f"bands visited {sorted(bands)}, expected {band} "
                                         f"and {after}")
    record.check(not codes.cal_fail, "cal_fail set")
    record.check(not states & {FREQUENCY, SLEW},
                 f"left for the {', '.join(STATE_NAMES[s] for s in states & {FREQUENCY, SLEW})} "
                 f"state after lock")
    if step_cycle is not None:
        record.check(relock_cycle is not None and relock_cycle - step_cycle <= DRIFT_RELOCK,
                     f"lock again {None if relock_cycle is None else relock_cycle - step_cycle} "
                     f"cycles after the band step, limit {DRIFT_RELOCK}")
    record.check(codes.lock, "lock low at the end")
    record.figures["step_cycle"] = step_cycle
    record.figures["relock_cycles"] = None if relock_cycle is None or step_cycle is None \
        else relock_cycle - step_cycle
    record.figures["largest_error_ps"] = round(largest * 1e12, 2)
    record.notes.append(f"band step at cycle {step_cycle}, lock again at cycle {relock_cycle}, "
                        f"largest |e| {largest * 1e12:.1f} ps between them")


for _edge in range(14):
    case(f"drift_up_{_edge}_{_edge + 1}")(
        lambda dut, record, edge=_edge: drift_case(dut, record, edge, True))
    case(f"drift_down_{_edge + 1}_{_edge}")(
        lambda dut, record, edge=_edge: drift_case(dut, record, edge, False))


# ==============================================================================
# No band holds the target
# ==============================================================================

async def flagged_case(dut, record, table, frequency_offset, band, ends, limit, hold):
    """Cold start run until cal_fail and hold cycles on. Returns the flag, 1
    when cal_fail is set and the wire count held from then on at one of ends,
    and the cycle at which cal_fail rose (None without it)."""
    loop = Loop(dut, record, parameters(), table, 1.0e-9, frequency_offset)
    await loop.start(band, 128, warm_start=0)
    flag_cycle = None
    held = None
    while loop.index < limit:
        await loop.step()
        codes = loop.codes
        if flag_cycle is None and codes.cal_fail:
            flag_cycle, held = loop.index, codes.wire_count
        if flag_cycle is not None:
            if codes.wire_count != held or not codes.cal_fail:
                held = None
            if loop.index >= flag_cycle + hold:
                break

    await loop.settle_transfers()
    flagged = int(flag_cycle is not None and held is not None and held in ends
                  and loop.index >= flag_cycle + hold)
    record.check(flag_cycle is not None, f"cal_fail still low after {limit} cycles")
    if flag_cycle is not None:
        record.check(held is not None and held in ends,
              f"wire count not held at {ends} for {hold} cycles after cal_fail "
              f"(band {loop.codes.wire_count} at the end)")
    record.figures["flag_cycle"] = flag_cycle
    record.notes.append(f"cal_fail at cycle {flag_cycle}, band {loop.codes.wire_count} at the end")
    return flagged, flag_cycle


@case("gap")
async def gap_case(dut, record):
    table = gap_table(TYPICAL_TABLE, GAP_BAND, GAP_UNITS)
    record.figures["noband_flagged"] = 0
    flagged, flag_cycle = await flagged_case(
        dut, record, table, 0.0, GAP_BAND, (GAP_BAND, GAP_BAND + 1), GAP_LIMIT, GAP_HOLD)
    record.figures["noband_flagged"] = flagged
    if flag_cycle is not None:
        record.check(flag_cycle <= GAP_FLAG_LIMIT,
                     f"cal_fail at cycle {flag_cycle}, limit {GAP_FLAG_LIMIT}")


# Oscillator 11.5 % slow puts the target 0.9 % above band 14, at code 306, and
# 13.5 % fast puts it 0.4 % below band 0, at code -34 (typical table)
@case("range_high")
async def range_high_case(dut, record):
    await flagged_case(dut, record, TYPICAL_TABLE, -0.115, 12, (14,), RANGE_LIMIT, RANGE_HOLD)


@case("range_low")
async def range_low_case(dut, record):
    await flagged_case(dut, record, TYPICAL_TABLE, 0.135, 2, (0,), RANGE_LIMIT, RANGE_HOLD)


# ==============================================================================
# Frequency monitor
# ==============================================================================

class Windows:
    """Monitor windows seen from the state: one opens on the edge that enters
    tracking and every window length after it."""

    def __init__(self):
        self.entry = None

    def update(self, loop):
        if loop.codes.state != TRACKING:
            self.entry = None
        elif self.entry is None:
            self.entry = loop.index

    def opened(self, loop):
        return self.entry is not None and (loop.index - self.entry) % WINDOW_CYCLES == 0


async def locked_start(dut, record, noise):
    loop = Loop(dut, record, parameters(noise), TYPICAL_TABLE, 20e-12, 0.0)
    await loop.start(TARGET_BAND, TARGET_FINE, warm_start=1, registers=True)
    windows = Windows()
    while loop.index < LOCK_LIMIT:
        await loop.step()
        windows.update(loop)
        if loop.codes.lock:
            return loop, windows
    record.check(False, f"no lock within {LOCK_LIMIT} cycles of the warm start")
    raise CaseEnd("no lock")


async def monitor_case(dut, record, sign, window_cycle):
    """Offset of the oscillator at a cycle of a monitor window in lock, with the
    loop held open from then on, as a loop whose correction has failed. Offsets
    from cycle 1 of the window give the flag at its end; offsets late enough
    that the rest of the window gathers under 3 counts give the latest flag,
    at the end of the next window."""
    loop, windows = await locked_start(dut, record, LOCKED_NOISE)

    # The model has laid out the cycle after the edge just read, so an offset
    # set now runs from the next edge.
    limit = loop.index + 2 * WINDOW_CYCLES
    while loop.index < limit:
        await loop.step()
        windows.update(loop)
        if windows.opened(loop):
            break
    else:
        record.check(False, f"no monitor window opened in lock by cycle {limit}")
        raise CaseEnd("no window")
    for _ in range(window_cycle - 1):
        await loop.step()
    loop.analog.frequency_offset = sign * MONITOR_OFFSET
    loop.hold_open = 1
    injected = loop.index + 1

    detect = None
    while loop.index < injected + MONITOR_LIMIT:
        await loop.step()
        if loop.codes.freq_flag:
            detect = loop.index - injected
            break
    for index in (STATUS, FREQ_COUNT, FREQ_FLAGS):
        loop.read(index)
    await loop.settle_transfers()

    record.figures["detect_cycles"] = detect
    if record.check(detect is not None, f"no monitor flag within {MONITOR_LIMIT} cycles of a "
                                        f"{sign * MONITOR_OFFSET * 100:+.1f} % offset"):
        reads = {index: value for _, index, value in loop.reads[-3:]}
        record.check(reads[FREQ_FLAGS] >= 1, f"FREQ_FLAGS reads {reads[FREQ_FLAGS]} after the flag")
        record.check(abs(reads[FREQ_COUNT] - WINDOW_CYCLES) >= 3,
                     f"FREQ_COUNT reads {reads[FREQ_COUNT]} after the flag")
    record.notes.append(f"offset at cycle {window_cycle} of a window (cycle {injected}), "
                        f"flag after {detect} cycles")


async def closed_offset_case(dut, record, sign):
    """The same offset with the loop closed. The loop leaves tracking on its run
    of equal decisions, corrects the offset and locks again, so the output stays
    on frequency and the monitor, restarted on entry to tracking, must not flag."""
    loop, windows = await locked_start(dut, record, LOCKED_NOISE)
    loop.analog.frequency_offset = sign * MONITOR_OFFSET
    injected = loop.index + 1

    lost = None
    relocked = None
    flags = 0
    while loop.index < injected + CLOSED_LIMIT:
        await loop.step()
        flags += loop.codes.freq_flag
        if lost is None and not loop.codes.lock:
            lost = loop.index - injected
        if lost is not None and relocked is None and loop.codes.lock:
            relocked = loop.index - injected
    record.figures["relock_cycles"] = relocked
    record.check(relocked is not None,
                 f"no lock again within {CLOSED_LIMIT} cycles of a "
                 f"{sign * MONITOR_OFFSET * 100:+.1f} % offset (lock lost after {lost})")
    record.check(flags == 0, f"freq_flag high in {flags} cycles after the loop corrected the offset")
    record.notes.append(f"offset at cycle {injected}, lock lost after {lost} cycles and "
                        f"back after {relocked}")


for _sign, _word in ((1, "fast"), (-1, "slow")):
    case(f"monitor_{_word}")(
        lambda dut, record, sign=_sign: monitor_case(dut, record, sign, 1))
    case(f"monitor_{_word}_late")(
        lambda dut, record, sign=_sign: monitor_case(dut, record, sign, MONITOR_LATE))
    case(f"offset_closed_{_word}")(
        lambda dut, record, sign=_sign: closed_offset_case(dut, record, sign))


@case("locked_run")
async def locked_run_case(dut, record):
    loop, windows = await locked_start(dut, record, LOCKED_NOISE)
    start = loop.index
    losses = 0
    lock_low = 0
    while loop.index < start + LOCKED_CYCLES:
        await loop.step()
        codes = loop.codes
        windows.update(loop)
        if codes.state != TRACKING:
            losses += 1
        lock_low += not codes.lock

        # Monitor registers read in the middle of every window
        if windows.entry is not None \
                and (loop.index - windows.entry) % WINDOW_CYCLES == WINDOW_CYCLES // 2:
            for index in MONITOR_REGISTERS:
                loop.read(index)
    loop.read(FREQ_FLAGS)
    await loop.settle_transfers()

    false_flags = loop.reads[-1][2]
    counts = [value for _, index, value in loop.reads if index == FREQ_COUNT]
    record.figures["false_flags"] = false_flags
    record.figures["windows"] = len(counts)
    record.check(false_flags == 0, f"{false_flags} windows flagged in the locked run")
    record.check(not loop.codes.freq_flag, "freq_flag set at the end of the locked run")
    record.check(losses == 0, f"{losses} cycles out of tracking in the locked run")
    record.check(lock_low == 0, f"{lock_low} cycles with lock low in the locked run")

    # The first read falls inside the first window, before any count
    wrong = [count for count in counts[1:] if count != WINDOW_CYCLES]
    record.check(len(counts) >= LOCKED_CYCLES // WINDOW_CYCLES - 2 and not wrong,
                 f"{len(counts)} FREQ_COUNT reads, {len(wrong)} away from {WINDOW_CYCLES}")
    record.notes.append(f"{loop.index - start} cycles in lock, {len(counts)} windows read, "
                        f"{false_flags} flagged")


# ==============================================================================
# Ends of the band range
# ==============================================================================

# Targets the end bands hold lock with cal_fail low; targets past the ends
# are flagged after the run in an end band that never reaches tracking.
END_TARGETS     = ((0, 5, -2.5e-9), (0, 250, 1.5e-9), (14, 5, -1.5e-9), (14, 250, 2.5e-9))
BEYOND_TARGETS  = ((0, -20), (0, -60), (14, 275), (14, 320))


def code_name(code):
    return f"m{-code}" if code < 0 else f"{code}"


for _band, _code, _error in END_TARGETS:
    case(f"range_end_band{_band}_code{_code}")(
        lambda dut, record, band=_band, code=_code, error=_error: start_case(
            dut, record, END_STARTS[band], error,
            frequency_offset=offset_beyond(TYPICAL_TABLE, band, code)))


async def beyond_case(dut, record, band, code):
    record.figures["flagged"] = 0
    offset = offset_beyond(TYPICAL_TABLE, band, code)
    flagged, _ = await flagged_case(dut, record, TYPICAL_TABLE, offset, END_STARTS[band], (band,),
                                    RANGE_LIMIT, RANGE_HOLD)
    record.figures["flagged"] = flagged


for _band, _code in BEYOND_TARGETS:
    case(f"range_beyond_band{_band}_code{code_name(_code)}")(
        lambda dut, record, band=_band, code=_code: beyond_case(dut, record, band, code))


# ==============================================================================
# Starts many bands away
# ==============================================================================

# Band spacings of the model's table scaled against the reset registers,
# which are left at the typical table; targets ten bands from the start.
SPACINGS        = (0.8, 1.0, 1.2)
FAR_STARTS      = ((0, 10, 130, -2.5e-9), (14, 4, 130, 1.5e-9))

for _scale in SPACINGS:
    for _start, _target, _code, _error in FAR_STARTS:
        _table = spaced_table(TYPICAL_TABLE, _scale)
        case(f"multiband_band{_start}_to_{_target}_spacing{_scale:g}".replace(".", "p"))(
            lambda dut, record, start=_start, table=_table, target=_target, code=_code,
            error=_error: start_case(dut, record, start, error,
                                     frequency_offset=offset_for(table, target, code),
                                     table=table))


# ==============================================================================
# Lock under a steady drift
# ==============================================================================

# Half the tracking gear's slew of 1/64 unit a cycle, from the shift on
DRIFT_LOCK_UNITS  = 1 / 128
DRIFT_LOCK_CYCLES = 4000
DRIFT_LOCK_SET    = 64            # cycles from the shift to the lock bit


async def lock_under_drift_case(dut, record, sign):
    loop = Loop(dut, record, parameters(), TYPICAL_TABLE, 20e-12, 0.0)
    await loop.start(TARGET_BAND, TARGET_FINE, warm_start=1, registers=True)
    while loop.index < LOCK_LIMIT:
        await loop.step()
        if loop.codes.state == TRACKING:
            break
    else:
        record.check(False, f"no shift to tracking within {LOCK_LIMIT} cycles of the warm start")
        raise CaseEnd("no shift")

    shift = loop.index
    rate = sign * drift_rate(TYPICAL_TABLE, TARGET_BAND, TARGET_FINE, DRIFT_LOCK_UNITS)
    analog = loop.analog
    analog.frequency_offset, analog.drift = drift_change(analog.frequency_offset, analog.drift,
                                                         rate, loop.cycle)

    lock_cycle = None
    lock_low = left = fd_high = 0
    largest = 0.0
    while loop.index < shift + DRIFT_LOCK_CYCLES:
        await loop.step()
        codes = loop.codes
        largest = max(largest, abs(loop.sample.error))
        fd_high += loop.sample.fd
        left += codes.state != TRACKING
        if lock_cycle is None and codes.lock:
            lock_cycle = loop.index
        elif lock_cycle is not None:
            lock_low += not codes.lock
    await loop.settle_transfers()

    set_after = "never set" if lock_cycle is None else f"set after {lock_cycle - shift} cycles"
    record.check(lock_cycle is not None and lock_cycle - shift <= DRIFT_LOCK_SET,
                 f"lock {set_after} from the shift, limit {DRIFT_LOCK_SET} cycles")
    record.check(lock_low == 0, f"lock low in {lock_low} cycles after it was set")
    record.check(left == 0, f"{left} cycles out of tracking")
    record.check(not loop.codes.cal_fail, "cal_fail set")
    record.figures["lock_cycles"] = None if lock_cycle is None else lock_cycle - shift
    record.figures["lock_low_cycles"] = lock_low if lock_cycle is not None \
        else loop.index - shift
    record.figures["largest_error_ps"] = round(largest * 1e12, 2)
    record.notes.append(f"drift {sign * DRIFT_LOCK_UNITS:+.4f} units a cycle from the shift at "
                        f"cycle {shift} for {loop.index - shift} cycles: lock {set_after}, low "
                        f"in {lock_low} cycles after, {left} out of tracking, fd high in "
                        f"{fd_high}, largest |e| {largest * 1e12:.1f} ps")


for _sign, _word in ((1, "up"), (-1, "down")):
    case(f"lock_under_drift_{_word}")(
        lambda dut, record, sign=_sign: lock_under_drift_case(dut, record, sign))


# ==============================================================================
# Reference frequency step in the pull-in
# ==============================================================================

PULL_IN_STEP    = 0.002           # reference frequency step
PULL_IN_CYCLE   = 2               # cycles from the warm start to the step
PULL_IN_ERROR   = 20e-12          # s, start phase on the side the step drives it to
PULL_IN_LIMIT   = 600
HOLD_RUN        = 10              # cycles, the loop filter's hold run

# The run counts from the first decision after the load, so with no sign
# change the decision of edge HOLD_RUN is the first past the hold, and the
# word it moves is read at the edge after it
PULL_IN_MOVE    = HOLD_RUN + 1

# With the hold run of 10 the typical table peaks at 426 ps up and 365 ps
# down, and every further held cycle adds about 12 ps, so the limit passes
# two more at most
PULL_IN_PEAK    = 450e-12


def hold_release(trace):
    """First index of a trace of (index, bb, integral word), one entry a cycle
    in order, at which the word differs from the first entry's, or None; and
    the first index before that at which bb differs from the entry before,
    or None for a run unbroken up to the move or the end of the trace."""
    move = change = None
    previous = None
    for entry in trace:
        index, bb, word = entry
        if previous is not None and index != previous[0] + 1:
            raise ValueError(f"trace goes from cycle {previous[0]} to {index}")
        if bb not in (0, 1):
            raise ValueError(f"bb at cycle {index} is {bb!r}")
        if isinstance(word, bool) or not isinstance(word, int):
            raise ValueError(f"integral word at cycle {index} is {word!r}")
        if previous is None:
            first = word
        elif word != first:
            move = index
            break
        elif change is None and bb != previous[1]:
            change = index
        previous = entry
    if previous is None:
        raise ValueError("empty trace")
    return move, change


async def pull_in_case(dut, record, sign):
    """A 0.2 % reference step two cycles after a warm start with 20 ps of
    phase error that the step drives further from lock, so that the hold ends
    on its run, must be followed inside the fd window (fd low throughout) and
    lock. The integral word must first move when the run passes HOLD_RUN."""
    loop = Loop(dut, record, parameters(), TYPICAL_TABLE, sign * PULL_IN_ERROR, 0.0)
    await loop.start(TARGET_BAND, TARGET_FINE, warm_start=1, registers=True)
    loop.watch_word()
    trace = []
    for _ in range(PULL_IN_CYCLE):
        await loop.step()
        trace.append((loop.index, loop.sample.bb, loop.word))
    record.check(loop.codes.state == ACQUISITION,
                 f"in the {STATE_NAMES[loop.codes.state]} state at the step")
    loop.analog.frequency_offset = reference_step(sign * PULL_IN_STEP)
    stepped = loop.cycle

    lock_cycle = None
    fd_high = lock_low = 0
    states = set()
    largest = 0.0
    while loop.index < PULL_IN_LIMIT:
        await loop.step()
        codes = loop.codes
        trace.append((loop.index, loop.sample.bb, loop.word))
        states.add(codes.state)
        fd_high += loop.sample.fd
        largest = max(largest, abs(loop.sample.error))
        if lock_cycle is None and codes.lock:
            lock_cycle = loop.index
        elif lock_cycle is not None:
            lock_low += not codes.lock
            if loop.index >= lock_cycle + COLD_AFTER:
                break
    await loop.settle_transfers()
    move, change = hold_release(trace)

    record.check(change is None, f"hold left by a sign change at cycle {change}, the integral "
                                 f"word moving at cycle {move}")
    record.check(move is not None and move <= PULL_IN_MOVE,
                 f"integral word first moved at cycle "
                 f"{'never' if move is None else move}, limit {PULL_IN_MOVE}")
    record.check(largest <= PULL_IN_PEAK,
                 f"largest |e| {largest * 1e12:.1f} ps after the step, limit "
                 f"{PULL_IN_PEAK * 1e12:g} ps")
    record.check(fd_high == 0, f"fd high in {fd_high} cycles after the step")
    record.check(lock_cycle is not None, f"no lock within {PULL_IN_LIMIT} cycles")
    record.check(lock_low == 0, f"lock low in {lock_low} cycles after it was set")
    record.check(not states & {FREQUENCY, SLEW},
                 f"entered the {', '.join(STATE_NAMES[s] for s in states & {FREQUENCY, SLEW})} "
                 f"state")
    record.check(not loop.codes.cal_fail, "cal_fail set")
    record.figures["fd_high_cycles"] = fd_high
    record.figures["lock_cycle"] = lock_cycle
    record.figures["word_move_cycle"] = move
    record.figures["largest_error_ps"] = round(largest * 1e12, 2)
    record.notes.append(f"start phase {sign * PULL_IN_ERROR * 1e12:+.0f} ps, reference "
                        f"{sign * PULL_IN_STEP * 100:+.1f} % at cycle {stepped}: integral word "
                        f"first moved at cycle {move}, largest |e| {largest * 1e12:.1f} ps, fd "
                        f"high in {fd_high} cycles, lock at cycle {lock_cycle}")


for _sign, _word in ((1, "up"), (-1, "down")):
    case(f"pull_in_reference_step_{_word}")(
        lambda dut, record, sign=_sign: pull_in_case(dut, record, sign))


# ==============================================================================
# Learned band step
# ==============================================================================

# Band table of the slow corner, taken as the typical table is, rounded to
# 0.1 MHz. Its step over edge 5 is 118.13 units up and 119.25 down against 109
# in the reset register, so the first step is taken about 9 units low and the
# step down with a register learned about a unit from its own recentre.
SLOW_TABLE = BandTable(
    [3.5938e9, 3.6352e9, 3.6826e9, 3.7204e9, 3.7597e9, 3.8137e9, 3.8741e9, 3.9241e9,
     3.9775e9, 4.0295e9, 4.0824e9, 4.1308e9, 4.1824e9, 4.2309e9, 4.2811e9],
    [3.6986e9, 3.7452e9, 3.7999e9, 3.8428e9, 3.8883e9, 3.9463e9, 4.0118e9, 4.0658e9,
     4.1240e9, 4.1792e9, 4.2352e9, 4.2863e9, 4.3411e9, 4.3919e9, 4.4446e9],
    0.4842)

LEARN_EDGE      = 5
LEARN_UNITS     = 1 / 256         # drift in fine units a cycle
LEARN_TOLERANCE = 3               # fine units from the table's step
LEARN_PEAK      = 30e-12          # s, second crossing
LEARN_FIRST     = 3000            # cycles from lock to the first step
LEARN_SETTLE    = 200             # cycles in tracking before the registers are read
LEARN_SECOND    = 36000           # cycles from the turn to the second step
LEARN_AFTER     = 500             # cycles after the second step
LEARN_WINDOW    = 500


async def learned_step_case(dut, record):
    """Warm start on target three units under the high threshold of the band
    below the edge, then a drift up across the edge in tracking, which learns
    its step, and back across it, which must keep the lock bit."""
    table = SLOW_TABLE
    band, fine = LEARN_EDGE, HIGH_THRESHOLD - DRIFT_MARGIN
    offset = offset_for(table, band, fine)
    true_step = round(edge_steps(table, LEARN_EDGE)[0])
    loop = Loop(dut, record, parameters(), table, 20e-12, offset)
    await loop.start(band, fine, warm_start=1)
    lock_cycle = await wait_lock(loop, LOCK_LIMIT)
    if not record.check(lock_cycle is not None,
                        f"no lock within {LOCK_LIMIT} cycles of the warm start"):
        raise CaseEnd("no lock")

    # A slowing oscillator raises the word
    analog = loop.analog
    rate = drift_rate(table, band, fine, LEARN_UNITS, offset)
    analog.frequency_offset, analog.drift = drift_change(analog.frequency_offset, analog.drift,
                                                         -rate, loop.cycle)
    trace = []
    before = None

    async def run(limit, until):
        nonlocal before
        while loop.index < limit:
            previous = loop.codes
            await loop.step()
            codes = loop.codes
            trace.append((loop.index, codes.wire_count, loop.sample.error, codes.lock))
            if codes.wire_count != previous.wire_count and before is None:
                before = previous
            if until(codes):
                return True
        return False

    # First crossing, up, then back in tracking long enough to learn
    stepped = await run(lock_cycle + LEARN_FIRST, lambda codes: codes.wire_count != band)
    if not record.check(stepped, f"no band step within {LEARN_FIRST} cycles of lock"):
        raise CaseEnd("no first step")
    first = loop.index
    record.check(before.state == TRACKING and before.lock,
                 f"first step taken in the {STATE_NAMES[before.state]} state with lock "
                 f"{before.lock}")
    entered = None

    def settled(codes):
        nonlocal entered
        if codes.state != TRACKING:
            entered = None
        elif entered is None:
            entered = loop.index
        return entered is not None and loop.index >= entered + LEARN_SETTLE

    if not record.check(await run(first + LEARN_SECOND, settled),
                        "not back in tracking after the first step"):
        raise CaseEnd("no tracking")
    loop.read(LEARNED)
    loop.read(BAND_STEP + LEARN_EDGE)
    await run(loop.index + LEARN_SETTLE, lambda codes: loop.idle)
    learned_bits, learned_step = (value for _, _, value in loop.reads[-2:])

    # Second crossing, down
    turn = loop.cycle
    analog.frequency_offset, analog.drift = drift_change(analog.frequency_offset, analog.drift,
                                                         rate, turn)
    stepped = await run(turn + LEARN_SECOND, lambda codes: codes.wire_count == band)
    if not record.check(stepped, f"no second band step within {LEARN_SECOND} cycles of the turn"):
        raise CaseEnd("no second step")
    second = loop.index
    await run(second + LEARN_AFTER, lambda codes: False)

    steps = crossings(trace, LEARN_WINDOW)
    record.check(len(steps) == 2 and [step.bands for step in steps] == [(band, band + 1),
                                                                         (band + 1, band)],
                 f"band steps {[(step.cycle, step.bands) for step in steps]}, expected one up "
                 f"over edge {LEARN_EDGE} and one back")
    record.check(learned_bits >> LEARN_EDGE & 1,
                 f"LEARNED reads {learned_bits:#06x}, bit {LEARN_EDGE} clear")
    record.check(abs(learned_step - true_step) <= LEARN_TOLERANCE,
                 f"BAND_STEP_{LEARN_EDGE} reads {learned_step}, the table's step up is "
                 f"{true_step}")
    low = sum(1 - lock for cycle, _, _, lock in trace if cycle >= second)
    record.check(low == 0, f"lock low in {low} cycles from the second step")
    record.check(not loop.codes.cal_fail, "cal_fail set")
    if len(steps) == 2:
        record.check(steps[1].peak_ps < LEARN_PEAK * 1e12,
                     f"second crossing peaks at {steps[1].peak_ps} ps, limit "
                     f"{LEARN_PEAK * 1e12:g} ps")
    peaks = [step.peak_ps for step in steps]
    lows = [step.lock_low for step in steps]
    record.figures["learned_step"] = learned_step
    record.figures["peaks_ps"] = peaks
    record.figures["lock_low_cycles"] = lows
    if len(steps) == 2:
        record.figures["second_peak_ps"] = steps[1].peak_ps
    record.notes.append(f"steps at cycles {[step.cycle for step in steps]}, peak |e| {peaks} ps, "
                        f"cycles out of lock {lows}, LEARNED {learned_bits:#06x}, "
                        f"BAND_STEP_{LEARN_EDGE} {learned_step} against {true_step} up in the "
                        f"table")


case(f"learned_step_edge{LEARN_EDGE}")(learned_step_case)
