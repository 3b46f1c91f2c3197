# ------------------------------------------------------------------------------
# test_loop_bench.py    Step response and model agreement of the loop bench
# ------------------------------------------------------------------------------

import dataclasses

import numpy as np
import pytest

from benches import loop, loopdeck, model_bench
from model.measure import MeasurementError

PS = 1e-12

# Open-run anchor and gains of the typical loop bench, preset band 7
OSCILLATOR = loopdeck.Oscillator(anchor_hz=3.99308e9, anchor_code=128, fine_gain=0.46361e6,
                                 prop_gain=0.22085e6, unit_gain=0.46361e6)
PRESET = loopdeck.Preset(band=7, fine=143)
SURVEY = (3.854e9, 3.996e9, 4.193e9, 4.293e9)

# Kickback as the shift deck gave it at slow, and feedthrough of the size the
# transistor runs showed
MEASURED = {"t_ref": 8e-9, "offset": 3.21 * PS, "fd_early": 40 * PS, "fd_late": 44 * PS,
            "kickback_leads": [-50 * PS, -10 * PS, 0.0, 10 * PS, 17 * PS, 50 * PS],
            "kickback_shifts": [0.0, -0.41 * PS, -0.49 * PS, 0.64 * PS, 2.09 * PS, 0.96 * PS],
            "feedthrough_rise": 0.21 * PS, "feedthrough_fall": 0.15 * PS,
            "output_delay": 0.133}


def parameters(oscillator=OSCILLATOR, **changes):
    values = {**MEASURED, **loop.band_parameters(oscillator, PRESET.band, SURVEY)}
    values.update(changes)
    return values


def model_correction(values, start_error=-0.5 * PS, steps=loop.STEPS, hold_open=0):
    trace, table, _ = loop.model_step(values, PRESET, start_error, steps=steps,
                                      hold_open=hold_open)
    slip = 32 / table.frequency(PRESET.band, PRESET.fine) - 8e-9
    held_open = loop.open_errors(trace.errors[0], slip, trace.errors.size, steps)
    return trace, loop.correction(trace.errors, held_open)


def first_window(values):
    step = loop.STEPS[0][0]
    return values[step:step + loop.RESPONSE]


# ==============================================================================
# Agreement figure
# ==============================================================================

TRANSISTORS = np.array([0.2, 2.6, 6.1, 9.7, 13.2, 16.7, 20.2, 24.1]) * PS


@pytest.mark.parametrize("scale, expected", [(0.75, 25.0), (2.0, 100.0), (-1.0, 200.0),
                                             (1.0, 0.0)])
def test_mismatch_known_answers(scale, expected):
    """A gain error, a factor of 2 and a swapped sign of the correction."""
    assert loop.correction_mismatch(scale * TRANSISTORS, TRANSISTORS) == pytest.approx(expected)


def test_mismatch_is_relative_to_the_transistors():
    assert loop.correction_mismatch(TRANSISTORS, 0.75 * TRANSISTORS) == pytest.approx(100 / 3)


@pytest.mark.parametrize("model, transistors", [
    (TRANSISTORS[:7], TRANSISTORS),
    (np.array([]), np.array([])),
    (TRANSISTORS, np.zeros(8)),
    (np.where(np.arange(8) == 3, np.nan, TRANSISTORS), TRANSISTORS),
    (TRANSISTORS.reshape(2, 4), TRANSISTORS.reshape(2, 4)),
], ids=["lengths", "empty", "no correction", "nan", "shape"])
def test_garbled_mismatch_fails(model, transistors):
    with pytest.raises(MeasurementError):
        loop.correction_mismatch(model, transistors)


def test_correction_removes_the_open_loop_run():
    """A run that only slips and steps, as it would held open, has no
    correction; with the step sign swapped it has twice the step."""
    steps = ((1, 20 * PS), (5, -20 * PS))
    errors = loop.open_errors(-0.5 * PS, 0.1 * PS, 9, steps)
    assert errors[:3] == pytest.approx(np.array([-0.5, -20.4, -20.3]) * PS)
    held_open = loop.open_errors(errors[0], 0.1 * PS, 9, steps)
    assert loop.correction(errors, held_open) == pytest.approx(np.zeros(9))
    swapped = loop.open_errors(errors[0], 0.1 * PS, 9, ((1, -20 * PS), (5, 20 * PS)))
    assert loop.correction(errors, swapped)[1:5] == pytest.approx(np.full(4, -40 * PS))


