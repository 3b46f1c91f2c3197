# ------------------------------------------------------------------------------
# test_oscillator_model.py Band table fit and LC law
# ------------------------------------------------------------------------------

import math

import pytest

from model.oscillator_model import (TYPICAL, TYPICAL_TABLE, BandTable, OscillatorError,
                                    PresetBand, lc_frequency)


def lc_table(inductance=0.5e-9, capacitance=3.2e-12, fine_step=0.2e-15, prop_step=0.1e-15,
             band_scale=0.98):
    """Table of known L_b and C_b; a higher code removes capacitance."""
    low, high = [], []
    for k in range(15):
        band_inductance = inductance * band_scale ** k
        low.append(lc_frequency(band_inductance, capacitance))
        high.append(lc_frequency(band_inductance, capacitance - 255 * fine_step))
    return BandTable.from_mapping({"code0_hz": low, "code255_hz": high,
                                   "prop_ratio": prop_step / fine_step})


# ==============================================================================
# LC law
# ==============================================================================

def test_lc_frequency_known_values():
    # 1 nH with 1 pF resonates at 1 / (2 pi sqrt(1e-21)) = 5.0329212 GHz
    assert lc_frequency(1e-9, 1e-12) == pytest.approx(5.0329212e9, rel=1e-7)
    assert lc_frequency(4e-9, 1e-12) == pytest.approx(5.0329212e9 / 2, rel=1e-7)


@pytest.mark.parametrize("band, fine, prop", [(0, 0, 16), (3, 100, 20), (14, 255, 0),
                                              (7, 37.5, 32), (9, 200, 9)])
def test_fit_returns_the_lc_law(band, fine, prop):
    table = lc_table()
    inductance = 0.5e-9 * 0.98 ** band
    capacitance = 3.2e-12 - fine * 0.2e-15 - (prop - 16) * 0.1e-15
    assert table.frequency(band, fine, prop) == pytest.approx(
        lc_frequency(inductance, capacitance), rel=1e-12)


def test_fine_code_inverts_frequency():
    for band in (0, 7, 14):
        for code in (0.0, 17.25, 128.0, 255.0):
            frequency = TYPICAL.frequency(band, code, 20)
            assert TYPICAL.fine_code(band, frequency, 20) == pytest.approx(code, abs=1e-9)


def test_typical_table_ends():
    assert TYPICAL.frequency(0, 0) == 3.5384e9
    assert TYPICAL.frequency(14, 255) == 4.4808e9
    assert TYPICAL.band_holding(4.0e9) == 7
    assert TYPICAL.fine_code(7, 4.0e9) == pytest.approx(127.94, abs=0.01)


def test_units_of_the_typical_table():
    """Band 7 spans 155.6 MHz over 255 units, 0.610 MHz a unit on average and
    at code 128, and a proportional half-unit is 0.2968 / 0.6109 of a fine
    unit."""
    unit = TYPICAL.fine_unit(7, 128)
    assert unit == pytest.approx(0.6098e6, rel=2e-3)
    half_unit = TYPICAL.frequency(7, 128, 17) - TYPICAL.frequency(7, 128, 16)
    assert half_unit / unit == pytest.approx(0.2968 / 0.6109, rel=2e-3)

    # The LC law bends: a unit is larger at the top of a band than at its foot
    assert TYPICAL.fine_unit(7, 250) > TYPICAL.fine_unit(7, 5)


def test_band_steps_recentre_the_frequency():
    steps = TYPICAL.band_steps()
    assert len(steps) == 14
    assert all(15 <= step <= 225 for step in steps)
    for k, step in enumerate(steps):
        # A step up from the high threshold lands within three units of the same frequency
        landed = TYPICAL.fine_code(k + 1, TYPICAL.frequency(k, 240))
        assert abs(landed - (240 - step)) < 3, k
    assert steps[:3] == [120, 133, 103]


def test_fine_gain_of_the_typical_table():
    """4 ns over t_ref * unit / f = 8 ns * 0.6097 MHz / 4 GHz = 1.2195 ps is 3280."""
    assert TYPICAL.fine_gain(7, 127.94) == pytest.approx(3280, abs=2)


# ==============================================================================
# Parameters
# ==============================================================================

@pytest.mark.parametrize("name", ["code0_hz", "code255_hz", "prop_ratio"])
def test_missing_entry_fails(name):
    values = {key: value for key, value in TYPICAL_TABLE.items() if key != name}
    with pytest.raises(OscillatorError, match=f"missing band table entry {name}"):
        BandTable.from_mapping(values)


def test_unknown_entry_fails():
    with pytest.raises(OscillatorError, match="unknown band table entry code128_hz"):
        BandTable.from_mapping({**TYPICAL_TABLE, "code128_hz": [4e9] * 15})


def replaced(name, index, value):
    values = list(TYPICAL_TABLE[name])
    values[index] = value
    return {**TYPICAL_TABLE, name: values}


