# ------------------------------------------------------------------------------
# test_bbpd_edge.py      div125 edge and detector loads of the settling deck
# ------------------------------------------------------------------------------

import math
import re
from types import SimpleNamespace

import numpy as np
import pytest

from benches import loopdeck

VDD = 1.14


def settle_lines(rise):
    bench = SimpleNamespace(logic_delay=1.4e-9, preamble=lambda title: [f"* {title}"])
    oscillator = loopdeck.Oscillator(4.0e9, 128, 4.2e5, 2.1e5, 4.2e5)
    preset = loopdeck.Preset(7, 107)
    return loopdeck.settle_deck(bench, oscillator, preset, 64, 20e-12, 0.2e-9, rise, 1.96e-9)


def source(lines, name):
    found = [line for line in lines if line.startswith(f"{name} ")]
    assert len(found) == 1, name
    return found[0]


def evaluate(expression, **nodes):
    """A B-source expression with {vdd}; nodes by name."""
    text = re.sub(r"v\((\w+)\)", r"\1", expression.replace("{vdd}", str(VDD)))
    functions = {"tanh": np.tanh, "sin": np.sin, "pi": math.pi}
    return eval(text, functions, nodes)


def waves(rise):
    lines = settle_lines(rise)
    phase = np.linspace(-0.05, 0.55, 600001)
    expression = lambda name: source(lines, name).split("v = ", 1)[1]
    edge = evaluate(expression("bedge"), phase=phase)
    div = evaluate(expression("bdiv"), edge_time=edge)
    div_b = evaluate(expression("bdivb"), edge_time=edge)
    return phase * loopdeck.REF_PERIOD, div, div_b, lines


def crossing(time, wave, level, rising):
    sign = np.sign(wave - level)
    index = np.nonzero(np.diff(sign) > 0 if rising else np.diff(sign) < 0)[0][0]
    return np.interp(level, *((wave[index:index + 2], time[index:index + 2]) if rising else
                              (wave[index:index + 2][::-1], time[index:index + 2][::-1])))


@pytest.mark.parametrize("rise", [46.4e-12, 85.3e-12])
def test_edge_time_and_crossing(rise):
    time, div, div_b, _ = waves(rise)

    # div125 rises at whole cycles of the phase with the 10-90 % time it was given
    ten, fifty, ninety = (crossing(time, div, share * VDD, True) for share in (0.1, 0.5, 0.9))
    assert fifty == pytest.approx(0.0, abs=0.05e-12)
    assert ninety - ten == pytest.approx(rise, rel=0.02)

    # div125_b falls there, within the real stage's skew, and both settle at the rails
    assert crossing(time, div_b, 0.5 * VDD, False) == pytest.approx(0.0, abs=0.5e-12)
    middle = np.abs(time - loopdeck.REF_PERIOD / 4) < 0.5e-9
    assert np.all(div[middle] > 0.9999 * VDD) and np.all(div_b[middle] < 1e-4 * VDD)
    assert crossing(time, div, 0.5 * VDD, False) == pytest.approx(loopdeck.REF_PERIOD / 2,
                                                                  abs=0.05e-12)


def test_edge_is_not_a_tanh():
    """The real stage rises more slowly through mid-rail than a tanh of the
    same 10-90 % time: 40 to 60 % takes 0.2 of the 10-90 % time, against
    0.185 for the tanh."""
    rise = 85.3e-12
    time, div, _, _ = waves(rise)
    forty, sixty = (crossing(time, div, share * VDD, True) for share in (0.4, 0.6))
    assert (sixty - forty) / rise == pytest.approx(0.197, abs=0.005)


def test_detector_loads_of_the_analog_top():
    lines = settle_lines(85.3e-12)
    for line in ("c_clk_ref clk_ref 0 20f", "c_bb bb 0 4f", "c_div125 div125 0 5f",
                 "c_div125_b div125_b 0 5f", "c_tap_dummy div_dummy 0 15f",
                 "xd_dummy d_dummy div125_b vdd 0 sg13g2_inv_1",
                 "xretime_load retime_load div125 vdd 0 sg13g2_inv_1"):
        assert line in lines
    assert sum(line.count("tanh") for line in lines if line.startswith("bdiv ")) == 3
