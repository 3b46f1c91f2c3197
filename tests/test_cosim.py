# ------------------------------------------------------------------------------
# test_cosim.py      Bit order of the logic in ngspice d_cosim
# ------------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import loopdeck

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "cosim_order.sp"
LIBRARY = ROOT / "build" / "rtl" / "clockgen_cosim.so"
VDD = 1.2

PRESET_BAND = 5
PRESET_FINE = 166


def thermometer(count, width):
    return [int(k < count) for k in reversed(range(width))]


def binary(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


def expected_outputs(wire_count, fine_code, prop_code, osc_en, state=0):
    return (thermometer(wire_count, 14) + thermometer(fine_code // 16, 15)
            + thermometer(fine_code % 16, 16) + thermometer(prop_code, 32)
            + [osc_en, int(state == 3), 0, 0] + binary(wire_count, 4) + binary(fine_code, 8)
            + binary(prop_code, 6) + binary(state, 2) + [0] + [0] * 26)


@pytest.fixture(scope="module")
def outputs(tmp_path_factory):
    assert LIBRARY.is_file(), f"{LIBRARY} is missing; run make rtl"
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    folder = tmp_path_factory.mktemp("cosim")
    shutil.copy(DECK, folder / DECK.name)
    shutil.copy(LIBRARY, folder / LIBRARY.name)
    run = subprocess.run([ngspice, "-b", DECK.name], cwd=folder,
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    table = folder / "outputs.txt"
    assert table.is_file(), run.stdout + run.stderr
    names = table.read_text().split("\n", 1)[0].split()[1:]
    data = np.loadtxt(table, skiprows=1, ndmin=2)
    assert data.shape[1] == len(names) + 1

    def at(time):
        row = data[np.searchsorted(data[:, 0], time) - 1, 1:]
        return dict(zip(names, (int(value > VDD / 2) for value in row)))
    return names, at


def word(levels, prefix, width):
    return sum(levels[f"{prefix}{k}"] << k for k in range(width))


def test_names_match_the_loop_decks(outputs):
    names, _ = outputs
    assert names == loopdeck.LOGIC_OUTPUTS


def test_presets_reach_every_line_in_order(outputs):
    names, at = outputs
    levels = at(100e-9)
    assert [levels[name] for name in names] == expected_outputs(PRESET_BAND, PRESET_FINE, 16, 1)


def test_reset_values_before_load(outputs):
    names, at = outputs
    levels = at(20e-9)
    assert [levels[name] for name in names] == expected_outputs(7, 128, 16, 0)


def test_early_decisions_lower_the_proportional_path(outputs):
    """The cold start stays in the frequency state, whose integral is held
    until a slip correction, so only the proportional path follows bb."""
    _, at = outputs
    levels = at(200e-9)
    assert word(levels, "state", 2) == 0
    # Proportional base 16 - 8, with at most two half-units of dither
    assert 8 <= word(levels, "prop_code", 6) <= 10
    assert word(levels, "fine_code", 8) == PRESET_FINE
    assert word(levels, "wire_count", 4) == PRESET_BAND
