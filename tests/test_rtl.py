# ------------------------------------------------------------------------------
# test_rtl.py        Unit testbenches of the loop logic in Icarus
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
BENCHES = ROOT / "tests" / "rtl"

TESTBENCHES = ["therm_decode", "sigma_delta", "freq_detect", "band_search",
               "gear", "sequencer"]

SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


@pytest.mark.parametrize("bench", TESTBENCHES)
def test_unit(bench, tmp_path):
    image = tmp_path / f"tb_{bench}.vvp"
    sources = [str(path) for path in sorted(RTL.glob("*.sv"))]
    build = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-I", str(BENCHES),
         "-s", f"tb_{bench}", "-o", str(image),
         *sources, str(BENCHES / f"tb_{bench}.sv")],
        capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr

    # A hang guard only; every bench finishes in a few seconds.
    run = subprocess.run([tool("vvp"), "-n", str(image)], cwd=tmp_path,
                         capture_output=True, text=True, timeout=600)
    output = run.stdout + run.stderr
    counts = SUMMARY.findall(output)
    assert len(counts) == 1, output
    passed, failed = (int(value) for value in counts[0])
    assert run.returncode == 0, output
    assert failed == 0, output
    assert passed > 0, output
