# ------------------------------------------------------------------------------
# test_ring_cross_section.py      Known answers of the ring solver and ladder
# ------------------------------------------------------------------------------

import math
import re

import numpy as np
import pytest

from model import ring_cross_section, ring_ladder
from model.ring_cross_section import MU0, Bar, GeometryError, Section, check, log_mean_distance, shorted, solve

UM = 1e-6
RHO_TM2 = 0.011 * 3.0 * UM


def surface_resistance(resistivity, skin, thickness):
    """Real part of the surface impedance of a plate fed from one face."""
    return ((1 + 1j) * resistivity / skin / np.tanh((1 + 1j) * thickness / skin)).real


# ==============================================================================
# Direct current
# ==============================================================================

def test_bar_dc_resistance():
    bar = Bar("a", 0.0, 0.0, 28 * UM, 3 * UM, RHO_TM2)
    assert solve([bar], 0.0).impedance[0, 0].real == pytest.approx(RHO_TM2 / (28 * UM * 3 * UM), rel=1e-9)


def test_pair_dc_loop_resistance_counts_both_bars():
    bars = [Bar("a", 0.0, 0.0, 10 * UM, 2 * UM, RHO_TM2), Bar("b", 20 * UM, 0.0, 4 * UM, 1 * UM, RHO_TM2)]
    loop = solve(bars, 0.0).loops([("a", "b")])[0, 0]
    assert loop.real == pytest.approx(RHO_TM2 / (20e-12) + RHO_TM2 / (4e-12), rel=1e-9)


# ==============================================================================
# Low-frequency inductance
# ==============================================================================

def test_rectangle_self_distance():
    square = np.array([[0.0, 1.0, 0.0, 1.0]])
    thin = np.array([[0.0, 1.0, 0.0, 1e-4]])
    assert math.exp(log_mean_distance(square, square)[0, 0]) == pytest.approx(0.44705, rel=1e-4)
    assert math.exp(log_mean_distance(thin, thin)[0, 0]) == pytest.approx(math.exp(-1.5), rel=1e-3)


def test_far_pairs_match_the_exact_sum(monkeypatch):
    first = np.array([[0.0, 2.0, 0.0, 1.0]])
    others = np.array([[16.5, 18.5, 0.3, 1.3], [3.0, 4.0, 20.0, 20.5], [-30.0, -29.0, -2.0, 1.0]])
    approximate = log_mean_distance(first, others)
    monkeypatch.setattr(ring_cross_section, "NEAR", 1e9)
    exact = log_mean_distance(first, others)
    assert approximate == pytest.approx(exact, abs=2e-6)
    assert exact[0, 0] == pytest.approx(math.log(math.hypot(16.5, 0.3)), abs=2e-3)


def test_parallel_strips_low_frequency_inductance():
    width, thickness, distance = 4 * UM, 1 * UM, 40 * UM
    bars = [Bar("a", 0.0, 0.0, width, thickness, RHO_TM2),
            Bar("b", distance, 0.0, width, thickness, RHO_TM2)]
    loop = solve(bars, 1e6).loops([("a", "b")])[0, 0]
    inductance = loop.imag / (2 * math.pi * 1e6)
    gmd = MU0 / math.pi * math.log(distance / (0.2235 * (width + thickness)))
    assert inductance == pytest.approx(gmd, rel=3e-3)


# ==============================================================================
# Skin effect
# ==============================================================================

SKIN = 1.0 * UM
RHO = 2.0e-8
FREQ_SKIN = RHO / (math.pi * MU0 * SKIN ** 2)


def test_stripline_centre_carries_current_on_both_faces():
    # A strip 20 skin depths wide between two return plates 0.25 skin depths
    # away: each face carries half the current, so the loop resistance is
    # rho/(2 delta w) for the strip and the same for the plates in parallel.
    # The edges let some current round onto the outer faces, which lowers it
    # by about 9 % at this width.
    width, thickness, gap = 20 * SKIN, 4 * SKIN, 0.25 * SKIN
    bars = [Bar("top", 0.0, thickness + gap, width, thickness, RHO),
            Bar("strip", 0.0, 0.0, width, thickness, RHO),
            Bar("bottom", 0.0, -gap - thickness, width, thickness, RHO)]
    loops = Section(bars, FREQ_SKIN, 0.5).solve().loops([("strip", "top"), ("strip", "bottom")])
    parallel = 1 / np.sum(np.linalg.inv(loops))
    expected = (surface_resistance(RHO, SKIN, thickness / 2) + surface_resistance(RHO, SKIN, thickness)) / (2 * width)
    assert expected == pytest.approx(RHO / (SKIN * width), rel=0.03)
    assert 0.87 < parallel.real / expected < 0.96