def test_open_errors_take_a_slip_for_each_cycle():
    slips = np.array([0.4, -0.3, -0.5]) * PS
    errors = loop.open_errors(-3.0 * PS, slips, 4, ((1, 20 * PS),))
    assert errors == pytest.approx(np.array([-3.0, -22.6, -22.9, -23.4]) * PS)


@pytest.mark.parametrize("slips", [np.zeros(2), np.zeros(4), np.array([0.0, np.nan, 0.0])],
                         ids=["short", "long", "nan"])
def test_open_errors_with_garbled_slips_fail(slips):
    with pytest.raises(MeasurementError):
        loop.open_errors(0.0, slips, 4, ())


@pytest.mark.parametrize("errors, held_open", [
    ([0.0, np.inf], [0.0, 0.0]),
    ([0.0, 1.0], [0.0]),
    ([], []),
    ([0.0, 1.0], [0.0, np.nan]),
], ids=["inf", "lengths", "empty", "nan held open"])
def test_garbled_errors_fail(errors, held_open):
    with pytest.raises(MeasurementError):
        loop.correction(errors, held_open)


# ==============================================================================
# Held-open run of the transistors
# ==============================================================================

# Divided periods less 8 ns of the typical open run at the preset codes
# around its start edge (CI run of 0591436, schematic): the period ending at
# the start edge carries the divider's start drift, and the tank still speeds
# up by a shrinking amount after it
CREEP = np.array([-6.065, 0.419, -0.272, -0.511, -0.592]) * PS


def creeping_edges(periods=CREEP):
    edges = 25e-9 + np.concatenate([[0.0], np.cumsum(8e-9 + periods)])
    return edges, edges[2]


def test_held_open_slips_known_answer():
    """The periods after the start edge, cycle by cycle, then the last held."""
    edges, start = creeping_edges()
    slips, held = loop.held_open_slips(edges, start, 7)
    assert held == 3
    assert slips == pytest.approx(np.array([-0.272, -0.511, -0.592, -0.592, -0.592, -0.592]) * PS,
                                  abs=1e-6 * PS)


def test_held_open_slips_stop_at_the_run():
    edges, start = creeping_edges()
    slips, held = loop.held_open_slips(edges, start, 3)
    assert held == 2
    assert slips == pytest.approx(np.array([-0.272, -0.511]) * PS, abs=1e-6 * PS)


def test_held_open_run_leaves_no_correction_where_one_period_left_eight_ps():
    """A transistor run that only creeps as its open run does has no
    correction with the slips cycle by cycle; the one period at the start
    edge would have given it 7.7 ps by cycle 8."""
    edges, start = creeping_edges(np.concatenate([CREEP, np.full(5, -0.592 * PS)]))
    slips, _ = loop.held_open_slips(edges, start, 9)
    run = loop.open_errors(-3.0 * PS, slips, 9, loop.STEPS[:1])
    assert loop.correction(run, loop.open_errors(-3.0 * PS, slips, 9, loop.STEPS[:1])) \
        == pytest.approx(np.zeros(9), abs=1e-6 * PS)
    one_period = loop.open_errors(-3.0 * PS, CREEP[1], 9, loop.STEPS[:1])
    assert loop.correction(run, one_period)[8] == pytest.approx(-7.687 * PS, abs=0.001 * PS)


def test_settled_frequency_known_answer():
    """A last period 0.592 ps short of 8 ns is 4.000296 GHz."""
    slips = np.array([-0.272, -0.511, -0.592]) * PS
    assert loop.settled_frequency(slips) == pytest.approx(4.000296e9, rel=1e-7)
    assert loop.settled_frequency(-slips) == pytest.approx(3.999704e9, rel=1e-7)


@pytest.mark.parametrize("slips", [[], [0.0, np.nan], [0.0, 2e-9]], ids=["empty", "nan", "slipped"])
def test_settled_frequency_without_a_period_fails(slips):
    with pytest.raises(MeasurementError):
        loop.settled_frequency(slips)


def test_model_anchored_on_the_settled_period_slips_as_it():
    """The model's held-open slip at the preset is the open run's last period."""
    slips = np.array([-0.272, -0.511, -0.592]) * PS
    preset = dataclasses.replace(OSCILLATOR, anchor_hz=loop.settled_frequency(slips),
                                 anchor_code=PRESET.fine)
    table, _ = model_bench.model_inputs(parameters(preset))
    slip = 32 / table.frequency(PRESET.band, PRESET.fine) - 8e-9
    assert slip == pytest.approx(-0.592 * PS, abs=1e-4 * PS)


