# ------------------------------------------------------------------------------
# test_reset.py      Log parsing and failures of the reset bench
# ------------------------------------------------------------------------------

import re

import pytest

from benches import reset
from benches.reset import ResetBenchError, parse

MARKER = "bb unknown at the falling edge at 364.0 ns"
ERROR  = ("ERROR: rtl/freq_detect.sv:60: unknown decision input bb x fd 0\n"
          "       Time: 364000  Scope: tb_reset.dut.freq_detect")


def log(count="0", summary="64 passed, 0 failed", marker=MARKER, after=ERROR, before=""):
    lines = ["3 unknown output bits at 0.001 ns at power-up: fine_code", before, marker, after,
             f"largest count of unknown output bits: {count}", summary,
             "tests/rtl/tb_reset.sv:198: $finish called at 380000 (1ps)"]
    return "\n".join(line for line in lines if line is not None) + "\n"


# ==============================================================================
# Parsing
# ==============================================================================

@pytest.mark.parametrize("count, expected", [("0", 0), ("3", 3), ("118", 118)])
def test_count_read(count, expected):
    assert parse(log(count=count)) == expected


@pytest.mark.parametrize("count", ["x", "3.5", "", "-1", "3 bits"])
def test_garbled_count_fails(count):
    with pytest.raises(ResetBenchError, match="unparsed"):
        parse(log(count=count))


def test_missing_count_fails():
    text = log().replace("largest count of unknown output bits: 0\n", "")
    with pytest.raises(ResetBenchError, match="found 0"):
        parse(text)


def test_repeated_count_fails():
    text = log() + "largest count of unknown output bits: 0\n"
    with pytest.raises(ResetBenchError, match="found 2"):
        parse(text)


@pytest.mark.parametrize("summary, message", [("", "found 0"),
                                              ("63 passed, 1 failed", "1 failed"),
                                              ("0 passed, 0 failed", "0 passed")])
def test_reset_values_must_pass(summary, message):
    with pytest.raises(ResetBenchError, match=message):
        parse(log(summary=summary))


def test_unknown_decision_not_driven_fails():
    with pytest.raises(ResetBenchError, match="never driven"):
        parse(log(marker=None))


def test_unknown_decision_not_reported_fails():
    with pytest.raises(ResetBenchError, match="was not reported"):
        parse(log(after="FAIL 365.000 ns  something else"))


def test_report_before_the_unknown_input_fails():
    with pytest.raises(ResetBenchError, match="while every input was known"):
        parse(log(before=ERROR))


# ==============================================================================
# Build and run
# ==============================================================================

def test_missing_tool_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(reset.shutil, "which", lambda name: None)
    with pytest.raises(ResetBenchError, match="iverilog is not installed"):
        reset.simulate(tmp_path, reset.sources())


def test_missing_source_fails(tmp_path):
    with pytest.raises(ResetBenchError, match="missing sources"):
        reset.simulate(tmp_path, [tmp_path / "absent.sv"])


def test_build_failure_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module clockgen_ctrl (input logic clk;\nendmodule\n")
    with pytest.raises(ResetBenchError, match="iverilog exited"):
        reset.simulate(tmp_path, [broken])


def test_main_reports_failure(monkeypatch, tmp_path, capsys):
    broken = tmp_path / "broken.sv"
    broken.write_text("module clockgen_ctrl (\n")
    monkeypatch.setattr(reset, "sources", lambda: [broken])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert reset.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "reset bench failed: iverilog exited" in captured.err


def test_sources_leave_out_the_cosimulation_wrapper():
    names = [path.name for path in reset.sources()]
    assert "clockgen_cosim.v" not in names
    assert "clockgen_ctrl.sv" in names and "freq_monitor.sv" in names


# ==============================================================================
# Testbench around stand-ins
# ==============================================================================

# Outputs at their reset values, with some fine_code bits unknown before and
# after the release
STAND_IN = """`timescale 1ns / 1ps
module clockgen_ctrl (
  input  logic clk, rst_n, bb, fd, div_tap, warm_start, hold_acquisition, hold_open,
  input  logic psel, penable, pwrite,
  input  logic [3:0] preset_band, input logic [7:0] preset_fine,
  input  logic [5:0] paddr, input logic [15:0] pwdata,
  output logic [15:0] prdata, output logic [13:0] band, output logic [14:0] fseg,
  output logic [15:0] funit, output logic [31:0] prop, output logic osc_en,
  output logic [1:0] state, output logic gear, lock, cal_fail, freq_flag,
  output logic [3:0] wire_count, output logic [7:0] fine_code, output logic [5:0] prop_code
);
  assign {prdata, band, fseg, funit, prop, state, gear, lock, cal_fail, freq_flag} = '0;
  assign osc_en     = rst_n;
  assign wire_count = 4'd7;
  assign prop_code  = 6'd16;
  assign fine_code  = rst_n ? LATE : EARLY;
  always @(negedge clk)
    if (rst_n === 1'b1 && $isunknown(bb) && REPORTS)
      $error("unknown decision input bb %b", bb);
endmodule
"""


def stand_in(folder, early, late, reports=True):
    def code(unknown):
        return "8'b1" + "0" * (7 - unknown) + "x" * unknown
    path = folder / "stand_in.sv"
    path.write_text(STAND_IN.replace("LATE", code(late)).replace("EARLY", code(early))
                    .replace("REPORTS", "1" if reports else "0"))
    return path


@pytest.mark.parametrize("early, late, expected", [(5, 2, 5), (2, 5, 5), (0, 0, 0)])
def test_largest_count_in_either_order(tmp_path, early, late, expected):
    assert reset.measure(tmp_path, [stand_in(tmp_path, early, late)]) == expected


def test_silent_logic_fails(tmp_path):
    with pytest.raises(ResetBenchError, match="was not reported"):
        reset.measure(tmp_path, [stand_in(tmp_path, 0, 0, reports=False)])


# ==============================================================================
# Whole bench on the project's logic
# ==============================================================================

def test_bench_on_the_logic(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = reset.main()
    captured = capsys.readouterr()
    assert status == 0, captured.err
    assert re.fullmatch(r"unknown_outputs = \d+\n", captured.out), captured.out
    assert (tmp_path / "run.log").is_file()