def test_facing_pair_carries_current_on_inner_faces_only():
    width, thickness, gap = 20 * SKIN, 4 * SKIN, 0.25 * SKIN
    bars = [Bar("top", 0.0, thickness + gap, width, thickness, RHO),
            Bar("bottom", 0.0, 0.0, width, thickness, RHO)]
    loop = Section(bars, FREQ_SKIN, 0.5).solve().loops([("bottom", "top")])[0, 0]
    expected = 2 * surface_resistance(RHO, SKIN, thickness) / width
    assert expected == pytest.approx(2 * RHO / (SKIN * width), rel=0.02)
    assert 0.78 < loop.real / expected < 0.88


def test_ring_conductors_converge_with_the_mesh():
    bars = ring_ladder.bars(edited(width_ring=28 * UM, space_ring=28 * UM), lanes=False)
    coarse = Section(bars, 4e9, 0.5).solve().loops([("a", "b")])[0, 0]
    fine = Section(bars, 4e9, 1.0).solve().loops([("a", "b")])[0, 0]
    assert coarse.real == pytest.approx(fine.real, rel=5e-3)
    assert coarse.imag == pytest.approx(fine.imag, rel=2e-3)
    assert 1.5 < fine.real / 2 / (RHO_TM2 / (28 * UM * 3 * UM)) < 2.0


# ==============================================================================
# Garbled and missing geometry
# ==============================================================================

@pytest.mark.parametrize("bars, message", [
    ([], "no conductor"),
    ([Bar("a", 0.0, 0.0, -1 * UM, 1 * UM, RHO)], "positive"),
    ([Bar("a", 0.0, 0.0, 1 * UM, float("nan"), RHO)], "finite"),
    ([Bar("a", 0.0, 0.0, 1 * UM, 1 * UM, 0.0)], "resistivity"),
    ([Bar("a", 0.0, 0.0, 2 * UM, 1 * UM, RHO), Bar("b", 1 * UM, 0.5 * UM, 2 * UM, 1 * UM, RHO)], "overlap"),
    ([Bar("a", 0.0, 0.0, 1 * UM, 1 * UM, RHO), Bar("a", 5 * UM, 0.0, 1 * UM, 1 * UM, RHO)], "twice"),
    (["a"], "not a Bar"),
])
def test_garbled_cross_section_fails(bars, message):
    with pytest.raises(GeometryError, match=message):
        check(bars)


def test_unknown_conductor_fails():
    solution = solve([Bar("a", 0.0, 0.0, 1 * UM, 1 * UM, RHO), Bar("b", 3 * UM, 0.0, 1 * UM, 1 * UM, RHO)], 1e9)
    with pytest.raises(GeometryError, match="no conductor named c"):
        solution.loops([("a", "c")])
    with pytest.raises(GeometryError, match="out and back on a"):
        solution.loops([("a", "b"), ("a", "a")])


def edited(**changes):
    geometry = dict(ring_ladder.GEOMETRY)
    geometry.update(changes)
    return geometry


@pytest.mark.parametrize("geometry, layout, message", [
    ({k: v for k, v in ring_ladder.GEOMETRY.items() if k != "width_ring"}, None, "lacks width_ring"),
    (edited(widht_ring=28 * UM), None, "unknown entries widht_ring"),
    (edited(space_ring="28u"), None, "space_ring must be"),
    (edited(width_ring=20 * UM), None, "wider than"),
    (edited(height_lane=8 * UM), None, "reach into"),
    (edited(segments=15), None, "even"),
    (edited(space_lane=1.4 * UM), None, "under the layout rule"),
    (None, ring_ladder.strips(lengths=(0.255e-3,) * 13 + (2.5e-3,)), "within half"),
    (None, ring_ladder.strips(lanes=(0, 6, 1, 5, 2, 4, 4)), "taken twice"),
    (None, ring_ladder.strips()[:13], "need 14 strips"),
])
def test_garbled_ring_geometry_fails(geometry, layout, message):
    with pytest.raises(GeometryError, match=message):
        ring_ladder.check_geometry(geometry or ring_ladder.GEOMETRY, layout or ring_ladder.strips())


def test_a_missing_strip_length_fails():
    with pytest.raises(GeometryError, match="need 14 strip lengths"):
        ring_ladder.strips(lengths=(0.255e-3,) * 13)


# ==============================================================================
# Ladder values
# ==============================================================================

def test_matched_lane_gives_the_shorted_ring_impedance():
    solved = np.array([[1.4 + 20.0j, 0.6 + 12.0j], [0.6 + 12.0j, 15.0 + 36.0j]])
    ladder = np.array([[solved[0, 0], 12.0j], [12.0j, ring_ladder.matched(solved)]])
    assert shorted(ladder, [0], [1])[0, 0] == pytest.approx(shorted(solved, [0], [1])[0, 0], rel=1e-12)
    plain = np.array([[solved[0, 0], 12.0j], [12.0j, solved[1, 1]]])
    assert abs(shorted(plain, [0], [1])[0, 0].real / shorted(solved, [0], [1])[0, 0].real - 1) > 0.05


