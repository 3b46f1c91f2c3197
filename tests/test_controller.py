# ------------------------------------------------------------------------------
# test_controller.py Cycle model of the loop logic against the RTL
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import pytest

from model.controller import (ACQUISITION, BAND_EDGES, FREQUENCY, Codes, Controller,
                              ControllerError)
from model.monitors import BAND_TABLE
from model.oscillator_model import TYPICAL as TYPICAL_TABLE
from model.sampled_loop import TYPICAL, LoopParameters, run_loop

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
BENCHES = ROOT / "tests" / "rtl"


LINE = re.compile(r"^codes" + r" (\d+)" * 11 + r" ([0-9a-f]{28})$", re.MULTILINE)


@dataclass(frozen=True)
class Cycle(Codes):
    """Codes of one cycle and the 14 band-step registers after it."""
    band_steps: tuple = ()


def unpack_steps(text):
    value = int(text, 16)
    return tuple((value >> (8 * edge)) & 0xFF for edge in range(BAND_EDGES))


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


@pytest.fixture(scope="module")
def stream_bench(tmp_path_factory):
    image = tmp_path_factory.mktemp("stream") / "tb_stream.vvp"
    sources = [str(path) for path in sorted(RTL.glob("*.sv"))]
    build = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-I", str(BENCHES), "-s", "tb_stream",
         "-o", str(image), *sources, str(BENCHES / "tb_stream.sv")],
        capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    return image


def run_rtl(image, folder, stream, preset_band, preset_fine, band_step, warm_start=1):
    """band_step None keeps the band-step registers at their reset values."""
    assert all(0 <= d <= 3 for *_, d in stream), "divided edges in a cycle must lie from 0 to 3"
    path = folder / "stream.mem"
    path.write_text("".join(f"{d:02b}{o}{a}{f}{b}\n" for b, f, a, o, d in stream))
    step = [] if band_step is None else [f"+band_step={band_step}"]

    # A hang guard only; a stream of a few thousand cycles takes a second.
    run = subprocess.run(
        [tool("vvp"), "-n", str(image), f"+stream={path}", f"+cycles={len(stream)}",
         f"+preset_band={preset_band}", f"+preset_fine={preset_fine}", *step,
         f"+warm_start={warm_start}"],
        cwd=folder, capture_output=True, text=True, timeout=300)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    lines = LINE.findall(run.stdout)
    assert len(lines) == len(stream), f"{len(lines)} code lines for {len(stream)} cycles\n{output[-2000:]}"
    assert [int(line[0]) for line in lines] == list(range(len(stream)))
    return [Cycle(*(int(value) for value in line[1:-1]), band_steps=unpack_steps(line[-1]))
            for line in lines]


def run_model(stream, preset_band, preset_fine, band_step, warm_start=1):
    steps = None if band_step is None else [band_step] * BAND_EDGES
    controller = Controller(preset_band, preset_fine, warm_start, steps)
    cycles = []
    edges = 0
    for b, f, a, o, d in stream:
        edges += d
        codes = controller.step(b, f, edges, hold_acquisition=a, hold_open=o)
        cycles.append(Cycle(**vars(codes), band_steps=tuple(controller.registers.band_steps)))
    return cycles


def steered_stream(preset_band, preset_fine, band_step, phases, warm_start=1):
    """A stream built phase by phase on the model, each phase repeating its
    pattern until its condition holds or its cycle budget runs out."""
    controller = Controller(preset_band, preset_fine, warm_start, [band_step] * 14)
    stream = []
    for pattern, done, budget in phases:
        for _ in range(budget):
            for b, f in pattern:
                stream.append((b, f, 0, 0, 1))
                codes = controller.step(b, f)
            if done(codes):
                break
    return stream


def compare(rtl, model):
    for cycle, (expected, modelled) in enumerate(zip(rtl, model)):
        assert modelled == expected, f"cycle {cycle}: RTL {expected}, model {modelled}"


# ==============================================================================
# Streams
# ==============================================================================

