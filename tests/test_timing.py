# ------------------------------------------------------------------------------
# test_timing.py     Report parsing and runs of the timing check
# ------------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from benches import timing
from benches.timing import TimingError, parse_report, parse_stat, verdict

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / f"timing_report_{name}.txt").read_text()


def result(setup, hold=0.1, recovery=2.0, removal=0.5):
    return {"setup_slack_ns": setup, "hold_slack_ns": hold,
            "recovery_slack_ns": recovery, "removal_slack_ns": removal}


# ==============================================================================
# Report of one corner
# ==============================================================================

def test_slacks_read():
    report = parse_report(case("slow"), "slow")
    assert report["setup_slack_ns"] == pytest.approx(-33.3783)
    assert report["hold_slack_ns"] == pytest.approx(0.277)
    assert report["recovery_slack_ns"] == pytest.approx(2.9493)
    assert report["removal_slack_ns"] == pytest.approx(0.8964)
    assert report["flops"] == 450
    assert report["tree_buffers"] == 63


def test_worst_paths_read():
    report = parse_report(case("slow"), "slow")
    assert report["setup_start"] == "loop_filter.since_slip[2]_reg/Q"
    assert report["setup_end"] == "loop_filter.integral_word[10]_reg/D"


def test_clock_to_code_range():
    report = parse_report(case("slow"), "slow")
    assert report["clock_to_code_min_ns"] == pytest.approx(0.4935)
    assert report["clock_to_code_max_ns"] == pytest.approx(3.6366)
    assert report["tied_lines"] == 1


def test_swapped_min_max_fails():
    with pytest.raises(TimingError, match=r"prop\[22\] has min 3.6366"):
        parse_report(case("swapped"), "slow")


def test_missing_section_fails():
    with pytest.raises(TimingError, match="lacks setup_slack_ns, setup_start, setup_end"):
        parse_report(case("no_setup"), "slow")


def test_garbled_line_fails():
    with pytest.raises(TimingError, match="unparsed report line: 'hold_slack_ns 0.27 70'"):
        parse_report(case("garbled"), "slow")


def test_empty_report_fails():
    with pytest.raises(TimingError, match="empty report"):
        parse_report(case("empty"), "slow")


def test_truncated_report_fails():
    text = case("slow").replace("\nend\n", "\n")
    with pytest.raises(TimingError, match="no end line"):
        parse_report(text, "slow")


def test_wrong_corner_fails():
    with pytest.raises(TimingError, match="corner slow read as fast"):
        parse_report(case("slow"), "fast")


def test_missing_code_line_fails():
    text = case("slow").replace("code fseg[3] ", "code fseg[99] ")
    with pytest.raises(TimingError, match=r"absent \['fseg\[3\]'\], unexpected \['fseg\[99\]'\]"):
        parse_report(text, "slow")


def test_repeated_item_fails():
    text = case("slow").replace("hold_slack_ns 0.2770\n", "hold_slack_ns 0.2770\nhold_slack_ns 0.5\n")
    with pytest.raises(TimingError, match="hold_slack_ns reported twice"):
        parse_report(text, "slow")


def test_untimed_line_without_tie_cell_fails():
    text = case("slow").replace("tied sg13g2_tielo", "tied sg13g2_inv_1")
    with pytest.raises(TimingError, match="driven by sg13g2_inv_1"):
        parse_report(text, "slow")


def test_constraint_warning_fails():
    text = case("slow").replace("\nend\n", "\ncheck_setup Warning: There is 1 unconstrained endpoint.\nend\n")
    with pytest.raises(TimingError, match="unconstrained endpoint"):
        parse_report(text, "slow")


# ==============================================================================
# Verdict and synthesis report
# ==============================================================================

@pytest.mark.parametrize("slow, fast, passed", [
    (0.4, 1.2, True),
    (-0.4, 1.2, False),
    (1.2, -0.4, False),
    (0.0, 1.2, False),
])
def test_verdict_on_setup(slow, fast, passed):
    assert verdict({"slow": result(slow), "typ": result(1.0), "fast": result(fast)})[0] is passed


def test_verdict_names_the_figures():
    passed, reason = verdict({"slow": result(-21.04), "fast": result(-4.1)})
    assert not passed
    assert reason == "setup slack -21.040 ns at slow, setup slack -4.100 ns at fast"


def test_verdict_fails_on_hold_and_missing_corner():
    assert verdict({"slow": result(1.0), "typ": result(1.0, hold=-0.01),
                    "fast": result(1.0)}) == (False, "hold slack -0.010 ns at typ")
    assert not verdict({"slow": result(1.0)})[0]


