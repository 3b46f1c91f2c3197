# ------------------------------------------------------------------------------
# timing.py          Pre-layout timing of the loop logic
# ------------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

SYNTH_TEMPLATE = ROOT / "benches" / "timing_synth.ys"
STA_TEMPLATE   = ROOT / "benches" / "timing_sta.tcl"
DELAY_FILE     = ROOT / "benches" / "logic_delay.toml"
RUN_FOLDER     = ROOT / "build" / "timing"

LIBRARY = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lib"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C",
    "typ":  "sg13g2_stdcell_typ_1p20V_25C",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C",
}
SYNTH_CORNER  = "typ"
VERDICT_CORNERS = ("slow", "fast")

PERIOD_NS     = 8.0                       # 125 MHz reference

# ABC maps against the typical library, so its delay target lies well under
# the period, for the paths that limit the slow corner to get its effort. At
# the period itself the slip quotient's two division steps came out 0.06 ns
# over at slow after a change of the reset constants alone.
MAP_TARGET_NS = 3.0
DERATE        = 0.05
CROSSING_NS   = 4.0                       # clk to div_tap and back, half a period
DECISION_NS   = 0.3                       # estimate, sense-amp flop output after the reference edge
BUS_NS        = (0.2, 2.0)                # min, max of the APB, preset and hold inputs
LOAD_PF       = 0.010
DRIVER        = "sg13g2_buf_4"
TREE_BUFFER   = "sg13g2_buf_4"
TREE_FANOUT   = 8                         # the Liberty's fanout limit
MAX_FANOUT    = 16                        # nets over this get a buffer tree
CLOCKS        = ("clk", "div_tap")
CLOCK_BUFFER  = "sg13g2_buf_8"            # the flow's CTS pick on this platform
UTILISATION   = 0.40                      # the flow's core utilisation on this logic
CLOCK_WIRE_PF = 1.448e-4                  # a micron, the flow's clock wire estimate
ROUNDING_NS   = 2e-4                      # of figures reported to 0.1 ps
ABC_LOAD_FF   = 6.0
DONT_USE      = ("sg13g2_lgcp_1", "sg13g2_sighold", "sg13g2_slgcp_1", "sg13g2_dfrbp_2")
TIE_CELLS     = ("sg13g2_tiehi", "sg13g2_tielo")
CODE_LINES    = {"band": 14, "fseg": 15, "funit": 16, "prop": 32}
RUN_LIMIT     = 900                       # seconds a tool, a hang guard

TOP         = "clockgen_ctrl"
PLACEHOLDER = re.compile(r"@[A-Z_0-9]+@")
NUMBER      = r"-?\d+(?:\.\d+)?"
PIN         = r"\S+"


class TimingError(Exception):
    pass


def tail(text, lines=20):
    return "\n".join(text.rstrip().splitlines()[-lines:])


def fill(template, values):
    """Template text with every @NAME@ replaced; a name left over or unused fails."""
    text = template
    for name, value in values.items():
        key = f"@{name}@"
        if key not in text:
            raise TimingError(f"template has no {key}")
        text = text.replace(key, str(value))
    left = PLACEHOLDER.findall(text)
    if left:
        raise TimingError(f"template values missing: {', '.join(sorted(set(left)))}")
    return text


# ==============================================================================
# Reports
# ==============================================================================

def parse_stat(text):
    """Cell count and area of the top module from yosys' stat -liberty."""
    cells = re.findall(r"^\s+(\d+)\s+\S+\s+cells$", text, re.MULTILINE)
    area = re.findall(r"^\s+Chip area for module '\\clockgen_ctrl': (\d+(?:\.\d+)?)$",
                      text, re.MULTILINE)
    if len(cells) != 1 or len(area) != 1:
        raise TimingError(f"stat report unparsed: {len(cells)} cell counts, {len(area)} areas")
    return {"cells": int(cells[0]), "area_um2": float(area[0])}