def random_stream(seed, cycles):
    """Segments of dithering, runs, drifts, slips and holds."""
    rng = np.random.default_rng(seed)
    stream = []
    bb, fd = 0, 0
    while len(stream) < cycles:
        kind = rng.choice(["dither", "runs", "drift", "long", "slip", "hold"])
        length = int(rng.integers(8, 120))
        bias = rng.choice([0.15, 0.85])
        hold_acquisition = int(kind == "hold" and rng.random() < 0.5)
        for n in range(length):
            if kind == "dither":
                bb = 1 - bb if rng.random() < 0.9 else bb
            elif kind == "runs":
                bb = 1 - bb if rng.random() < 0.3 else bb
            elif kind == "drift":
                bb = int(rng.random() < bias)
            elif kind == "long":
                bb = int(bias > 0.5)
            else:
                bb = int(rng.random() < 0.5)
            if (kind == "slip" and rng.random() < 0.2) or rng.random() < 0.01:
                fd = 1 - fd
            hold_open = int(kind == "hold" and not hold_acquisition and rng.random() < 0.3)
            divided = int(rng.random() > 0.003)
            stream.append((bb, fd, hold_acquisition, hold_open, divided))
    return stream[:cycles]


def structured_stream():
    """Shifts, ramps, loss of lock, slips, holds and band steps in turn."""
    stream = []

    def add(decisions, fd=0, hold_acquisition=0, hold_open=0, divided=1):
        stream.extend((b, fd, hold_acquisition, hold_open, divided) for b in decisions)

    alternate = [n % 2 for n in range(40)]
    add(alternate[:14] + [1, 0, 0] + [1, 1, 0, 0] * 6)    # shift, ramp, step within a run
    add([1, 1, 1, 0, 0, 0, 0] * 6)                   # runs of four in tracking
    add([1] * 40)                                    # loss of lock
    add([1] * 4, fd=1)                               # fast slips in acquisition
    add([0] * 4, fd=1)
    add([0] * 4)
    add([0] * 4, fd=1)                               # slow slip
    add([1, 0, 0, 1] * 3, fd=1)
    add([0] * 4 + [1] * 4 + alternate)               # pull-in, then shift
    add([1, 0] * 6, hold_acquisition=1)
    add([0, 0, 1, 1, 1] * 2, hold_open=1)
    add([0, 1, 1, 0] * 2, fd=1, hold_open=1)
    add([0, 0, 1, 1] * 6, fd=1)                      # release within a run
    add(alternate)
    add([0] * 32 + ([1] + [0] * 15) * 36)            # loss of lock, band step up
    add(alternate)
    add([0, 0, 1] * 200)                             # slow drift through a step
    add([1] * 32 + ([0] + [1] * 15) * 44)            # loss of lock, band step down
    add([1, 0, 0] * 300)
    add(alternate)
    add([1] * 36 + [1, 1, 1, 0, 0] * 6)              # pull-in, shift on runs of 3 and 2
    add([0, 0, 0], hold_acquisition=1)               # hold within a run
    add(([1] * 5 + [0] * 4) * 4)                     # shift on runs of 5 and 4
    add(alternate * 30)                              # monitor window in lock
    for _ in range(40):                              # missing edges, flag and relock
        add(alternate[:20])
        add([0], divided=0)
        add(alternate[:19])
    return stream


def cold_stream():
    """Slips of both directions, a slew and the way to tracking."""
    stream = []

    def add(pairs, count):
        stream.extend((b, f, 0, 0, 1) for b, f in pairs * count)

    fast = [(1, 0)] * 30 + [(1, 1)] * 30 + [(0, 1)] * 30 + [(0, 0)] * 30
    add(fast, 2)
    add([(1, 0)] * 50 + [(1, 1)] * 50 + [(0, 1)] * 50 + [(0, 0)] * 50, 1)
    slow = [(0, 0)] * 25 + [(0, 1)] * 25 + [(1, 1)] * 25 + [(1, 0)] * 25
    add(slow, 3)                                           # back up from a rail
    add([(0, 0)] * 10 + [(0, 1)] * 5 + [(0, 0)] * 5, 3)   # slips back and forth
    add([(0, 1)], 140)                                     # slip-free with fd high
    add([(0, 1)], 20)                                      # slew
    add([(0, 0)], 5)
    add([(1, 0)], 1)                                       # end of the slew
    add([(0, 0), (1, 0)], 60)
    return stream


