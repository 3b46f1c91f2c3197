# ------------------------------------------------------------------------------
# test_model_bench.py      Block fits and model boundary of the model bench
# ------------------------------------------------------------------------------

import collections
import math
import types

import numpy as np
import pytest

from benches import model_bench as bench
from model.block_fit import code_gains, retiming_delays, slip_boundaries
from model.measure import MeasurementError

PS = 1e-12
NS = 1e-9
VDD = 1.2

LOW = 3.5763e9 + 50e6 * np.arange(15)
HIGH = LOW + 255 * 0.47e6


# ==============================================================================
# Code gains
# ==============================================================================

def test_code_gains_known_answer():
    preset = 3.9987e9
    fine = preset + 16 * 0.4758e6
    prop = fine + 16 * 0.2259e6
    fine_unit, prop_unit = code_gains(preset, fine, prop, 16, 16)
    assert fine_unit == pytest.approx(0.4758e6, rel=1e-6)
    assert prop_unit == pytest.approx(0.2259e6, rel=1e-6)


def test_code_gains_uses_each_step():
    fine_unit, prop_unit = code_gains(4e9, 4e9 + 8e6, 4e9 + 12e6, 16, 8)
    assert fine_unit == pytest.approx(0.5e6) and prop_unit == pytest.approx(0.5e6)


@pytest.mark.parametrize("preset, fine, prop", [
    (4.0e9, 4.0e9 - 7.5e6, 4.0e9),              # fine bank lowers the frequency
    (4.0e9, 4.0e9 + 7.5e6, 4.0e9 + 3.0e6),      # proportional bank lowers it
    (4.0e9, 4.0e9 + 7.5e6, np.nan),
    (4.0e9, None, 4.0e9),
    (True, 4.0e9, 4.0e9),
])
def test_code_gains_refuses_wrong_signs_and_garbage(preset, fine, prop):
    with pytest.raises(MeasurementError):
        code_gains(preset, fine, prop, 16, 16)


# ==============================================================================
# Divider retiming
# ==============================================================================

CLOCK_HIGH  = 1.97 * NS
CLOCK_LOW   = 2.03 * NS
STAGE_RISE  = 309 * PS
STAGE_FALL  = 289 * PS
FLOP_RISE   = 347 * PS
FLOP_FALL   = 266 * PS


def ramp(time, rises, falls, edge=30 * PS):
    """Logic wave with linear edges centred on the given crossings."""
    marks = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    wave = np.full(time.shape, 0.0 if marks[0][1] else VDD)
    for when, level in marks:
        share = np.clip((time - when) / edge + 0.5, 0, 1)
        wave = np.where(time >= when - edge / 2, VDD * (share if level else 1 - share), wave)
    return wave


def chain(stage=(STAGE_RISE, STAGE_FALL), flop=(FLOP_RISE, FLOP_FALL), flop_on_fall=True):
    """div250, div125 and div125q with the given delays, 0 to 20 ns."""
    time = np.arange(0, 20 * NS, 0.5 * PS)
    clock_rises = 1.0 * NS + (CLOCK_HIGH + CLOCK_LOW) * np.arange(5)
    clock_falls = clock_rises + CLOCK_HIGH
    div125_rises = clock_rises[0::2] + stage[0]
    div125_falls = clock_rises[1::2] + stage[1]
    trigger = clock_falls if flop_on_fall else clock_rises
    q_rises = trigger[0::2] + flop[0]
    q_falls = trigger[1::2] + flop[1]
    return (time, ramp(time, clock_rises, clock_falls), ramp(time, div125_rises, div125_falls),
            ramp(time, q_rises, q_falls))


def test_retiming_delays_known_answer():
    time, div250, div125, div125q = chain()
    (stage_rise, stage_fall), (flop_rise, flop_fall) = retiming_delays(
        time, div250, div125, div125q, VDD, 0.5 * NS, 2 * NS)
    assert stage_rise == pytest.approx(STAGE_RISE, abs=0.1 * PS)
    assert stage_fall == pytest.approx(STAGE_FALL, abs=0.1 * PS)
    assert flop_rise == pytest.approx(FLOP_RISE, abs=0.1 * PS)
    assert flop_fall == pytest.approx(FLOP_FALL, abs=0.1 * PS)


def test_retiming_delays_keep_rise_and_fall_apart():
    time, div250, div125, div125q = chain(flop=(FLOP_FALL, FLOP_RISE))
    _, (flop_rise, flop_fall) = retiming_delays(time, div250, div125, div125q, VDD,
                                                0.5 * NS, 2 * NS)
    assert flop_rise == pytest.approx(FLOP_FALL, abs=0.1 * PS)
    assert flop_fall == pytest.approx(FLOP_RISE, abs=0.1 * PS)


def test_flop_on_the_rising_clock_edge_is_refused():
    # each div125q edge then lies a whole clock high time after the last fall
    time, div250, div125, div125q = chain(flop=(FLOP_RISE, FLOP_FALL), flop_on_fall=False)
    with pytest.raises(MeasurementError):
        retiming_delays(time, div250, div125, div125q, VDD, 0.5 * NS, 1.5 * NS)


def test_retiming_delays_refuse_missing_edges():
    time, div250, div125, _ = chain()
    with pytest.raises(MeasurementError, match="div125q"):
        retiming_delays(time, div250, div125, np.zeros_like(time), VDD, 0.5 * NS, 2 * NS)
    with pytest.raises(MeasurementError, match="after the start"):
        retiming_delays(time, div250, div125, div125, VDD, 30 * NS, 2 * NS)
    with pytest.raises(MeasurementError, match="length"):
        retiming_delays(time, div250[:-5], div125, div125, VDD, 0.5 * NS, 2 * NS)
    with pytest.raises(MeasurementError):
        retiming_delays(time, div250, div125, np.where(time > 9 * NS, np.nan, div125),
                        VDD, 0.5 * NS, 2 * NS)


def test_slip_boundaries_known_answer():
    time, _, div125, div125q = chain()
    early, late = slip_boundaries(time, div125, div125q, VDD, 0.5 * NS, 4 * NS)
    assert early == pytest.approx(-(CLOCK_HIGH + FLOP_RISE - STAGE_RISE), abs=0.1 * PS)
    assert late == pytest.approx(CLOCK_LOW + STAGE_RISE - FLOP_FALL, abs=0.1 * PS)