MODULE_SECTION = re.compile(r"^=== (.+) ===$", re.MULTILINE)
STAT_CELLS     = re.compile(r"^\s+(\d+)\s+\S+\s+cells$", re.MULTILINE)


def module_block(name):
    """The top's instance that holds a module of the hierarchical stat
    report; the top itself for its own logic."""
    if name == TOP:
        return TOP
    match = re.fullmatch(rf"\w+\${TOP}\.(\w+)(?:\..+)?", name)
    if match is None:
        raise TimingError(f"module stat report: module {name!r} has no instance path")
    return match.group(1)


def parse_modules(text):
    """Cells and area of each of the top's instances, its submodules
    included, and of the top's own logic, from stat -liberty of the
    hierarchical pass; they must add up to the hierarchy's total."""
    parts = MODULE_SECTION.split(text)
    blocks, total = {}, None
    for name, body in zip(parts[1::2], parts[2::2]):
        if name == "design hierarchy":
            label = f"top module '\\{TOP}'"
        else:
            label = f"module '\\{name}'"
        cells = STAT_CELLS.findall(body)
        area = re.findall(rf"^\s+Chip area for {re.escape(label)}: ({NUMBER})$", body, re.MULTILINE)
        if len(cells) != 1 or len(area) != 1:
            raise TimingError(f"module stat report unparsed: {name} has {len(cells)} cell counts, "
                              f"{len(area)} areas")
        if name == "design hierarchy":
            if total is not None:
                raise TimingError("module stat report has two hierarchy totals")
            total = {"cells": int(cells[0]), "area_um2": float(area[0])}
            continue
        block = blocks.setdefault(module_block(name), {"cells": 0, "area_um2": 0.0})
        block["cells"] += int(cells[0])
        block["area_um2"] += float(area[0])

    if total is None:
        raise TimingError("module stat report has no hierarchy total")
    if TOP not in blocks:
        raise TimingError(f"module stat report has no section of {TOP}")
    cells = sum(block["cells"] for block in blocks.values())
    area = sum(block["area_um2"] for block in blocks.values())
    if cells != total["cells"] or abs(area - total["area_um2"]) > 0.01:
        raise TimingError(f"module stat report: the modules add up to {cells} cells in {area:.1f} um2, "
                          f"the hierarchy to {total['cells']} in {total['area_um2']:.1f}")
    ordered = dict(sorted(blocks.items(), key=lambda item: -item[1]["area_um2"]))
    return {**total, "modules": ordered}


def code_names():
    return {f"{bus}[{bit}]" for bus, width in CODE_LINES.items() for bit in range(width)}


REPORT_LINES = {
    "corner":            re.compile(r"corner (\w+)"),
    "flops":             re.compile(r"flops (\d+)"),
    "tree_buffers":      re.compile(r"tree_buffers (\d+)"),
    "setup_slack_ns":    re.compile(rf"setup_slack_ns ({NUMBER})"),
    "setup_start":       re.compile(rf"setup_start ({PIN})"),
    "setup_end":         re.compile(rf"setup_end ({PIN})"),
    "hold_slack_ns":     re.compile(rf"hold_slack_ns ({NUMBER})"),
    "hold_start":        re.compile(rf"hold_start ({PIN})"),
    "hold_end":          re.compile(rf"hold_end ({PIN})"),
    "register_hold_slack_ns": re.compile(rf"register_hold_slack_ns ({NUMBER})"),
    "register_hold_start":    re.compile(rf"register_hold_start ({PIN})"),
    "register_hold_end":      re.compile(rf"register_hold_end ({PIN})"),
    "recovery_slack_ns": re.compile(rf"recovery_slack_ns ({NUMBER})"),
    "removal_slack_ns":  re.compile(rf"removal_slack_ns ({NUMBER})"),
}
TREE_ITEMS = {"tree_levels": r"\d+", "tree_buffers": r"\d+", "tree_sinks": r"\d+",
              "latency_min_ns": NUMBER, "latency_max_ns": NUMBER, "skew_ns": NUMBER}