def learning_stream():
    """Lock in band 7, a drift up over edge 7 in tracking that learns its step,
    and a drift back down over the learned edge, through which lock holds."""
    alternate = [(0, 0), (1, 0)]
    up = [(0, 0)] * 20 + [(1, 0)]
    down = [(1, 0)] * 20 + [(0, 0)]
    return steered_stream(7, 236, 225, [
        (alternate, lambda c: c.lock, 100),
        (up, lambda c: c.wire_count == 8, 200),
        (alternate, lambda c: c.learned, 200),
        (down, lambda c: c.wire_count == 7, 200),
        (alternate, lambda c: False, 60),
    ])


def jump_stream():
    """A cold start whose slips come every four cycles, so that one quotient
    steps several bands, then slips of the other direction and a gap."""
    slow = [(0, 0), (0, 1), (1, 1), (1, 0)]
    fast = [(1, 0), (1, 1), (0, 1), (0, 0)]
    stream = []
    for pattern, count in ((slow, 6), ([(0, 0)], 40), (slow, 2), ([(0, 0)], 30),
                           (fast, 5), ([(1, 0)], 40), ([(n % 2, 0) for n in range(2)], 200)):
        stream += [(b, f, 0, 0, 1) for b, f in pattern * count]
    return stream


def gap_stream():
    """Excursions up, down and up again before lock: the second reversal is
    refused and flagged. Acquisition is held, because a band step taken in
    acquisition enters the frequency state, whose word moves only by slips."""
    stream = []
    for bias, cycles in ((0, 520), (1, 600), (0, 700), (1, 80)):
        stream += [(bias, 0, 1, 0, 1)] * cycles
    return stream


def end_stream():
    """A word held at the top rail in the top band never reaches tracking, so
    the end-band time-out flags it."""
    return [(0, 0, 0, 0, 1)] * 2200


def end_entry_stream():
    """Late edges from band 13 step into the top band, where the time-out
    counts from the cycle after the step."""
    return [(0, 0, 0, 0, 1)] * 2600


def held_end_stream():
    """Acquisition held through 2,200 cycles in the top band."""
    return [(n % 2, 0, 1, 0, 1) for n in range(2200)]


def released_end_stream():
    """The same hold, then released with late edges that keep the loop from
    tracking."""
    return held_end_stream() + [(0, 0, 0, 0, 1)] * 2200


# ==============================================================================
# Closed-loop stream
# ==============================================================================

LOOP          = LoopParameters.from_mapping(TYPICAL)
TRACKING_SLEW = 1 / 64          # fine units a cycle, the tracking gear's integral step


def target_offset(band, code):
    """Relative oscillator offset that puts the target at a fine code."""
    return LOOP.f_target / TYPICAL_TABLE.frequency(band, code) - 1


class Recorder:
    """Passes each step to a controller and keeps its inputs as a stream.

    run_loop counts divided edges from zero in every segment, so the count
    is carried on here. A hold is registered one cycle after it is recorded,
    as the logic's port does in the replay, so the hold through the load
    that run_loop asks for is not applied.
    """

    def __init__(self, controller, preset):
        self.controller = controller
        self.preset = preset
        self.stream = []
        self.codes_out = []
        self.edges = 0
        self.base = 0

    @property
    def codes(self):
        return self.controller.codes

    def hold_through_load(self, hold_acquisition=0, hold_open=0):
        pass

    def step(self, bb, fd, div_count, hold_acquisition=0, hold_open=0):
        total = self.base + div_count
        edges = total - self.edges
        assert 0 <= edges <= 3, f"{edges} divided edges in one cycle"
        self.edges = total
        self.stream.append((bb, fd, hold_acquisition, hold_open, edges))
        codes = self.controller.step(bb, fd, total, hold_acquisition=hold_acquisition,
                                     hold_open=hold_open)
        self.codes_out.append(codes)
        return codes


