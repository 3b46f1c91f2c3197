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


ISF_RUN = {"isf_settled_ns": 6.24379, "isf_h1_fs_per_fc": 22.1861, "isf_dc_fs_per_fc": -0.0168219,
           "isf_h2_fs_per_fc": 0.0700719, "isf_h3_fs_per_fc": 2.62287, "isf_even_ratio": 0.00315837,
           "isf_residual_fs_per_fc": 0.116377, "isf_cm_dc_fs_per_fc": 7.23432, "isf_cm_h2_fs_per_fc": 2.01053,
           "cpu_isf_s": 232.757, "cpu_isf_kick_s": 207.492, "cpu_total_s": 1429.3}


def noise_run(folder, **changes):
    values = {key: 1.0 for _, _, key in model_tables.JITTER}
    for _, keys, _, _ in model_tables.NOISE:
        values.update({key: 1.0 for key in ((keys,) if isinstance(keys, str) else keys)})
    values.update(ISF_RUN)
    values.update(changes)
    return model_tables.figures(write_log(folder, values))


def noise_rows(runs):
    _, noise = model_tables.jitter_tables(runs)
    cells = [line.removeprefix("| ").removesuffix(" |").split(" | ") for line in noise.splitlines()[2:]]
    return {name: row for name, *row in cells}


def test_isf_rows_known_answer(tmp_path):
    rows = noise_rows([noise_run(tmp_path / name) for name in model_tables.CORNERS])
    assert rows["First run's period settled within 0.05 ps (model.isf_settled_ns)"][0] == "6.24 ns"
    assert rows["Differential ISF, fundamental (model.isf_h1_fs_per_fc)"][0] == "22.19 fs/fC"
    # the DC term keeps its sign and the third decimal, where the old row showed -0.02
    assert rows["Differential ISF, DC term (model.isf_dc_fs_per_fc)"][0] == "-0.017 fs/fC"
    assert rows["Differential ISF, second harmonic (model.isf_h2_fs_per_fc)"][0] == "0.070 fs/fC"
    assert rows["Differential ISF, third harmonic (model.isf_h3_fs_per_fc)"][0] == "2.62 fs/fC"
    assert rows["Largest even term over the fundamental, bound 2 % (model.isf_even_ratio)"][0] == "0.32 %"
    assert rows["Differential ISF, fit residual (model.isf_residual_fs_per_fc)"][0] == "0.116 fs/fC"
    assert rows["Common-mode ISF, DC term (model.isf_cm_dc_fs_per_fc)"][0] == "7.23 fs/fC"
    assert rows["Common-mode ISF, second harmonic (model.isf_cm_h2_fs_per_fc)"][0] == "2.01 fs/fC"
    assert rows["CPU of the two ISF runs (model.cpu_isf_s + model.cpu_isf_kick_s)"][0] == "440 s"
    assert not any("DC value" in name for name in rows)


def test_isf_rows_keep_the_corners_apart(tmp_path):
    runs = [noise_run(tmp_path / "typ", isf_even_ratio=0.0031, cpu_isf_s=100.0, cpu_isf_kick_s=20.0),
            noise_run(tmp_path / "slow", isf_even_ratio=0.0052, cpu_isf_s=20.0, cpu_isf_kick_s=100.0),
            noise_run(tmp_path / "fast", isf_even_ratio=0.0205, cpu_isf_s=300.0, cpu_isf_kick_s=0.0)]
    rows = noise_rows(runs)
    assert rows["Largest even term over the fundamental, bound 2 % (model.isf_even_ratio)"] == \
        ["0.31 %", "0.52 %", "2.05 %"]
    assert rows["CPU of the two ISF runs (model.cpu_isf_s + model.cpu_isf_kick_s)"] == ["120 s", "120 s", "300 s"]


@pytest.mark.parametrize("missing", ["cpu_isf_s", "cpu_isf_kick_s", "isf_h1_fs_per_fc", "isf_even_ratio"])
def test_isf_row_without_its_figure_fails(tmp_path, missing):
    run = noise_run(tmp_path / "run")
    del run[0][missing]
    with pytest.raises(SystemExit):
        model_tables.jitter_tables([run, run, run])