def test_slip_boundaries_follow_the_clock_duty():
    # a longer div250 high time moves both boundaries later by the same amount
    time, _, div125, div125q = chain()
    shifted = np.interp(time - 20 * PS, time, div125q)
    early, late = slip_boundaries(time, div125, shifted, VDD, 0.5 * NS, 4 * NS)
    assert early == pytest.approx(-(CLOCK_HIGH + FLOP_RISE - STAGE_RISE) - 20 * PS, abs=0.1 * PS)
    assert late == pytest.approx(CLOCK_LOW + STAGE_RISE - FLOP_FALL - 20 * PS, abs=0.1 * PS)


def test_slip_boundaries_refuse_a_missing_retimed_edge():
    time, _, div125, _ = chain()
    with pytest.raises(MeasurementError):
        slip_boundaries(time, div125, np.full(time.shape, VDD), VDD, 0.5 * NS, 4 * NS)


# ==============================================================================
# ngspice runs
# ==============================================================================

RC_DECK = """rc divider
v1 a 0 dc 1
r1 a b 1k
r2 b 0 3k
.control
op
wrdata op.dat v(b)
.endc
.end
"""


def test_simulate_runs_a_deck_in_its_own_folder(tmp_path):
    folder, log, seconds = bench.simulate(tmp_path, "rc", RC_DECK, "op.dat")
    assert folder == tmp_path / "rc" and seconds >= 0
    assert float((folder / "op.dat").read_text().split()[1]) == pytest.approx(0.75)
    assert "set num_threads=1" in (folder / ".spiceinit").read_text()


def test_simulate_refuses_a_failed_run(tmp_path):
    deck = RC_DECK.replace("r2 b 0 3k", "x2 b 0 nosuch")
    with pytest.raises(bench.RunError, match="ngspice failed on rc"):
        bench.simulate(tmp_path, "rc", deck, "op.dat")


def test_simulate_refuses_a_missing_output(tmp_path):
    with pytest.raises(bench.RunError, match="wrote no v.dat"):
        bench.simulate(tmp_path, "rc", RC_DECK, "v.dat")


# ==============================================================================
# Figures and the model boundary
# ==============================================================================

PARAMETERS = {
    "t_ref": 8e-9, "band_low": list(LOW), "band_high": list(HIGH), "preset_band": 7,
    "preset_fine": 128, "preset_frequency": 3.9987e9, "fine_unit": 0.4758e6,
    "prop_unit": 0.2259e6, "offset": 3.2e-12, "stage_rise": 309e-12, "stage_fall": 289e-12,
    "dffn_rise": 347e-12, "dffn_fall": 266e-12, "chain_delay": 1.397e-9,
    "fd_early": -2.0116e-9, "fd_late": 2.067e-9,
}


def test_parameter_figures_units():
    figures = bench.parameter_figures(PARAMETERS)
    assert figures["fine_unit_mhz"] == pytest.approx(0.4758)
    assert figures["prop_unit_mhz"] == pytest.approx(0.2259)
    assert figures["offset_ps"] == pytest.approx(3.2)
    assert figures["dffn_delay_ps"] == pytest.approx(306.5)
    assert figures["fd_early_ps"] == pytest.approx(-2011.6)
    assert figures["f_w14_c255_ghz"] == pytest.approx(HIGH[14] / 1e9)
    assert figures["f_w00_c000_ghz"] == pytest.approx(LOW[0] / 1e9)


def test_print_figures_refuses_nan():
    with pytest.raises(MeasurementError, match="offset_ps"):
        bench.print_figures({"fine_unit_mhz": 0.47, "offset_ps": float("nan")})


class LoopError(ValueError):
    pass


class Case(types.SimpleNamespace):
    def describe(self):
        return f"case {self.name}"


def fake_model(monkeypatch, cold=(), grid=(), drift=(), stop=False):
    """Stand-ins for the model modules; returns what the bench passed in."""
    seen = {}

    def loop_parameters(values):
        seen["loop"] = values
        return types.SimpleNamespace(**values)

    def band_table(values):
        seen["table"] = values
        return types.SimpleNamespace(**values)

    def factory(table, t_ref, reset_registers=False):
        return "reset" if reset_registers else "table"

    def cold_start(settings, table, factory):
        seen["cold_factory"] = factory
        if stop:
            raise LoopError("band table cannot hold the target")
        return list(cold)

    loop = types.ModuleType("model.sampled_loop")
    loop.__dict__.update(
        LoopParameters=types.SimpleNamespace(from_mapping=loop_parameters), LoopError=LoopError,
        DECK_DELAY=0.133, COLD_CYCLES=2500, controller_factory=factory,
        cold_start=cold_start, run_grid=lambda settings, table, factory: list(grid),
        band_drift=lambda settings, table, factory: list(drift))
    oscillator = types.ModuleType("model.oscillator_model")
    oscillator.__dict__.update(BandTable=types.SimpleNamespace(from_mapping=band_table),
                               OscillatorError=ValueError)
    monkeypatch.setattr(bench, "sampled_loop", loop)
    monkeypatch.setattr(bench, "oscillator_model", oscillator)
    return seen


COLD = [Case(name="a", lock_time=3.0e-6), Case(name="b", lock_time=7.5e-6),
        Case(name="c", lock_time=5.0e-6)]
GRID = [Case(name="d", settle=21, passed=True), Case(name="e", settle=34, passed=True),
        Case(name="f", settle=45, passed=False)]
DRIFT = [Case(name="g", largest_error=13.0e-12, to_lock=40, flagged=False),
         Case(name="h", largest_error=10.1e-12, to_lock=None, flagged=False)]


@pytest.mark.parametrize("order", [1, -1])
def test_run_model_picks_the_worst_in_either_order(monkeypatch, order):
    fake_model(monkeypatch, COLD[::order], GRID[::order], DRIFT[::order])
    figures, misses = bench.run_model(PARAMETERS)
    assert misses == []
    assert figures["coldstart_us"] == pytest.approx(7.5)
    assert figures["grid_worst_cycles"] == 45
    assert figures["drift_worst_ps"] == pytest.approx(13.0)
    assert figures["coldstart_cases"] == 3 and figures["grid_failed"] == 1
    assert figures["drift_not_relocked"] == 1