class ClosedLoop:
    """The sampled loop at the typical corner around a recorded controller,
    run one segment of target offsets after another."""

    def __init__(self, random, preset_band, offset):
        self.random = random
        self.recorder = Recorder(Controller(preset_band=preset_band, preset_fine=128,
                                            warm_start=0), (preset_band, 128))
        self.offset = offset
        self.error = float(self.random.uniform(-3e-9, 3e-9))

    @property
    def codes(self):
        return self.recorder.codes

    def run(self, offsets, hold_acquisition=0, hold_open=0):
        offsets = np.asarray(offsets, dtype=float)
        codes = self.codes
        period = 32 / (TYPICAL_TABLE.frequency(codes.wire_count, codes.fine_code, codes.prop_code)
                       * (1 + offsets[0]))
        self.recorder.base = self.recorder.edges
        trace = run_loop(LOOP, TYPICAL_TABLE, self.recorder, offsets.size, codes,
                         (self.error + period / 2) % period - period / 2,
                         seed=int(self.random.integers(1 << 30)), frequency_path=offsets,
                         hold_acquisition=hold_acquisition, hold_open=hold_open)
        self.offset = float(offsets[-1])
        self.error = float(trace.errors[-1])

    def hold(self, cycles, **holds):
        self.run(np.full(cycles, self.offset), **holds)

    def move(self, offset, rate):
        """A ramp to offset at rate fine units a cycle of the present codes."""
        codes = self.codes
        unit = (TYPICAL_TABLE.fine_unit(codes.wire_count, codes.fine_code)
                / TYPICAL_TABLE.frequency(codes.wire_count, codes.fine_code))
        cycles = max(int(abs(offset - self.offset) / (rate * unit)), 1)
        self.run(np.linspace(self.offset, offset, cycles + 1)[1:])


def closed_loop_stream(seed, cycles):
    """A cold start from the reset registers several bands above the target,
    holds, drifts and steps of the target within the band that locks, a
    drift in tracking over the low threshold, and a climb to a target beyond
    the top band, held there up to a fixed count of cycles."""
    rng = np.random.default_rng(seed)
    loop = ClosedLoop(rng, int(rng.integers(13, 15)),
                      target_offset(int(rng.integers(9, 11)), rng.uniform(60, 200)))
    loop.hold(1500)
    loop.hold(60, hold_acquisition=1)
    loop.hold(40, hold_open=1)
    loop.hold(500)

    # Within the band: a slow drift, a step and a fast move that drops out of tracking
    band = loop.codes.wire_count
    code = loop.codes.fine_code + rng.choice([-1, 1]) * rng.uniform(5, 15)
    code = float(np.clip(code, 30, 225))
    loop.move(target_offset(band, code), TRACKING_SLEW * rng.uniform(0.3, 0.7))
    loop.hold(300)
    code = float(np.clip(code + rng.choice([-1, 1]) * rng.uniform(3, 12), 30, 225))
    loop.run(np.full(500, target_offset(band, code)))
    loop.move(target_offset(band, rng.uniform(60, 200)), TRACKING_SLEW * rng.uniform(4, 8))
    loop.hold(500)

    # A step down taken in tracking, whose step is learned
    loop.move(target_offset(band, 26), TRACKING_SLEW * 4)
    loop.hold(400)
    loop.move(target_offset(band, 15 - rng.uniform(2, 4)), TRACKING_SLEW * rng.uniform(0.4, 0.6))
    loop.hold(800)

    # Beyond the top band, where the end-band time-out flags
    loop.move(target_offset(BAND_EDGES, 255) - rng.uniform(0.005, 0.015), TRACKING_SLEW * 8)
    remaining = cycles - len(loop.recorder.stream)
    assert remaining > 0, f"the segments take {len(loop.recorder.stream)} of {cycles} cycles"
    loop.hold(remaining)
    return loop.recorder