@pytest.mark.parametrize("slow, fast, reason", [
    (result(1.0, recovery=-0.2), result(1.0), "recovery slack -0.200 ns at slow"),
    (result(1.0), result(1.0, recovery=-0.2), "recovery slack -0.200 ns at fast"),
    (result(1.0), result(1.0, removal=-0.05), "removal slack -0.050 ns at fast"),
])
def test_verdict_fails_on_reset_checks(slow, fast, reason):
    assert verdict({"slow": slow, "typ": result(1.0), "fast": fast}) == (False, reason)


STAT = """
     6895 8.63E+04 cells
      450  2.2E+04   sg13g2_dfrbpq_1

   Chip area for module '\\clockgen_ctrl': 86274.757800
     of which used for sequential elements: 22044.960000 (25.55%)
"""


def test_stat_read():
    assert parse_stat(STAT) == {"cells": 6895, "area_um2": pytest.approx(86274.7578)}


@pytest.mark.parametrize("text", ["", STAT.replace("cells", "wires"),
                                  STAT.replace("Chip area", "Area")])
def test_stat_unparsed_fails(text):
    with pytest.raises(TimingError, match="stat report unparsed"):
        parse_stat(text)


def test_template_value_left_fails():
    with pytest.raises(TimingError, match="values missing: @LOAD@"):
        timing.fill("set_load @LOAD@ @PORTS@", {"PORTS": "x"})
    with pytest.raises(TimingError, match="no @CLOCK@"):
        timing.fill("set_load @LOAD@", {"LOAD": 1, "CLOCK": "clk"})


# ==============================================================================
# Delay file
# ==============================================================================

def test_code_delay_round_trip(tmp_path):
    results = {corner: {"clock_to_code_min_ns": 0.2 * scale, "clock_to_code_max_ns": 1.5 * scale}
               for corner, scale in (("slow", 2.0), ("typ", 1.0), ("fast", 0.5))}
    path = tmp_path / "logic_delay.toml"
    path.write_text(timing.delay_text(results, "abc1234"))
    assert "revision abc1234" in path.read_text()
    assert timing.code_delay("slow", path) == pytest.approx(3.0e-9)
    assert timing.code_delay("fast", path) == pytest.approx(0.75e-9)
    with pytest.raises(KeyError, match="nokit"):
        timing.code_delay("nokit", path)


def test_committed_delay_file_read():
    delays = [timing.code_delay(corner) for corner in ("fast", "typ", "slow")]
    assert 0 < delays[0] < delays[1] < delays[2] < 8e-9


# ==============================================================================
# Whole check
# ==============================================================================

def test_missing_tool_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(shutil, "which", lambda name: None if name == "sta" else "/bin/true")
    assert timing.main(["--out", str(tmp_path), "--delay-file", "none"]) == 1
    captured = capsys.readouterr()
    assert "sta is not installed" in captured.err
    assert captured.out.splitlines()[-1].startswith("timing.verdict = fail")


def test_sta_warning_fails(monkeypatch, tmp_path):
    def sta(command, folder, log):
        (tmp_path / "report_slow.txt").write_text(case("slow"))
        return "Warning: no port named hold_open\n"

    monkeypatch.setattr(timing, "run_tool", sta)
    with pytest.raises(TimingError, match="no port named hold_open"):
        timing.time_corner(tmp_path, tmp_path / "clockgen_ctrl.v", "slow")


def test_whole_check(tmp_path, capsys):
    for tool in ("yosys", "sta"):
        assert shutil.which(tool), f"{tool} is not installed"
    delay_file = tmp_path / "logic_delay.toml"
    code = timing.main(["--out", str(tmp_path / "run"), "--delay-file", str(delay_file)])
    lines = capsys.readouterr().out.splitlines()
    values = dict(line.split(" = ", 1) for line in lines)

    assert int(values["timing.flops"]) > 100
    assert int(values["timing.cells"]) > int(values["timing.flops"])
    assert float(values["timing.area_um2"]) > 1000
    slack = {corner: float(values[f"timing.{corner}.setup_slack_ns"]) for corner in timing.CORNERS}
    assert slack["slow"] < slack["typ"] < slack["fast"]
    for corner in timing.CORNERS:
        low = float(values[f"timing.{corner}.clock_to_code_min_ns"])
        high = float(values[f"timing.{corner}.clock_to_code_max_ns"])
        assert 0 < low < high < 2 * timing.PERIOD_NS
        assert timing.code_delay(corner, delay_file) == pytest.approx(high * 1e-9, abs=1e-12)
    assert values["timing.slow.setup_end"].endswith("/D")

    passed = slack["slow"] > 0 and slack["fast"] > 0
    assert lines[-1].startswith("timing.verdict = " + ("pass" if passed else "fail ("))
    assert code == (0 if lines[-1] == "timing.verdict = pass" else 1)