def test_run_model_maps_the_measured_parameters(monkeypatch):
    seen = fake_model(monkeypatch, COLD, GRID, DRIFT)
    figures, _ = bench.run_model(PARAMETERS)
    assert seen["table"]["code0_hz"] == list(LOW) and seen["table"]["code255_hz"] == list(HIGH)
    assert seen["table"]["prop_ratio"] == pytest.approx(0.2259 / 0.4758)
    # window -2011.6 to +2067.0 ps, centred 27.7 ps late, so div125q leads by 27.7 ps
    assert seen["loop"]["retime_delay"] == pytest.approx(-27.7e-12)
    assert figures["retime_delay_ps"] == pytest.approx(-27.7)
    assert seen["loop"]["offset"] == pytest.approx(3.2e-12)
    assert seen["loop"]["noise"] == 0.0 and seen["loop"]["output_delay"] == 0.133


def test_run_model_gives_a_miss_for_a_case_without_figure(monkeypatch):
    grid = GRID + [Case(name="stranded", settle=None, passed=False)]
    fake_model(monkeypatch, COLD, grid, DRIFT)
    figures, misses = bench.run_model(PARAMETERS)
    assert "grid_worst_cycles" not in figures
    assert figures["coldstart_us"] == pytest.approx(7.5)
    assert len(misses) == 1 and "1 of 4" in misses[0] and "stranded" in misses[0]


@pytest.mark.parametrize("order", [1, -1])
def test_run_model_bounds_a_cold_start_that_never_settles(monkeypatch, order):
    """2,500 cycles of 8 ns: a case that never settles counts as the 20 us
    run, over every case that does, and is counted."""
    cold = (COLD + [Case(name="stranded", lock_time=None)])[::order]
    fake_model(monkeypatch, cold, GRID, DRIFT)
    figures, misses = bench.run_model(PARAMETERS)
    assert misses == []
    assert figures["coldstart_us"] == pytest.approx(20.0)
    assert figures["coldstart_unsettled"] == 1 and figures["coldstart_cases"] == 4


def test_run_model_gives_a_miss_for_no_cases(monkeypatch):
    fake_model(monkeypatch, COLD, GRID, [])
    figures, misses = bench.run_model(PARAMETERS)
    assert "drift_worst_ps" not in figures and misses == ["band-edge drift: no cases were run"]


def test_run_model_reports_a_model_error(monkeypatch):
    fake_model(monkeypatch, COLD, GRID, DRIFT, stop=True)
    with pytest.raises(bench.RunError, match="cannot hold the target"):
        bench.run_model(PARAMETERS)


@pytest.mark.parametrize("name, band, value, message", [
    ("band_low", 9, 3.0e9, "not monotonic in the wire count"),
    ("band_high", 4, 3.0e9, "not monotonic in the fine code"),
    ("band_low", 2, float("nan"), "finite"),
])
def test_run_model_refuses_a_garbled_band_table(name, band, value, message):
    values = list(PARAMETERS[name])
    values[band] = value
    with pytest.raises(bench.RunError, match=message):
        bench.run_model({**PARAMETERS, name: values})


def test_the_model_offers_what_the_bench_calls():
    table, settings = bench.model_inputs(PARAMETERS)
    assert settings.retime_delay == pytest.approx(-27.7e-12)
    assert table.frequency(7, 0) == pytest.approx(LOW[7], rel=1e-9)
    assert table.frequency(7, 255) == pytest.approx(HIGH[7], rel=1e-9)


# ==============================================================================
# Drift over every band edge and back
# ==============================================================================

def crossing(edge, number, peak, unlocked, step=100):
    return Case(name=f"e{edge}-{number}", edge=edge, crossing=number, step_cycle=step,
                peak=None if peak is None else peak * PS, unlocked=unlocked)


CROSSINGS = [crossing(0, 1, 12.5, 60), crossing(1, 1, 740.0, 433), crossing(2, 1, 8.0, 71),
             crossing(0, 2, 9.0, 80), crossing(1, 2, 31.0, 95), crossing(2, 2, 44.0, 12)]


@pytest.mark.parametrize("order", [1, -1])
def test_sweep_figures_pick_the_worst_in_either_order(order, capsys):
    figures, misses = bench.sweep_figures(CROSSINGS[::order], 30 * PS)
    assert misses == []
    assert figures["drift_first_e01_peak_ps"] == pytest.approx(740.0)
    assert figures["drift_first_e01_unlocked_cycles"] == 433
    assert figures["drift_second_e02_peak_ps"] == pytest.approx(44.0)
    assert figures["drift_second_e00_unlocked_cycles"] == 80
    assert figures["drift_first_peak_ps"] == pytest.approx(740.0)
    assert figures["drift_second_peak_ps"] == pytest.approx(44.0)
    assert figures["drift_first_unlocked_cycles"] == 433
    assert figures["drift_second_unlocked_cycles"] == 95
    assert figures["drift_second_over_budget"] == 2
    printed = capsys.readouterr().err
    assert "misses the 30 ps budget: case e1-2" in printed
    assert "budget: case e2-2" in printed and "budget: case e0-2" not in printed


def test_sweep_figures_count_a_peak_at_the_budget_as_over():
    figures, _ = bench.sweep_figures([crossing(0, 1, 31.0, 5), crossing(0, 2, 30.0, 5)],
                                     30 * PS)
    assert figures["drift_second_over_budget"] == 1


def test_sweep_figures_give_a_miss_for_an_edge_not_crossed():
    crossings = CROSSINGS[:4] + [crossing(1, 2, None, None, step=None), CROSSINGS[5]]
    figures, misses = bench.sweep_figures(crossings, 30 * PS)
    assert figures["drift_first_peak_ps"] == pytest.approx(740.0)
    assert "drift_second_peak_ps" not in figures and "drift_second_e01_peak_ps" not in figures
    assert figures["drift_second_e02_peak_ps"] == pytest.approx(44.0)
    assert len(misses) == 1 and "second crossing" in misses[0] and "e1-2" in misses[0]


def test_sweep_figures_give_a_miss_for_no_crossings():
    figures, misses = bench.sweep_figures(CROSSINGS[:3], 30 * PS)
    assert misses == ["drift sweep, second crossing: no cases were run"]
    assert "drift_second_peak_ps" not in figures


def fake_sweep(monkeypatch, crossings=(), stop=False):
    def drift_sweep(settings, table, factory):
        if stop:
            raise LoopError("frequency path ends before cycle 12")
        return types.SimpleNamespace(crossings=tuple(crossings), turn=500, rate=3.7e-7,
                                     registers=(100,) * 14, learned=0, needed=(99,) * 14)

    monkeypatch.setattr(bench.sampled_loop, "drift_sweep", drift_sweep)
    monkeypatch.setattr(bench.sampled_loop, "LoopError", LoopError)