def coverage(cycles):
    """Counts of the paths that a run of Cycles visits. A jump is two or more
    band steps of one direction in the frequency state, each within four
    cycles of the one before."""
    if len(cycles) < 2:
        raise ValueError(f"coverage needs two or more cycles, not {len(cycles)}")
    counts = {"cycles": len(cycles),
              "frequency state": sum(cycle.state == FREQUENCY for cycle in cycles),
              "steps up": 0, "steps down": 0, "jumps": 0, "largest jump": 0,
              "learned writes": 0, "drops": 0,
              "cal_fail": sum(cycle.cal_fail for cycle in cycles)}
    run, last, direction = 0, None, 0
    for n, (before, after) in enumerate(zip(cycles, cycles[1:]), 1):
        counts["drops"] += bool(before.gear and not after.gear)
        counts["learned writes"] += (after.band_steps != before.band_steps
                                     or bool(after.learned & ~before.learned))
        move = after.wire_count - before.wire_count
        counts["steps up"] += move > 0
        counts["steps down"] += move < 0
        if move and before.state == FREQUENCY and after.state == FREQUENCY:
            if last is not None and n - last <= 4 and move == direction:
                run += 1
            else:
                run = 1
            last, direction = n, move
            if run == 2:
                counts["jumps"] += 1
            counts["largest jump"] = max(counts["largest jump"], run)
    counts["cal_fail at the end"] = cycles[-1].cal_fail
    return counts


def missing_paths(counts):
    return [name for name in ("frequency state", "steps up", "steps down", "jumps",
                              "learned writes", "drops", "cal_fail at the end")
            if not counts[name]]


PRESETS = {
    "middle":           (7, 128, 100),
    "near top":         (7, 236, 100),
    "top band":         (14, 236, 100),
    "bottom band":      (0, 19, 90),
    "wide step":        (3, 240, 225),
    "above threshold":  (7, 241, 100),
    "narrow step":      (5, 250, 5),
}


# ==============================================================================
# Comparisons
# ==============================================================================

@pytest.mark.parametrize("preset", [PRESETS["middle"], PRESETS["near top"], PRESETS["bottom band"]],
                         ids=["middle", "near top", "bottom band"])
def test_cold_stream(stream_bench, tmp_path, preset):
    stream = cold_stream()
    model = run_model(stream, *preset, warm_start=0)
    assert {c.state for c in model} == {0, 1, 2, 3}
    compare(run_rtl(stream_bench, tmp_path, stream, *preset, warm_start=0), model)


@pytest.mark.parametrize("preset", PRESETS.values(), ids=PRESETS.keys())
def test_structured_stream(stream_bench, tmp_path, preset):
    stream = structured_stream()
    compare(run_rtl(stream_bench, tmp_path, stream, *preset), run_model(stream, *preset))


@pytest.mark.parametrize("seed, preset", [(11, PRESETS["middle"]), (12, PRESETS["near top"]),
                                          (13, PRESETS["bottom band"])])
def test_random_stream(stream_bench, tmp_path, seed, preset):
    stream = random_stream(seed, 4000)
    compare(run_rtl(stream_bench, tmp_path, stream, *preset), run_model(stream, *preset))


@pytest.mark.parametrize("stream, preset, warm_start", [
    (learning_stream, (7, 236, 225), 1),
    (jump_stream, (0, 128, 100), 0),
    (gap_stream, (7, 128, 100), 1),
    (end_stream, (14, 236, 100), 1),
    (end_entry_stream, (13, 236, 100), 1),
], ids=["learning", "jump", "gap", "end band", "end band entry"])
def test_revision_four_stream(stream_bench, tmp_path, stream, preset, warm_start):
    stream = stream()
    compare(run_rtl(stream_bench, tmp_path, stream, *preset, warm_start=warm_start),
            run_model(stream, *preset, warm_start=warm_start))


def test_learned_step_doubles_the_acquisition_integral():
    """After the step back over the learned edge, lock holds through
    acquisition and the integral steps half a unit (32/64) against bb, twice
    the acquisition step, until the loop is back in tracking."""
    codes = run_model(learning_stream(), 7, 236, 225)
    held = [n for n, c in enumerate(codes) if c.lock and not c.gear]
    assert len(held) >= 10 and codes[held[0]].wire_count == 7
    moves = [codes[n].integral_word - codes[n - 1].integral_word for n in held[1:]]
    assert set(moves) == {32, -32}
    # the same stream's acquisition before the first lock steps a quarter unit,
    # and half a unit after the first step over the edge, while it is learned
    first = min(n for n, c in enumerate(codes) if c.lock)
    before = [n for n, c in enumerate(codes[:first]) if n and c.state == 2
              and c.wire_count == codes[n - 1].wire_count]
    learning = [n for n, c in enumerate(codes[:held[0]]) if n > first and c.state == 2
                and not c.lock and c.wire_count == codes[n - 1].wire_count]
    assert len(before) >= 10 and len(learning) >= 10
    assert {abs(codes[n].integral_word - codes[n - 1].integral_word) for n in before} <= {0, 16}
    assert {abs(codes[n].integral_word - codes[n - 1].integral_word) for n in learning} == {32}


