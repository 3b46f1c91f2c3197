# ------------------------------------------------------------------------------
# ring_ladder.py      Generator of the swo_ring ladder from its geometry
# ------------------------------------------------------------------------------

import argparse
import math
import os
import pathlib
import sys
import textwrap

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from model.ring_cross_section import Bar, GeometryError, Section, shorted, skin_depth

UM = 1e-6
MM = 1e-3
EPS0 = 8.8542e-12
FREQ = 4.0e9
LANES = 7
STRIPS = 14
TEMPERATURES = (-40.0, 27.0, 125.0)
DENSITY = 0.75

# ==============================================================================
# Geometry
# ==============================================================================

# Heights are those of the bottom of each metal above the Metal1 shield, and
# thicknesses and sheet resistances those of the SG13G2 typical interconnect
# technology file at 27 C. Lane 0 lies under the outer edge of its conductor.

GEOMETRY = {
    "perimeter":    4.81 * MM,
    "segments":     16,
    "width_ring":   28.0 * UM,
    "space_ring":   18.0 * UM,
    "thick_ring":   3.0 * UM,
    "width_lane":   2.59 * UM,
    "space_lane":   1.64 * UM,
    "thick_lane":   2.0 * UM,
    "height_ring":  9.73 * UM,
    "height_lane":  4.93 * UM,
    "eps_ox":       4.1,
    "rsheet_tm2":   0.011,
    "rsheet_tm1":   0.018,
    "tcr_al":       3.9e-3,
}

# Strips 2m and 2m+1 share a lane, one in each half, and within a half the
# outer lanes close first. Each strip has its own length, set for a step of
# 1.2 % with the core's off and on switches in place, because a strip that
# closes beside closed ones takes a smaller share of the flux.
STRIP_LANES   = (0, 6, 1, 5, 2, 4, 3)
STRIP_LENGTHS = (0.260 * MM, 0.260 * MM, 0.485 * MM, 0.460 * MM, 0.545 * MM, 0.535 * MM, 0.750 * MM,
                 0.725 * MM, 0.850 * MM, 0.810 * MM, 1.050 * MM, 1.020 * MM, 1.275 * MM, 1.235 * MM)

# Minimum width and space of the kit's layout rules TM1.a, TM1.b, TM2.a, TM2.b
RULES = {"width_lane": 1.64 * UM, "space_lane": 1.64 * UM, "width_ring": 2.0 * UM, "space_ring": 2.0 * UM}