def test_run_sweep_prints_its_figures(monkeypatch):
    fake_sweep(monkeypatch, CROSSINGS)
    figures, misses = bench.run_sweep(PARAMETERS)
    assert misses == [] and figures["drift_second_peak_ps"] == pytest.approx(44.0)
    assert figures["cpu_drift_sweep_s"] >= 0


def test_run_sweep_reports_a_model_error(monkeypatch):
    fake_sweep(monkeypatch, stop=True)
    with pytest.raises(bench.RunError, match="drift sweep stopped: frequency path ends"):
        bench.run_sweep(PARAMETERS)


# ==============================================================================
# Noise decks and jitter
# ==============================================================================

@pytest.mark.parametrize("deck", [
    lambda: bench.isf_deck("header.spice", "cells.spice"),
    lambda: bench.edge_deck("header.spice", "cells.spice"),
    lambda: bench.pair_deck("header.spice", "cells.spice", [0.6, 1.1], [0.6, 0.1]),
])
def test_noise_decks_are_filled(deck):
    text = deck()
    assert ".include header.spice" in text and "@" not in text.replace("@c.", "")


def test_pair_deck_lists_the_bias_points():
    text = bench.pair_deck("h", "c", [0.6, 1.1], [0.6, -0.04])
    assert "compose points_p values (0.600000) (1.100000)" in text
    assert "compose points_n values (0.600000) (-0.040000)" in text
    assert "noise v(p, n) vp" in text and "wrdata pair_d.dat" in text


def test_isf_deck_runs_without_kicks_unless_given_and_the_tank_ac():
    text = bench.isf_deck("h", "c")
    assert "ikick" not in text and "pulse(" not in text
    assert f".tran 1.25p {bench.ISF_STOP * 1e12:.4f}p 0 1.25p" in text
    assert "ac dec 10 1meg 40g" in text and "tank_impedance.dat" in text
    assert "iac          n p dc 0 ac 1" in text
    kicked = bench.isf_deck("h", "c", "ikick n p pwl(0 0)", 20e-9)
    assert "ikick n p pwl(0 0)" in kicked and ".tran 1.25p 20000.0000p 0 1.25p" in kicked
    assert kicked.replace("ikick n p pwl(0 0)", "").replace("20000.0000p", "") == \
        text.replace(f"{bench.ISF_STOP * 1e12:.4f}p", "")


def sine_crossings(period, stop=27e-9, start=0.0, early=1.01):
    """Crossings of p - n settled from start, its period early times longer before."""
    time = np.arange(0, stop, 1.25 * PS)
    wave = np.where(time > start, np.sin(2 * np.pi * (time - start) / period),
                    np.sin(2 * np.pi * time / (early * period)))
    return bench.phase_noise.crossings(time, wave)


@pytest.mark.parametrize("period", [248.4 * PS, 251.8 * PS])
def test_kick_plan_walks_each_train_round_the_cycle(period):
    times, directions = sine_crossings(period, start=6.2 * NS)
    kicks, stop, settled = bench.kick_plan(times, directions)
    assert settled == pytest.approx(6.2 * NS + period, abs=period)
    assert bench.LEAD_KICKS == 2 and kicks.size == bench.DIFF_KICKS + bench.CM_KICKS + 4
    phases = ((kicks - 6.2 * NS) / period) % 1
    differential = (np.arange(-2, bench.DIFF_KICKS) + 0.5) / bench.DIFF_KICKS % 1
    common = (np.arange(-2, bench.CM_KICKS) + 0.5) / bench.CM_KICKS % 1
    assert np.allclose(phases, np.concatenate((differential, common)), atol=1e-4)
    gaps = np.diff(kicks) / period
    assert np.all(gaps > bench.KICK_CYCLES) and np.all(gaps < bench.KICK_CYCLES + 0.9)
    assert np.sum(gaps > bench.KICK_CYCLES + 0.2) == 1
    assert stop > kicks[-1] + bench.READ_CYCLES * period and stop < bench.ISF_STOP
    # no kick corner on the 1.25 ps step grid
    corners = kicks[:, None] + np.array([-1, -1, 1, 1]) * bench.KICK_WIDTH / 2 \
        + np.array([-1, 0, 0, 1]) * bench.KICK_RISE
    offsets = np.abs(corners / 1.25e-12 - np.round(corners / 1.25e-12)) * 1.25e-12
    assert np.all(offsets > 4e-15)


def test_kick_plan_refuses_a_late_settling_or_a_short_run():
    times, directions = sine_crossings(250 * PS, start=7.8 * NS)
    with pytest.raises(MeasurementError, match="settles within 0.05 ps only at 8.05 ns"):
        bench.kick_plan(times, directions)
    times, directions = sine_crossings(250 * PS, stop=20 * NS, start=6 * NS)
    with pytest.raises(MeasurementError, match="cycles short"):
        bench.kick_plan(times, directions)


def test_kick_sources_hold_the_charge_of_each_kick():
    kicks = np.array([6.0101, 6.7903, 7.5702]) * NS
    differential = kicks[0] + np.arange(bench.DIFF_KICKS + 2) * NS
    text = bench.kick_sources(np.concatenate((differential, 20 * NS + kicks)))
    sources = {}
    for block in text.split(")"):
        lines = [line for line in block.strip().splitlines() if not line.startswith("*")]
        if not lines:
            continue
        name, nodes = lines[0].split()[0], " ".join(lines[0].split()[1:3])
        values = " ".join(line.lstrip("+ ") for line in lines[1:]).split()
        pairs = np.array([(float(values[k].rstrip("p")) * (1e-12 if values[k].endswith("p") else 1),
                           float(values[k + 1])) for k in range(0, len(values), 2)])
        sources[name] = (nodes, pairs)
    assert sources["ikick"][0] == "n p" and sources["ikick_cm_p"][0] == "0 p"
    assert sources["ikick_cm_n"][0] == "0 n"
    time, level = sources["ikick"][1].T
    assert np.all(np.diff(time) > 0)
    assert np.trapezoid(level, time) == pytest.approx((bench.DIFF_KICKS + 2) * bench.KICK_CHARGE,
                                                      rel=1e-4)
    assert bench.KICK_CHARGE == pytest.approx(10e-15, rel=1e-4)
    time, level = sources["ikick_cm_n"][1].T
    assert np.trapezoid(level, time) == pytest.approx(3 * bench.KICK_CHARGE, rel=1e-4)
    assert time[2] == pytest.approx(20 * NS + kicks[0] - bench.KICK_WIDTH / 2, abs=1e-16)