def test_long_random_stream(stream_bench, tmp_path):
    """The transcription against the RTL over more than 10,000 cycles."""
    stream = random_stream(21, 12000)
    compare(run_rtl(stream_bench, tmp_path, stream, *PRESETS["middle"]),
            run_model(stream, *PRESETS["middle"]))


@pytest.mark.parametrize("seed, cycles", [(7, 14000), (9, 15500)])
def test_closed_loop_stream(stream_bench, tmp_path, seed, cycles):
    """The stream of the sampled loop around the model, replayed into the
    RTL from the reset registers, must visit every path of band search and
    agree cycle by cycle."""
    recorder = closed_loop_stream(seed, cycles)
    stream = recorder.stream
    assert len(stream) == cycles
    model = run_model(stream, *recorder.preset, None, warm_start=0)
    assert [Codes(**{name: value for name, value in vars(cycle).items() if name != "band_steps"})
            for cycle in model] == recorder.codes_out, "the replay differs from the closed loop"

    counts = coverage(model)
    missing = missing_paths(counts)
    assert not missing, f"the closed-loop stream misses {', '.join(missing)}: {counts}"

    compare(run_rtl(stream_bench, tmp_path, stream, *recorder.preset, None, warm_start=0), model)


@pytest.mark.parametrize("preset, pattern, word", [
    ((0, 0, 90), [1, 1, 1, 0], 0),
    ((14, 255, 100), [0, 0, 0, 1], (1 << 14) - 1),
])
def test_shift_at_the_word_limits(stream_bench, tmp_path, preset, pattern, word):
    """Runs of 3 and 1 against an end of the word range take the period mean
    beyond it at the shift of cycle 16, where it is clipped when it is loaded
    four edges later."""
    stream = [(b, 0, 0, 0, 1) for b in pattern * 8]
    model = run_model(stream, *preset)
    assert [c.gear for c in model[14:16]] == [0, 1] and model[17].integral_word == word
    compare(run_rtl(stream_bench, tmp_path, stream, *preset), model)


def test_streams_reach_every_state(stream_bench, tmp_path):
    """The streams must shift, lose lock, slip, jump, learn, step bands and flag
    both kinds of calibration failure."""
    seen = set()
    for preset in PRESETS.values():
        codes = run_model(structured_stream(), *preset)
        seen |= {"tracking" for c in codes if c.gear}
        seen |= {"lock" for c in codes if c.lock}
        wires = [c.wire_count for c in codes]
        seen |= {"step up" for a, b in zip(wires, wires[1:]) if b > a}
        seen |= {"step down" for a, b in zip(wires, wires[1:]) if b < a}
        gears = [c.gear for c in codes]
        seen |= {"loss" for a, b in zip(gears, gears[1:]) if a and not b}
        seen |= {"monitor flag" for c in codes if c.freq_flag}
    codes = run_model(cold_stream(), *PRESETS["middle"], warm_start=0)
    seen |= {f"state {c.state}" for c in codes}
    if any(abs(b.integral_word - a.integral_word) > 16 and a.wire_count == b.wire_count
           for a, b in zip(codes, codes[1:])):
        seen.add("slip")

    # Revision-four rules
    codes = run_model(jump_stream(), 0, 128, 100, warm_start=0)
    wires = [c.wire_count for c in codes]
    if any(a < b < c for a, b, c in zip(wires, wires[2:], wires[4:])):
        seen.add("jump")
    codes = run_model(learning_stream(), 7, 236, 225)
    seen |= {"learned" for c in codes if c.learned}
    seen |= {"lock held through a step" for a, b in zip(codes, codes[1:])
             if b.lock and not b.gear and a.wire_count != b.wire_count}
    if run_model(gap_stream(), 7, 128, 100)[-1].cal_fail:
        seen.add("reversal flagged")
    if run_model(end_stream(), 14, 236, 100)[-1].cal_fail:
        seen.add("end band flagged")
    assert seen == {"tracking", "lock", "step up", "step down", "loss", "slip",
                    "monitor flag", "state 0", "state 1", "state 2", "state 3", "jump",
                    "learned", "lock held through a step", "reversal flagged",
                    "end band flagged"}