def strips(lanes=STRIP_LANES, lengths=STRIP_LENGTHS):
    """(band, half, lane, length) of every strip."""
    if len(lengths) != STRIPS:
        raise GeometryError(f"need {STRIPS} strip lengths, found {len(lengths)}")
    return [(band, band % 2, lanes[band // 2], lengths[band]) for band in range(STRIPS)]


def check_geometry(geometry, layout):
    required = set(GEOMETRY)
    missing = sorted(required - set(geometry))
    if missing:
        raise GeometryError(f"geometry lacks {', '.join(missing)}")
    unknown = sorted(set(geometry) - required)
    if unknown:
        raise GeometryError(f"geometry has unknown entries {', '.join(unknown)}")
    for name, value in geometry.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise GeometryError(f"{name} must be a positive finite number, not {value!r}")
    for name, least in RULES.items():
        if geometry[name] < least * (1 - 1e-9):
            raise GeometryError(f"{name} of {geometry[name] / UM:.3g} um is under the layout rule's {least / UM:.3g} um")
    if geometry["segments"] != int(geometry["segments"]) or geometry["segments"] % 2:
        raise GeometryError("segments must be an even whole number")
    span = LANES * geometry["width_lane"] + (LANES - 1) * geometry["space_lane"]
    if span > geometry["width_ring"] * (1 + 1e-9):
        raise GeometryError(f"seven lanes span {span / UM:.2f} um, wider than the {geometry['width_ring'] / UM:.2f} um conductor")
    if geometry["height_lane"] + geometry["thick_lane"] >= geometry["height_ring"]:
        raise GeometryError("lanes reach into the TopMetal2 conductors")
    if len(layout) != STRIPS:
        raise GeometryError(f"need {STRIPS} strips, found {len(layout)}")
    half_length = geometry["perimeter"] / 2
    used = set()
    for band, half, lane, length in layout:
        if lane not in range(LANES):
            raise GeometryError(f"strip {band}: lane {lane!r} is not one of 0 to {LANES - 1}")
        if (half, lane) in used:
            raise GeometryError(f"strip {band}: lane {lane} of half {half} is taken twice")
        used.add((half, lane))
        if not (isinstance(length, (int, float)) and math.isfinite(length) and 0 < length <= half_length):
            raise GeometryError(f"strip {band}: length {length!r} must lie within half the ring")


# ==============================================================================
# Cross-section
# ==============================================================================

def bars(geometry, lanes=True):
    w, s, t = geometry["width_ring"], geometry["space_ring"], geometry["thick_ring"]
    rho_ring = geometry["rsheet_tm2"] * t
    rho_lane = geometry["rsheet_tm1"] * geometry["thick_lane"]
    left = -s / 2 - w
    out = [Bar("a", left, geometry["height_ring"], w, t, rho_ring),
           Bar("b", s / 2, geometry["height_ring"], w, t, rho_ring)]
    if lanes:
        pitch = geometry["width_lane"] + geometry["space_lane"]
        offset = 0.5 * (w - LANES * geometry["width_lane"] - (LANES - 1) * geometry["space_lane"])
        for i in range(LANES):
            x = left + offset + i * pitch
            out.append(Bar(f"a{i}", x, geometry["height_lane"], geometry["width_lane"], geometry["thick_lane"], rho_lane))
            out.append(Bar(f"b{i}", -x - geometry["width_lane"], geometry["height_lane"],
                           geometry["width_lane"], geometry["thick_lane"], rho_lane))
    return out


def exponent(scales, values):
    """Power of the resistivity scale that a value follows."""
    values = np.asarray(values, dtype=float)
    if np.any(values <= 0):
        raise GeometryError("a resistance came out zero or negative")
    return float(np.polyfit(np.log(scales), np.log(values), 1)[0])


def matched(pair):
    """Lane loop impedance that, with a purely inductive mutual, gives the
    solved ring impedance when the lane loop is shorted."""
    return pair[1, 1] * -(pair[0, 1].imag ** 2) / pair[0, 1] ** 2


def per_unit(geometry, density=DENSITY):
    """Per-unit values at FREQ, per metre, resistances at 27 C and ring_r = 1."""
    omega = 2 * math.pi * FREQ
    scales = [1 + geometry["tcr_al"] * (temp - 27) for temp in TEMPERATURES]
    section = Section(bars(geometry), FREQ, density, lowest_scale=min(scales))
    ring = [("a", "b")]
    lanes = [(f"a{i}", f"b{i}") for i in range(LANES)]

    results = []
    for scale in scales:
        bulk = section.solve(["a", "b"], scale).loops(ring)[0, 0]
        pairs = []
        for i in range(LANES):
            names = ["a", "b", f"a{i}", f"b{i}"]
            pairs.append(section.solve(names, scale).loops(ring + [lanes[i]]))
        full = section.solve(None, scale).loops(ring + lanes)
        results.append((bulk, pairs, full))
    bulk, pairs, full = results[TEMPERATURES.index(27.0)]

    # ring conductor, no lane beneath
    value = {"r_ring": bulk.real / 2, "l_ring": bulk.imag / omega}
    value["alpha_ring"] = exponent(scales, [r[0].real for r in results])

    # each lane pair alone: eddy loss of the open lanes, and lane self values
    # matched so that the strip closed alone gives the solved ring impedance
    value["r_eddy"], value["alpha_eddy"] = [], []
    value["r_lane"], value["l_lane"], value["alpha_lane"], value["k_ring"] = [], [], [], []
    matched_all = []
    for i in range(LANES):
        eddy = [r[1][i][0, 0].real / 2 - r[0].real / 2 for r in results]
        value["r_eddy"].append(eddy[1])
        value["alpha_eddy"].append(exponent(scales, eddy))
        lane = [matched(r[1][i]) for r in results]
        matched_all.append(lane)
        z = pairs[i]
        value["r_lane"].append(lane[1].real / 2)
        value["l_lane"].append(lane[1].imag / omega)
        value["alpha_lane"].append(exponent(scales, [v.real for v in lane]))
        value["k_ring"].append(z[0, 1].imag / math.sqrt(z[0, 0].imag * lane[1].imag))
    value["k_lane"] = [[full[1 + i, 1 + j].imag / math.sqrt(matched_all[i][1].imag * matched_all[j][1].imag)
                        for j in range(LANES)] for i in range(LANES)]
    for i in range(LANES):
        value["k_lane"][i][i] = 1.0

    # the inductance matrix of a segment with every lane must be positive
    l_matrix = np.array(value["k_lane"]) * np.sqrt(np.outer(value["l_lane"], value["l_lane"]))
    column = np.array(value["k_ring"]) * np.sqrt(value["l_ring"] * np.array(value["l_lane"]))
    l_matrix = np.block([[np.array([[value["l_ring"]]]), column[None, :]], [column[:, None], l_matrix]])
    if np.min(np.linalg.eigvalsh(l_matrix)) <= 0:
        raise GeometryError("the ladder's coupled inductances are not positive definite")

    # figures of the solved cross-section for the record
    ladder = np.zeros_like(full)
    ladder[0, 0] = full[0, 0]
    for i in range(LANES):
        ladder[0, 1 + i] = ladder[1 + i, 0] = 1j * value["k_ring"][i] * math.sqrt(value["l_ring"] * value["l_lane"][i]) * omega
        for j in range(LANES):
            ladder[1 + i, 1 + j] = (2 * value["r_lane"][i] if i == j else 0) + 1j * omega * l_matrix[1 + i, 1 + j]
    closed = list(range(1, LANES + 1))
    value["solved"] = {
        "open": full[0, 0],
        "closed": shorted(full, [0], closed)[0, 0],
        "closed_ladder": shorted(ladder, [0], closed)[0, 0],
        "bulk_by_temperature": [r[0] for r in results],
        "dc_ring": geometry["rsheet_tm2"] / geometry["width_ring"],
        "skin_ring": skin_depth(geometry["rsheet_tm2"] * geometry["thick_ring"], FREQ),
        "filaments": len(section.cells),
    }

    # capacitance, Sakurai-Tamaru line over plane and coupled lines
    eps = geometry["eps_ox"] * EPS0
    w, t, s = geometry["width_ring"], geometry["thick_ring"], geometry["space_ring"]
    gap = geometry["height_ring"] - geometry["height_lane"] - geometry["thick_lane"]
    value["c_lanes"] = eps * (1.15 * w / gap + 2.8 * (t / gap) ** 0.222)
    value["c_shield"] = eps * (1.15 * w / geometry["height_ring"] + 2.8 * (t / geometry["height_ring"]) ** 0.222)
    value["c_lane_shield"] = eps * (1.15 * geometry["width_lane"] / geometry["height_lane"]
                                    + 2.8 * (geometry["thick_lane"] / geometry["height_lane"]) ** 0.222)
    value["c_pair"] = eps * (0.03 * w / gap + 0.83 * t / gap - 0.07 * (t / gap) ** 0.222) * (s / gap) ** -1.34
    return value


# ==============================================================================
# Ladder layout
# ==============================================================================

def pieces(geometry, layout):
    """Strip pieces per segment: {segment: [(band, lane, fraction)]}.

    Half 0 runs from the Moebius point along +x, half 1 ends there, and a
    strip's partial piece lies at the Moebius side of its last segment.
    """
    count = int(geometry["segments"])
    length = geometry["perimeter"] / count
    table = {segment: [] for segment in range(count)}
    for band, half, lane, reach in layout:
        whole = int(math.floor(reach / length + 1e-9))
        part = round(reach / length - whole, 6)
        runs = [1.0] * whole + ([part] if part > 0 else [])
        if len(runs) > count // 2:
            raise GeometryError(f"strip {band} runs past its half of the ring")
        for step, fraction in enumerate(runs):
            segment = step if half == 0 else count - 1 - step
            table[segment].append((band, lane, fraction))
    return table


def overlap(first, second):
    """Coupling share of two pieces that start at the same end of a segment."""
    return min(first, second) / math.sqrt(first * second)


def number(value):
    return f"{value:.6g}"


# ==============================================================================
# Netlist
# ==============================================================================

def netlist(geometry, layout, value):
    count = int(geometry["segments"])
    table = pieces(geometry, layout)
    seg = geometry["perimeter"] / count
    solved = value["solved"]
    omega = 2 * math.pi * FREQ
    out = []
    emit = out.append

    def section(title):
        out.extend(["* " + "=" * 78, title, "* " + "=" * 78, ""])

    emit("* ------------------------------------------------------------------------------")
    emit("* swo_ring.sp      Moebius ring ladder, generated by model/ring_ladder.py")
    emit("* ------------------------------------------------------------------------------")
    emit("")
    emit("* This file is written by `make ring` from the geometry in model/ring_ladder.py.")
    emit("* Edit the geometry there and regenerate, because every value below follows it.")
    emit("")
    emit(".subckt swo_ring p n " + " ".join(f"bwa{k}" for k in range(STRIPS)) + " "
         + " ".join(f"bwb{k}" for k in range(STRIPS)) + " vss")
    emit("")
    section("* Geometry")
    emit("* Two TopMetal2 conductors run side by side around the ring. Beneath each, on")
    emit("* TopMetal1, seven band lanes share the conductor's footprint in each half of")
    emit("* the ring, starting at the Moebius point. Band strip K is a lane pair, one")
    emit("* lane under each conductor, bridged at its far end. At the Moebius point its")
    emit("* two ends come out on bwaK and bwbK, so a closed strip carries the image of")
    emit("* the differential ring current and returns it through the core's band switch.")
    emit("* The Metal1 shield under the ring is slotted and carries no eddy current.")
    emit("")
    rows = [("perimeter", geometry["perimeter"] / MM, "mm"),
            ("segments", geometry["segments"], ""),
            ("conductor width", geometry["width_ring"] / UM, "um"),
            ("conductor space", geometry["space_ring"] / UM, "um"),
            ("conductor thickness", geometry["thick_ring"] / UM, "um"),
            ("lane width", geometry["width_lane"] / UM, "um"),
            ("lane space", geometry["space_lane"] / UM, "um"),
            ("lane thickness", geometry["thick_lane"] / UM, "um"),
            ("TopMetal2 height", geometry["height_ring"] / UM, "um"),
            ("TopMetal1 height", geometry["height_lane"] / UM, "um"),
            ("oxide permittivity", geometry["eps_ox"], ""),
            ("TopMetal2 sheet", geometry["rsheet_tm2"] * 1e3, "mohm/sq"),
            ("TopMetal1 sheet", geometry["rsheet_tm1"] * 1e3, "mohm/sq"),
            ("temperature coefficient", geometry["tcr_al"], "/K")]
    for name, amount, unit in rows:
        emit(f"* {name:<26s}{number(amount):>10s} {unit}")
    emit("")
    emit("* Strips, in band order")
    emit("* band  half  lane  length (mm)")
    for band, half, lane, length in layout:
        emit(f"* {band:>4d}  {half:>4d}  {lane:>4d}  {length / MM:>11.4f}")
    emit("")

    section("* Per-unit values at 4 GHz")
    notes = [
        "R and L come from a filament solution of the cross-section at 4 GHz",
        f"({solved['filaments']} filaments, model/ring_cross_section.py), solved at -40, 27",
        "and 125 C. Each resistance follows the resistivity scale to the power",
        "fitted over those three solutions. Inductances and coupling factors are",
        "those at 27 C, because ngspice stops with a coupling to a non-existent",
        "inductor when an inductance depends on temper. The ring's R and L are",
        "those with no lane beneath it.",
        "An open lane pair adds its eddy loss to the ring over its own length.",
        "Lane self values are matched so that a strip closed alone gives the",
        "solved ring impedance, because coupled inductors cannot carry the mutual",
        "resistance. Capacitance is the Sakurai-Tamaru line-over-plane formula",
        "with its coupled-line term (T. Sakurai and K. Tamaru, \"Simple Formulas",
        "for Two- and Three-Dimensional Capacitances\", IEEE Trans. Electron",
        "Devices, 1983).",
    ]
    for line in textwrap.wrap(" ".join(notes), 76, break_on_hyphens=False):
        emit("* " + line)
    emit("")
    open_z, closed_z, ladder_z = solved["open"], solved["closed"], solved["closed_ladder"]
    emit("* Solved per mm at 27 C, ring_r = 1, for the record:")
    emit(f"*   conductor, no lane         {solved['bulk_by_temperature'][1].real / 2 / 1e3:6.3f} ohm each, "
         f"{value['l_ring'] * 1e6:5.3f} nH loop, Q {value['l_ring'] * omega / (2 * value['r_ring']):5.2f}")
    emit(f"*   conductor, lanes open      {open_z.real / 2 / 1e3:6.3f} ohm each, "
         f"{open_z.imag / omega * 1e6:5.3f} nH loop, Q {open_z.imag / open_z.real:5.2f}")
    emit(f"*   conductor, lanes closed    {closed_z.real / 2 / 1e3:6.3f} ohm each, "
         f"{closed_z.imag / omega * 1e6:5.3f} nH loop (ladder {ladder_z.real / 2 / 1e3:5.3f} ohm, "
         f"{ladder_z.imag / omega * 1e6:5.3f} nH)")
    emit(f"*   conductor at DC            {solved['dc_ring'] / 1e3:6.3f} ohm, skin depth "
         f"{solved['skin_ring'] / UM:4.2f} um")
    cold, hot = solved["bulk_by_temperature"][0], solved["bulk_by_temperature"][2]
    emit(f"*   loop inductance            {cold.imag / omega * 1e6:5.3f} nH at -40 C, "
         f"{hot.imag / omega * 1e6:5.3f} nH at 125 C")
    emit("")

    emit(".param tscale       = {1 + %s*(temper - 27)}" % number(geometry["tcr_al"]))
    emit(f".param seg          = {number(seg)}")
    emit(".param r_ring       = {ring_r*%s*pwr(tscale, %.4f)}" % (number(value["r_ring"]), value["alpha_ring"]))
    emit(f".param l_ring       = {number(value['l_ring'])}")
    for i in range(LANES):
        emit(".param r_eddy%d      = {ring_r*%s*pwr(tscale, %.4f)}" % (i, number(value["r_eddy"][i]), value["alpha_eddy"][i]))
    for i in range(LANES):
        emit(".param r_lane%d      = {ring_r*%s*pwr(tscale, %.4f)}" % (i, number(value["r_lane"][i]), value["alpha_lane"][i]))
    for i in range(LANES):
        emit(f".param l_lane{i}      = {number(value['l_lane'][i])}")
    emit(".param c_lanes      = {ring_c*%s}" % number(value["c_lanes"]))
    emit(".param c_shield     = {ring_c*%s}" % number(value["c_shield"]))
    emit(".param c_lane_gnd   = {ring_c*%s}" % number(value["c_lane_shield"]))
    emit(".param c_pair       = {ring_c*%s}" % number(value["c_pair"]))
    emit("")
    emit("* Coupling of the ring to lanes 0..6, and between lanes")
    emit("* " + "  ".join(f"{k:.4f}" for k in value["k_ring"]))
    for i in range(LANES):
        emit("* " + "  ".join(f"{value['k_lane'][i][j]:.4f}" for j in range(LANES)))
    emit("")

    section("* Segment values")
    emit("* Every conductor and lane inductor holds half its pair's loop inductance, with")
    emit("* positive coupling along +x.")
    emit("")
    emit(".param l_ring_seg   = {0.5*l_ring*seg}")
    for i in range(LANES):
        emit(f".param r_lane{i}_seg  = {{r_lane{i}*seg}}")
        emit(f".param l_lane{i}_seg  = {{0.5*l_lane{i}*seg}}")
    for segment in range(count):
        terms = ["r_ring"] + [f"{number(fraction)}*r_eddy{lane}" for band, lane, fraction in table[segment]]
        emit(f".param r_ring_seg{segment:<2d} = {{({' + '.join(terms)})*seg}}")
    emit("")

    # ring conductors
    def ring_node(conductor, j):
        if j == 0:
            return "p" if conductor == "a" else "n"
        if j == count:
            return "n" if conductor == "a" else "p"
        return f"{conductor}{j}"

    section("* Ring conductors")
    emit("* Conductor a leaves the core at p and returns at n, conductor b the other")
    emit("* way round. That crossing is the Moebius connection.")
    emit("")
    for segment in range(count):
        for conductor in "ab":
            start, end = ring_node(conductor, segment), ring_node(conductor, segment + 1)
            middle = f"{conductor}r{segment}"
            emit(f"{'r' + conductor + str(segment):<12s}{start:<9s}{middle:<10s}{{r_ring_seg{segment}}}")
            emit(f"{'l' + conductor + str(segment):<12s}{middle:<9s}{end:<10s}{{l_ring_seg}}")
    emit("")

    # lanes: node at ring node j of strip band, for lane a or b
    def lane_node(band, half, side, j, first, last):
        if (half == 0 and j == first) or (half == 1 and j == last):
            return f"bw{side}{band}"
        if (half == 0 and j == last) or (half == 1 and j == first):
            return f"f{band}"
        return f"s{side}{band}_{j}"

    spans = {}
    for segment in range(count):
        for band, lane, fraction in table[segment]:
            spans.setdefault(band, []).append(segment)
    half_of = {band: half for band, half, lane, length in layout}

    emit("* " + "=" * 78)
    emit("* Band strips")
    emit("* " + "=" * 78)
    for band in range(STRIPS):
        segments = sorted(spans[band])
        first, last = segments[0], segments[-1] + 1
        emit("")
        emit(f"* band {band}")
        for segment in segments:
            lane, fraction = next((l, f) for b, l, f in table[segment] if b == band)
            for side in "ab":
                start = lane_node(band, half_of[band], side, segment, first, last)
                end = lane_node(band, half_of[band], side, segment + 1, first, last)
                middle = f"{side}t{band}_{segment}"
                emit(f"{f'r{side}{band}_{segment}':<12s}{start:<9s}{middle:<10s}{{{number(fraction)}*r_lane{lane}_seg}}")
                emit(f"{f'l{side}{band}_{segment}':<12s}{middle:<9s}{end:<10s}{{{number(fraction)}*l_lane{lane}_seg}}")
    emit("")

    section("* Inductive coupling")
    for segment in range(count):
        present = table[segment]
        for side in "ab":
            for band, lane, fraction in present:
                k = math.sqrt(fraction) * value["k_ring"][lane]
                emit(f"{f'k{side}{band}_{segment}':<12s}{f'l{side}{segment}':<9s}{f'l{side}{band}_{segment}':<10s}{k:.5f}")
            for m, (band, lane, fraction) in enumerate(present):
                for other, lane_other, fraction_other in present[m + 1:]:
                    k = overlap(fraction, fraction_other) * value["k_lane"][lane][lane_other]
                    emit(f"{f'k{side}{band}x{other}_{segment}':<12s}{f'l{side}{band}_{segment}':<9s}"
                         f"{f'l{side}{other}_{segment}':<10s}{k:.5f}")
    emit("")

    # capacitance, lumped half to each end of a segment
    section("* Capacitance")
    emit(".param c_pair_seg   = {c_pair*seg}")
    emit(".param c_lane_seg   = {c_lanes/7*seg}")
    emit(".param c_shield_seg = {c_shield/7*seg}")
    emit(".param c_lgnd_seg   = {c_lane_gnd*seg}")
    emit("")
    for j in range(count):
        neighbours = [s for s in (j - 1, j) if 0 <= s < count]
        if j == 0:
            neighbours = [0, count - 1]
        a, b = ring_node("a", j), ring_node("b", j)
        emit(f"{f'cab{j}':<12s}{a:<9s}{b:<10s}{{{number(0.5 * len(neighbours))}*c_pair_seg}}")
        shield = sum(0.5 * (LANES - sum(f for _, _, f in table[s])) for s in neighbours)
        if shield > 1e-9:
            emit(f"{f'cag{j}':<12s}{a:<9s}{'vss':<10s}{{{number(shield)}*c_shield_seg}}")
            emit(f"{f'cbg{j}':<12s}{b:<9s}{'vss':<10s}{{{number(shield)}*c_shield_seg}}")
        shares = {}
        for s in neighbours:
            end = s + 1 if s == count - 1 and j == 0 else j
            for band, lane, fraction in table[s]:
                segments = sorted(spans[band])
                first, last = segments[0], segments[-1] + 1
                key = (band, end, first, last)
                shares[key] = shares.get(key, 0.0) + 0.5 * fraction
        for (band, end, first, last), share in sorted(shares.items()):
            for side in "ab":
                ring = ring_node(side, end)
                lane = lane_node(band, half_of[band], side, end, first, last)
                emit(f"{f'c{side}{band}_{j}':<12s}{ring:<9s}{lane:<10s}{{{number(share)}*c_lane_seg}}")
                emit(f"{f'c{side}{band}g{j}':<12s}{lane:<9s}{'vss':<10s}{{{number(share)}*c_lgnd_seg}}")
    emit("")
    emit(".ends swo_ring")
    return "\n".join(out) + "\n"


# ==============================================================================
# Command
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="write the swo_ring ladder from its geometry")
    parser.add_argument("output", type=pathlib.Path)
    args = parser.parse_args(argv)
    layout = strips()
    check_geometry(GEOMETRY, layout)
    value = per_unit(GEOMETRY)
    args.output.write_text(netlist(GEOMETRY, layout, value))


if __name__ == "__main__":
    try:
        main()
    except GeometryError as error:
        sys.exit(f"ring_ladder: {error}")