def kicked_isf_runs(tmp_path, monkeypatch, differential, common, period=250 * PS):
    """The unkicked run's isf.dat of a sine settled at 6.2 ns, and a stand-in
    for ngspice that writes the kicked run with a step of h(x) q at each kick,
    h being differential or common by train."""
    time = np.arange(0, 27 * NS, 1.25 * PS)
    start = 6.2 * NS

    def write(folder, delay):
        folder.mkdir(parents=True, exist_ok=True)
        cycles = np.where(time > start, (time - start - delay) / period, time / (1.01 * period))
        wave = np.sin(2 * np.pi * cycles)
        columns = [time, wave, time, 0.6 + wave / 2, time, 0.6 - wave / 2]
        np.savetxt(folder / "isf.dat", np.column_stack(columns))

    write(tmp_path / "isf", np.zeros_like(time))
    plan = {}
    original = bench.kick_plan

    def kept_plan(times, directions):
        plan["kicks"], stop, settled = original(times, directions)
        return plan["kicks"], stop, settled

    def fake_simulate(directory, name, text, output):
        assert name == "isf_kick" and "ikick_cm_n" in text
        delay, total = np.zeros_like(time), 0.0
        for index, moment in enumerate(plan["kicks"]):
            h = differential if index < bench.LEAD_KICKS + bench.DIFF_KICKS else common
            step = h(((moment - start - total) / period) % 1) * bench.KICK_CHARGE
            delay[time >= moment] += step
            total += step
        write(directory / name, delay)
        return directory / name, "", 1.5

    monkeypatch.setattr(bench, "kick_plan", kept_plan)
    monkeypatch.setattr(bench, "simulate", fake_simulate)


def test_sensitivity_gives_back_both_isfs_from_two_runs(tmp_path, monkeypatch):
    kicked_isf_runs(tmp_path, monkeypatch, lambda x: 20 * math.sin(2 * math.pi * x),
                    lambda x: 5 + 2 * math.cos(4 * math.pi * x))
    isf, cm_isf, points, bias_p, bias_n, run = bench.sensitivity(tmp_path, tmp_path / "isf", "h", "c")
    assert isf.b[1] == pytest.approx(20, abs=0.02) and isf.dc == pytest.approx(0, abs=0.02)
    assert cm_isf.dc == pytest.approx(5, abs=0.02) and cm_isf.a[2] == pytest.approx(2, abs=0.02)
    assert isf.period == pytest.approx(250 * PS, rel=1e-6)
    assert run["seconds"] == 1.5 and run["settled"] == pytest.approx(6.45 * NS, abs=0.01 * NS)
    assert points.size == bench.BIAS_POINTS and bias_p[4] - bias_n[4] == pytest.approx(1, abs=1e-3)


def test_sensitivity_refuses_a_dc_term_and_a_missing_run(tmp_path, monkeypatch):
    # 3 % of the fundamental as a DC term
    kicked_isf_runs(tmp_path, monkeypatch, lambda x: 0.6 + 20 * math.sin(2 * math.pi * x),
                    lambda x: 5.0)
    with pytest.raises(MeasurementError, match="DC term is 0.6"):
        bench.sensitivity(tmp_path, tmp_path / "isf", "h", "c")
    with pytest.raises(MeasurementError, match="cannot read"):
        bench.sensitivity(tmp_path, tmp_path / "missing", "h", "c")
    (tmp_path / "isf" / "isf.dat").write_text("0 1 0 2\n1e-12 nan 1e-12 3\n")
    with pytest.raises(MeasurementError, match="expected 6 columns"):
        bench.sensitivity(tmp_path, tmp_path / "isf", "h", "c")


def write_sweeps(path, frequency, levels):
    rows = [f"{f:.6e} {level:.6e}" for level in levels for f in frequency]
    path.write_text("\n".join(rows) + "\n")


def test_core_noise_reads_three_sweeps_per_point(tmp_path):
    frequency = np.logspace(3, 9, 13)
    # 1 mOhm sensing: 1e-14 V/sqrt(Hz) is 1e-11 A/sqrt(Hz)
    write_sweeps(tmp_path / "pair_p.dat", frequency, [1e-14, 2e-14])
    write_sweeps(tmp_path / "pair_n.dat", frequency, [3e-14, 4e-14])
    write_sweeps(tmp_path / "pair_d.dat", frequency, [5e-14, 6e-14])
    points = bench.core_noise(tmp_path, 2)
    assert len(points) == 2 and len(points[1]) == 3
    assert points[1][2][0] == pytest.approx(36e-22, rel=1e-6)
    assert points[0][0][0] == pytest.approx(1e-22, rel=1e-6)
    with pytest.raises(MeasurementError, match="3 points"):
        bench.core_noise(tmp_path, 3)
    (tmp_path / "pair_d.dat").unlink()
    with pytest.raises(MeasurementError, match="pair_d.dat"):
        bench.core_noise(tmp_path, 2)


def test_tank_noise_is_four_kt_re_y(tmp_path):
    rows = ["1e6 1.8 1e6 0.0", "1e9 1.8 1e9 1.8"]
    (tmp_path / "tank_impedance.dat").write_text("\n".join(rows) + "\n")
    frequency, density = bench.tank_noise(tmp_path, 27.0)
    assert list(frequency) == [1e6, 1e9]
    assert math.sqrt(density[0]) == pytest.approx(9.596e-11, rel=1e-3)
    assert density[1] == pytest.approx(density[0] / 2, rel=1e-9)
    (tmp_path / "tank_impedance.dat").write_text("1e6 1.8 1e6 0.0\n1e9 1.8 2e9 1.8\n")
    with pytest.raises(MeasurementError, match="frequency differ"):
        bench.tank_noise(tmp_path, 27.0)


