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
                       f"gate_current_ua_b{band:02d}": 2.0, f"gate_loss_uw_b{band:02d}": 0.1,
                       f"device_vgs_b{band:02d}": 1.1, f"device_vgd_b{band:02d}": 1.2,
                       f"device_vds_b{band:02d}": 1.0, f"device_vgb_b{band:02d}": 0.9,
                       f"device_vdb_b{band:02d}": 1.6, f"device_vsb_b{band:02d}": 1.5})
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


# |Vgs|, |Vgd|, |Vds| and |Vgb| of band 4; the junctions' 1.6 V stays out
@pytest.mark.parametrize("pairs", [(1.25, 0.9, 1.1, 1.0), (1.1, 0.9, 1.25, 1.0), (1.0, 0.9, 1.1, 1.25)])
def test_device_column_takes_the_largest_pair(tmp_path, pairs):
    low = [3.95 + 0.04 * band for band in range(osc_tables.BANDS)]
    values = band_values(low, [value + 0.1 for value in low])
    values.update({f"device_{pair}_b04": volts for pair, volts in zip(("vgs", "vgd", "vds", "vgb"), pairs)})
    _, second = osc_tables.corner_tables(osc_tables.figures(write_log(tmp_path / "run", values)))
    assert second.splitlines()[6].split(" | ")[-1].rstrip(" |") == "1.250"
    assert second.splitlines()[7].split(" | ")[-1].rstrip(" |") == "1.200"


@pytest.mark.parametrize("name", ["device_vds_b09", "device_vgb_b09"])
def test_missing_device_figure_fails(tmp_path, name):
    low = [3.95 + 0.04 * band for band in range(osc_tables.BANDS)]
    values = band_values(low, [value + 0.1 for value in low])
    del values[name]
    with pytest.raises(SystemExit):
        osc_tables.corner_tables(osc_tables.figures(write_log(tmp_path / "run", values)))


def test_budgets_list_every_device_pair():
    names = {name for name, _, _ in osc_tables.BUDGETS}
    assert {f"device_{pair}_max" for pair in ("vgs", "vgd", "vds", "vgb", "vdb", "vsb")} <= names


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
