# ------------------------------------------------------------------------------
# test_timing.py     Report parsing and runs of the timing check
# ------------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from benches import timing
from benches.timing import TimingError, parse_modules, parse_report, parse_stat, verdict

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


def test_register_hold_read():
    report = parse_report(case("slow"), "slow")
    assert report["register_hold_slack_ns"] == pytest.approx(0.3012)
    assert report["register_hold_start"] == "loop_filter.slip_seen_reg/Q"
    assert report["hold_start"] == "hold_open"


def test_register_hold_below_worst_fails():
    text = case("slow").replace("register_hold_slack_ns 0.3012", "register_hold_slack_ns 0.1000")
    with pytest.raises(TimingError, match="between flops 0.1 ns is below the worst, 0.277 ns"):
        parse_report(text, "slow")


# ==============================================================================
# Clock trees
# ==============================================================================

def test_tree_figures_read():
    report = parse_report(case("slow"), "slow")
    assert (report["clk_tree_levels"], report["clk_tree_buffers"], report["clk_tree_sinks"]) == (3, 63, 435)
    assert (report["div_tap_tree_levels"], report["div_tap_tree_buffers"],
            report["div_tap_tree_sinks"]) == (2, 3, 15)
    assert report["clk_latency_min_ns"] == pytest.approx(0.8842)
    assert report["clk_latency_max_ns"] == pytest.approx(0.9351)
    assert report["clk_skew_ns"] == pytest.approx(0.0509)
    assert report["div_tap_latency_max_ns"] == pytest.approx(0.2858)


def test_swapped_latency_fails():
    with pytest.raises(TimingError, match="clk latency min 0.9351 ns, max 0.8842 ns"):
        parse_report(case("tree_swapped"), "slow")


def test_missing_tree_fails():
    with pytest.raises(TimingError, match="lacks clk_tree_levels, clk_tree_buffers, clk_tree_sinks, "
                                          "clk_latency_min_ns"):
        parse_report(case("no_tree"), "slow")


def test_garbled_tree_line_fails():
    with pytest.raises(TimingError, match="unparsed report line: 'clk_tree_buffers 6 3'"):
        parse_report(case("tree_garbled"), "slow")


def test_skew_other_than_spread_fails():
    text = case("slow").replace("clk_skew_ns 0.0509", "clk_skew_ns 0.1018")
    with pytest.raises(TimingError, match="clk skew 0.1018 ns is not max 0.9351 less min 0.8842"):
        parse_report(text, "slow")


def test_tree_short_of_flops_fails():
    text = case("slow").replace("div_tap_tree_sinks 15", "div_tap_tree_sinks 14")
    with pytest.raises(TimingError, match="clock trees reach 449 of 450 flops"):
        parse_report(text, "slow")


def test_tree_without_levels_fails():
    text = case("slow").replace("clk_tree_levels 3", "clk_tree_levels 0")
    with pytest.raises(TimingError, match="clk tree of 0 levels and 63 buffers for 435 sinks"):
        parse_report(text, "slow")


def synthetic_netlist():
    """A clockgen_ctrl of known clock loads: a reset synchroniser, the
    hold_acquisition port register and 77 code flops on clk, 3 falling-edge
    flops behind one inverter, 9 on div_tap."""
    inputs = ["clk", "rst_n", "bb", "fd", "div_tap", "[3:0] preset_band", "[7:0] preset_fine",
              "warm_start", "hold_acquisition", "hold_open", "psel", "penable", "pwrite",
              "[5:0] paddr", "[15:0] pwdata"]
    ports = [f"  input {name}" for name in inputs]
    ports += [f"  output [{width - 1}:0] {bus}" for bus, width in timing.CODE_LINES.items()]
    flop = "  sg13g2_dfrbpq_1 {} (.CLK({}), .D({}), .RESET_B({}), .Q({}));"
    lines = ["module clockgen_ctrl (", ",\n".join(ports), ");",
             "  wire high, reset_mid, reset_n, inverted, hold_acquisition_q;",
             "  sg13g2_tiehi tie (.L_HI(high));",
             flop.format("sync_0", "clk", "high", "rst_n", "reset_mid"),
             flop.format("sync_1", "clk", "reset_mid", "rst_n", "reset_n"),
             flop.format("hold_acquisition_q_reg", "clk", "hold_acquisition", "reset_n",
                         "hold_acquisition_q"),
             "  sg13g2_inv_1 clock_inverter (.A(clk), .Y(inverted));"]
    bit_count = 0
    for bus, width in timing.CODE_LINES.items():
        for bit in range(width):
            lines.append(flop.format(f"{bus}_{bit}", "clk", f"pwdata[{bit_count % 16}]", "reset_n",
                                     f"{bus}[{bit}]"))
            bit_count += 1
    for index in range(3):
        lines.append(flop.format(f"capture_{index}", "inverted", "bb", "reset_n", f"captured_{index}"))
    for index in range(9):
        source = "pwdata[0]" if index == 0 else f"divided_{index - 1}"
        lines.append(flop.format(f"divided_{index}", "div_tap", source, "reset_n", f"divided_{index}"))
    return "\n".join(lines + ["endmodule"]) + "\n"


