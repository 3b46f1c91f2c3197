# ------------------------------------------------------------------------------
# test_loop_bench.py    The model's run beside the closed transistor run
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from benches import loop, loopdeck
from model import sampled_loop
from model.measure import step_mismatch
from model.oscillator_model import OscillatorError

PS = 1e-12

# Open-run anchor and gains of the typical loop bench, preset band 7
OSCILLATOR = loopdeck.Oscillator(anchor_hz=3.99308e9, anchor_code=128, fine_gain=0.46361e6,
                                 prop_gain=0.22085e6, unit_gain=0.46361e6)
PRESET = loopdeck.Preset(band=7, fine=143)


def settings(offset=0.0):
    return sampled_loop.LoopParameters(t_ref=8e-9, offset=offset, noise=0.0,
                                       retime_delay=-42 * PS,
                                       output_delay=sampled_loop.DECK_DELAY)


class Recorder:
    def __init__(self):
        self.seen = []
        self.codes = "codes"

    def step(self, bb, fd, **inputs):
        self.seen.append(bb)
        return bb


def test_lead_decisions_replace_the_first_samples_only():
    recorder = Recorder()
    lead = loop.LeadDecisions(recorder, [0, 1])
    assert [lead.step(bb, 0) for bb in (1, 0, 1, 0)] == [0, 1, 1, 0]
    assert recorder.seen == [0, 1, 1, 0]
    assert lead.codes == "codes"


def test_model_step_follows_the_reference_step():
    """e falls by the step at the step cycle, the codes then fall, and e
    recovers by the end of the run."""
    errors = loop.model_step(settings(), OSCILLATOR, PRESET, 2 * PS, [0] * loop.STEP_CYCLE)
    assert errors.size == loop.CLOSED_CYCLES
    drop = errors[loop.STEP_CYCLE] - errors[loop.STEP_CYCLE - 1]
    assert drop == pytest.approx(-20 * PS, abs=6 * PS)
    assert errors[-1] > errors[loop.STEP_CYCLE] + 10 * PS


def test_lead_decisions_set_the_codes_before_the_step():
    """Two decisions of bb = 0 before the step raise the frequency, so the
    divided edge comes earlier and e sits lower at the step than after two
    of bb = 1."""
    up = loop.model_step(settings(), OSCILLATOR, PRESET, 2 * PS, [0, 0])
    down = loop.model_step(settings(), OSCILLATOR, PRESET, 2 * PS, [1, 1])
    assert up[loop.STEP_CYCLE] < down[loop.STEP_CYCLE] - 3 * PS


def test_model_step_outside_the_band_fails():
    wide = loopdeck.Oscillator(anchor_hz=3.99308e9, anchor_code=128, fine_gain=0.0,
                               prop_gain=0.22085e6, unit_gain=0.46361e6)
    with pytest.raises(OscillatorError):
        loop.model_step(settings(), wide, PRESET, 2 * PS, [0, 0])


def test_record_of_the_typical_run_agrees():
    """Closed-run errors of the typical loop bench (schematic, revision
    0bafbf0) against the model with the same start, within the row's 20 %.
    That run had no unit fit, so the units take the segments' gain here."""
    transistors = np.array([2.28, 1.83, -20.23, -24.19, -22.70, -19.08, -15.19, -11.37,
                            -6.81, -2.35]) * PS
    model = loop.model_step(settings(3.21 * PS), OSCILLATOR, PRESET, transistors[0], [0, 0])
    after = slice(loop.STEP_CYCLE, loop.STEP_CYCLE + 8)
    assert step_mismatch(model[after], transistors[after]) < 20