@pytest.mark.parametrize("case", ["off edge", "short", "missing edge", "nan", "empty"])
def test_garbled_open_run_fails(case):
    edges, start = creeping_edges()
    if case == "off edge":
        start += 1e-9
    elif case == "short":
        start = edges[-2]
    elif case == "missing edge":
        edges = np.delete(edges, 3)
    elif case == "nan":
        edges[3] = np.nan
    else:
        edges = np.array([])
    with pytest.raises(MeasurementError):
        loop.held_open_slips(edges, start, 9)


# ==============================================================================
# Start and pre-step decisions
# ==============================================================================

@pytest.mark.parametrize("offset, aim", [(-6.71 * PS, -3.71 * PS), (1.50 * PS, 4.50 * PS)])
def test_start_aim_lies_above_the_offset(offset, aim):
    assert loop.start_aim(offset) == pytest.approx(aim)


def test_start_aim_needs_an_offset():
    with pytest.raises(MeasurementError):
        loop.start_aim(float("nan"))


@pytest.mark.parametrize("step, margin", [(5.0 * PS, 3.0 * PS), (2.55 * PS, 2.1675 * PS),
                                          (2.9158 * PS, 2.47843 * PS)])
def test_start_margin_stays_inside_the_step(step, margin):
    assert loop.start_margin(step) == pytest.approx(margin, rel=1e-6)
    assert loop.start_margin(step) < step


@pytest.mark.parametrize("step", [2.3 * PS, 0.0, -3.0 * PS, float("nan")])
def test_start_margin_without_room_fails(step):
    with pytest.raises(MeasurementError):
        loop.start_margin(step)


def test_acquisition_step_known_answer():
    """Eight proportional half-units of 0.225 MHz move e by 3.6 ps a cycle."""
    assert loop.acquisition_step(8, 0.225e6) == pytest.approx(3.6 * PS)
    assert loop.START_MARGIN < loop.acquisition_step(8, 0.209e6)


@pytest.mark.parametrize("move, gain", [(0, 0.225e6), (8, -0.225e6), (8, float("nan"))])
def test_acquisition_step_without_a_move_fails(move, gain):
    with pytest.raises(MeasurementError):
        loop.acquisition_step(move, gain)


@pytest.mark.parametrize("side, decision", [(1, 0), (-1, 1)])
def test_model_decides_the_side_of_its_start(side, decision):
    """Started the margin above its offset the model decides bb = 0, below it 1."""
    values = parameters()
    start = values["offset"] + side * loop.START_MARGIN
    trace, _ = model_correction(values, start_error=start)
    assert trace.decisions[0] == decision


def test_pre_step_decisions_agree_and_differ():
    assert loop.pre_step_decisions([0, 1, 1], [0, 1, 0], 1) == ([0], [0], True)
    assert loop.pre_step_decisions([0, 1], [1, 1], 1) == ([0], [1], False)
    assert loop.pre_step_decisions(np.array([1, 0, 1]), np.array([1, 1, 1]), 2) \
        == ([1, 0], [1, 1], False)


@pytest.mark.parametrize("transistors, model, first_step", [
    ([], [0, 1], 1),
    ([0, 1], [0], 2),
    ([0, 2], [0, 1], 2),
    ([0.5, 1], [0, 1], 1),
    ([0, 1], [0, 1], 0),
], ids=["missing transistors", "missing model", "not a bit", "half", "no step"])
def test_garbled_pre_step_decisions_fail(transistors, model, first_step):
    with pytest.raises(MeasurementError):
        loop.pre_step_decisions(transistors, model, first_step)


@pytest.mark.parametrize("transistors, model, parted", [
    ([0, 1, 1, 0], [0, 1, 0, 0], (2, 1, 0)),
    ([0, 1, 0, 0], [0, 1, 1, 0], (2, 0, 1)),
    ([1, 0, 0], [0, 0, 0], (0, 1, 0)),
    ([0, 1, 1], [0, 1, 1], None),
], ids=["transistors high", "model high", "first cycle", "never"])
def test_parting_cycle(transistors, model, parted):
    assert loop.parting_cycle(np.array(transistors), model) == parted


