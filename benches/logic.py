# ------------------------------------------------------------------------------
# logic.py           Logic bench, the RTL closed around the model
# ------------------------------------------------------------------------------

import json
import os
import re
import sys
import tempfile
import time
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parents[1]

sys.path.insert(0, str(ROOT))

TOPLEVEL     = "clockgen_ctrl"
TEST_MODULE  = "benches.logic_cases"
SEED         = 1

MONITOR_CASES = ("monitor_fast", "monitor_slow", "monitor_fast_late", "monitor_slow_late")
GAP_CASE      = "gap"
LOCKED_CASE   = "locked_run"

# Figures of the range, drift, pull-in, multi-band and learning cases: each
# combines one figure of every chosen case whose name starts with the prefix
EXTRA_FIGURES = (
    ("range_end_flags",               "range_end_",        "cal_fail",        sum),
    ("range_beyond_flagged",          "range_beyond_",     "flagged",         sum),
    ("multiband_worst_settle_cycles", "multiband_",        "settle_cycle",    max),
    ("drift_lock_low_cycles",         "lock_under_drift_", "lock_low_cycles", sum),
    ("pull_in_fd_high_cycles",        "pull_in_",          "fd_high_cycles",  sum),
    ("learned_second_peak_ps",        "learned_step_",     "second_peak_ps",  max),
)

# An Icarus $error or $fatal line, as opposed to cocotb's own log
RTL_ERROR = re.compile(r"^(ERROR|FATAL): .*$", re.MULTILINE)


class BenchError(RuntimeError):
    pass


# ==============================================================================
# Records and results
# ==============================================================================

def read_records(text, cases):
    """Case records from the records file, one JSON object a line, keyed by
    case; every case must appear exactly once."""
    records = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            record = json.loads(line)
        except json.JSONDecodeError as error:
            raise BenchError(f"records line {number} is not JSON ({error})") from None
        if not isinstance(record, dict):
            raise BenchError(f"records line {number} is not an object")
        for key, kind in (("case", str), ("cycles", int), ("checks", int), ("failures", list),
                          ("figures", dict), ("notes", list),
                          ("cpu_s", (int, float))):
            if not isinstance(record.get(key), kind) or isinstance(record.get(key), bool):
                raise BenchError(f"records line {number} has no valid {key}")
        name = record["case"]
        if name not in cases:
            raise BenchError(f"records line {number} names an unknown case {name!r}")
        if name in records:
            raise BenchError(f"case {name} is recorded twice")
        records[name] = record
    missing = [name for name in cases if name not in records]
    if missing:
        raise BenchError(f"no record of case {', '.join(missing)}")
    return records


