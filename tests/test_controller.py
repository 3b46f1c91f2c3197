# ------------------------------------------------------------------------------
# test_controller.py Cycle model of the loop logic against the RTL
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model.controller import Codes, Controller, ControllerError

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
BENCHES = ROOT / "tests" / "rtl"


LINE = re.compile(r"^codes" + r" (\d+)" * 11 + "$", re.MULTILINE)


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
    path = folder / "stream.mem"
    path.write_text("".join(f"{d}{o}{a}{f}{b}\n" for b, f, a, o, d in stream))

    # A hang guard only; a stream of a few thousand cycles takes a second.
    run = subprocess.run(
        [tool("vvp"), "-n", str(image), f"+stream={path}", f"+cycles={len(stream)}",
         f"+preset_band={preset_band}", f"+preset_fine={preset_fine}",
         f"+band_step={band_step}", f"+warm_start={warm_start}"],
        cwd=folder, capture_output=True, text=True, timeout=300)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    lines = LINE.findall(run.stdout)
    assert len(lines) == len(stream), f"{len(lines)} code lines for {len(stream)} cycles\n{output[-2000:]}"
    assert [int(line[0]) for line in lines] == list(range(len(stream)))
    return [Codes(*(int(value) for value in line[1:])) for line in lines]


def run_model(stream, preset_band, preset_fine, band_step, warm_start=1):
    controller = Controller(preset_band, preset_fine, warm_start, [band_step] * 14)
    codes = []
    edges = 0
    for b, f, a, o, d in stream:
        edges += d
        codes.append(controller.step(b, f, edges, hold_acquisition=a, hold_open=o))
    return codes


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
    refused and flagged."""
    stream = []
    for bias, cycles in ((0, 520), (1, 600), (0, 700), (1, 80)):
        stream += [(bias, 0, 0, 0, 1)] * cycles
    return stream


def end_stream():
    """A word held at the top rail in the top band never reaches tracking, so
    the end-band time-out flags it."""
    return [(0, 0, 0, 0, 1)] * 2200


def end_entry_stream():
    """Late edges from band 13 step into the top band, where the time-out
    counts from the cycle after the step."""
    return [(0, 0, 0, 0, 1)] * 2600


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
    # the same stream's acquisition before the first lock steps a quarter unit
    before = [n for n, c in enumerate(codes[:held[0]]) if n and c.state == 2 and not c.lock
              and c.wire_count == codes[n - 1].wire_count][:20]
    assert len(before) == 20
    assert {abs(codes[n].integral_word - codes[n - 1].integral_word) for n in before} <= {0, 16}


def test_long_random_stream(stream_bench, tmp_path):
    """The transcription against the RTL over more than 10,000 cycles."""
    stream = random_stream(21, 12000)
    compare(run_rtl(stream_bench, tmp_path, stream, *PRESETS["middle"]),
            run_model(stream, *PRESETS["middle"]))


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


def test_compare_catches_one_bit(stream_bench, tmp_path):
    stream = structured_stream()[:200]
    rtl = run_rtl(stream_bench, tmp_path, stream, *PRESETS["middle"])
    model = run_model(stream, *PRESETS["middle"])
    changed = Codes(**{**model[150].__dict__, "integral_word": model[150].integral_word ^ 1})
    with pytest.raises(AssertionError, match="cycle 150"):
        compare(rtl, model[:150] + [changed] + model[151:])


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