@pytest.mark.parametrize("field", ["integral_word", "learned", "band_steps"])
def test_compare_catches_one_bit(stream_bench, tmp_path, field):
    stream = structured_stream()[:200]
    rtl = run_rtl(stream_bench, tmp_path, stream, *PRESETS["middle"])
    model = run_model(stream, *PRESETS["middle"])
    compare(rtl, model)
    value = getattr(model[150], field)
    if field == "band_steps":
        changed = replace(model[150], band_steps=value[:13] + (value[13] ^ 1,))
    else:
        changed = replace(model[150], **{field: value ^ 1})
    with pytest.raises(AssertionError, match="cycle 150"):
        compare(rtl, model[:150] + [changed] + model[151:])


def test_reset_band_steps_reach_the_rtl(stream_bench, tmp_path):
    """Without a band-step write the registers hold their reset values, the
    transcription's typical table."""
    stream = structured_stream()[:40]
    rtl = run_rtl(stream_bench, tmp_path, stream, 7, 128, None)
    assert rtl[0].band_steps == tuple(BAND_TABLE) and len(set(BAND_TABLE)) > 1
    assert run_rtl(stream_bench, tmp_path, stream, 7, 128, 100)[0].band_steps == (100,) * 14
    compare(rtl, run_model(stream, 7, 128, None))


def test_two_divided_edges_in_a_cycle(stream_bench, tmp_path):
    """Cycles of two or three edges and of none, as a fast or slow
    oscillator gives, reach the frequency monitor's count in the RTL as in
    the model."""
    stream = [(n % 2, 0, 0, 0, 1) for n in range(60)]
    fast = stream + [(n % 2, 0, 0, 0, 3 if n == 7 else 2 if n % 40 == 0 else 1)
                     for n in range(1100)]
    slow = stream + [(n % 2, 0, 0, 0, 0 if n % 40 == 0 else 1) for n in range(1100)]
    even = stream + [(n % 2, 0, 0, 0, 1) for n in range(1100)]
    flagged = {}
    for name, case in (("fast", fast), ("slow", slow), ("even", even)):
        model = run_model(case, *PRESETS["middle"])
        compare(run_rtl(stream_bench, tmp_path, case, *PRESETS["middle"]), model)
        flagged[name] = any(cycle.freq_flag for cycle in model)
    assert flagged == {"fast": True, "slow": True, "even": False}


def test_coverage_counts():
    """A jump of three bands down, a step up, a drop, a learned write and a
    flag, each counted once, and steps 16 cycles apart are no jump."""
    steps = (100,) * BAND_EDGES
    base = Cycle(9, 128, 16, FREQUENCY, 0, 0, 0, 0, 128 << 6, 0, band_steps=steps)
    cycles = [base] * 3
    for wire in (8, 8, 7, 7, 6):                    # jump down
        cycles.append(replace(base, wire_count=wire))
    cycles += [replace(base, wire_count=6)] * 16
    cycles.append(replace(base, wire_count=7))      # persistence step, no jump
    tracking = replace(base, wire_count=7, state=3, gear=1, lock=1)
    cycles += [tracking] * 4
    cycles.append(replace(tracking, state=ACQUISITION, gear=0, lock=0))
    learned = replace(tracking, learned=1 << 6, band_steps=steps[:6] + (104,) + steps[7:])
    cycles += [learned] * 3
    cycles += [replace(learned, cal_fail=1)] * 2
    counts = coverage(cycles)
    assert counts == {"cycles": len(cycles), "frequency state": 25, "steps up": 1,
                      "steps down": 3, "jumps": 1, "largest jump": 3, "learned writes": 1,
                      "drops": 1, "cal_fail": 2, "cal_fail at the end": 1}
    assert missing_paths(counts) == []
    assert missing_paths(coverage(cycles[:-2])) == ["cal_fail at the end"]
    assert missing_paths(coverage(cycles[8:])) == ["steps down", "jumps"]
    up = coverage([replace(c, wire_count=14 - c.wire_count) for c in cycles])
    assert (up["steps up"], up["steps down"], up["jumps"]) == (3, 1, 1)
    with pytest.raises(ValueError, match="two or more cycles"):
        coverage(cycles[:1])