@pytest.mark.parametrize("transistors, model", [
    ([], [0, 1]),
    ([0, 1], []),
    ([0, 1, 1], [0, 1]),
    ([0, 2], [0, 1]),
    ([0, 1], [0.5, 1]),
    ([[0, 1]], [[0, 1]]),
], ids=["missing transistors", "missing model", "lengths", "not a bit", "half", "not a row"])
def test_garbled_parting_decisions_fail(transistors, model):
    with pytest.raises(MeasurementError):
        loop.parting_cycle(transistors, model)


# ==============================================================================
# Worst step
# ==============================================================================

@pytest.mark.parametrize("mismatches, worst, index", [
    ([140.7, 76.5], 140.7, 0),
    ([76.5, 140.7], 140.7, 1),
    ([17.2, 68.8], 68.8, 1),
])
def test_worst_mismatch_in_both_orders(mismatches, worst, index):
    assert loop.worst_mismatch(mismatches) == (pytest.approx(worst), index)


@pytest.mark.parametrize("mismatches", [[], [12.0, float("nan")], [[1.0, 2.0]]],
                         ids=["empty", "nan", "shape"])
def test_garbled_mismatches_fail(mismatches):
    with pytest.raises(MeasurementError):
        loop.worst_mismatch(mismatches)


# ==============================================================================
# Model copies with known faults
# ==============================================================================

def test_model_copies_score_their_faults():
    """Against the model itself: the same run scores 0, a start 2 ps apart
    with the same decisions under 2 %, and a proportional gain 25 % low or
    half a cycle more output delay well above either."""
    _, reference = model_correction(parameters())
    _, same = model_correction(parameters())
    _, apart = model_correction(parameters(), start_error=-2.5 * PS)
    weak = dataclasses.replace(OSCILLATOR, prop_gain=0.75 * OSCILLATOR.prop_gain)
    _, low_gain = model_correction(parameters(weak))
    _, late = model_correction(parameters(output_delay=0.633))

    def score(run):
        return loop.correction_mismatch(first_window(run), first_window(reference))

    assert score(same) == 0
    assert score(apart) < 2
    assert 18 < score(low_gain) < 35
    assert score(late) > 8


def test_model_starts_from_the_first_error():
    """The reported first error, kickback included, is the one given."""
    trace, _ = model_correction(parameters(), start_error=8 * PS)
    assert trace.errors[0] == pytest.approx(8 * PS, abs=1e-4 * PS)


def test_model_held_open_has_only_the_kickback():
    trace, moved = model_correction(parameters(), hold_open=1)
    assert np.max(np.abs(moved)) < 0.5 * PS
    assert list(trace.prop) == [16] * loop.CLOSED_CYCLES


# Held-open slips of the slow open run at the preset codes on the core with
# 0.15 um units (loop bench at slow on commit afa21bc, schematic):
# the tank still settles over four divided periods after the start edge
SETTLING_SLIPS = np.array([-1.03, -0.23, 0.23] + [0.48] * 13) * PS


@pytest.mark.parametrize("slip, path", [(0.0, 0.0), (1.0 * PS, -1.25e-4), (2.0 * PS, -2.5e-4),
                                        (-1.0 * PS, 1.25e-4)],
                         ids=["table", "one ps longer", "two ps longer", "one ps shorter"])
def test_oscillator_path_known_answers(slip, path):
    """A period longer than the table's is a lower frequency, in proportion."""
    values = loop.oscillator_path(np.full(loop.CLOSED_CYCLES - 1, slip), 0.0, loop.CLOSED_CYCLES)
    assert values.shape == (loop.CLOSED_CYCLES,)
    assert values == pytest.approx(np.full(loop.CLOSED_CYCLES, path), rel=1e-3)


def test_model_held_open_follows_the_transistor_slips():
    """Held open on the path, the model slips as the slips given, cycle by
    cycle; on its table alone it slips evenly. The run starts 70 ps from the
    reference, where the kickback holds its end value."""
    values = parameters()
    on_path, _, _ = loop.model_step(values, PRESET, -70 * PS, steps=(), hold_open=1,
                                    held_open_slips=SETTLING_SLIPS)
    on_table, table, _ = loop.model_step(values, PRESET, -70 * PS, steps=(), hold_open=1)
    table_slip = 32 / table.frequency(PRESET.band, PRESET.fine) - 8e-9
    assert np.diff(on_path.errors) == pytest.approx(SETTLING_SLIPS, abs=0.01 * PS)
    assert np.diff(on_table.errors) == pytest.approx(np.full(16, table_slip), abs=0.01 * PS)


