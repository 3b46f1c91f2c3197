# ------------------------------------------------------------------------------
# test_logic_bench.py  Records, results and figures of the logic bench
# ------------------------------------------------------------------------------

import asyncio
import json
from types import SimpleNamespace

import pytest
from cocotb.types import LogicArray

from benches import logic
from benches import logic_cases as cases
from benches.logic import BenchError
from model.sampled_loop import AnalogSide

LIMIT = 4096


def record(name, failures=(), figures=None, cycles=100):
    return {"case": name, "cycles": cycles, "checks": 5, "failures": list(failures),
            "figures": figures or {}, "notes": [], "cpu_s": 0.5}


def records_text(*records):
    return "\n".join(json.dumps(item) for item in records) + "\n"


def full_records(fast=1024, slow=1030, flagged=1, false_flags=0, failures=None):
    failures = failures or {}
    names = ("cold", "gap", "locked_run", *logic.MONITOR_CASES)
    items = {name: record(name, failures.get(name, ())) for name in names}
    items["gap"]["figures"] = {"noband_flagged": flagged}
    items["locked_run"]["figures"] = {"false_flags": false_flags}
    items["monitor_fast"]["figures"] = {"detect_cycles": fast}
    items["monitor_slow"]["figures"] = {"detect_cycles": slow}
    items["monitor_fast_late"]["figures"] = {"detect_cycles": 1000}
    items["monitor_slow_late"]["figures"] = {"detect_cycles": 1010}
    return items


def passed(items, failed=()):
    return {name: name not in failed for name in items}


# ==============================================================================
# Records
# ==============================================================================

def test_records_parse():
    text = records_text(record("a", ["miss"]), record("b"))
    records = logic.read_records(text, ["a", "b"])
    assert records["a"]["failures"] == ["miss"]
    assert records["b"]["cycles"] == 100


@pytest.mark.parametrize("line, message", [
    ("{not json", "not JSON"),
    ("[1, 2]", "not an object"),
    (json.dumps({**record("a"), "cycles": "100"}), "no valid cycles"),
    (json.dumps({key: value for key, value in record("a").items() if key != "failures"}),
     "no valid failures"),
    (json.dumps({**record("a"), "notes": None}), "no valid notes"),
    (json.dumps(record("z")), "unknown case"),
])
def test_garbled_records_fail(line, message):
    with pytest.raises(BenchError, match=message):
        logic.read_records(line + "\n", ["a"])


def test_missing_and_repeated_records_fail():
    with pytest.raises(BenchError, match="no record of case b"):
        logic.read_records(records_text(record("a")), ["a", "b"])
    with pytest.raises(BenchError, match="recorded twice"):
        logic.read_records(records_text(record("a"), record("a")), ["a"])
    with pytest.raises(BenchError, match="no record"):
        logic.read_records("", ["a"])


# ==============================================================================
# Results
# ==============================================================================

XUNIT = """<?xml version='1.0' encoding='utf-8'?>
<testsuites name="cocotb tests"><testsuite name="benches.logic_cases">
<testcase classname="benches.logic_cases" name="a" time="1.0" />
<testcase classname="benches.logic_cases" name="b" time="1.0"><failure message="x" /></testcase>
{extra}</testsuite></testsuites>
"""