def placeholder_values():
    lanes = ring_ladder.LANES
    return {
        "r_ring": 700.0, "alpha_ring": 0.7, "l_ring": 7.7e-7,
        "r_eddy": [5.0] * lanes, "alpha_eddy": [-0.8] * lanes,
        "r_lane": [6500.0] * lanes, "alpha_lane": [0.95] * lanes, "l_lane": [1.45e-6] * lanes,
        "k_ring": [0.6] * lanes,
        "k_lane": [[1.0 if i == j else 0.6 ** abs(i - j) for j in range(lanes)] for i in range(lanes)],
        "c_lanes": 5.2e-10, "c_shield": 2.0e-10, "c_lane_shield": 1.1e-10, "c_pair": 1.9e-12,
        "solved": {"open": 1400 + 19000j, "closed": 2400 + 6700j, "closed_ladder": 2600 + 6700j,
                   "bulk_by_temperature": [1000 + 19000j, 1400 + 19000j, 1800 + 19000j],
                   "dc_ring": 393.0, "skin_ring": 1.45e-6, "filaments": 1},
    }


def shares(text, pattern):
    found = {}
    for line in text.splitlines():
        match = re.match(rf"({pattern})\s+(\S+)\s+(\S+)\s+\{{([0-9.e-]+)\*(\w+)\}}", line)
        if match:
            found[match.group(1)] = float(match.group(4))
    return found


def test_shares_of_the_stated_reaches():
    # The 4.0 mm ring of 16 segments with strips of 0.255 to 0.7825 mm, whose
    # shares were first worked out by hand for the typed ladder.
    geometry = edited(perimeter=4.0e-3, segments=16)
    pairs = (0.255e-3, 0.280e-3, 0.365e-3, 0.435e-3, 0.5025e-3, 0.630e-3, 0.7825e-3)
    lengths = tuple(length for length in pairs for half in (0, 1))
    text = ring_ladder.netlist(geometry, ring_ladder.strips(lengths=lengths), placeholder_values())
    shield = shares(text, r"cag\d+")
    assert [shield.get(f"cag{j}", 0.0) for j in range(9)] == pytest.approx(
        [0.0, 1.33, 4.065, 6.17, 6.935, 7.0, 7.0, 7.0, 7.0])
    lanes = shares(text, r"ca\d+_1")
    assert [lanes[f"ca{k}_1"] for k in (0, 2, 4, 6, 8)] == pytest.approx([0.51, 0.56, 0.73, 0.87, 1.0])
    couplings = dict(re.findall(r"^(k\S+)\s+\S+\s+\S+\s+([0-9.]+)$", text, re.M))
    assert float(couplings["ka0x2_1"]) == pytest.approx(math.sqrt(0.02 / 0.12) * 0.6 ** 6, abs=1e-5)
    assert float(couplings["ka0_1"]) == pytest.approx(math.sqrt(0.02) * 0.6, abs=1e-5)
    assert float(couplings["kb13_12"]) == pytest.approx(math.sqrt(0.13) * 0.6, abs=1e-5)


def test_shares_follow_an_edited_reach():
    values = placeholder_values()
    layout = ring_ladder.strips(lengths=ring_ladder.STRIP_LENGTHS[:12] + (0.70e-3, 0.70e-3))
    text = ring_ladder.netlist(ring_ladder.GEOMETRY, layout, values)
    seg = ring_ladder.GEOMETRY["perimeter"] / ring_ladder.GEOMETRY["segments"]
    lane = sum(v for k, v in shares(text, r"ca\d+_\d+").items())
    shield = sum(shares(text, r"cag\d+").values())
    strip_total = sum(ring_ladder.STRIP_LENGTHS[:12]) + 2 * 0.70e-3
    assert lane == pytest.approx(strip_total / seg, rel=1e-6)
    assert lane + shield == pytest.approx(ring_ladder.LANES * ring_ladder.GEOMETRY["segments"], rel=1e-6)
    fraction = 0.70e-3 / seg - math.floor(0.70e-3 / seg)
    couplings = dict(re.findall(r"^(k\S+)\s+\S+\s+\S+\s+([0-9.]+)$", text, re.M))
    last = int(math.floor(0.70e-3 / seg))
    assert float(couplings[f"ka12_{last}"]) == pytest.approx(math.sqrt(fraction) * 0.6, abs=1e-5)


def test_both_lane_ends_are_ports():
    # every strip leaves the ring on its own two ports, and no lane ends on vss
    text = ring_ladder.netlist(ring_ladder.GEOMETRY, ring_ladder.strips(), placeholder_values())
    header = next(line for line in text.splitlines() if line.startswith(".subckt swo_ring"))
    ports = header.split()[2:]
    assert ports == (["p", "n"] + [f"bwa{k}" for k in range(14)] + [f"bwb{k}" for k in range(14)] + ["vss"])
    for band in range(14):
        lane_lines = [line.split() for line in text.splitlines() if re.match(rf"r[ab]{band}_\d+\s", line)]
        assert lane_lines and all("vss" not in fields[1:3] for fields in lane_lines)