@pytest.mark.parametrize("slips, table_slip", [
    (SETTLING_SLIPS[:-1], 0.0),
    (np.where(np.arange(16) == 2, np.nan, SETTLING_SLIPS), 0.0),
    (np.full(16, 1.1e-9), 0.0),
    (SETTLING_SLIPS, np.inf),
    (SETTLING_SLIPS.reshape(4, 4), 0.0),
], ids=["short", "nan", "not a period", "table slip", "shape"])
def test_garbled_oscillator_path_fails(slips, table_slip):
    with pytest.raises(MeasurementError):
        loop.oscillator_path(slips, table_slip, loop.CLOSED_CYCLES)


def test_model_answers_each_step_against_it():
    trace, corrections = model_correction(parameters())
    for cycle, delay in loop.STEPS:
        peak, slope, answer = loop.response(trace.errors, corrections, cycle, delay)
        assert peak > 15 * PS
        assert slope > 1 * PS
        assert answer is not None and answer <= 3


# ==============================================================================
# Step response and sign
# ==============================================================================

def test_response_known_answer():
    """A later reference at cycle 1, answered from cycle 3 at 3 ps a cycle."""
    corrections = np.array([0, 0, 0, 3, 6, 9, 12, 15, 18, 21]) * PS
    errors = loop.open_errors(0.0, 0.0, 10, ((1, 20 * PS),)) + corrections
    peak, slope, answer = loop.response(errors, corrections, 1, 20 * PS)
    assert peak == pytest.approx(20 * PS)
    assert slope == pytest.approx(20 / 7 * PS, rel=0.2)
    assert answer == 2


def test_response_of_an_earlier_reference():
    corrections = -np.array([0, 0, 3, 6, 9, 12, 15, 18, 21]) * PS
    errors = loop.open_errors(0.0, 0.0, 9, ((1, -20 * PS),)) + corrections
    peak, slope, answer = loop.response(errors, corrections, 1, -20 * PS)
    assert peak == pytest.approx(20 * PS)
    assert slope > 2 * PS
    assert answer == 1


def test_frozen_loop_never_answers():
    errors = loop.open_errors(0.0, 0.0, 10, ((1, 20 * PS),))
    peak, slope, answer = loop.response(errors, np.zeros(10), 1, 20 * PS)
    assert answer is None and slope == 0


def test_short_response_fails():
    with pytest.raises(MeasurementError):
        loop.response(np.zeros(5), np.zeros(5), 1, 20 * PS)


def sign_case(later=True, frozen=False, decision=None):
    """e and codes around a step at cycle 1 of a loop that starts at the
    preset, 143 units, and whose first decision already lowered the codes."""
    sign = 1 if later else -1
    errors = np.array([0.0, -20, -20, -17, -14, -11, -8, -5, -2]) * PS * sign
    units = np.full(9, 139.0 if later else 147.0)
    units[:2] = (143, 139)
    if frozen:
        units[2:] = 139
    decisions = np.full(9, int(later))
    decisions[0] = 1
    if decision is not None:
        decisions[1] = decision
    return errors, units, decisions


@pytest.mark.parametrize("later, move", [(True, 0.0), (False, 8.0)])
def test_sign_check_passes_a_working_loop(later, move):
    errors, units, decisions = sign_case(later)
    right, moved, _, _ = loop.sign_check(errors, units, decisions, 1,
                                         20 * PS if later else -20 * PS, 143)
    assert right
    assert moved == pytest.approx(move)


def test_sign_check_fails_a_loop_frozen_after_its_first_cycle():
    """Codes that moved on the first decision and never after it pass the
    later reference's step and fail the earlier one's."""
    errors, units, decisions = sign_case(later=False, frozen=True)
    assert not loop.sign_check(errors, units, decisions, 1, -20 * PS, 143)[0]


def test_sign_check_fails_a_wrong_decision():
    errors, units, decisions = sign_case(decision=0)
    assert not loop.sign_check(errors, units, decisions, 1, 20 * PS, 143)[0]


def test_sign_check_fails_codes_that_move_back():
    errors, units, decisions = sign_case(later=False)
    units[2:5] = (145, 145, 145)
    units[1] = 147
    assert not loop.sign_check(errors, units, decisions, 1, -20 * PS, 143)[0]


def test_sign_check_fails_the_other_step():
    errors, units, decisions = sign_case(later=True)
    assert not loop.sign_check(errors, units, decisions, 1, -20 * PS, 143)[0]


# ==============================================================================
# Band table of the loop bench
# ==============================================================================

