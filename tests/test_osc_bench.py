# ------------------------------------------------------------------------------
# test_osc_bench.py      Device voltages and decks of the oscillator bench
# ------------------------------------------------------------------------------

import os
import pathlib

import numpy as np
import pytest

from benches import osc
from model.measure import MeasurementError

TIME = np.linspace(0, 2e-9, 801)
PHASE = 2 * np.pi * 4e9 * TIME


def sine(mean, amplitude, shift=0.0):
    return mean + amplitude * np.sin(PHASE + shift)


# ==============================================================================
# Device voltages
# ==============================================================================

def test_device_voltages_known_pairs():
    # gate held at 1.0 V, source 0.2 V peak about 0, drain 0.3 V peak about
    # 0.5 V in antiphase, bulk on ground: |Vgs| 1.2, |Vgd| 0.8, |Vds| 1.0,
    # |Vgb| 1.0, |Vdb| 0.8, |Vsb| 0.2
    waves = {"d": sine(0.5, 0.3, np.pi), "g": np.full(TIME.size, 1.0), "s": sine(0.0, 0.2)}
    worst = osc.device_voltages(waves, [("m1", "d", "g", "s", "0")])
    assert worst["vgs"][0] == pytest.approx(1.2, abs=1e-3)
    assert worst["vgd"][0] == pytest.approx(0.8, abs=1e-3)
    assert worst["vds"][0] == pytest.approx(1.0, abs=1e-3)
    assert worst["vgb"][0] == pytest.approx(1.0, abs=1e-3)
    assert worst["vdb"][0] == pytest.approx(0.8, abs=1e-3)
    assert worst["vsb"][0] == pytest.approx(0.2, abs=1e-3)
    assert {name for _, name in worst.values()} == {"m1"}


def test_device_voltages_gate_to_bulk_above_the_rest():
    # a clock-pair gate at 0.9 V with 0.4 V of swing over a 0.2 V tail and a
    # 1.0 V drain: |Vgb| 1.3 against |Vgs| 1.1, |Vgd| 0.5 and |Vdb| 1.0
    waves = {"d": np.full(TIME.size, 1.0), "g": sine(0.9, 0.4), "s": np.full(TIME.size, 0.2)}
    worst = osc.device_voltages(waves, [("mck", "d", "g", "s", "0")])
    assert worst["vgb"][0] == pytest.approx(1.3, abs=1e-3)
    assert worst["vgs"][0] == pytest.approx(1.1, abs=1e-3)
    assert worst["vgd"][0] == pytest.approx(0.5, abs=1e-3)
    assert worst["vdb"][0] == pytest.approx(1.0, abs=1e-3)
    assert worst["vsb"][0] == pytest.approx(0.2, abs=1e-3)