# ==============================================================================
# End band under a held acquisition
# ==============================================================================

END_CYCLES = 2048
TOP_BAND   = (14, 128, 100)


def test_held_acquisition_in_the_top_band_sets_no_flag(stream_bench, tmp_path):
    """2,200 cycles in band 14 with acquisition held: the end-band count
    waits for the hold's release, so cal_fail stays low."""
    stream = held_end_stream()
    rtl = run_rtl(stream_bench, tmp_path, stream, *TOP_BAND)
    model = run_model(stream, *TOP_BAND)
    for name, cycles in (("RTL", rtl), ("model", model)):
        assert all(c.wire_count == 14 for c in cycles), f"{name} leaves band 14"
        assert all(c.state == ACQUISITION for c in cycles), f"{name} leaves acquisition"
        raised = [n for n, c in enumerate(cycles) if c.cal_fail]
        assert not raised, f"{name} sets cal_fail under the hold at cycle {raised[0]}"
    compare(rtl, model)


@pytest.mark.parametrize("stream, release", [(end_stream, 0), (released_end_stream, 2200)],
                         ids=["never held", "released"])
def test_end_band_time_out_flags(stream_bench, tmp_path, stream, release):
    """Without the hold a loop in band 14 that never reaches tracking is
    flagged once the count has run its 2,048 cycles."""
    stream = stream()
    preset = (14, 236, 100)
    rtl = run_rtl(stream_bench, tmp_path, stream, *preset)
    model = run_model(stream, *preset)
    for name, cycles in (("RTL", rtl), ("model", model)):
        assert all(c.wire_count == 14 and not c.gear for c in cycles)
        raised = [n for n, c in enumerate(cycles) if c.cal_fail]
        assert raised, f"{name} never flags"
        assert release + END_CYCLES - 2 <= raised[0] <= release + END_CYCLES + 40, \
            f"{name} flags at cycle {raised[0]}"
        assert raised == list(range(raised[0], len(cycles))), f"{name} drops the flag"
    compare(rtl, model)


# ==============================================================================
# Inputs
# ==============================================================================

@pytest.mark.parametrize("arguments, message", [
    ({"bb": 2, "fd": 0}, "bb"),
    ({"bb": 0, "fd": None}, "fd"),
    ({"bb": 0.5, "fd": 0}, "bb"),
    ({"bb": 1, "fd": 0, "hold_open": "x"}, "hold_open"),
])
def test_unknown_decision_fails(arguments, message):
    with pytest.raises(ControllerError, match=message):
        Controller().step(**arguments)


@pytest.mark.parametrize("arguments, message", [
    ({"preset_fine": 256}, "preset_fine"),
    ({"preset_band": -1}, "preset_band"),
    ({"band_steps": [100.0] * 14}, "band_steps"),
    ({"band_steps": [100] * 13}, "14 steps"),
    ({"warm_start": 2}, "warm_start"),
    ({"acquisition_gain": 8}, "unknown loop filter parameter"),
])
def test_garbled_preset_fails(arguments, message):
    with pytest.raises(ControllerError, match=message):
        Controller(**arguments)


def test_missing_stream_fails(stream_bench, tmp_path):
    run = subprocess.run(
        [tool("vvp"), "-n", str(stream_bench), f"+stream={tmp_path / 'none.mem'}",
         "+cycles=10", "+preset_band=7", "+preset_fine=128", "+band_step=100", "+warm_start=1"],
        cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert "missing or unknown" in run.stdout + run.stderr
