# ------------------------------------------------------------------------------
# test_monitors.py   Monitors and registers in Icarus and in Python
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model.monitors import (BAND_TABLE, FreqMonitor, MonitorError, RegisterFile,
                            RunlengthMonitor, binary_to_gray, gray_to_binary)

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
BENCHES = ROOT / "tests" / "rtl"

UNITS = ["freq_monitor", "runlength_monitor", "regfile"]

SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def build(unit, folder):
    image = folder / f"tb_{unit}.vvp"
    result = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-I", str(BENCHES), "-s", f"tb_{unit}", "-o", str(image),
         str(RTL / f"{unit}.sv"), str(BENCHES / f"tb_{unit}.sv")],
        capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return image


def simulate(image, folder, *plusargs):
    # A hang guard only; every bench finishes in a few seconds.
    result = subprocess.run([tool("vvp"), "-n", str(image), *plusargs], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    return output


def replay(unit, folder, rows):
    """Runs the bench on a stimulus file and returns its trace as integer rows."""
    stimulus = folder / "stimulus.txt"
    trace = folder / "trace.txt"
    lines = [str(len(rows))] + [" ".join(str(int(value)) for value in row) for row in rows]
    stimulus.write_text("\n".join(lines) + "\n")
    output = simulate(build(unit, folder), folder, f"+stimulus={stimulus}", f"+trace={trace}")
    assert trace.exists(), output
    traced = [line.split() for line in trace.read_text().splitlines()]
    assert len(traced) == len(rows), f"{len(traced)} trace lines for {len(rows)} cycles"
    return traced


def first_mismatch(expected, traced):
    for cycle, (model, rtl) in enumerate(zip(expected, traced)):
        if model != rtl:
            return f"cycle {cycle}: model {model}, RTL {rtl}"
    return None


# ==============================================================================
# Unit testbenches
# ==============================================================================

@pytest.mark.parametrize("unit", UNITS)
def test_unit(unit, tmp_path):
    output = simulate(build(unit, tmp_path), tmp_path)
    counts = SUMMARY.findall(output)
    assert len(counts) == 1, output
    passed, failed = (int(value) for value in counts[0])
    assert failed == 0, output
    assert passed > 0, output


# ==============================================================================
# RTL against the Python transcription
# ==============================================================================

def freq_stimulus(rng, cycles):
    """Rows of load, active and divided edges before and after the falling edge.
    An active stretch has windows of 1,021 to 1,027 edges in turn, a noisy rate
    (a cycle in five with none or two edges) or a 0.5 % offset, and its edges
    move across the falling edge now and then."""
    offsets = [2, -3, 0, 3, -2, 1, -1]
    rows = []
    stretch = 0
    while len(rows) < cycles:
        for _ in range(int(rng.integers(1, 20))):
            rows.append((0, 0, 1, 0))
        late = int(rng.integers(0, 2))
        kind = rng.choice(["offset", "noisy", "fast", "slow"], p=[0.55, 0.15, 0.15, 0.15])
        for n in range(int(rng.integers(700, 3500))):
            offset = offsets[(n // 1024 + stretch) % len(offsets)]
            early_edges, late_edges = (0, 1) if late else (1, 0)
            draw = rng.random()
            if kind == "offset" and n % 1024 in (200, 450, 700)[:abs(offset)]:
                early_edges, late_edges = (2, 0) if offset > 0 else (0, 0)
            elif kind in ("fast", "slow") and n % 200 == 100:
                early_edges, late_edges = (2, 0) if kind == "fast" else (0, 0)
            elif kind == "noisy" and draw < 0.2:
                early_edges, late_edges = (0, 0) if draw < 0.1 else (1, 1)
            elif draw < 0.0005:
                late_edges = 2
            elif draw < 0.001:
                late = 1 - late
            rows.append((int(rng.random() < 0.0003), 1, early_edges, late_edges))
        stretch += 1
    return rows[:cycles]


def test_freq_monitor_matches_rtl(tmp_path):
    rows = freq_stimulus(np.random.default_rng(11), 30000)
    traced = [tuple(int(value) for value in line) for line in replay("freq_monitor", tmp_path, rows)]

    monitor = FreqMonitor()
    total = 0
    expected = []
    published = []
    for load, active, early_edges, late_edges in rows:
        div_count = total + early_edges
        ending = active and not load and monitor.window_cycle == monitor.window_cycles - 1
        monitor.falling_edge(div_count)
        monitor.rising_edge(active, load)
        total += early_edges + late_edges
        expected.append((div_count, monitor.flag, monitor.count, monitor.flag_count))
        if ending:
            published.append((monitor.count, monitor.flag))

    assert first_mismatch(expected, traced) is None, first_mismatch(expected, traced)
    assert {flag for count, flag in published} == {0, 1}, published


def test_runlength_monitor_matches_rtl(tmp_path):
    rng = np.random.default_rng(12)
    rows = []
    decision = 0
    while len(rows) < 6000:
        draw = rng.random()
        if draw < 0.02:
            rows += [(0, 0, int(rng.integers(0, 2)))] * int(rng.integers(1, 30))
            continue
        if draw < 0.025:
            rows.append((1, int(rng.integers(0, 2)), decision))
            continue
        length = int(rng.integers(1, 6)) if draw < 0.85 else int(rng.integers(10, 90))
        decision = 1 - decision
        rows += [(0, 1, decision)] * length
    rows = rows[:6000]
    traced = [tuple(int(value) for value in line)
              for line in replay("runlength_monitor", tmp_path, rows)]

    monitor = RunlengthMonitor()
    expected = []
    for load, enable, decision in rows:
        monitor.rising_edge(decision, enable, load)
        expected.append((monitor.run_max, monitor.changes, monitor.slewing))

    assert first_mismatch(expected, traced) is None, first_mismatch(expected, traced)
    assert {row[2] for row in expected} == {0, 1}, "trace never both slewing and not"
    assert max(row[0] for row in expected) == 63, "trace never saturates a run"


REGISTER_INPUTS = ["state", "lock", "cal_fail", "wire_count", "freq_flag_pulse",
                   "loss_pulse", "slewing", "fine_code", "prop_code", "freq_count",
                   "freq_flag_count", "run_max", "run_changes"]
INPUT_TOPS = [3, 1, 1, 15, 1, 1, 1, 255, 63, 4095, 65535, 63, 511]


def register_stimulus(rng, cycles):
    indices = list(range(7)) + list(range(16, 30)) + [7, 15, 30, 63]
    words = [0, 14, 15, 225, 226, 1023, 1024, 8191, 8192, 0xFFFF, 0x0100, 0x0400, 0x0800,
             0x0D00]
    rows = []
    for _ in range(cycles):
        psel, penable, pwrite = (int(value) for value in rng.random(3) < 0.6)
        index = int(rng.choice(indices))
        word = int(rng.choice(words)) if rng.random() < 0.5 else int(rng.integers(0, 1 << 16))
        inputs = [int(rng.integers(0, top + 1)) for top in INPUT_TOPS]
        inputs[4] = int(rng.random() < 0.05)
        inputs[5] = int(rng.random() < 0.05)
        rows.append([psel, penable, pwrite, index, word] + inputs)
    return rows


def test_regfile_matches_rtl(tmp_path):
    rows = register_stimulus(np.random.default_rng(13), 5000)
    traced = [(int(line[0]), int(line[1]), int(line[2], 16), int(line[3]), int(line[4]),
               int(line[5])) for line in replay("regfile", tmp_path, rows)]

    registers = RegisterFile()
    expected = []
    for psel, penable, pwrite, index, word, *values in rows:
        inputs = dict(zip(REGISTER_INPUTS, values))
        freq_pulse = inputs.pop("freq_flag_pulse")
        loss_pulse = inputs.pop("loss_pulse")
        read_data = registers.read(index, **inputs) if psel and penable and not pwrite else 0
        write = (index, word) if psel and penable and pwrite else None
        registers.rising_edge(freq_pulse, loss_pulse, write)
        steps = sum(step << (8 * k) for k, step in enumerate(registers.band_steps))
        expected.append((read_data, registers.fine_gain, steps, registers.freq_flag,
                         registers.clip_flag, registers.loss_flag))

    assert first_mismatch(expected, traced) is None, first_mismatch(expected, traced)
    assert any(row[4] for row in expected) and not all(row[4] for row in expected)
    assert len({row[0] for row in expected}) > 100, "too few distinct read values"


# ==============================================================================
# Python transcription alone
# ==============================================================================

def test_gray_round_trip():
    codes = [binary_to_gray(value) for value in range(4096)]
    assert [gray_to_binary(code) for code in codes] == list(range(4096))
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(codes, codes[1:] + codes[:1]))


def one_window(edges, start=0):
    """One whole window from the rise of active, with one edge a cycle and
    the rest in its middle."""
    monitor = FreqMonitor(div_count=start)
    counts = [start + 1 + n + max(0, min(n - 499, edges - 1024)) - max(0, min(n - 499, 1024 - edges))
              for n in range(1030)]
    flags = []
    for n, div_count in enumerate(counts):
        monitor.falling_edge(div_count)
        monitor.rising_edge(active=int(n > 0))
        flags.append(monitor.flag)
    return monitor, flags


@pytest.mark.parametrize("edges, flagged", [(1024, 0), (1027, 1), (1021, 1), (1026, 0),
                                            (1022, 0), (1029, 1), (1019, 1)])
def test_freq_threshold(edges, flagged):
    monitor, flags = one_window(edges, start=4090)
    assert monitor.count == edges
    assert sum(flags) == flagged
    assert monitor.flag_count == flagged
    if flagged:
        assert flags.index(1) == 1024


def test_freq_restart_on_active():
    monitor = FreqMonitor()
    count = 0
    for n in range(2200):
        count += 2 if n == 300 else 1
        active = 0 if 600 <= n < 603 else 1
        monitor.falling_edge(count)
        monitor.rising_edge(active)
        if n == 602 + 1023:
            assert monitor.count == 0 and monitor.flag == 0
        if n == 602 + 1024:
            assert monitor.count == 1024 and monitor.flag == 0
    assert monitor.flag_count == 0


def test_runlength_pattern():
    monitor = RunlengthMonitor()
    pattern = [1] * 16 + [n % 2 for n in range(240)]
    for decision in pattern:
        monitor.rising_edge(decision, enable=1)
    assert (monitor.run_max, monitor.changes, monitor.slewing) == (16, 240, 1)

    # The second window opens with a sign change against the first one's last 1
    for decision in [0] * 15 + [1 - n % 2 for n in range(241)]:
        monitor.rising_edge(decision, enable=1)
    assert (monitor.run_max, monitor.changes, monitor.slewing) == (15, 242, 0)


def test_register_clipping_and_w1c():
    registers = RegisterFile()
    assert registers.band_steps == BAND_TABLE and registers.fine_gain == 3280
    for index, word, stored, clipped in [(1, 1023, 1024, 1), (1, 8192, 8191, 1),
                                         (1, 1024, 1024, 0), (1, 8191, 8191, 0),
                                         (16, 14, 15, 1), (29, 226, 225, 1),
                                         (16, 15, 15, 0), (29, 225, 225, 0)]:
        registers.rising_edge(0, 0, (0, 0x0400))
        registers.rising_edge(0, 0, (index, word))
        assert registers.read(index, state=0, lock=0, cal_fail=0, wire_count=0, slewing=0,
                              fine_code=0, prop_code=0, freq_count=0, freq_flag_count=0,
                              run_max=0, run_changes=0) == stored
        assert registers.clip_flag == clipped
    registers.rising_edge(1, 1, (0, 0x0900))
    assert (registers.freq_flag, registers.loss_flag) == (1, 1)
    registers.rising_edge(0, 0, (0, 0x0100))
    assert (registers.freq_flag, registers.loss_flag) == (0, 1)


@pytest.mark.parametrize("call", [
    lambda: FreqMonitor().falling_edge("12"),
    lambda: FreqMonitor().falling_edge(3.0),
    lambda: FreqMonitor().rising_edge(2),
    lambda: FreqMonitor().rising_edge(1, load=None),
    lambda: FreqMonitor(window_cycles=0),
    lambda: RunlengthMonitor().rising_edge(0.5, 1),
    lambda: RunlengthMonitor().rising_edge(1, -1),
    lambda: RegisterFile().rising_edge(0, 0, (64, 1)),
    lambda: RegisterFile().rising_edge(0, 0, (1, 1 << 16)),
    lambda: RegisterFile().rising_edge(0, 0, 5),
    lambda: RegisterFile().rising_edge(True, 2),
    lambda: RegisterFile().read(0, state=4, lock=0, cal_fail=0, wire_count=0, slewing=0,
                                fine_code=0, prop_code=0, freq_count=0, freq_flag_count=0,
                                run_max=0, run_changes=0),
    lambda: RegisterFile().read(3, state=0, lock=0, cal_fail=0, wire_count=0, slewing=0,
                                fine_code=0, prop_code=0, freq_count=4096, freq_flag_count=0,
                                run_max=0, run_changes=0),
])
def test_bad_inputs_raise(call):
    with pytest.raises(MonitorError, match="must be"):
        call()
