"""Known-answer and bad-input cases of benches/model_tables.py."""

import pytest

from benches import model_tables

CASES = ("cold start, worst of 240: band 14, start    -500 ps: locked at 9.328 us in band 7\n"
         "start grid, worst of 102: start +20 ps, offset -2 ps: settled 38 cycles\n"
         "band-edge drift, worst of 28: band 9 to 10: largest |e| 11.6 ps\n")


def write_log(folder, values, cases=CASES):
    folder.mkdir(parents=True, exist_ok=True)
    text = "".join(f"{name} = {value}\n" for name, value in values.items()) + cases
    (folder / "command.log").write_text(text)
    return folder


def test_share_and_percent_scaling(tmp_path):
    values, cases = model_tables.figures(write_log(tmp_path / "run", {"rj_ps": 0.7139,
                                                                      "osc_cm_share": 0.0958}))
    assert model_tables.value(values, "rj_ps", "{:.3f} ps") == "0.714 ps"
    assert model_tables.value(values, "osc_cm_share", "{:.1f} %", 100) == "9.6 %"
    # white space inside a case line is folded, so the table cell reads as one line
    assert model_tables.case(cases, "cold start") == "band 14, start -500 ps: locked at 9.328 us in band 7"


def test_corners_keep_their_order(tmp_path):
    runs = [model_tables.figures(write_log(tmp_path / name, {"rj_ps": rj}))
            for name, rj in (("typ", 0.7), ("slow", 0.6), ("fast", 0.8))]
    row = [model_tables.value(values, "rj_ps", "{:.1f}") for values, _ in runs]
    assert row == ["0.7", "0.6", "0.8"]


def test_missing_log_fails(tmp_path):
    with pytest.raises(SystemExit):
        model_tables.figures(tmp_path)


def test_garbled_value_fails(tmp_path):
    with pytest.raises(SystemExit):
        model_tables.figures(write_log(tmp_path / "run", {"rj_ps": "n/a"}))


def test_missing_figure_or_case_fails(tmp_path):
    values, cases = model_tables.figures(write_log(tmp_path / "run", {"rj_ps": 0.7}, cases=""))
    with pytest.raises(SystemExit):
        model_tables.value(values, "coldstart_us", "{:.2f}")
    with pytest.raises(SystemExit):
        model_tables.case(cases, "cold start")
