# ------------------------------------------------------------------------------
# test_loopdeck.py      Measurements and edge plans of the loop bench
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from benches import loopdeck
from model.measure import MeasurementError

VDD = 1.2


def write_table(path, time, columns):
    names = ["time", *columns]
    data = np.column_stack([time, *columns.values()])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data)


def square(time, period, delay=0.0, edge=20e-12):
    """Trapezoid wave, rising at delay with linear edges of the given length."""
    phase = np.mod(time - delay, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip(1 - (phase - period / 2) / edge, 0, 1)
    return VDD * np.where(phase < period / 2, rising, falling)


def run_folder(tmp_path, columns, time, codes=None):
    write_table(tmp_path / "waves.txt", time, columns)
    if codes is not None:
        write_table(tmp_path / "codes.txt", codes.pop("time"), codes)
    return loopdeck.Result(tmp_path, VDD)


# ==============================================================================
# Tank frequency and counts
# ==============================================================================

def test_tank_frequency_and_count(tmp_path):
    time = np.arange(0, 20e-9, 1e-12)
    tank = 0.8 * np.sin(2 * np.pi * 4.01e9 * time)
    divided = square(time, 32 / 4.01e9, delay=0.3e-9)
    result = run_folder(tmp_path, {"tank": tank, "div125_at_flop": divided}, time)

    assert result.tank_frequency(2e-9, 18e-9) == pytest.approx(4.01e9, rel=1e-6)
    edges = result.edges("div125_at_flop", "rise")
    assert result.tank_counts(edges) == [32] * (edges.size - 1)


def test_tank_count_with_a_divided_edge_on_a_tank_crossing(tmp_path):
    """Divided edges a picosecond either side of tank crossings, the first
    period 3 ps long, still give 32 cycles, and a period of 33 or 31 tank
    cycles is counted as such."""
    period = 1 / 4e9
    time = np.arange(0, 40e-9, 0.5e-12)
    tank = 0.8 * np.sin(2 * np.pi * time / period)
    edges = np.array([1e-9 - 1e-12, 1e-9 + 32 * period + 2e-12, 1e-9 + 65 * period,
                      1e-9 + 96 * period])
    result = run_folder(tmp_path, {"tank": tank}, time)
    assert result.tank_counts(edges) == [32, 33, 31]


def test_tank_count_needs_tank_cycles(tmp_path):
    time = np.arange(0, 10e-9, 1e-12)
    result = run_folder(tmp_path, {"tank": np.zeros_like(time)}, time)
    with pytest.raises(MeasurementError):
        result.tank_counts(np.array([1e-9, 9e-9]))


def test_tank_frequency_needs_cycles(tmp_path):
    time = np.arange(0, 2e-9, 1e-12)
    result = run_folder(tmp_path, {"tank": np.sin(2 * np.pi * 4e9 * time)}, time)
    with pytest.raises(MeasurementError):
        result.tank_frequency(0, 0.5e-9)


# ==============================================================================
# Edge shape and lag
# ==============================================================================

def test_rise_time_and_lag(tmp_path):
    time = np.arange(0, 40e-9, 0.5e-12)
    early = square(time, 8e-9, delay=1e-9, edge=100e-12)
    late = square(time, 8e-9, delay=3e-9, edge=100e-12)
    result = run_folder(tmp_path, {"early": early, "late": late}, time)

    assert result.rise_time("early") == pytest.approx(80e-12, abs=2e-12)
    assert result.lag("late", "early") == pytest.approx(2e-9, abs=1e-12)
    assert result.lag("early", "late") == pytest.approx(6e-9, abs=1e-12)


def test_missing_vector_fails(tmp_path):
    time = np.arange(0, 1e-9, 1e-12)
    result = run_folder(tmp_path, {"tank": np.sin(2 * np.pi * 4e9 * time)}, time)
    with pytest.raises(MeasurementError):
        result.edges("div125_at_flop", "rise")


def test_garbled_table_fails(tmp_path):
    (tmp_path / "waves.txt").write_text("time tank\n0 0.1\n1e-12 nan\n")
    with pytest.raises(MeasurementError):
        loopdeck.Result(tmp_path, VDD)
    (tmp_path / "waves.txt").write_text("time tank\n2e-12 0.1\n1e-12 0.2\n3e-12 0.3\n")
    with pytest.raises(MeasurementError):
        loopdeck.Result(tmp_path, VDD)


def test_repeated_time_points_are_merged(tmp_path):
    (tmp_path / "waves.txt").write_text("time tank\n0 0.1\n1e-12 0.2\n1e-12 0.2\n2e-12 0.3\n")
    result = loopdeck.Result(tmp_path, VDD)
    assert result.time.tolist() == [0, 1e-12, 2e-12]


# ==============================================================================
# Codes
# ==============================================================================

def test_codes_at_reads_binary_words(tmp_path):
    time = np.arange(0, 10e-9, 1e-12)
    code_time = np.array([0, 4e-9, 8e-9])
    fine, prop, band = [200, 57, 0], [24, 8, 1], [7, 9, 14]
    codes = {"time": code_time, "gear": np.array([0, VDD, 0])}
    for k in range(8):
        codes[f"fine_code{k}"] = np.array([VDD * ((value >> k) & 1) for value in fine])
    for k in range(6):
        codes[f"prop_code{k}"] = np.array([VDD * ((value >> k) & 1) for value in prop])
    for k in range(4):
        codes[f"wire_count{k}"] = np.array([VDD * ((value >> k) & 1) for value in band])
    result = run_folder(tmp_path, {"tank": np.sin(2 * np.pi * 4e9 * time)}, time, codes)

    rows = result.codes_at([0, 4e-9, 8e-9])
    assert [row["fine"] for row in rows] == fine
    assert [row["prop"] for row in rows] == prop
    assert [row["band"] for row in rows] == band
    assert [row["gear"] for row in rows] == [0, 1, 0]
    assert rows[0]["frequency_units"] == 204
    assert rows[1]["frequency_units"] == 53


def test_levels_at_reads_logic_levels(tmp_path):
    time = np.arange(0, 16e-9, 1e-12)
    decision = square(time, 8e-9, delay=1e-9)
    result = run_folder(tmp_path, {"tank": np.sin(2 * np.pi * 4e9 * time),
                                   "bb_at_logic": decision}, time)
    assert list(result.levels_at("bb_at_logic", [0.5e-9, 3e-9, 6e-9, 10e-9])) == [0, 1, 0, 1]


@pytest.mark.parametrize("times", [[], [-1e-9], [20e-9]], ids=["none", "before", "after"])
def test_levels_at_outside_the_run_fails(tmp_path, times):
    time = np.arange(0, 16e-9, 1e-12)
    result = run_folder(tmp_path, {"bb_at_logic": square(time, 8e-9)}, time)
    with pytest.raises(MeasurementError):
        result.levels_at("bb_at_logic", times)


# ==============================================================================
# Reference edge plans
# ==============================================================================

def test_aligned_edges_carry_start_error_and_steps():
    lead = loopdeck.lead_edges()
    first = lead[-1] + 27e-9
    edges = loopdeck.aligned_ref_edges(first, 4e9, 0.0, 150e-12, cycles=6,
                                       steps=((1, 20e-12), (4, -20e-12)), delay=0.3e-9,
                                       start_error=5e-12)
    active = edges[loopdeck.LEAD_EDGES:]
    assert np.allclose(edges[:loopdeck.LEAD_EDGES], lead)
    assert active[0] == pytest.approx(first - 150e-12 - 5e-12)
    assert np.allclose(np.diff(active), [8e-9 + 20e-12, 8e-9, 8e-9, 8e-9 - 20e-12, 8e-9])


def test_aligned_edges_follow_the_preset_shift():
    """A preset 4 MHz fast brings the divided edge earlier by the shift over
    the time from the preset load."""
    lead = loopdeck.lead_edges()
    first = lead[-1] + 27e-9
    edges = loopdeck.aligned_ref_edges(first, 4e9, 4e6, 0.0, 2, (), 0.3e-9, 0.0)
    elapsed = first - lead[-2] - 0.3e-9
    assert edges[loopdeck.LEAD_EDGES] == pytest.approx(first - 1e-3 * elapsed)


# ==============================================================================
# Divider drift and start edge
# ==============================================================================

def growing_edges(growth, tank=1 / 4e9):
    """Divided edges 32 tank periods apart plus a divider delay that grows by
    growth[k] in period k, and the tank's rising crossings."""
    start = loopdeck.lead_edges()[-1] + 1e-9
    count = len(growth) + 1
    edges = start + 32 * tank * np.arange(count) + np.concatenate([[0], np.cumsum(growth)])
    rises = np.arange(start - 2e-9, edges[-1] + 1e-9, tank) + tank / 3
    return edges, rises


def test_divider_drift_known_answer():
    edges, rises = growing_edges([3e-12, 0.4e-12, 0.05e-12, 0.0])
    assert loopdeck.divider_drift(edges, rises) == pytest.approx(
        [3e-12, 0.4e-12, 0.05e-12, 0.0], abs=1e-16)


def test_start_edge_waits_for_the_drift():
    """The first edge after the warm-up whose period drifts under 0.3 ps,
    not an earlier one of 0.4 ps."""
    edges, rises = growing_edges([3e-12, 0.4e-12, 0.05e-12, 0.0])
    edges = edges + loopdeck.DIVIDER_WARMUP
    rises = rises + loopdeck.DIVIDER_WARMUP
    assert loopdeck.start_edge(edges, rises) == pytest.approx(edges[3])


def test_start_edge_without_a_settled_period_fails():
    edges, rises = growing_edges([3e-12, 2e-12, 1e-12, 0.5e-12])
    with pytest.raises(loopdeck.RunError, match="drift under"):
        loopdeck.start_edge(edges + loopdeck.DIVIDER_WARMUP, rises + loopdeck.DIVIDER_WARMUP)


def test_divider_drift_needs_the_tank():
    edges, _ = growing_edges([0.0, 0.0])
    with pytest.raises(MeasurementError):
        loopdeck.divider_drift(edges, np.array([edges[0] + 1e-12]))


# ==============================================================================
# Code feedthrough and output delay
# ==============================================================================

@pytest.mark.parametrize("jump", [0.84e-12, -1.31e-12])
def test_phase_step_known_answer(jump):
    """Crossings at 4.000 GHz up to 4 ns, then at 4.002 GHz and jump later;
    the sign of the jump survives and the frequency change does not leak."""
    before = np.arange(0, 4e-9, 1 / 4e9) + 10e-12
    start = before[-1] + 1 / 4e9
    after = start + jump + 4e-9 * 0.0005 + np.arange(16) / 4.002e9
    rises = np.concatenate([before, after[after > 4e-9]])
    step = loopdeck.phase_step(rises, (1e-9, 4e-9), (5.5e-9, 8e-9), 4e-9)
    expected = jump + (start - 4e-9) * (1 - 4e9 / 4.002e9) + 4e-9 * 0.0005
    assert step == pytest.approx(expected, abs=2e-15)


@pytest.mark.parametrize("delay, step", [(40e-12, 0.7e-12), (249.8e-12, 0.5e-12),
                                         (100e-12, -1.1e-12)])
def test_divider_step_known_answer(delay, step):
    """div2 rises every other tank period at a delay behind the tank, which
    grows by step at 4 ns, also where it wraps past a tank period."""
    period = 1 / 4e9
    rises = np.arange(0, 8e-9, period) + 10e-12
    divided = rises[::2] + delay + np.where(rises[::2] > 4e-9, step, 0.0)
    assert loopdeck.divider_step(rises, divided, (1e-9, 4e-9), (5e-9, 8e-9)) == pytest.approx(
        step, abs=1e-16)


def test_divider_step_needs_edges():
    rises = np.arange(0, 8e-9, 0.25e-9)
    with pytest.raises(MeasurementError):
        loopdeck.divider_step(rises, np.array([1e-9]), (0.0, 3e-9), (4e-9, 7e-9))


def test_phase_step_needs_cycles():
    with pytest.raises(MeasurementError):
        loopdeck.phase_step(np.array([1e-9, 2e-9]), (0, 3e-9), (3e-9, 6e-9), 3e-9)


def test_output_delay_known_answer(tmp_path):
    """Gates change 1.1 ns after every other clock edge; a change 5 ns after
    an edge lies outside the window and is not counted."""
    time = np.arange(0, 40e-9, 2e-12)
    clock = square(time, 8e-9, delay=1e-9)
    gate = square(time, 16e-9, delay=2.1e-9)
    late = square(time, 32e-9, delay=14e-9)
    result = run_folder(tmp_path, {"clk_root": clock, "gate_a": gate, "gate_b": late}, time)
    assert result.output_delay("clk_root", ["gate_a"], 4e-9) == pytest.approx(1.1e-9, abs=2e-12)
    assert result.output_delay("clk_root", ["gate_a", "gate_b"], 4e-9) == pytest.approx(
        1.1e-9, abs=2e-12)


def test_output_delay_without_a_change_fails(tmp_path):
    time = np.arange(0, 20e-9, 2e-12)
    result = run_folder(tmp_path, {"clk_root": square(time, 8e-9),
                                   "gate_a": np.zeros_like(time)}, time)
    with pytest.raises(MeasurementError):
        result.output_delay("clk_root", ["gate_a"], 4e-9)


def test_reference_pulses_stay_inside_their_gaps():
    edges = loopdeck.free_ref_edges(3)
    source = loopdeck.reference_source(edges)[0]
    values = source[source.index("pwl(") + 4:-1].split()
    times = np.array([float(value) for value in values[0::2]])
    assert np.all(np.diff(times) > 0)


def test_source_corners_leave_the_step_grid():
    grid = loopdeck.MAX_STEP * np.arange(0, 4000, 40)
    moved = loopdeck.off_grid(grid)
    nudge = (moved - grid) / loopdeck.MAX_STEP
    assert np.all((nudge > 0.1) & (nudge < 0.5))
    spacing = np.diff(moved) / loopdeck.MAX_STEP
    assert np.all(np.abs(spacing - np.round(spacing)) > 0.05)


def test_stepped_source_holds_then_steps():
    line = loopdeck.stepped_source("rst_n", "rst_n", [0, 1e-9], [0, 1])
    values = line[line.index("pwl(") + 4:-1].split()
    times = [float(value) for value in values[0::2]]
    assert values[1::2] == ["{0*vdd}", "{0*vdd}", "{1*vdd}"]
    assert 1e-9 < times[1] < 1e-9 + loopdeck.MAX_STEP
    assert times[2] - times[1] == pytest.approx(loopdeck.REF_EDGE, abs=loopdeck.MAX_STEP)


# ==============================================================================
# Logic output delay
# ==============================================================================

def test_logic_delay_is_the_timing_checks_latest_line():
    from benches import timing
    for corner in ("slow", "typ", "fast"):
        assert loopdeck.logic_delay(corner) == pytest.approx(timing.code_delay(corner) + 1.5e-12,
                                                             abs=1e-16)
    assert loopdeck.logic_delay("fast") < loopdeck.logic_delay("slow")
    with pytest.raises(loopdeck.RunError, match="nokit"):
        loopdeck.logic_delay("nokit")


def test_cosim_block_carries_the_delay():
    constants = {name: 0 for name in loopdeck.LOGIC_INPUTS}
    lines = loopdeck.cosim_block({}, constants, 0.3284e-9)
    model = [line for line in lines if "d_cosim" in line]
    assert len(model) == 1 and "delay=3.2840e-10" in model[0]


def test_hold_release_falls_between_the_edge_and_the_one_before():
    """The registered hold must be low at the edge whose decision the loop
    reads first and high at the edge before it, at both spacings."""
    lead = loopdeck.lead_edges()
    release = loopdeck.hold_release(lead[-1], 0.3e-9, loopdeck.LEAD_SPACING)
    assert lead[-2] < release < lead[-1]
    assert release == pytest.approx(lead[-1] - 1e-9 + 0.3e-9)
    aligned = lead[-1] + 27e-9
    release = loopdeck.hold_release(aligned, 0.3e-9)
    assert aligned - 8e-9 < release < aligned
    assert release == pytest.approx(aligned - 4e-9 + 0.3e-9)
