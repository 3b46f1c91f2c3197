# ------------------------------------------------------------------------------
# reset.py         Unknown logic outputs through reset, in Icarus
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

TESTBENCH = ROOT / "tests" / "rtl" / "tb_reset.sv"
RUN_LIMIT = 600                           # seconds, a hang guard; the run takes about one

COUNT   = re.compile(r"^largest count of unknown output bits: (.*)$", re.MULTILINE)
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)
MARKER  = re.compile(r"^bb unknown at the falling edge at .*$", re.MULTILINE)
REPORT  = "unknown decision input"


class ResetBenchError(Exception):
    pass


def tail(text, lines=20):
    return "\n".join(text.rstrip().splitlines()[-lines:])


# ==============================================================================
# Log
# ==============================================================================

def parse(log):
    """Largest count of unknown output bits, from the simulation log. The log
    must also show the reset values held and the unknown decision reported
    after the marker line, and never before it."""
    counts = COUNT.findall(log)
    if len(counts) != 1:
        raise ResetBenchError(f"expected one line of unknown output bits, found {len(counts)}")
    if not re.fullmatch(r"\d+", counts[0].strip()):
        raise ResetBenchError(f"unknown output bits unparsed: {counts[0]!r}")
    unknown = int(counts[0])

    summaries = SUMMARY.findall(log)
    if len(summaries) != 1:
        raise ResetBenchError(f"expected one summary line, found {len(summaries)}")
    passed, failed = (int(value) for value in summaries[0])
    if failed or not passed:
        raise ResetBenchError(f"reset values: {passed} passed, {failed} failed")

    marker = MARKER.search(log)
    if marker is None:
        raise ResetBenchError("the unknown decision was never driven")
    if REPORT in log[:marker.start()]:
        raise ResetBenchError("an unknown decision input was reported while every input was known")
    if REPORT not in log[marker.end():]:
        raise ResetBenchError("the unknown decision input was not reported")
    return unknown


# ==============================================================================
# Simulation
# ==============================================================================

def sources(root=ROOT):
    return sorted((root / "rtl").glob("*.sv"))


def simulate(folder, files, testbench=TESTBENCH):
    """Builds and runs the reset testbench in folder and returns its log."""
    for name in ("iverilog", "vvp"):
        if shutil.which(name) is None:
            raise ResetBenchError(f"{name} is not installed")
    if not files:
        raise ResetBenchError("no RTL sources")
    missing = [str(path) for path in [*files, testbench] if not Path(path).is_file()]
    if missing:
        raise ResetBenchError(f"missing sources: {', '.join(missing)}")

    folder = Path(folder)
    image = folder / "tb_reset.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", "tb_reset", "-o", str(image),
         *(str(path) for path in files), str(testbench)],
        capture_output=True, text=True)
    (folder / "build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise ResetBenchError(f"iverilog exited with {build.returncode}:\n"
                              f"{tail(build.stdout + build.stderr)}")

    try:
        run = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True,
                             text=True, timeout=RUN_LIMIT)
    except subprocess.TimeoutExpired:
        raise ResetBenchError(f"vvp ran past {RUN_LIMIT} s") from None
    log = run.stdout + run.stderr
    (folder / "run.log").write_text(log)
    if run.returncode != 0:
        raise ResetBenchError(f"vvp exited with {run.returncode}:\n{tail(log)}")
    return log


def measure(folder, files):
    return parse(simulate(folder, files))


# ==============================================================================
# Main
# ==============================================================================

def main():
    try:
        if os.environ.get("SIGNOFF_DIR"):
            unknown = measure(os.environ["SIGNOFF_DIR"], sources())
        else:
            with tempfile.TemporaryDirectory(prefix="reset_") as folder:
                unknown = measure(folder, sources())
    except ResetBenchError as error:
        print(f"reset bench failed: {error}", file=sys.stderr)
        return 1

    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