REPORT_LINES.update({f"{clock}_{item}": re.compile(rf"{clock}_{item} ({form})")
                     for clock in CLOCKS for item, form in TREE_ITEMS.items()})
COUNTS = {"flops", "tree_buffers"} | {f"{clock}_{item}" for clock in CLOCKS
                                      for item in TREE_ITEMS if item.startswith("tree_")}
CODE_TIMED = re.compile(rf"code (\w+\[\d+\]) ({NUMBER}) ({NUMBER})")
CODE_TIED  = re.compile(r"code (\w+\[\d+\]) tied (\w+)")
CHECK      = re.compile(r"check_setup (.*)")


def parse_report(text, corner):
    """Figures of one corner's report from timing_sta.tcl. Every line must
    parse, every item must appear once and every code line once, and the
    report must end with its end line."""
    lines = text.splitlines()
    if not lines:
        raise TimingError(f"{corner}: empty report")
    if lines[-1] != "end":
        raise TimingError(f"{corner}: report has no end line")

    items, timed, tied, checks = {}, {}, {}, []
    for line in lines[:-1]:
        name = next((key for key, form in REPORT_LINES.items() if form.fullmatch(line)), None)
        if name is not None:
            if name in items:
                raise TimingError(f"{corner}: {name} reported twice")
            items[name] = REPORT_LINES[name].fullmatch(line).group(1)
        elif match := CODE_TIMED.fullmatch(line):
            port, early, late = match.group(1), float(match.group(2)), float(match.group(3))
            if port in timed or port in tied:
                raise TimingError(f"{corner}: code line {port} reported twice")
            if not 0 <= early <= late:
                raise TimingError(f"{corner}: code line {port} has min {early} ns and max {late} ns")
            timed[port] = (early, late)
        elif match := CODE_TIED.fullmatch(line):
            port, cell = match.groups()
            if port in timed or port in tied:
                raise TimingError(f"{corner}: code line {port} reported twice")
            if cell not in TIE_CELLS:
                raise TimingError(f"{corner}: code line {port} has no path and is driven by {cell}")
            tied[port] = cell
        elif match := CHECK.fullmatch(line):
            checks.append(match.group(1))
        else:
            raise TimingError(f"{corner}: unparsed report line: {line!r}")

    missing = [name for name in REPORT_LINES if name not in items]
    if missing:
        raise TimingError(f"{corner}: report lacks {', '.join(missing)}")
    if items["corner"] != corner:
        raise TimingError(f"report of corner {items['corner']} read as {corner}")
    if checks:
        raise TimingError(f"{corner}: check_setup reported:\n" + "\n".join(checks))

    expected = code_names()
    absent = sorted(expected - set(timed) - set(tied))
    extra = sorted((set(timed) | set(tied)) - expected)
    if absent or extra:
        raise TimingError(f"{corner}: code lines absent {absent}, unexpected {extra}")
    if not timed:
        raise TimingError(f"{corner}: every code line is tied")

    result = {name: float(value) for name, value in items.items()
              if name.endswith("_ns")}
    result.update({name: items[name] for name in
                   ("setup_start", "setup_end", "hold_start", "hold_end",
                    "register_hold_start", "register_hold_end")})
    result.update({name: int(items[name]) for name in COUNTS})
    if result["register_hold_slack_ns"] < result["hold_slack_ns"] - ROUNDING_NS:
        raise TimingError(f"{corner}: hold slack between flops {result['register_hold_slack_ns']} ns "
                          f"is below the worst, {result['hold_slack_ns']} ns")
    check_trees(result, corner)
    result["clock_to_code_min_ns"] = min(early for early, _ in timed.values())
    result["clock_to_code_max_ns"] = max(late for _, late in timed.values())
    result["tied_lines"] = len(tied)
    return result


