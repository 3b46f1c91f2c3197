# ------------------------------------------------------------------------------
# test_bbpd.py      Detector bench deck and its log reader
# ------------------------------------------------------------------------------

import re

import numpy as np
import pytest

from benches import bbpd

VDD   = 1.14
PS    = 1e-12
CLOCK = 25.80e-9


def bisection(split, steps=bbpd.BISECTION_STEPS, bracket=bbpd.BRACKET, nudge=0.0):
    """The deck's bisection against a detector that decides 1 below split;
    (measured skew, bb) pairs in the order the deck prints them."""
    low, high, runs = -bracket, bracket, []
    for _ in range(steps):
        skew = (low + high) / 2
        one = skew + nudge < split
        runs.append((skew + nudge, VDD if one else 1e-7))
        if one:
            low = skew
        else:
            high = skew
    return runs


def log(runs, clock_to_q=287 * PS, charge_bb=-0.27e-12, charge_ref=-0.30e-12,
        period=8e-9, before=-0.01, refbuf=0.198e-9, extra=""):
    lines = ["Circuit: bbpd timing offset", extra,
             f"early {CLOCK:.6e} {CLOCK + clock_to_q:.6e} {charge_bb:.6e} {charge_ref:.6e} "
             f"{period:.6e} {before:.6g}",
             f"refbuf {CLOCK - refbuf:.6e} {CLOCK:.6e}"]
    lines += [f"decision {skew:.6e} {level:.6g} 0" for skew, level in runs]
    return "\n".join(lines) + "\n"


# ==============================================================================
# Known answers
# ==============================================================================

@pytest.mark.parametrize("split", [-5.3 * PS, -11.6 * PS, 2.2 * PS, 17.4 * PS])
def test_offset_from_the_bisection(split):
    offset, clock_to_q, flop_power, refbuf_power, refbuf_delay = bbpd.read_log(
        log(bisection(split)), VDD)

    # six halvings of +-32 ps leave a 1 ps bracket, whose middle is taken
    assert abs(offset - split) <= 0.5 * PS
    assert clock_to_q == pytest.approx(287 * PS, abs=1e-3 * PS)
    assert refbuf_delay == pytest.approx(198 * PS, abs=1e-3 * PS)
    assert flop_power == pytest.approx(VDD * 0.27e-12 / 8e-9, rel=1e-5)
    assert refbuf_power == pytest.approx(VDD * 0.30e-12 / 8e-9, rel=1e-5)


def test_offset_reads_measured_skews():
    """The split lies between the measured skews, not the ones aimed at: the
    last bracket aimed at -5 and -4 ps was measured at -5.4 and -4.4 ps."""
    offset = bbpd.read_log(log(bisection(-5.3 * PS, nudge=-0.4 * PS)), VDD)[0]
    assert offset == pytest.approx(-4.9 * PS, abs=1e-6 * PS)


def test_order_of_decisions_does_not_matter():
    runs = bisection(-7.3 * PS)
    forward = bbpd.read_log(log(runs), VDD)[0]
    backward = bbpd.read_log(log(runs[::-1]), VDD)[0]
    assert forward == backward


def test_undecided_read_is_the_split():
    runs = bisection(-5.3 * PS)
    runs[3] = (runs[3][0], 0.52 * VDD)
    assert bbpd.read_log(log(runs), VDD)[0] == pytest.approx(runs[3][0], abs=1e-6 * PS)


# ==============================================================================
# Runs that must fail
# ==============================================================================

def swapped(runs):
    return [(skew, 1e-7 if level > VDD / 2 else VDD) for skew, level in runs]


@pytest.mark.parametrize("text", [
    log(swapped(bisection(-5.3 * PS))),                       # data pair or clock swapped
    log(bisection(-5.3 * PS)[:-1]),                           # a decision missing
    log(bisection(-5.3 * PS)).replace("decision -1", "decision -x1", 1),
    log(bisection(-5.3 * PS)).replace("early", "earl"),
    log(bisection(-5.3 * PS)).replace("refbuf", "buffer"),
    log(bisection(-5.3 * PS), extra="Error: measure tclock failed!"),
    log(bisection(-5.3 * PS), extra="doAnalyses: TRAN:  Timestep too small"),
    log(bisection(-5.3 * PS), before=0.9 * VDD),              # earlier edges decided 1
    log(bisection(-5.3 * PS), period=4e-9),                   # divider at the clock's half
    log(bisection(-5.3 * PS), clock_to_q=-10 * PS),           # bb before its clock
    log(bisection(-5.3 * PS), refbuf=-5 * PS),
    log(bisection(-5.3 * PS), charge_bb=0.27e-12),            # supply absorbs power
    log(bisection(40 * PS)),                                  # no split inside the bracket
    "",
])
def test_bad_run_fails(text):
    with pytest.raises(SystemExit):
        bbpd.read_log(text, VDD)


# ==============================================================================
# Deck
# ==============================================================================

def model_bench_deck():
    # the model bench formats the deck with exactly these fields
    return bbpd.DECK.format(vdd=VDD, header="header.spice", netlist="cells.spice", half=VDD / 2,
                            max_step=bbpd.MAX_STEP, bracket=bbpd.BRACKET,
                            steps=bbpd.BISECTION_STEPS, settle=bbpd.SETTLE)


def test_deck_holds_the_loops_detector():
    text = model_bench_deck()
    assert "@" not in text
    for line in ("xretime      clock250  div125    div125q    div125q_b     vdd 0  tspc_dffn",
                 "xddummy      ddummy    div125_b                           vdd 0  sg13g2_inv_1",
                 "xroot        clockroot    clockref                        vdd 0  sg13g2_buf_4",
                 "cclockref    clockref     0  20f",
                 "rsource      referencesource  referencein  50"):
        assert line in text
    assert f"while k < {bbpd.BISECTION_STEPS}" in text


def corners(text, tref, prelead):
    """(time, level) corners of the reference source at the given parameters."""
    source = re.search(r"(?m)^vreference .*pwl\((.*)\)\s*$", text).group(1)
    tokens = re.findall(r"\{[^}]*\}|\S+", source)
    values = [eval(token.strip("{}").replace("vdd", str(VDD)),
                   {"tref": tref, "prelead": prelead}) for token in tokens]
    return np.array(values[0::2]), np.array(values[1::2])


@pytest.mark.parametrize("prelead", [0.0, bbpd.PRELEAD])
def test_reference_edges(prelead):
    tref = 30e-9
    times, levels = corners(model_bench_deck(), tref, prelead)
    assert np.all(np.diff(times) > 0)

    rising = (times[1:][np.diff(levels) > 0] + times[:-1][np.diff(levels) > 0]) / 2
    falling = (times[1:][np.diff(levels) < 0] + times[:-1][np.diff(levels) < 0]) / 2
    shifts = np.array([prelead] * bbpd.PRE_CYCLES + [0.0])
    aimed = tref - bbpd.REFERENCE_PERIOD * np.arange(bbpd.PRE_CYCLES, -1, -1) + shifts
    assert rising == pytest.approx(aimed, abs=1e-15)
    assert falling - rising == pytest.approx(np.full(aimed.size, 4e-9), abs=1e-15)
    edges = times[1:][np.diff(levels) > 0] - times[:-1][np.diff(levels) > 0]
    assert edges == pytest.approx(np.full(aimed.size, 50e-12), abs=1e-15)
    assert levels.max() == VDD and levels.min() == 0
