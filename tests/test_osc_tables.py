"""Known-answer and bad-input cases of benches/osc_tables.py."""

import pytest

from benches import osc_tables


def write_log(folder, values):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in values.items()))
    return folder


def band_values(low, high):
    values = {}
    for band in range(osc_tables.BANDS):
        values.update({f"f_b{band:02d}_c000_ghz": low[band], f"f_b{band:02d}_c255_ghz": high[band],
                       f"startup_b{band:02d}_ns": 0.5, f"swing_b{band:02d}_v": 1.0,
                       f"startup_growth_b{band:02d}": 3.0, f"q_ring_b{band:02d}": 10.0,
                       f"q_loaded_b{band:02d}": 8.0, f"q_b{band:02d}": 8.0,
                       f"strip_min_v_b{band:02d}": 0.9, f"strip_max_v_b{band:02d}": 1.5,
                       f"gate_current_ua_b{band:02d}": 2.0, f"gate_loss_uw_b{band:02d}": 0.1})
    return values


def test_step_is_centre_over_the_band_below(tmp_path):
    # centres 4.00 then 4.04 GHz: a step of 1.00 %, and a span of 100 MHz
    low = [3.95 + 0.04 * band for band in range(osc_tables.BANDS)]
    high = [value + 0.1 for value in low]
    values = osc_tables.figures(write_log(tmp_path / "run", band_values(low, high)))
    first, _ = osc_tables.corner_tables(values)
    rows = first.splitlines()
    assert rows[2].split(" | ")[3] == "100.0"
    assert rows[2].split(" | ")[4] == "–"
    assert rows[3].split(" | ")[4] == "1.00"


def test_step_sign_follows_a_falling_band(tmp_path):
    low = [3.95 - 0.04 * band for band in range(osc_tables.BANDS)]
    high = [value + 0.1 for value in low]
    values = osc_tables.figures(write_log(tmp_path / "run", band_values(low, high)))
    first, _ = osc_tables.corner_tables(values)
    assert first.splitlines()[3].split(" | ")[4].startswith("-")


def test_missing_log_fails(tmp_path):
    with pytest.raises(SystemExit):
        osc_tables.figures(tmp_path)


def test_garbled_value_fails(tmp_path):
    folder = write_log(tmp_path / "run", {"ring_q": "eleven"})
    with pytest.raises(SystemExit):
        osc_tables.figures(folder)


def test_missing_figure_fails(tmp_path):
    folder = write_log(tmp_path / "run", {"ring_q": 11.0})
    with pytest.raises(SystemExit):
        osc_tables.value(osc_tables.figures(folder), "cover_min_ghz", "{:.4f}")