def check_trees(result, corner):
    """Each clock tree's figures must be consistent, and the trees must
    reach every flop."""
    for clock in CLOCKS:
        lowest, highest = result[f"{clock}_latency_min_ns"], result[f"{clock}_latency_max_ns"]
        skew = result[f"{clock}_skew_ns"]
        if not 0 <= lowest <= highest:
            raise TimingError(f"{corner}: {clock} latency min {lowest} ns, max {highest} ns")
        if abs(skew - (highest - lowest)) > ROUNDING_NS:
            raise TimingError(f"{corner}: {clock} skew {skew} ns is not max {highest} "
                              f"less min {lowest} ns")
        levels, buffers = result[f"{clock}_tree_levels"], result[f"{clock}_tree_buffers"]
        sinks = result[f"{clock}_tree_sinks"]
        if sinks > 1 and not 1 <= levels <= buffers < sinks:
            raise TimingError(f"{corner}: {clock} tree of {levels} levels and {buffers} buffers "
                              f"for {sinks} sinks")
    reached = sum(result[f"{clock}_tree_sinks"] for clock in CLOCKS)
    if reached != result["flops"]:
        raise TimingError(f"{corner}: clock trees reach {reached} of {result['flops']} flops")


def verdict(results):
    """(passed, reason): setup and recovery slack positive at slow and fast,
    hold and removal slack not negative at any corner."""
    missed = []
    for corner in VERDICT_CORNERS:
        if corner not in results:
            missed.append(f"no {corner} corner")
            continue
        for check in ("setup", "recovery"):
            slack = results[corner][f"{check}_slack_ns"]
            if not slack > 0:
                missed.append(f"{check} slack {slack:.3f} ns at {corner}")
    for corner, result in results.items():
        for check in ("hold", "removal"):
            slack = result[f"{check}_slack_ns"]
            if slack < 0:
                missed.append(f"{check} slack {slack:.3f} ns at {corner}")
    return not missed, ", ".join(missed)


# ==============================================================================
# Tools
# ==============================================================================

def run_tool(command, folder, log_name):
    try:
        run = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                             timeout=RUN_LIMIT)
    except subprocess.TimeoutExpired:
        raise TimingError(f"{command[0]} ran past {RUN_LIMIT} s") from None
    log = run.stdout + run.stderr
    (Path(folder) / log_name).write_text(log)
    if run.returncode != 0:
        raise TimingError(f"{command[0]} exited with {run.returncode}:\n{tail(log)}")
    return log


def library(corner):
    if not os.environ.get("PDK_ROOT"):
        raise TimingError("PDK_ROOT is not set")
    path = Path(os.environ["PDK_ROOT"]) / LIBRARY / f"{CORNERS[corner]}.lib"
    if not path.is_file():
        raise TimingError(f"no Liberty file {path}")
    return path


def sources(root=ROOT):
    files = sorted((root / "rtl").glob("*.sv"))
    if not files:
        raise TimingError("no RTL sources")
    return files


def synthesise(folder, files):
    """Maps clockgen_ctrl onto the kit's cells; returns the flat netlist, its
    stat figures and those of the hierarchical pass by module."""
    folder = Path(folder)
    liberty = library(SYNTH_CORNER)
    constraints = folder / "abc.constr"
    constraints.write_text(f"set_driving_cell {DRIVER}\nset_load {ABC_LOAD_FF}\n")
    netlist, stat, modules = folder / "clockgen_ctrl.v", folder / "stat.txt", folder / "modules.txt"
    for path in (netlist, stat, modules):
        path.unlink(missing_ok=True)
    script = fill(SYNTH_TEMPLATE.read_text(), {
        "SOURCES":     " ".join(str(path) for path in files),
        "LIBERTY":     liberty,
        "DONT_USE":    " ".join(f"-dont_use {cell}" for cell in DONT_USE),
        "TARGET_PS":   round(MAP_TARGET_NS * 1000),
        "CONSTRAINTS": constraints,
        "STAT":        stat,
        "MODULES":     modules,
        "NETLIST":     netlist,
    })
    (folder / "synth.ys").write_text(script)
    run_tool(["yosys", "-q", "-l", "yosys.log", "-s", "synth.ys"], folder, "yosys.out")
    if not netlist.is_file() or not stat.is_file() or not modules.is_file():
        raise TimingError("yosys wrote no netlist or no stat report")
    return netlist, parse_stat(stat.read_text()), parse_modules(modules.read_text())