@pytest.mark.parametrize("values, message", [
    (replaced("code0_hz", 3, math.nan),       r"code0_hz\[3\] must be a finite number"),
    (replaced("code255_hz", 14, math.inf),    r"code255_hz\[14\] must be a finite number"),
    (replaced("code0_hz", 0, "3.5763e9"),     r"code0_hz\[0\] must be a finite number"),
    (replaced("code0_hz", 5, None),           r"code0_hz\[5\] must be a finite number"),
    ({**TYPICAL_TABLE, "prop_ratio": math.nan}, "prop_ratio must be a finite number"),
    ({**TYPICAL_TABLE, "prop_ratio": 2.1},    "prop_ratio must lie between 0 and 1"),
    ({**TYPICAL_TABLE, "code0_hz": TYPICAL_TABLE["code0_hz"][:14]}, "must list 15 frequencies"),
    ({**TYPICAL_TABLE, "code255_hz": "4e9"},  "must list 15 frequencies"),
    (replaced("code0_hz", 4, -3.7986e9),      "frequency of zero or less"),
])
def test_garbled_entry_fails(values, message):
    with pytest.raises(OscillatorError, match=message):
        BandTable.from_mapping(values)


@pytest.mark.parametrize("values, message", [
    # Code 255 below code 0 in band 7
    (replaced("code255_hz", 7, 3.9e9),  "band 7 is not monotonic in the fine code"),
    # Bands 8 and 9 swapped at code 0, in both orders of the neighbours
    (replaced("code0_hz", 8, 4.0700e9), "code0_hz is not monotonic in the wire count at 8 to 9"),
    (replaced("code0_hz", 9, 3.9800e9), "code0_hz is not monotonic in the wire count at 8 to 9"),
    (replaced("code255_hz", 13, 4.3000e9),
     "code255_hz is not monotonic in the wire count at 12 to 13"),
])
def test_non_monotonic_table_fails(values, message):
    with pytest.raises(OscillatorError, match=message):
        BandTable.from_mapping(values)


@pytest.mark.parametrize("wire_count, fine, prop, message", [
    (15, 128, 16,  "wire count must be a number from 0 to 14"),
    (-1, 128, 16,  "wire count must be a number from 0 to 14"),
    (7.5, 128, 16, "wire count must be an integer"),
    (7, 256, 16,   "fine code must be a number from 0 to 255"),
    (7, -1, 16,    "fine code must be a number from 0 to 255"),
    (7, 128, 33,   "proportional code must be a number from 0 to 32"),
    (7, None, 16,  "fine code must be a number"),
    (7, True, 16,  "fine code must be a number"),
])
def test_codes_out_of_range_fail(wire_count, fine, prop, message):
    with pytest.raises(OscillatorError, match=message):
        TYPICAL.frequency(wire_count, fine, prop)


@pytest.mark.parametrize("inductance, capacitance", [(0.0, 1e-12), (1e-9, -1e-12)])
def test_lc_frequency_needs_positive_values(inductance, capacitance):
    with pytest.raises(OscillatorError, match="must be positive"):
        lc_frequency(inductance, capacitance)


# ==============================================================================
# One band about an anchor
# ==============================================================================

PRESET = PresetBand(wire_count=7, anchor_hz=3.993e9, anchor_code=128, fine_gain=0.46e6,
                    prop_gain=0.22e6, unit_gain=0.46e6)


@pytest.mark.parametrize("fine, prop, expected", [
    (128, 16, 3.993e9), (143, 16, 3.993e9 + 15 * 0.46e6),
    (100, 24, 3.993e9 - 28 * 0.46e6 + 8 * 0.22e6), (128, 8, 3.993e9 - 8 * 0.22e6)])
def test_preset_band_is_linear_with_matched_units(fine, prop, expected):
    assert PRESET.frequency(7, fine, prop) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("fine, expected", [
    (128, 3.993e9), (144, 3.993e9 + 16 * 0.46e6), (143, 3.993e9 + 15 * 0.40e6),
    (95, 3.993e9 - 48 * 0.46e6 + 15 * 0.40e6), (96, 3.993e9 - 32 * 0.46e6)])
def test_preset_band_takes_units_by_their_own_gain(fine, expected):
    band = PresetBand(wire_count=7, anchor_hz=3.993e9, anchor_code=128, fine_gain=0.46e6,
                      prop_gain=0.22e6, unit_gain=0.40e6)
    assert band.frequency(7, fine, 16) == pytest.approx(expected, rel=1e-12)


def test_preset_band_anchor_inside_a_segment():
    band = PresetBand(wire_count=7, anchor_hz=4.0e9, anchor_code=133, fine_gain=0.5e6,
                      prop_gain=0.2e6, unit_gain=0.3e6)
    assert band.frequency(7, 128, 16) == pytest.approx(4.0e9 - 5 * 0.3e6, rel=1e-12)
    assert band.frequency(7, 144, 16) == pytest.approx(4.0e9 + 8e6 - 5 * 0.3e6, rel=1e-12)


def test_preset_band_holds_one_band():
    with pytest.raises(OscillatorError, match="outside the fitted band"):
        PRESET.frequency(8, 128, 16)


@pytest.mark.parametrize("changes", [
    {"anchor_hz": 0.0}, {"fine_gain": -0.46e6}, {"prop_gain": float("nan")},
    {"unit_gain": 0.0}, {"anchor_code": 300}, {"wire_count": 15}])
def test_garbled_preset_band_fails(changes):
    values = {"wire_count": 7, "anchor_hz": 3.993e9, "anchor_code": 128, "fine_gain": 0.46e6,
              "prop_gain": 0.22e6, "unit_gain": 0.46e6, **changes}
    with pytest.raises(OscillatorError):
        PresetBand(**values)