def test_results_parse(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(XUNIT.format(extra=""))
    assert logic.read_results(path, ["a", "b"]) == {"a": True, "b": False}


def test_bad_results_fail(tmp_path):
    path = tmp_path / "results.xml"
    with pytest.raises(BenchError, match="no readable results"):
        logic.read_results(path, ["a"])
    path.write_text("<testsuites><testsuite>")
    with pytest.raises(BenchError, match="no readable results"):
        logic.read_results(path, ["a"])
    path.write_text(XUNIT.format(extra=""))
    with pytest.raises(BenchError, match="no result of case c"):
        logic.read_results(path, ["a", "b", "c"])
    path.write_text(XUNIT.format(
        extra='<testcase classname="m" name="c" time="0"><skipped /></testcase>'))
    with pytest.raises(BenchError, match="skipped"):
        logic.read_results(path, ["a", "b", "c"])


def test_rtl_error_lines():
    log = ("     0.00ns INFO     cocotb.regression  running gap\n"
           "ERROR: /work/rtl/freq_detect.sv:44: unknown decision input at 96001 ps\n"
           "       Time: 96001  Scope: clockgen_ctrl.freq_detect\n"
           "  8000.00ns ERROR    cocotb.regression  gap failed\n")
    assert logic.rtl_errors(log) == [
        "ERROR: /work/rtl/freq_detect.sv:44: unknown decision input at 96001 ps"]


# ==============================================================================
# Figures
# ==============================================================================

def test_failures_add_up():
    items = full_records(failures={"cold": ["one", "two"]})
    values = logic.figures(items, passed(items, failed=("cold", "gap")), ["ERROR: x"], LIMIT)

    # two recorded misses, a cocotb failure with none recorded, one RTL error
    assert values["failures"] == 4
    assert values["cases_failed"] == 2
    assert values["cycles"] == 700


def test_misses_behind_other_rows_count():
    items = full_records(fast=None, failures={"monitor_fast": ["no monitor flag"]})
    values = logic.figures(items, passed(items, failed=("monitor_fast",)), [], LIMIT)
    assert values["failures"] == 1
    assert values["cases_failed"] == 1
    assert values["monitor_detect_cycles"] == LIMIT + 1


def test_clean_figures():
    items = full_records()
    values = logic.figures(items, passed(items), [], LIMIT)
    assert values["failures"] == 0
    assert values["noband_flagged"] == 1
    assert values["monitor_false_flags"] == 0
    assert values["monitor_detect_cycles"] == 1030


@pytest.mark.parametrize("fast, slow", [(1024, 1030), (1030, 1024)])
def test_worst_detection_of_both_signs(fast, slow):
    items = full_records(fast=fast, slow=slow)
    assert logic.figures(items, passed(items), [], LIMIT)["monitor_detect_cycles"] == 1030


@pytest.mark.parametrize("fast, slow", [(None, 1024), (1024, None)])
def test_missed_detection_fails_the_row(fast, slow):
    items = full_records(fast=fast, slow=slow)
    assert logic.figures(items, passed(items), [], LIMIT)["monitor_detect_cycles"] == LIMIT + 1


def test_missing_or_garbled_figures_fail():
    items = full_records(flagged=2)
    with pytest.raises(BenchError, match="not 0 or 1"):
        logic.figures(items, passed(items), [], LIMIT)

    items = full_records(false_flags=None)
    with pytest.raises(BenchError, match="read no FREQ_FLAGS"):
        logic.figures(items, passed(items), [], LIMIT)

    items = full_records(fast="1024")
    with pytest.raises(BenchError, match="not an integer"):
        logic.figures(items, passed(items), [], LIMIT)

    items = full_records()
    items["gap"]["figures"] = {}
    with pytest.raises(BenchError, match="gives no noband_flagged"):
        logic.figures(items, passed(items), [], LIMIT)

    items = full_records()
    del items["locked_run"]
    with pytest.raises(BenchError, match="did not run"):
        logic.figures(items, passed(items), [], LIMIT)


def test_figure_cases_are_registered():
    names = set(cases.CASES)
    for name in (logic.GAP_CASE, logic.LOCKED_CASE, *logic.MONITOR_CASES):
        assert name in names
    assert sum(name.startswith("drift_") for name in names) == 28


# ==============================================================================
# Loop around the RTL
# ==============================================================================

class Handle:

    def __init__(self, value):
        self.value = value


def fake_loop(values):
    dut = SimpleNamespace(**{name: Handle(LogicArray(value)) for name, value in values.items()})
    for name in ("bb", "fd", "div_tap"):
        setattr(dut, name, Handle(LogicArray("0")))
    record = cases.Record("fake")
    return cases.Loop(dut, record, cases.parameters(), cases.TYPICAL_TABLE), record


KNOWN = {"osc_en": "1", "state": "11", "gear": "1", "lock": "1", "cal_fail": "0",
         "freq_flag": "0", "wire_count": "0111", "fine_code": "10000010", "prop_code": "010001",
         "band": "00000001111111", "fseg": "000000011111111", "funit": "0000000000000011",
         "prop": "0" * 15 + "1" * 17, "prdata": "0" * 16}


def test_known_outputs_read():
    loop, record = fake_loop(KNOWN)
    values = loop.read_outputs()
    assert values["fine_code"] == 130
    assert values["state"] == 3
    loop.codes = cases.Codes(*(values[name] for name in cases.Codes._fields))
    loop.check_lines(values)
    assert not record.failures


@pytest.mark.parametrize("name, value", [("fine_code", "1000x010"), ("osc_en", "z"),
                                         ("prdata", "0" * 15 + "x")])
def test_unknown_output_fails(name, value):
    loop, record = fake_loop({**KNOWN, name: value})
    with pytest.raises(cases.CaseEnd):
        loop.read_outputs()
    assert len(record.failures) == 1 and name in record.failures[0]


@pytest.mark.parametrize("name, value", [("funit", "0000000000000111"), ("gear", "0"),
                                         ("band", "00000000111111")])
def test_wrong_lines_fail(name, value):
    loop, record = fake_loop({**KNOWN, name: value})
    values = loop.read_outputs()
    loop.codes = cases.Codes(*(values[field] for field in cases.Codes._fields))
    with pytest.raises(cases.CaseEnd):
        loop.check_lines(values)
    assert len(record.failures) == 1


class Edges:

    def __init__(self, transitions):
        self.transitions = transitions

    def edges(self):
        return self.transitions


def scheduled(transitions, div_count, rises=10):
    loop, _ = fake_loop(KNOWN)
    loop.analog = Edges(transitions)
    loop.edge = 80_000
    loop.now = loop.edge + cases.READ_PS
    loop.rises = rises
    loop.drive_edges(SimpleNamespace(div_count=div_count))
    return sorted((when - loop.edge, value) for when, _, kind, value in loop.events), loop.rises


def test_rises_keep_their_side_of_the_falling_edge():
    # A rise the model counts before the falling edge that rounds onto it
    # moves a picosecond ahead, one it does not count a picosecond after.
    events, rises = scheduled([(3.9996e-9, 1), (7.9e-9, 0)], div_count=11)
    assert events == [(3999, 1), (7900, 0)] and rises == 11
    events, rises = scheduled([(3.9996e-9, 1), (7.9e-9, 0)], div_count=10)
    assert events == [(4001, 1), (7900, 0)] and rises == 11


def test_transitions_at_the_edge_are_driven_at_once():
    events, _ = scheduled([(0.2e-12, 1), (4.2e-9, 0)], div_count=11)
    assert events == [(cases.READ_PS, 1), (4200, 0)]


def test_inconsistent_count_stops_the_case():
    with pytest.raises(RuntimeError, match="counts 2 div125 rises"):
        scheduled([(1e-9, 1), (5e-9, 0)], div_count=12)
    with pytest.raises(RuntimeError, match="counts -1 div125 rises"):
        scheduled([(1e-9, 1), (5e-9, 0)], div_count=9)


# ==============================================================================
# Case settings
# ==============================================================================

def test_gap_table_puts_the_target_in_the_gap():
    table = cases.gap_table(cases.TYPICAL_TABLE, 7, 20)
    assert table.fine_code(7, cases.F_TARGET) == pytest.approx(265, abs=1)
    assert table.fine_code(8, cases.F_TARGET) == pytest.approx(-10, abs=1)
    assert not any(cases.holds_target(table, band, 0.0) for band in range(15))


@pytest.mark.parametrize("offset", [0.001, -0.001, 0.04, -0.04])
def test_slip_start_lies_just_inside_the_boundary(offset):
    start = cases.slip_start(cases.TYPICAL_TABLE, 7, 130, offset)
    assert (start < 0) == (offset > 0)
    codes = cases.Codes(7, 130, 16, 0, 0, 0, 0)

    def fd(error):
        return AnalogSide(cases.parameters(), cases.TYPICAL_TABLE, codes, error, 1,
                          offset).sample().fd

    beyond = start + (-2 if start < 0 else 2) * cases.SLIP_MARGIN
    assert fd(start) == 0 and fd(beyond) == 1


# ==============================================================================
# Figures of the range, drift, pull-in, multi-band and learning cases
# ==============================================================================

def extra_records(**figures):
    items = {}
    for case, values in figures.items():
        items[case] = record(case, figures=values)
    return items


def test_extra_figures_known_answer():
    items = extra_records(range_end_band0_code5={"cal_fail": 0},
                          range_end_band14_code250={"cal_fail": 1},
                          range_beyond_band0_codem20={"flagged": 1},
                          range_beyond_band14_code320={"flagged": 1},
                          lock_under_drift_up={"lock_low_cycles": 3},
                          lock_under_drift_down={"lock_low_cycles": 5},
                          pull_in_reference_step_up={"fd_high_cycles": 0},
                          learned_step_edge4={"second_peak_ps": 21.5})
    values, unmeasured = logic.extra_figures(items)
    assert values == {"range_end_flags": 1, "range_beyond_flagged": 2,
                      "drift_lock_low_cycles": 8, "pull_in_fd_high_cycles": 0,
                      "learned_second_peak_ps": 21.5}
    assert unmeasured == []


@pytest.mark.parametrize("first, second", [(412, 980), (980, 412)])
def test_worst_multiband_settling_of_both_orders(first, second):
    items = extra_records(multiband_band0_to_10_spacing0p8={"settle_cycle": first},
                          multiband_band14_to_4_spacing0p8={"settle_cycle": second})
    assert logic.extra_figures(items)[0] == {"multiband_worst_settle_cycles": 980}


def test_unmeasured_extra_figure_is_left_out_and_named():
    items = extra_records(multiband_band0_to_10_spacing1={"settle_cycle": None},
                          multiband_band14_to_4_spacing1={"settle_cycle": 500},
                          learned_step_edge4={})
    values, unmeasured = logic.extra_figures(items)
    assert values == {}
    assert len(unmeasured) == 2
    assert "multiband_band0_to_10_spacing1" in unmeasured[0]
    assert "learned_step_edge4" in unmeasured[1]


@pytest.mark.parametrize("value", ["12", True, [1]])
def test_garbled_extra_figure_fails(value):
    items = extra_records(pull_in_reference_step_up={"fd_high_cycles": value})
    with pytest.raises(BenchError, match="not a number"):
        logic.extra_figures(items)


def test_extra_figure_cases_are_registered():
    names = set(cases.CASES)
    for _, prefix, _, _ in logic.EXTRA_FIGURES:
        assert any(name.startswith(prefix) for name in names), prefix
    assert sum(name.startswith("range_end_") for name in names) == 4
    assert sum(name.startswith("range_beyond_") for name in names) == 4


# ==============================================================================
# Settings of the range, drift, pull-in, multi-band and learning cases
# ==============================================================================

def test_frequency_beyond_follows_the_table_inside_the_range():
    table = cases.TYPICAL_TABLE
    for band, code in ((0, 0), (7, 130), (14, 255)):
        assert cases.frequency_beyond(table, band, code) == pytest.approx(
            table.frequency(band, code), rel=1e-12)


def test_offset_beyond_puts_the_target_past_the_ends():
    table = cases.TYPICAL_TABLE
    for band, code in ((0, -20), (0, -60), (14, 275), (14, 320)):
        offset = cases.offset_beyond(table, band, code)
        assert table.fine_code(band, cases.F_TARGET / (1 + offset)) == pytest.approx(code, abs=1e-6)

    # Below band 0 the oscillator runs fast, above band 14 slow
    assert cases.offset_beyond(table, 0, -60) > cases.offset_beyond(table, 0, -20) > 0
    assert cases.offset_beyond(table, 14, 320) < cases.offset_beyond(table, 14, 275) < 0


@pytest.mark.parametrize("band, code", [(15, 10), (-1, 10), (7.0, 10), (0, 1e9),
                                        (0, float("nan"))])
def test_frequency_beyond_refuses_bad_input(band, code):
    with pytest.raises(ValueError):
        cases.frequency_beyond(cases.TYPICAL_TABLE, band, code)


@pytest.mark.parametrize("scale", [0.8, 1.2])
def test_spaced_table_scales_the_band_steps(scale):
    typical = cases.TYPICAL_TABLE.band_steps()
    spaced = cases.spaced_table(cases.TYPICAL_TABLE, scale).band_steps()
    for step, base in zip(spaced, typical):
        assert step == pytest.approx(scale * base, abs=3)
    centre = cases.TARGET_BAND
    assert cases.spaced_table(cases.TYPICAL_TABLE, scale).code0_hz[centre] \
        == cases.TYPICAL_TABLE.code0_hz[centre]


@pytest.mark.parametrize("scale", [0, -1.0])
def test_spaced_table_refuses_bad_scale(scale):
    with pytest.raises(ValueError):
        cases.spaced_table(cases.TYPICAL_TABLE, scale)


def test_slow_table_step_differs_from_its_reset_register():
    from model.monitors import BAND_TABLE
    step = cases.SLOW_TABLE.band_steps()[cases.LEARN_EDGE]
    assert step == 119
    assert step - BAND_TABLE[cases.LEARN_EDGE] >= 10
    up, down = cases.edge_steps(cases.SLOW_TABLE, cases.LEARN_EDGE)
    assert abs(up - down) < 3


def test_edge_steps_known_answer():
    up, down = cases.edge_steps(cases.SLOW_TABLE, 5)
    assert up == pytest.approx(118.13, abs=0.05) and down == pytest.approx(119.25, abs=0.05)

    # their mean is the register the bench writes, at every edge
    for edge, step in enumerate(cases.TYPICAL_TABLE.band_steps()):
        assert round(sum(cases.edge_steps(cases.TYPICAL_TABLE, edge)) / 2) == step


def test_drift_rate_moves_the_stated_units():
    table, band, fine = cases.TYPICAL_TABLE, 7, 130
    rate = cases.drift_rate(table, band, fine, 1 / 128)
    frequency = table.frequency(band, fine)
    moved = rate * 128 * frequency / table.fine_unit(band, fine)
    assert moved == pytest.approx(1.0, rel=1e-9)
    assert cases.drift_rate(table, band, fine, -1 / 128) == -rate


@pytest.mark.parametrize("drift, new_drift", [(0.0, 3e-7), (3e-7, -3e-7), (-3e-7, 0.0)])
def test_drift_change_keeps_the_frequency(drift, new_drift):
    offset, cycle = 0.01, 1234
    new_offset, changed = cases.drift_change(offset, drift, new_drift, cycle)
    assert changed == new_drift
    assert new_offset + new_drift * cycle == pytest.approx(offset + drift * cycle, abs=1e-15)
    assert (new_offset + new_drift * (cycle + 100)) - (offset + drift * (cycle + 100)) \
        == pytest.approx((new_drift - drift) * 100, abs=1e-15)


def test_reference_step_known_answer():
    assert cases.reference_step(0.002) == pytest.approx(-0.002 / 1.002, rel=1e-12)
    assert cases.reference_step(-0.002) == pytest.approx(0.002 / 0.998, rel=1e-12)
    with pytest.raises(ValueError):
        cases.reference_step(0.6)


def test_holds_target_in_an_end_band_up_to_the_rails():
    table = cases.TYPICAL_TABLE
    assert cases.holds_target(table, 0, cases.offset_for(table, 0, 5))
    assert cases.holds_target(table, 14, cases.offset_for(table, 14, 250))
    assert not cases.holds_target(table, 0, cases.offset_beyond(table, 0, -20))
    assert not cases.holds_target(table, 14, cases.offset_beyond(table, 14, 275))

    # Inside the range the thresholds still hold
    assert not cases.holds_target(table, 7, cases.offset_for(table, 7, 5))


# ==============================================================================
# Band crossings
# ==============================================================================

def crossing_trace(first_peak, second_peak):
    trace = []
    for cycle in range(100):
        band = 3 if cycle < 20 or cycle >= 60 else 4
        error = 2e-12
        if cycle == 25:
            error = -first_peak
        if cycle == 63:
            error = second_peak
        lock = 0 if 20 <= cycle < 24 or cycle == 90 else 1
        trace.append((cycle, band, error, lock))
    return trace


def test_crossings_known_answer():
    steps = cases.crossings(crossing_trace(400e-12, 12e-12), 30)
    assert steps == [cases.Crossing(20, (3, 4), 400.0, 4), cases.Crossing(60, (4, 3), 12.0, 1)]


@pytest.mark.parametrize("first, second", [(400e-12, 12e-12), (12e-12, 400e-12)])
def test_crossing_peaks_keep_their_order(first, second):
    steps = cases.crossings(crossing_trace(first, second), 30)
    assert [step.peak_ps for step in steps] == [first * 1e12, second * 1e12]


def test_crossing_window_ends_the_peak_only():
    # a peak 5 cycles after the step falls outside a 4-cycle window, while
    # lock low 30 cycles after the second step still counts
    steps = cases.crossings(crossing_trace(400e-12, 12e-12), 4)
    assert steps[0].peak_ps == 2.0 and steps[0].lock_low == 4
    assert steps[1].peak_ps == 12.0 and steps[1].lock_low == 1


@pytest.mark.parametrize("change", ["gap", "nan", "lock", "empty"])
def test_garbled_trace_fails(change):
    trace = crossing_trace(400e-12, 12e-12)
    if change == "gap":
        del trace[50]
    elif change == "nan":
        trace[30] = (30, 4, float("nan"), 1)
    elif change == "lock":
        trace[30] = (30, 4, 0.0, 2)
    else:
        trace = []
    with pytest.raises(ValueError):
        cases.crossings(trace, 30)
    with pytest.raises(ValueError):
        cases.crossings(crossing_trace(1e-12, 1e-12), 0)


# ==============================================================================
# Pull-in hold
# ==============================================================================

def hold_trace(move, change=None, length=40, word=8192):
    trace = []
    for index in range(length):
        bb = int(change is not None and index >= change)
        trace.append((index, bb, word if move is None or index < move else word - 16))
    return trace


def test_hold_release_known_answer():
    assert cases.hold_release(hold_trace(11)) == (11, None)
    assert cases.hold_release(hold_trace(4, change=3)) == (4, 3)


def test_hold_release_counts_only_decisions_before_the_move():
    # the decision read with the moved word takes no part in the hold
    assert cases.hold_release(hold_trace(11, change=11)) == (11, None)
    assert cases.hold_release(hold_trace(11, change=20)) == (11, None)
    assert cases.hold_release(hold_trace(11, change=10)) == (11, 10)


def test_hold_release_of_a_word_that_never_moves():
    assert cases.hold_release(hold_trace(None)) == (None, None)
    assert cases.hold_release(hold_trace(None, change=30)) == (None, 30)


def test_hold_release_sees_a_move_either_way():
    trace = hold_trace(None)
    trace[7] = (7, 0, 8193)
    assert cases.hold_release(trace) == (7, None)


@pytest.mark.parametrize("change", ["gap", "bb", "word", "bool", "empty"])
def test_garbled_hold_trace_fails(change):
    trace = hold_trace(11)
    if change == "gap":
        del trace[5]
    elif change == "bb":
        trace[5] = (5, 2, 8192)
    elif change == "word":
        trace[5] = (5, 0, 8192.0)
    elif change == "bool":
        trace[0] = (0, 0, True)
    else:
        trace = []
    with pytest.raises(ValueError):
        cases.hold_release(trace)


def test_pull_in_bound_follows_the_hold_run():
    from model.controller import LoopFilter
    assert cases.HOLD_RUN == LoopFilter(128).hold_run
    assert cases.PULL_IN_MOVE == cases.HOLD_RUN + 1


def word_loop(value, expected):
    loop, record = fake_loop(KNOWN)
    loop.dut.loop_filter = SimpleNamespace(integral_word=Handle(LogicArray(value)))
    loop.controller = SimpleNamespace(codes=SimpleNamespace(integral_word=expected))
    loop.watch_word()
    return loop, record


def test_integral_word_read():
    loop, record = word_loop("10000000010000", 8208)
    assert loop.read_word() == 8208
    assert not record.failures


@pytest.mark.parametrize("value, expected", [("10000000010000", 8192),
                                             ("10000000000000", 8208),
                                             ("1000000001x000", 8208)])
def test_wrong_or_unknown_integral_word_fails(value, expected):
    loop, record = word_loop(value, expected)
    with pytest.raises(cases.CaseEnd):
        loop.read_word()
    assert len(record.failures) == 1


# ==============================================================================
# Cold starts
# ==============================================================================

def test_cold_start_refuses_written_registers():
    loop, _ = fake_loop(KNOWN)
    with pytest.raises(ValueError, match="reset registers"):
        asyncio.run(loop.start(cases.TARGET_BAND, 128, warm_start=0, registers=True))