def read_results(path, cases):
    """Pass or fail of each case from cocotb's xUnit file."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise BenchError(f"no readable results file {path} ({error})") from None
    results = {}
    for testcase in root.iter("testcase"):
        name = testcase.get("name", "")
        if name not in cases:
            raise BenchError(f"results name an unknown case {name!r}")
        failed = testcase.find("failure") is not None or testcase.find("error") is not None
        skipped = testcase.find("skipped") is not None
        if skipped:
            raise BenchError(f"case {name} was skipped")
        results[name] = not failed
    missing = [name for name in cases if name not in results]
    if missing:
        raise BenchError(f"no result of case {', '.join(missing)}")
    return results


def rtl_errors(log):
    return [match.group(0) for match in RTL_ERROR.finditer(log)]


# ==============================================================================
# Figures
# ==============================================================================

def _figure(records, case, name):
    if case not in records:
        raise BenchError(f"case {case} did not run")
    figures = records[case]["figures"]
    if name not in figures:
        raise BenchError(f"case {case} gives no {name}")
    value = figures[name]
    if value is not None and (isinstance(value, bool) or not isinstance(value, int)):
        raise BenchError(f"case {case} gives {name} {value!r}, not an integer")
    return value


def figures(records, results, errors, monitor_limit):
    """Bench figures from the case records, the xUnit results and the RTL's
    error lines.

    Every failed check of every case counts, those behind the figures of other
    rows included. A case that failed in cocotb with no miss in its record
    counts as one failure, and so does every error line of the RTL. A monitor
    case with no flag in its run counts as monitor_limit + 1 cycles, a lower
    bound that fails the row.
    """
    failures = sum(len(record["failures"]) for record in records.values())
    failures += sum(1 for name, passed in results.items()
                    if not passed and not records[name]["failures"])
    failures += len(errors)

    flagged = _figure(records, GAP_CASE, "noband_flagged")
    if flagged not in (0, 1):
        raise BenchError(f"case {GAP_CASE} gives noband_flagged {flagged!r}, not 0 or 1")

    detect = max(monitor_limit + 1 if value is None else value
                 for value in (_figure(records, case, "detect_cycles") for case in MONITOR_CASES))

    false_flags = _figure(records, LOCKED_CASE, "false_flags")
    if false_flags is None:
        raise BenchError(f"case {LOCKED_CASE} read no FREQ_FLAGS")

    return {"failures":              failures,
            "noband_flagged":        flagged,
            "monitor_detect_cycles": detect,
            "monitor_false_flags":   false_flags,
            "cases_failed":          sum(1 for passed in results.values() if not passed),
            "cycles":                sum(record["cycles"] for record in records.values())}


def extra_figures(records):
    """Figures of EXTRA_FIGURES over the recorded cases, and the names of
    those left out because a case gave no value (its miss is counted among
    the failures)."""
    values = {}
    unmeasured = []
    for name, prefix, figure, combine in EXTRA_FIGURES:
        cases = sorted(case for case in records if case.startswith(prefix))
        if not cases:
            continue
        found = [records[case]["figures"].get(figure) for case in cases]
        missing = [case for case, value in zip(cases, found) if value is None]
        for case, value in zip(cases, found):
            if value is not None and (isinstance(value, bool)
                                      or not isinstance(value, (int, float))):
                raise BenchError(f"case {case} gives {figure} {value!r}, not a number")
        if missing:
            unmeasured.append(f"{name}: {', '.join(missing)} gave no {figure}")
            continue
        values[name] = combine(found)
    return values, unmeasured


def describe(name, record, passed):
    verdict = "passed" if passed and not record["failures"] else "FAILED"
    lines = [f"case {name}: {verdict}, {record['cycles']} cycles, {record['checks']} checks, "
             f"{record['cpu_s']:.1f} s CPU"]
    lines += [f"    miss: {failure}" for failure in record["failures"]]
    lines += [f"    note: {note}" for note in record["notes"]]
    return "\n".join(lines)


# ==============================================================================
# Run
# ==============================================================================

def simulate(folder, cases):
    from cocotb_tools.runner import get_runner

    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise BenchError("no SystemVerilog sources in rtl/")
    build = folder / "build"
    records = folder / "records.jsonl"
    results = folder / "results.xml"
    log = folder / "sim.log"
    records.unlink(missing_ok=True)

    # An unknown output must fail, never resolve to a number
    os.environ.pop("COCOTB_RESOLVE_X", None)

    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel=TOPLEVEL, build_dir=build, always=True,
                     log_file=folder / "build.log")
    except (RuntimeError, SystemExit) as error:
        raise BenchError(f"Icarus build failed ({error}), see {folder / 'build.log'}") from None

    try:
        runner.test(test_module=TEST_MODULE, hdl_toplevel=TOPLEVEL, build_dir=build,
                    test_dir=folder, results_xml=str(results), seed=SEED, log_file=log,
                    test_filter=rf"^{re.escape(TEST_MODULE)}\.({'|'.join(cases)})$",
                    extra_env={"LOGIC_RECORDS": str(records)})
    except (RuntimeError, SystemExit) as error:
        raise BenchError(f"simulation failed ({error}), see {log}") from None

    text = records.read_text() if records.exists() else ""
    return text, results, log.read_text()


def main(argv):
    from benches.logic_cases import CASES, MONITOR_LIMIT

    cases = list(CASES)
    chosen = argv[1:] or cases
    unknown = [name for name in chosen if name not in CASES]
    if unknown:
        print(f"logic bench failed: unknown case {', '.join(unknown)}", file=sys.stderr)
        return 2

    start = time.process_time()
    directory = os.environ.get("SIGNOFF_DIR")
    with tempfile.TemporaryDirectory(prefix="logic_") as scratch:
        folder = Path(directory) if directory else Path(scratch)
        folder.mkdir(parents=True, exist_ok=True)
        try:
            text, results_path, log = simulate(folder, chosen)
            records = read_records(text, chosen)
            results = read_results(results_path, chosen)
        except BenchError as error:
            print(f"logic bench failed: {error}", file=sys.stderr)
            return 1

    for name in chosen:
        print(describe(name, records[name], results[name]))
    errors = rtl_errors(log)
    for line in errors:
        print(f"RTL error: {line}", file=sys.stderr)

    try:
        values = figures(records, results, errors, MONITOR_LIMIT)
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    try:
        extra, unmeasured = extra_figures(records)
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    values.update(extra)
    for line in unmeasured:
        print(f"figure not measured, {line}", file=sys.stderr)
    values["cpu_s"] = round(time.process_time() + _children_cpu() - start, 1)
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


def _children_cpu():
    times = os.times()
    return times.children_user + times.children_system


if __name__ == "__main__":
    sys.exit(main(sys.argv))