def time_corner(folder, netlist, corner, core_area):
    """One OpenSTA session at one corner; returns its parsed report."""
    folder = Path(folder)
    report = folder / f"report_{corner}.txt"
    report.unlink(missing_ok=True)
    script = fill(STA_TEMPLATE.read_text(), {
        "CORNER":       corner,
        "PERIOD_NS":    PERIOD_NS,
        "REPORT":       report,
        "PATHS":        folder / f"paths_{corner}.txt",
        "LIBERTY":      library(corner),
        "NETLIST":      netlist,
        "CROSSING_NS":  CROSSING_NS,
        "DRIVER":       DRIVER,
        "DECISION_NS":  DECISION_NS,
        "BUS_MIN_NS":   BUS_NS[0],
        "BUS_MAX_NS":   BUS_NS[1],
        "LOAD_PF":      LOAD_PF,
        "DERATE_LATE":  1 + DERATE,
        "DERATE_EARLY": 1 - DERATE,
        "TREE_BUFFER":  TREE_BUFFER,
        "TREE_FANOUT":  TREE_FANOUT,
        "MAX_FANOUT":   MAX_FANOUT,
        "CLOCK_BUFFER": CLOCK_BUFFER,
        "CORE_AREA_UM2": f"{core_area:.0f}",
        "CLOCK_WIRE_PF": CLOCK_WIRE_PF,
    })
    (folder / f"sta_{corner}.tcl").write_text(script)
    log = run_tool(["sta", "-no_init", "-no_splash", "-exit", f"sta_{corner}.tcl"],
                   folder, f"sta_{corner}.log")

    # A pattern that matches no port is only a warning in OpenSTA
    complaints = [line for line in log.splitlines() if re.match(r"(Warning|Error)\b", line)]
    if complaints:
        raise TimingError(f"{corner}: sta reported:\n" + "\n".join(complaints))
    if not report.is_file():
        raise TimingError(f"{corner}: sta wrote no report")
    return parse_report(report.read_text(), corner)