def test_tree_on_known_loads(tmp_path):
    assert shutil.which("sta"), "sta is not installed"
    netlist = tmp_path / "clockgen_ctrl.v"
    netlist.write_text(synthetic_netlist())
    report = timing.time_corner(tmp_path, netlist, "typ", 2e4)

    # 83 sinks on clk, the inverter cloned for each falling-edge flop: 11, 2, 1 buffers
    assert (report["clk_tree_sinks"], report["clk_tree_levels"], report["clk_tree_buffers"]) == (83, 3, 14)
    assert (report["div_tap_tree_sinks"], report["div_tap_tree_levels"],
            report["div_tap_tree_buffers"]) == (9, 2, 3)
    assert report["flops"] == 92
    assert report["tree_buffers"] == 14

    # Three buffer levels, the falling-edge flops half a period off their edge
    # and no more than an inverter late
    assert 0.1 < report["clk_latency_min_ns"] < report["clk_latency_max_ns"] < 0.6
    assert report["clk_skew_ns"] < 0.1
    assert report["div_tap_latency_max_ns"] < report["clk_latency_min_ns"]

    # A code flop's clock to output from the port is its latency and its own
    # delay, a clock-to-Q of 0.1 to 0.3 ns at typ
    assert 0.1 < report["clock_to_code_max_ns"] - report["clk_latency_max_ns"] < 0.3
    assert 0.1 < report["clock_to_code_min_ns"] - report["clk_latency_min_ns"] < 0.3


# ==============================================================================
# Cells by module
# ==============================================================================

def test_modules_read():
    modules = parse_modules(case("modules"))
    assert (modules["cells"], modules["area_um2"]) == (12091, pytest.approx(159030.459))
    blocks = modules["modules"]
    assert set(blocks) == {"clockgen_ctrl", "loop_filter", "band_search", "regfile", "freq_monitor",
                           "runlength_monitor", "therm_decode", "sigma_delta", "sequencer",
                           "freq_detect"}
    assert next(iter(blocks)) == "loop_filter"
    assert blocks["loop_filter"] == {"cells": 8542, "area_um2": pytest.approx(103414.374)}
    assert blocks["band_search"] == {"cells": 1387, "area_um2": pytest.approx(18517.6908)}
    assert blocks["freq_monitor"] == {"cells": 348, "area_um2": pytest.approx(7333.6158)}
    assert blocks["clockgen_ctrl"] == {"cells": 372, "area_um2": pytest.approx(8302.6944)}


def test_modules_missing_section_fails():
    with pytest.raises(TimingError, match="modules add up to 11743 cells in 151696.8 um2, "
                                          "the hierarchy to 12091 in 159030.5"):
        parse_modules(case("modules_no_monitor"))


def test_modules_garbled_line_fails():
    with pytest.raises(TimingError, match=r"unparsed: band_search\$clockgen_ctrl.band_search has "
                                          "1 cell counts, 0 areas"):
        parse_modules(case("modules_garbled"))


def test_modules_without_total_fails():
    text = case("modules").split("=== design hierarchy ===")[0]
    with pytest.raises(TimingError, match="no hierarchy total"):
        parse_modules(text)
    with pytest.raises(TimingError, match="no hierarchy total"):
        parse_modules("")


def test_module_without_instance_path_fails():
    text = case("modules").replace("sequencer$clockgen_ctrl.sequencer", "sequencer")
    with pytest.raises(TimingError, match="module 'sequencer' has no instance path"):
        parse_modules(text)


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
    results = {corner: {"clock_to_code_min_ns": 0.2 * scale, "clock_to_code_max_ns": 1.5 * scale,
                        "clk_latency_min_ns": 0.1 * scale, "clk_latency_max_ns": 0.12 * scale,
                        "clk_skew_ns": 0.02 * scale}
               for corner, scale in (("slow", 2.0), ("typ", 1.0), ("fast", 0.5))}
    path = tmp_path / "logic_delay.toml"
    path.write_text(timing.delay_text(results, "abc1234"))
    assert "revision abc1234" in path.read_text()
    assert "estimated clock tree" in path.read_text()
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
        timing.time_corner(tmp_path, tmp_path / "clockgen_ctrl.v", "slow", 1e5)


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

    assert int(values["timing.clk.tree_levels"]) >= 4
    assert (int(values["timing.clk.tree_sinks"]) + int(values["timing.div_tap.tree_sinks"])
            == int(values["timing.flops"]))
    for corner in timing.CORNERS:
        latency = float(values[f"timing.{corner}.clk_latency_min_ns"])
        assert 0 < latency < float(values[f"timing.{corner}.clock_to_code_min_ns"])
    modules = [name for name in values if name.startswith("timing.module.")]
    assert {"timing.module.loop_filter.cells", "timing.module.clockgen_ctrl.area_um2"} <= set(modules)
    assert (sum(int(values[name]) for name in modules if name.endswith(".cells"))
            == int(values["timing.modules.cells"]))
    assert (tmp_path / "run" / "figures.txt").read_text().splitlines() == lines

    passed = (all(float(values[f"timing.{corner}.{check}_slack_ns"]) > 0
                  for corner in timing.VERDICT_CORNERS for check in ("setup", "recovery"))
              and all(float(values[f"timing.{corner}.{check}_slack_ns"]) >= 0
                      for corner in timing.CORNERS for check in ("hold", "removal")))
    assert lines[-1].startswith("timing.verdict = " + ("pass" if passed else "fail ("))
    assert code == (0 if lines[-1] == "timing.verdict = pass" else 1)