def test_corner_temperature_must_be_given(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    assert bench.corner_temperature() == 125.0
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(MeasurementError, match="SIGNOFF_TEMP"):
        bench.corner_temperature()


def test_deck_file_refuses_an_unfilled_field():
    with pytest.raises(bench.RunError, match="@HEADER@"):
        bench.deck_file("edge_noise", netlist="cells.spice")


def test_read_blocks_splits_appended_sweeps(tmp_path):
    rows = [f"{f:.1e} {value:.1e}" for value in (1.0, 2.0) for f in (1e3, 1e4, 1e5)]
    (tmp_path / "n.dat").write_text("\n".join(rows) + "\n")
    blocks = bench.read_blocks(tmp_path / "n.dat", 1)
    assert len(blocks) == 2 and blocks[1][0, 1] == 2.0 and blocks[0][-1, 0] == 1e5


def test_read_blocks_refuses_sweeps_of_unequal_length(tmp_path):
    (tmp_path / "n.dat").write_text("1e3 1\n1e4 1\n1e3 1\n")
    with pytest.raises(MeasurementError, match="unequal"):
        bench.read_blocks(tmp_path / "n.dat", 1)


def test_read_blocks_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        bench.read_blocks(tmp_path / "none.dat", 1)


def test_reference_floor_known_answer():
    # -150 dBc/Hz white to 62.5 MHz: sqrt(2e-15 * 62.5e6) / (2 pi 125 MHz)
    assert bench.reference_floor(8e-9) == pytest.approx(0.4502 * PS, rel=1e-3)
    assert bench.reference_floor(8e-9, -156.0206) == pytest.approx(0.2251 * PS, rel=1e-3)


def test_run_jitter_by_source(monkeypatch):
    from model.phase_noise import OscillatorNoise
    # a band from 40 kHz lets a run of 2^15 cycles stand in for 2^17
    monkeypatch.setattr(bench, "JITTER_BAND", (4e4, 62.5e6))
    noise = OscillatorNoise(white=1e-19, flicker=1e-14, frequency=4e9,
                            parts={"core": (6e-20, 1e-14), "cm": (2e-20, 0.0),
                                   "tank": (2e-20, 0.0)})
    sigmas = {"bbpd": 0.15 * PS, "ref": 0.04 * PS, "div": 0.1 * PS, "refsrc": 0.4 * PS}
    figures, spectra = bench.run_jitter(PARAMETERS, {"noise": noise, "sigmas": sigmas},
                                        cycles=2 ** 15, warmup=1024)
    assert set(figures) >= {"rj_ps", "rj_ip_ps", "rj_osc_ps", "rj_osc_core_ps", "rj_osc_cm_ps",
                            "rj_osc_tank_ps", "rj_bbpd_ps", "rj_ref_ps", "rj_div_ps",
                            "rj_refsrc_ps"}
    assert figures["rj_bbpd_ps"] > figures["rj_div_ps"] > figures["rj_ref_ps"] > 0
    assert figures["rj_osc_ps"] ** 2 == pytest.approx(
        sum(figures[f"rj_osc_{name}_ps"] ** 2 for name in ("core", "cm", "tank")), rel=1e-9)
    assert 0.2 < figures["rj_ps"] < 2.0
    # without the assumed floor the estimate must drop by about its share
    assert figures["rj_ip_ps"] < figures["rj_ps"]
    assert figures["rj_ps"] ** 2 - figures["rj_ip_ps"] ** 2 == pytest.approx(
        figures["rj_refsrc_ps"] ** 2, rel=0.5)
    assert figures["detector_sigma_ps"] == pytest.approx(
        math.sqrt(0.15 ** 2 + 0.04 ** 2 + 0.1 ** 2 + 0.4 ** 2))


# ==============================================================================
# Divider edge noise
# ==============================================================================

def project_cells(tmp_path):
    """A netlist of the divider's two cells, as the project writes them."""
    path = tmp_path / "cells.spice"
    path.write_text("".join((bench.ROOT / "analog" / f"{name}.sp").read_text()
                            for name in ("cml_div2", "tspc_div2")))
    return path


def test_element_nodes_known_answers():
    assert bench.element_nodes("xm_n1 a state vss vss sg13_lv_nmos w=0.8u l=0.13u") == \
        ["a", "state", "vss", "vss"]
    assert bench.element_nodes("xc_a sq ga cap_cmim w=10u l=10u") == ["sq", "ga"]
    assert bench.element_nodes("c_mq mq vss 4f") == ["mq", "vss"]
    with pytest.raises(MeasurementError, match="kind"):
        bench.element_nodes("v1 a 0 dc 1")
    with pytest.raises(MeasurementError, match="nodes"):
        bench.element_nodes("xbad nosuch")


def test_cell_text_lists_each_node_once(tmp_path):
    ports, nodes, body = bench.cell_text(project_cells(tmp_path), "cml_div2")
    assert ports == ["inp", "inn", "ibias", "out", "outb", "vdd", "vss"]
    assert nodes[:7] == ports and nodes.count("vmid") == 1 and "sq" in nodes
    held = bench.held_cell("cml_div2", nodes, body)
    assert held.startswith(".subckt cml_div2_held inp inn ibias out outb vdd vss clk")
    assert held.endswith(".ends cml_div2_held")
    with pytest.raises(MeasurementError, match="no cell nokit_cell"):
        bench.cell_text(project_cells(tmp_path), "nokit_cell")


def test_stage_vectors_follow_the_divider_nets(tmp_path):
    cells = bench.divider_cells(project_cells(tmp_path))
    vectors = cells["x_div125"][4]
    assert vectors["clk"] == "v(div250)" and vectors["q"] == "v(div125)"
    assert vectors["vss"] is None and vectors["vdd"] == "v(vdd_div)"
    assert cells["x_div1000"][4]["clk"] == "v(xdiv.div2000)"
    assert cells["x_cml"][4]["sq"] == "v(xdiv.x_cml.sq)"
    text = bench.divider_wave_deck("header.spice", project_cells(tmp_path))
    assert "wrdata wave_x_cml.dat v(p) v(n) v(ibias) v(xdiv.div2000)" in text
    assert "@" not in text.replace("@c.", "")


# Crossing times of the edge path, from the tank side to div125
EDGE_TIMES = [
    ("v(xdiv.x_cml.sq)", 8.185), ("v(xdiv.x_cml.gb)", 8.170), ("v(xdiv.x_cml.b1)", 8.230),
    ("v(xdiv.x_cml.b2)", 8.280), ("v(xdiv.div2000)", 8.320),
    ("v(xdiv.x_div1000.b)", 8.370), ("v(xdiv.x_div1000.state)", 8.415),
    ("v(xdiv.x_div1000.mid)", 8.580), ("v(xdiv.div1000)", 8.650),
    ("v(xdiv.x_div500.b)", 8.700), ("v(xdiv.x_div500.state)", 8.745),
    ("v(xdiv.x_div500.mid)", 8.910), ("v(xdiv.div500)", 8.975),
    ("v(xdiv.x_div250.b)", 9.020), ("v(xdiv.x_div250.state)", 9.070),
    ("v(xdiv.x_div250.mid)", 9.235), ("v(div250)", 9.310),
    ("v(xdiv.x_div125.b)", 9.355), ("v(xdiv.x_div125.state)", 9.405),
    ("v(xdiv.x_div125.mid)", 9.570), ("v(div125)", 9.645),
]


def write_waves(folder, cells, times, falling_last=False):
    axis = np.arange(0, 12e-9, 1.25e-12)
    waves = {}
    for vector, moment in times:
        sign = -1 if falling_last and vector == "v(div125)" else 1
        waves[vector] = 0.6 + 0.6 * sign * np.tanh((axis - moment * NS) / (20 * PS))
    # the latch pair crosses where sq - sqb does, after the coupled gb
    waves["v(xdiv.x_cml.sqb)"] = 1.2 - waves["v(xdiv.x_cml.sq)"]
    for instance, (_, _, nodes, _, vectors) in cells.items():
        columns = []
        for node in nodes:
            if vectors[node]:
                columns += [axis, waves.get(vectors[node], np.full_like(axis, 0.6))]
        np.savetxt(folder / f"wave_{instance}.dat", np.column_stack(columns))


def test_edge_points_walk_back_from_div125(tmp_path):
    netlist = project_cells(tmp_path)
    write_waves(tmp_path, bench.divider_cells(netlist), EDGE_TIMES)
    points = bench.edge_points(tmp_path, netlist, VDD)
    found = [(point["instance"], point["nodes"], round(point["time"] / NS, 4))
             for point in points]
    assert found[0] == ("x_div125", ("q",), 9.645)
    assert found[4] == ("x_div250", ("q",), 9.31)
    assert found[-1] == ("x_cml", ("sq", "sqb"), 8.185)
    assert len(found) == 21
    assert all(point["slope"] > 0 for point in points)
    assert points[0]["values"]["clk"] == pytest.approx(1.2, abs=1e-3)
    assert points[0]["distance"] == pytest.approx(0.6, abs=1e-3)


def test_edge_points_refuse_a_falling_div125_alone(tmp_path):
    netlist = project_cells(tmp_path)
    write_waves(tmp_path, bench.divider_cells(netlist), EDGE_TIMES, falling_last=True)
    with pytest.raises(MeasurementError, match="no rising div125"):
        bench.edge_points(tmp_path, netlist, VDD)


def test_edge_points_refuse_a_broken_path(tmp_path):
    netlist = project_cells(tmp_path)
    times = [(vector, moment) for vector, moment in EDGE_TIMES if vector != "v(xdiv.div500)"]
    write_waves(tmp_path, bench.divider_cells(netlist), times)
    with pytest.raises(MeasurementError, match="x_div250: no clock edge"):
        bench.edge_points(tmp_path, netlist, VDD)


def test_edge_noise_deck_holds_every_node(tmp_path):
    netlist = project_cells(tmp_path)
    write_waves(tmp_path, bench.divider_cells(netlist), EDGE_TIMES)
    points = bench.edge_points(tmp_path, netlist, VDD)
    text = bench.edge_noise_deck("header.spice", netlist, points)
    assert ".subckt tspc_div2_held clk q qb vdd vss" in text
    assert "rh0_q s0_q h0_q 0.001 noisy=0" in text and "vh0_q s0_q 0 dc" in text
    assert "noise v(h20_sq, h20_sqb) vh20_sq" in text
    assert text.count("_held\n") >= 2 and "@" not in text


def test_edge_sigma_known_answer():
    # 2e-23 A^2/Hz on 20 fF for 60 ps: 1.2247 mV, over 10 mV/ps
    assert bench.edge_sigma(2e-23, 20e-15, 0.0, 1e10, 0.6) == pytest.approx(122.47e-15, rel=1e-4)
    # 1 mS holds the node to W / (4 G C), 0.5 mV
    assert bench.edge_sigma(2e-23, 20e-15, 1e-3, 1e10, 0.6) == pytest.approx(50e-15, rel=1e-6)
    assert bench.edge_sigma(2e-23, 20e-15, 0.0, -1e10, 0.6) == \
        bench.edge_sigma(2e-23, 20e-15, 0.0, 1e10, 0.6)


@pytest.mark.parametrize("arguments", [
    (2e-23, 0.0, 0.0, 1e10, 0.6), (2e-23, 20e-15, 0.0, 0.0, 0.6),
    (-1e-23, 20e-15, 0.0, 1e10, 0.6), (2e-23, 20e-15, 0.0, 1e10, 0.0),
    (2e-23, float("nan"), 0.0, 1e10, 0.6),
])
def test_edge_sigma_refuses_garbage(arguments):
    with pytest.raises(MeasurementError):
        bench.edge_sigma(*arguments)


def test_one_row_refuses_a_wrong_shape(tmp_path):
    (tmp_path / "row.dat").write_text("1 2 3 4\n")
    assert list(bench.one_row(tmp_path / "row.dat", 4)) == [1, 2, 3, 4]
    with pytest.raises(MeasurementError, match="one row"):
        bench.one_row(tmp_path / "row.dat", 6)
    (tmp_path / "row.dat").write_text("1 2 3 4\n5 6 7 8\n")
    with pytest.raises(MeasurementError, match="one row"):
        bench.one_row(tmp_path / "row.dat", 4)


# ==============================================================================
# Detector white level
# ==============================================================================

def detector_sweep(low_level, high_level):
    frequency = np.logspace(4, 11, 71)
    density = np.where(frequency <= 4e9, low_level, high_level * frequency / 1e10)
    return np.column_stack((frequency, density))


def test_detector_white_takes_its_band():
    data = detector_sweep(1.1e-8, 2.0e-7)
    assert bench.detector_white(data) == pytest.approx(1.1e-8 ** 2)


def test_detector_white_ignores_the_rise_above_its_band():
    low = bench.detector_white(detector_sweep(1e-8, 1e-6))
    high = bench.detector_white(detector_sweep(1e-8, 1e-9))
    assert low == pytest.approx(high)


def test_detector_white_needs_points_in_its_band():
    data = detector_sweep(1e-8, 1e-8)
    with pytest.raises(MeasurementError):
        bench.detector_white(data[data[:, 0] < 5e8])


def test_a_stopped_jitter_run_gives_no_jitter_figure(tmp_path, capsys):
    """A jitter run that stops leaves every rj_ figure out, so the random_jitter
    rows are judged unmeasured, and says why; the bench's other figures stand."""
    from benches import model_bench

    def stopped(parameters, inputs):
        raise model_bench.RunError("the jitter run left the tracking gear at cycle 2103")

    figures = model_bench.jitter_figures(tmp_path, {}, {"noise": None}, run=stopped)
    assert not any(name.startswith("rj_") for name in figures)
    assert "cpu_jitter_s" in figures
    assert "left the tracking gear at cycle 2103" in capsys.readouterr().err
    assert not (tmp_path / "phase_noise.csv").exists()


def test_a_finished_jitter_run_gives_its_figures(tmp_path, monkeypatch):
    from benches import model_bench

    written = []
    monkeypatch.setattr(model_bench, "write_spectra", lambda path, spectra, noise: written.append(path))
    figures = model_bench.jitter_figures(tmp_path, {}, {"noise": None},
                                         run=lambda parameters, inputs: ({"rj_ps": 0.71}, {}))
    assert figures["rj_ps"] == 0.71
    assert written == [tmp_path / "phase_noise.csv"]


def test_a_measurement_error_in_the_jitter_run_is_not_swallowed(tmp_path):
    """Only a stopped loop run is taken as no figure; a garbled input still
    stops the bench."""
    from benches import model_bench

    def garbled(parameters, inputs):
        raise model_bench.MeasurementError("noise density of zero or less")

    with pytest.raises(model_bench.MeasurementError):
        model_bench.jitter_figures(tmp_path, {}, {"noise": None}, run=garbled)


# ==============================================================================
# Output delay estimate
# ==============================================================================

DELAY_TEXT = """[slow]
clock_to_code_min_ns = 0.30
clock_to_code_max_ns = 0.40

[typ]
clock_to_code_min_ns = 0.15
clock_to_code_max_ns = 0.20

[fast]
clock_to_code_min_ns = 0.10
clock_to_code_max_ns = 0.12
"""


def test_output_delay_estimate_known_answer(tmp_path):
    """0.40 ns of logic and 0.147 * 8 - 1 = 0.176 ns of gate path at slow,
    over an 8 ns cycle, from the latest line and not the earliest."""
    path = tmp_path / "logic_delay.toml"
    path.write_text(DELAY_TEXT)
    assert bench.output_delay_estimate("slow", 8 * NS, path) == pytest.approx(0.576 / 8, abs=1e-4)
    assert bench.output_delay_estimate("fast", 8 * NS, path) == pytest.approx(0.224 / 8, abs=1e-4)
    assert bench.output_delay_estimate("slow", 4 * NS, path) == pytest.approx(0.576 / 4, abs=1e-4)


@pytest.mark.parametrize("text, corner", [(DELAY_TEXT, "nokit"), ("[slow]\n", "slow"),
                                          ("slow = [", "slow")])
def test_output_delay_estimate_without_its_corner_fails(tmp_path, text, corner):
    path = tmp_path / "logic_delay.toml"
    path.write_text(text)
    with pytest.raises(bench.RunError):
        bench.output_delay_estimate(corner, 8 * NS, path)


def test_output_delay_estimate_without_its_file_fails(tmp_path):
    with pytest.raises(bench.RunError):
        bench.output_delay_estimate("slow", 8 * NS, tmp_path / "absent.toml")


def test_run_model_starts_cold_from_the_reset_registers(monkeypatch):
    seen = fake_model(monkeypatch, COLD, GRID, DRIFT)
    bench.run_model(PARAMETERS)
    assert seen["cold_factory"] == "reset"


# ==============================================================================
# Cold starts with wrong registers
# ==============================================================================

ColdCase = collections.namedtuple("ColdCase", "lock_time cal_fail passed")


def cold_case(lock_time, cal_fail=0):
    return ColdCase(lock_time, cal_fail, lock_time is not None and lock_time <= 10e-6)


def describe(self):
    return f"lock at {self.lock_time}"


ColdCase.describe = describe


def test_error_names():
    assert bench.error_name(0.35, 0.0) == "gain_p35"
    assert bench.error_name(0.0, -0.2) == "steps_m20"
    assert bench.error_name(-0.35, 0.2) == "gain_m35_steps_p20"
    with pytest.raises(bench.RunError):
        bench.error_name(0.0, 0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_error_figures_count_and_pick_the_worst(order):
    cases = [cold_case(4e-6), cold_case(12e-6, 1), cold_case(None), cold_case(9e-6)][::order]
    figures = bench.error_figures("gain_p35", cases, 20e-6)
    assert figures["coldstart_gain_p35_us"] == pytest.approx(20.0)
    assert figures["coldstart_gain_p35_over"] == 2
    assert figures["coldstart_gain_p35_unsettled"] == 1
    assert figures["coldstart_gain_p35_cal_fail"] == 1


@pytest.mark.parametrize("order", [1, -1])
def test_error_figures_worst_of_settled_starts(order):
    cases = [cold_case(4e-6), cold_case(7.5e-6), cold_case(6e-6)][::order]
    figures = bench.error_figures("steps_m20", cases, 20e-6)
    assert figures["coldstart_steps_m20_us"] == pytest.approx(7.5)
    assert figures["coldstart_steps_m20_over"] == 0


def test_error_figures_fail_without_cases():
    with pytest.raises(bench.RunError):
        bench.error_figures("gain_p35", [], 20e-6)


def test_run_errors_runs_every_pair_and_adds_up():
    calls = []

    def run(parameters, gain_error, step_error):
        calls.append((gain_error, step_error))
        return [cold_case(None)] if gain_error > 0 else [cold_case(5e-6, 1)]

    figures = bench.run_errors({"t_ref": 8e-9}, [(0.35, 0.0), (-0.35, 0.2)], run, workers=1)
    assert calls == [(0.35, 0.0), (-0.35, 0.2)]
    assert figures["coldstart_gain_p35_unsettled"] == 1
    assert figures["coldstart_gain_m35_steps_p20_cal_fail"] == 1
    assert figures["coldstart_errors_unsettled"] == 1
    assert figures["coldstart_errors_cal_fail"] == 1


def test_run_errors_stops_on_a_model_error(monkeypatch):
    def run(parameters, gain_error, step_error):
        raise LoopError("band table cannot hold the target")

    monkeypatch.setattr(bench.sampled_loop, "LoopError", LoopError)

    with pytest.raises(bench.RunError):
        bench.run_errors({"t_ref": 8e-9}, [(0.35, 0.0)], run, workers=1)