def revision(root=ROOT):
    """Last commit that changed rtl/, marked when rtl/ differs from it."""
    try:
        commit = subprocess.run(["git", "log", "-1", "--format=%h", "--", "rtl"], cwd=root,
                                capture_output=True, text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--", "rtl"], cwd=root,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return f"{commit} with local changes" if changes else commit


# ==============================================================================
# Delay file
# ==============================================================================

def delay_text(results, rtl_revision):
    lines = [
        "# " + "-" * 78,
        "# logic_delay.toml   Clock to code output of the loop logic",
        "# " + "-" * 78,
        "",
        f"# Generated by benches/timing.py from the RTL of revision {rtl_revision}.",
        "# Pre-layout with an estimated clock tree (fanout 8 of "
        f"{CLOCK_BUFFER}, wire capacitance",
        "# estimated, propagated), timed from the clk port, "
        f"{LOAD_PF * 1000:g} fF a line, {DERATE * 100:g} % derate,",
        "# over every band, fseg, funit and prop line. The clock latency and skew are",
        "# those of clk at its register clock pins, late derate.",
    ]
    for corner in CORNERS:
        result = results[corner]
        lines += ["", f"[{corner}]",
                  f"clock_to_code_min_ns = {result['clock_to_code_min_ns']:.4f}",
                  f"clock_to_code_max_ns = {result['clock_to_code_max_ns']:.4f}",
                  f"clock_latency_min_ns = {result['clk_latency_min_ns']:.4f}",
                  f"clock_latency_max_ns = {result['clk_latency_max_ns']:.4f}",
                  f"clock_skew_ns        = {result['clk_skew_ns']:.4f}"]
    return "\n".join(lines) + "\n"


def code_delay(corner, path=DELAY_FILE):
    """Clock to code output at a corner in seconds, the latest line's."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    if corner not in table:
        raise KeyError(f"{path} has no corner {corner}")
    return table[corner]["clock_to_code_max_ns"] * 1e-9


# ==============================================================================
# Main
# ==============================================================================

def figures(cells, modules, results):
    first = next(iter(results.values()))
    lines = [("timing.cells", cells["cells"]), ("timing.area_um2", f"{cells['area_um2']:.1f}"),
             ("timing.flops", first["flops"]),
             ("timing.tree_buffers", first["tree_buffers"])]
    for clock in CLOCKS:
        for item in ("levels", "buffers", "sinks"):
            lines.append((f"timing.{clock}.tree_{item}", first[f"{clock}_tree_{item}"]))
    lines += [("timing.modules.cells", modules["cells"]),
              ("timing.modules.area_um2", f"{modules['area_um2']:.1f}")]
    for name, module in modules["modules"].items():
        lines += [(f"timing.module.{name}.cells", module["cells"]),
                  (f"timing.module.{name}.area_um2", f"{module['area_um2']:.1f}")]
    for corner, result in results.items():
        for name in ("setup_slack_ns", "hold_slack_ns", "register_hold_slack_ns",
                     "recovery_slack_ns", "removal_slack_ns",
                     "clock_to_code_min_ns", "clock_to_code_max_ns"):
            lines.append((f"timing.{corner}.{name}", f"{result[name]:.3f}"))
        for clock in CLOCKS:
            for name in ("latency_min_ns", "latency_max_ns", "skew_ns"):
                lines.append((f"timing.{corner}.{clock}_{name}", f"{result[f'{clock}_{name}']:.3f}"))
        lines.append((f"timing.{corner}.setup_start", result["setup_start"]))
        lines.append((f"timing.{corner}.setup_end", result["setup_end"]))
        lines.append((f"timing.{corner}.hold_start", result["hold_start"]))
        lines.append((f"timing.{corner}.hold_end", result["hold_end"]))
        lines.append((f"timing.{corner}.register_hold_start", result["register_hold_start"]))
        lines.append((f"timing.{corner}.register_hold_end", result["register_hold_end"]))
    return lines


def check(folder, delay_file):
    for tool in ("yosys", "sta"):
        if shutil.which(tool) is None:
            raise TimingError(f"{tool} is not installed")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    rtl_revision = revision()
    netlist, cells, modules = synthesise(folder, sources())
    core_area = cells["area_um2"] / UTILISATION
    results = {corner: time_corner(folder, netlist, corner, core_area) for corner in CORNERS}
    for name in sorted(COUNTS):
        counts = {result[name] for result in results.values()}
        if len(counts) != 1:
            raise TimingError(f"{name} differs between corners: {sorted(counts)}")

    if delay_file is not None:
        Path(delay_file).write_text(delay_text(results, rtl_revision))
    return cells, modules, results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pre-layout timing of clockgen_ctrl")
    parser.add_argument("--out", default=str(RUN_FOLDER), help="run folder")
    parser.add_argument("--delay-file", default=str(DELAY_FILE),
                        help="clock-to-code file to write, 'none' for none")
    arguments = parser.parse_args(argv)
    delay_file = None if arguments.delay_file == "none" else arguments.delay_file

    start = time.monotonic()
    try:
        cells, modules, results = check(arguments.out, delay_file)
    except TimingError as error:
        print(f"timing check failed: {error}", file=sys.stderr)
        print("timing.verdict = fail (the check did not complete)")
        return 1

    lines = [f"{name} = {value}" for name, value in figures(cells, modules, results)]
    lines.append(f"timing.run_s = {time.monotonic() - start:.0f}")
    passed, reason = verdict(results)
    lines.append("timing.verdict = pass" if passed else f"timing.verdict = fail ({reason})")
    (Path(arguments.out) / "figures.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