def test_band_parameters_hold_the_anchor_and_gain():
    table, _ = model_bench.model_inputs(parameters())
    assert table.frequency(7, 128) == pytest.approx(OSCILLATOR.anchor_hz, rel=1e-9)
    assert table.fine_unit(7, 128) == pytest.approx(OSCILLATOR.fine_gain, rel=1e-3)
    assert table.frequency(11, 128) == pytest.approx(SURVEY[2], rel=1e-3)
    assert table.prop_ratio == pytest.approx(OSCILLATOR.prop_gain / OSCILLATOR.fine_gain)


def test_band_parameters_need_rising_bands():
    with pytest.raises(Exception):
        model_bench.model_inputs(parameters(oscillator=OSCILLATOR) | {
            "band_low": [4e9] * 15})


# ==============================================================================
# Shift deck
# ==============================================================================

def write_shift(folder, shifts, vdd=1.2, far_shift=0.0):
    """Shift deck output with div125 periodic at 8 ns except for shifts."""
    leads = np.array(model_bench.SHIFT_LEADS)
    moved = np.concatenate([[0.0, 0.0], shifts, [far_shift]])
    time = np.arange(0, 8e-9 * (leads.size + 2), 1e-12)
    divided = np.zeros_like(time)
    clock = np.zeros_like(time)
    for k, (lead, shift) in enumerate(zip(leads, moved)):
        crossing = 10e-9 + 8e-9 * k + shift
        divided += np.clip((time - crossing) / 40e-12 + 0.5, 0, 1) \
            - np.clip((time - crossing - 4e-9) / 40e-12 + 0.5, 0, 1)
        edge = crossing - shift - lead
        clock += np.clip((time - edge) / 40e-12 + 0.5, 0, 1) \
            - np.clip((time - edge - 4e-9) / 40e-12 + 0.5, 0, 1)
    data = np.column_stack([time, vdd * divided, time, vdd * clock])
    np.savetxt(folder / "shift.dat", data)


def test_edge_shift_known_answer(tmp_path):
    shifts = np.linspace(-0.5, 2.0, len(model_bench.SHIFT_LEADS) - 3) * PS
    write_shift(tmp_path, shifts)
    leads, measured = model_bench.edge_shift(tmp_path, 1.2)
    assert leads == pytest.approx(list(model_bench.SHIFT_LEADS[2:-1]), abs=0.01 * PS)
    assert measured == pytest.approx(list(shifts), abs=0.01 * PS)


def test_edge_shift_that_does_not_come_back_fails(tmp_path):
    write_shift(tmp_path, np.zeros(len(model_bench.SHIFT_LEADS) - 3), far_shift=0.2 * PS)
    with pytest.raises(MeasurementError, match="undisturbed"):
        model_bench.edge_shift(tmp_path, 1.2)


def test_edge_shift_needs_its_file(tmp_path):
    with pytest.raises(MeasurementError):
        model_bench.edge_shift(tmp_path, 1.2)


# ==============================================================================
# Preset's delay change
# ==============================================================================

def open_run(start, div_edges, tank_rises):
    return loop.OpenRun(frequency=4e9, div_edges=np.asarray(div_edges), refbuf_delay=0.2e-9,
                        rise=0.1e-9, lag=2e-9, start=start, period=8e-9, drift=0.0,
                        tank_rises=np.asarray(tank_rises))


@pytest.mark.parametrize("delay", [6.7 * PS, -2.0 * PS])
def test_preset_delay_known_answer(delay):
    """The preset brings the tank 106 ps earlier by the start edge and the
    divided edge by 106 ps less the delay change."""
    tank = np.arange(0, 50e-9, 250e-12) + 30e-12
    edges = tank[::32][1:] + 150e-12
    anchor = open_run(edges[-1], edges, tank)
    moved = tank - np.where(tank > 10e-9, (tank - 10e-9) * 3.1e-3, 0.0)
    shifted = edges - (edges - 10e-9) * 3.1e-3 + delay
    preset = open_run(shifted[-1], shifted, moved)
    assert loop.preset_delay(anchor, preset) == pytest.approx(delay, abs=0.2 * PS)


def test_preset_delay_needs_the_start_edge():
    tank = np.arange(0, 20e-9, 250e-12)
    anchor = open_run(8e-9, np.array([8e-9]), tank)
    preset = open_run(16e-9, np.array([8e-9, 16e-9]), tank)
    with pytest.raises(MeasurementError):
        loop.preset_delay(anchor, preset)