def test_device_voltages_sign_free_ground_and_well():
    # a PMOS at rest: gate on ground, source and well 1.2 V, drain 0.3 V
    waves = {"d": np.full(TIME.size, 0.3), "s": np.full(TIME.size, 1.2), "w": np.full(TIME.size, 1.2)}
    worst = osc.device_voltages(waves, [("mp", "d", "0", "s", "w")])
    assert worst["vgs"][0] == pytest.approx(1.2)
    assert worst["vgd"][0] == pytest.approx(0.3)
    assert worst["vds"][0] == pytest.approx(0.9)
    assert worst["vgb"][0] == pytest.approx(1.2)
    assert worst["vdb"][0] == pytest.approx(0.9)
    assert worst["vsb"][0] == pytest.approx(0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_device_voltages_worst_in_both_orders(order):
    waves = {"a": sine(0.6, 0.4), "b": sine(0.6, 0.4, np.pi), "g": np.zeros(TIME.size),
             "c": sine(0.6, 0.2), "e": sine(0.6, 0.2, np.pi)}
    table = [("wide", "a", "g", "b", "0"), ("narrow", "c", "g", "e", "0")][::order]
    worst = osc.device_voltages(waves, table)
    assert worst["vds"] == (pytest.approx(0.8, abs=1e-3), "wide")
    assert worst["vgs"] == (pytest.approx(1.0, abs=1e-3), "wide")
    assert worst["vgd"] == (pytest.approx(1.0, abs=1e-3), "wide")
    assert worst["vdb"] == (pytest.approx(1.0, abs=1e-3), "wide")


@pytest.mark.parametrize("order", [1, -1])
def test_device_voltages_gate_to_bulk_worst_in_both_orders(order):
    # same gate and channel, bulks 1.2 and 0.7 V apart from the gate
    waves = {"d": np.full(TIME.size, 0.6), "g": sine(0.8, 0.4), "s": np.full(TIME.size, 0.6),
             "low": np.full(TIME.size, 0.0), "mid": np.full(TIME.size, 0.5)}
    table = [("far", "d", "g", "s", "low"), ("near", "d", "g", "s", "mid")][::order]
    worst = osc.device_voltages(waves, table)
    assert worst["vgb"] == (pytest.approx(1.2, abs=1e-3), "far")
    assert worst["vsb"] == (pytest.approx(0.6, abs=1e-3), "far")


def test_device_voltages_rejects_bad_input():
    good = {"d": sine(0.5, 0.1), "g": np.ones(TIME.size), "s": np.zeros(TIME.size), "b": np.zeros(TIME.size)}
    with pytest.raises(MeasurementError):
        osc.device_voltages(good, [])
    with pytest.raises(MeasurementError):
        osc.device_voltages(good, [("m1", "d", "gate", "s", "b")])
    with pytest.raises(MeasurementError):
        osc.device_voltages(good, [("m1", "d", "g", "s", "well")])
    with pytest.raises(MeasurementError):
        osc.device_voltages(good, [("m1", "d", "g", "s")])
    with pytest.raises(MeasurementError):
        osc.device_voltages({**good, "g": np.full(TIME.size, np.nan)}, [("m1", "d", "g", "s", "b")])
    with pytest.raises(MeasurementError):
        osc.device_voltages({**good, "b": np.full(TIME.size, np.nan)}, [("m1", "d", "g", "s", "b")])
    with pytest.raises(MeasurementError):
        osc.device_voltages({**good, "s": np.zeros(10)}, [("m1", "d", "g", "s", "b")])


# the device files span 9 to 12 ns, a third of it before the settled span
DEVICE_TIME = 9e-9 + 1.5 * TIME


def write_devices(path, nets, waves):
    columns = []
    for net in nets:
        columns += [DEVICE_TIME, waves[net]]
    np.savetxt(path, np.column_stack(columns))


def write_both(folder, count, nets, waves, high=None):
    """Device files of both fine codes of a band, the second with high's waves if given."""
    write_devices(folder / f"devices_b{count:02d}_c000.dat", nets, waves)
    write_devices(folder / f"devices_b{count:02d}_c255.dat", nets, high or waves)


def test_device_figures_reads_its_file(tmp_path):
    table = [("m1", "x.d", "x.g", "0", "0"), ("m2", "x.d", "0", "x.s", "x.w")]
    # the start's 2 V before the settled span is left out
    drain = np.where(DEVICE_TIME < 10e-9, 2.0, sine(0.6, 0.5))
    waves = {"x.d": drain, "x.g": np.full(TIME.size, 1.2), "x.s": np.full(TIME.size, 0.1),
             "x.w": np.full(TIME.size, -0.2)}
    write_both(tmp_path, 3, osc.device_nets(table), waves)
    figures, names = {}, []
    osc.device_figures(tmp_path, 3, table, figures, names)
    assert figures["device_vgs_b03"] == pytest.approx(1.2, abs=1e-3)
    assert figures["device_vgd_b03"] == pytest.approx(1.1, abs=1e-3)
    assert figures["device_vds_b03"] == pytest.approx(1.1, abs=1e-3)
    assert figures["device_vgb_b03"] == pytest.approx(1.2, abs=1e-3)
    assert figures["device_vdb_b03"] == pytest.approx(1.3, abs=1e-3)
    assert figures["device_vsb_b03"] == pytest.approx(0.3, abs=1e-3)
    assert any("vds" in line and "m1" in line for line in names)
    assert any("vdb" in line and "m2" in line for line in names)


def test_device_figures_keeps_core_and_divider_apart(tmp_path):
    table = [("core.m1", "x.d", "x.g", "0", "0"), ("cml_div2.m2", "x.d", "0", "x.s", "0")]
    waves = {"x.d": sine(0.6, 0.5), "x.g": np.full(TIME.size, 1.3), "x.s": np.full(TIME.size, 0.1)}
    write_both(tmp_path, 0, osc.device_nets(table), waves)
    figures = {"device_v_div_max": 1.15}
    osc.device_figures(tmp_path, 0, table, figures, [])
    assert figures["device_v_core_max"] == pytest.approx(1.3, abs=1e-3)
    assert figures["device_v_div_max"] == pytest.approx(1.15, abs=1e-3)
    assert figures["device_vgs_b00"] == pytest.approx(1.3, abs=1e-3)


def test_device_figures_cell_maxima_take_gate_to_bulk_not_junctions(tmp_path):
    # core: gate 1.25 V over a 0.2 V source, -0.1 V well: |Vgb| 1.35 leads
    # divider: drain 1.5 V on a grounded bulk, gate and source 0.5 V: only
    # the junction reaches 1.5 V, so the divider's figure is |Vds| 1.0
    table = [("core.m1", "x.s", "x.g", "x.s", "x.w"), ("cml_div2.m2", "y.d", "y.g", "y.g", "0")]
    waves = {"x.g": np.full(TIME.size, 1.25), "x.s": np.full(TIME.size, 0.2), "x.w": np.full(TIME.size, -0.1),
             "y.d": np.full(TIME.size, 1.5), "y.g": np.full(TIME.size, 0.5)}
    write_both(tmp_path, 0, osc.device_nets(table), waves)
    figures = {}
    osc.device_figures(tmp_path, 0, table, figures, [])
    assert figures["device_v_core_max"] == pytest.approx(1.35, abs=1e-3)
    assert figures["device_v_div_max"] == pytest.approx(1.0, abs=1e-3)
    assert figures["device_vdb_b00"] == pytest.approx(1.5, abs=1e-3)


def test_device_figures_rejects_missing_and_garbled(tmp_path):
    table = [("m1", "x.d", "x.g", "0", "0")]
    with pytest.raises(MeasurementError):
        osc.device_figures(tmp_path, 0, table, {}, [])
    # code 255 missing
    waves = {"x.d": np.ones(TIME.size), "x.g": np.ones(TIME.size)}
    write_devices(tmp_path / "devices_b00_c000.dat", ["x.d", "x.g"], waves)
    with pytest.raises(MeasurementError):
        osc.device_figures(tmp_path, 0, table, {}, [])
    (tmp_path / "devices_b00_c255.dat").write_text("0 1 0\n1e-9 garbled 1e-9\n")
    with pytest.raises(MeasurementError):
        osc.device_figures(tmp_path, 0, table, {}, [])
    # one net short of the table
    np.savetxt(tmp_path / "devices_b00_c255.dat", np.column_stack([DEVICE_TIME, np.ones(TIME.size)]))
    with pytest.raises(MeasurementError):
        osc.device_figures(tmp_path, 0, table, {}, [])
    # no sample in the settled span
    np.savetxt(tmp_path / "devices_b00_c255.dat",
               np.column_stack([TIME, np.ones(TIME.size), TIME, np.ones(TIME.size)]))
    with pytest.raises(MeasurementError):
        osc.device_figures(tmp_path, 0, table, {}, [])
    # bulk net missing from the file
    table = [("m1", "x.d", "x.g", "0", "x.w")]
    write_both(tmp_path, 0, ["x.d", "x.g"], waves)
    with pytest.raises(MeasurementError):
        osc.device_figures(tmp_path, 0, table, {}, [])


@pytest.mark.parametrize("order", [(1.3, 1.1), (1.1, 1.3)])
def test_device_figures_take_the_worse_code_in_both_orders(tmp_path, order):
    table = [("core.m1", "x.d", "x.g", "0", "0")]
    low, high = ({"x.d": np.full(TIME.size, 0.2), "x.g": np.full(TIME.size, gate)} for gate in order)
    write_both(tmp_path, 2, osc.device_nets(table), low, high)
    figures = {}
    osc.device_figures(tmp_path, 2, table, figures, [])
    assert figures["device_vgs_b02"] == pytest.approx(1.3, abs=1e-3)
    assert figures["device_v_core_max"] == pytest.approx(1.3, abs=1e-3)


def band_figures(rated, junction):
    figures = {}
    for count in range(osc.BANDS):
        figures.update({f"device_{pair}_b{count:02d}": rated for pair in osc.RATED})
        figures.update({f"device_{pair}_b{count:02d}": junction for pair in osc.JUNCTIONS})
    return figures


@pytest.mark.parametrize("band", [0, 14])
def test_device_maxima_take_gate_to_bulk(band):
    figures = band_figures(1.0, 0.5)
    figures[f"device_vgb_b{band:02d}"] = 1.31
    osc.device_maxima(figures)
    assert figures["device_vgb_max"] == pytest.approx(1.31)
    assert figures["device_v_max"] == pytest.approx(1.31)


def test_device_maxima_leave_junctions_out():
    figures = band_figures(1.0, 0.5)
    figures["device_vdb_b07"] = 1.6
    figures["device_vsb_b03"] = 1.4
    osc.device_maxima(figures)
    assert figures["device_vdb_max"] == pytest.approx(1.6)
    assert figures["device_vsb_max"] == pytest.approx(1.4)
    assert figures["device_v_max"] == pytest.approx(1.0)


def test_device_maxima_fail_on_a_missing_band():
    figures = band_figures(1.0, 0.5)
    del figures["device_vgb_b11"]
    with pytest.raises(MeasurementError):
        osc.device_maxima(figures)


# ==============================================================================
# Device table against the schematics
# ==============================================================================

def kit_inverters():
    """Each sg13g2_inv cell's devices as (suffix, d, g, s, b) in its pins'
    order, read from the kit's SPICE library."""
    library = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"),
                           "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    cells, pins = {}, None
    for line in library.read_text().splitlines():
        fields = line.split()
        if fields[:1] == [".subckt"] and fields[1].startswith("sg13g2_inv_"):
            name, pins = fields[1], fields[2:]
            cells[name] = []
        elif fields[:1] == [".ends"]:
            pins = None
        elif pins is not None and len(fields) >= 6 and fields[5].startswith("sg13_lv_"):
            suffix = "n" if fields[5].endswith("nmos") else "p"
            cells[name].append((suffix, *(pins.index(net) for net in fields[1:5])))
    assert cells, "no sg13g2_inv cell in the kit library"
    return cells


def schematic_devices():
    """(d, g, s, b) of every sg13_lv device and kit inverter in swo_core.sp."""
    cells = kit_inverters()
    found = {}
    for line in (osc.ROOT / "analog" / "swo_core.sp").read_text().splitlines():
        fields = line.split("$")[0].split()
        if len(fields) >= 6 and fields[5].startswith("sg13_lv_"):
            found[fields[0]] = tuple(fields[1:5])
        elif len(fields) >= 6 and fields[5].startswith("sg13g2_inv_"):
            for suffix, *terminals in cells[fields[5]]:
                found[f"{fields[0]}.{suffix}"] = tuple(fields[1 + index] for index in terminals)
    return found


def test_core_devices_match_the_schematic():
    table = {name: tuple(terminals) for name, *terminals in osc.core_devices()}
    assert table == schematic_devices()


def test_core_bulks_are_the_wells():
    table = {name: bulk for name, _, _, _, bulk in osc.core_devices()}
    assert table["xmpp"] == table["xmpn"] == "top"
    assert table["xmtop"] == "vdd_osc"
    assert table["xdrv_fseg3.p"] == "vbank"
    assert table["xdrv_band4c.p"] == "vmid"
    assert table["xdrv_band4b.p"] == "vdd"
    assert table["xmsw4"] == table["xcprop9n"] == table["xdrv_band4b.n"] == "vss"


def test_divider_pair_matches_the_schematic():
    found = {}
    for line in (osc.ROOT / "analog" / "cml_div2.sp").read_text().splitlines():
        fields = line.split("$")[0].split()
        if len(fields) >= 6 and fields[5].startswith("sg13_lv_"):
            found[fields[0]] = tuple(fields[1:5])
    for name, *terminals in osc.DIVIDER_PAIR:
        assert found[name] == tuple(terminals)
    assert {found[name][1] for name, *_ in osc.DIVIDER_PAIR} == {"clk", "clkb"}


def test_core_nets_map_ports_and_inner_nets():
    assert osc.core_net("p") == "p"
    assert osc.core_net("band3") == "c_band3"
    assert osc.core_net("fseg9") == "c_fine_high"
    assert osc.core_net("prop2") == "c_prop_low"
    assert osc.core_net("osc_en") == "c_enable"
    assert osc.core_net("vdd") == "vcore"
    assert osc.core_net("vdd_osc") == "vcore"
    assert osc.core_net("vss") == "0"
    assert osc.core_net("bandb3") == "xosc.xcore.bandb3"
    assert osc.core_net("vmid") == "xosc.xcore.vmid"
    assert osc.core_net("top") == "xosc.xcore.top"
    assert osc.core_net("vbank") == "xosc.xcore.vbank"


def test_device_table_carries_five_terminals():
    table = osc.device_table()
    assert all(len(device) == 5 for device in table)
    bulks = {name: bulk for name, _, _, _, bulk in table}
    assert bulks["core.xmpp"] == "xosc.xcore.top"
    assert bulks["cml_div2.xm_ck_m"] == "0"


# ==============================================================================
# Schematic deck
# ==============================================================================

def test_probed_core_adds_one_sense_source_a_switch():
    text = osc.probed_core()
    assert ".subckt swo_core_probed" in text and ".subckt swo_probed" in text
    for k in range(osc.STRIPS):
        assert f"vsense{k} swb{k} sws{k} dc 0" in text
        switch = next(line for line in text.splitlines() if line.startswith(f"xmsw{k} "))
        assert switch.split()[1:4] == [f"swa{k}", f"gate{k}", f"sws{k}"]
    assert "vsense" not in (osc.ROOT / "analog" / "swo_core.sp").read_text()


def test_probed_core_fails_on_a_missing_switch(tmp_path, monkeypatch):
    (tmp_path / "analog").mkdir()
    core = (osc.ROOT / "analog" / "swo_core.sp").read_text()
    kept = "\n".join(line for line in core.splitlines() if not line.startswith("xmsw5 "))
    (tmp_path / "analog" / "swo_core.sp").write_text(kept)
    (tmp_path / "analog" / "swo.sp").write_text((osc.ROOT / "analog" / "swo.sp").read_text())
    monkeypatch.setattr(osc, "ROOT", tmp_path)
    with pytest.raises(MeasurementError):
        osc.probed_core()


def test_read_pair_takes_the_value_columns(tmp_path):
    (tmp_path / "pair.dat").write_text("1.2 0.030 1.2 0.031 1.2 0.020 1.2 0.021\n")
    assert osc.read_pair(tmp_path / "pair.dat") == pytest.approx([0.030, 0.031, 0.020, 0.021])


def test_read_pair_rejects_bad_input(tmp_path):
    with pytest.raises(MeasurementError):
        osc.read_pair(tmp_path / "missing.dat")
    (tmp_path / "short.dat").write_text("1.2 0.030 1.2 0.031 1.2 0.020\n")
    with pytest.raises(MeasurementError):
        osc.read_pair(tmp_path / "short.dat")
    (tmp_path / "two.dat").write_text("1.2 0.03 1.2 0.03 1.2 0.02 1.2 0.02\n1.2 0.03 1.2 0.03 1.2 0.02 1.2 0.02\n")
    with pytest.raises(MeasurementError):
        osc.read_pair(tmp_path / "two.dat")
    (tmp_path / "nan.dat").write_text("1.2 nan 1.2 0.031 1.2 0.020 1.2 0.021\n")
    with pytest.raises(MeasurementError):
        osc.read_pair(tmp_path / "nan.dat")


# ==============================================================================
# Settled band ends
# ==============================================================================

def write_tank(path, hertz, pull=0.0, tau=1e-9):
    """p - n of a tank settling to hertz, pulled by pull Hz with time constant tau."""
    time = np.linspace(0.0, osc.SETTLE_STOP, 4801)
    phase = 2 * np.pi * (hertz * time - pull * tau * (1 - np.exp(-time / tau)))
    np.savetxt(path, np.column_stack([time, np.sin(phase), time, np.full(time.size, -3e-3)]))
    return path


def test_settled_pair_gives_both_ends_and_the_unit(tmp_path):
    low = write_tank(tmp_path / "tran_low.dat", 3.9e9, pull=20e6)
    high = write_tank(tmp_path / "tran_high.dat", 4.0e9, pull=20e6)
    (f_low, f_high), unit = osc.settled_pair(low, high, 255)
    assert f_low == pytest.approx(3.9e9, rel=2e-5) and f_high == pytest.approx(4.0e9, rel=2e-5)
    assert unit == pytest.approx(100e6 / 255, rel=2e-3)


def test_settled_pair_refuses_swapped_ends_and_a_tank_still_pulling(tmp_path):
    low = write_tank(tmp_path / "tran_low.dat", 3.9e9)
    high = write_tank(tmp_path / "tran_high.dat", 4.0e9)
    with pytest.raises(MeasurementError):
        osc.settled_pair(high, low, 255)
    slow = write_tank(tmp_path / "tran_slow.dat", 4.0e9, pull=100e6, tau=6e-9)
    with pytest.raises(MeasurementError, match="not settled"):
        osc.settled_pair(low, slow, 255)
    with pytest.raises(MeasurementError):
        osc.settled_pair(low, tmp_path / "missing.dat", 255)


def test_bench_arguments_take_only_bands():
    assert osc.arguments([]) is False
    assert osc.arguments(["--bands"]) is True
    with pytest.raises(SystemExit):
        osc.arguments(["--band"])
    with pytest.raises(SystemExit):
        osc.arguments(["--bands", "extra"])
