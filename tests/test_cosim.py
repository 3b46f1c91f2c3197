# ------------------------------------------------------------------------------
# test_cosim.py      Loop logic in ngspice d_cosim under Icarus
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "cosim_smoke.sp"

MODULES = ["therm_decode", "sigma_delta", "freq_detect", "band_search",
           "loop_filter", "sequencer", "clockgen_ctrl", "clockgen_cosim"]

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def test_cosim_smoke(tmp_path):
    shim = Path("/usr/local/lib/ngspice/ivlng.so")
    assert shim.is_file(), f"{shim} is missing"

    sources = [str(ROOT / "rtl" / f"{module}.sv") for module in MODULES]
    build = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-s", "clockgen_cosim",
         "-o", str(tmp_path / "clockgen_cosim.vvp"), *sources],
        capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr

    # A port wider than 32 bits hangs the Icarus shim, so a hang must fail.
    shutil.copy(DECK, tmp_path / DECK.name)
    run = subprocess.run([tool("ngspice"), "-b", DECK.name], cwd=tmp_path,
                         capture_output=True, text=True, timeout=600)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output

    figures = {name: float(value) for name, value in FIGURE.findall(run.stdout)}
    expected = ["fine_code_start", "fine_code_end", "prop_code_start",
                "prop_code_end", "wire_count_end", "gear_end",
                "osc_en_reset", "osc_en_end"]
    missing = [name for name in expected if name not in figures]
    assert not missing, f"missing figures {missing}\n{output}"

    # Six early decisions in eight lower the fine code by one unit per eight
    # cycles over the 105 loop updates of the run.
    assert figures["fine_code_start"] == 128
    assert 112 <= figures["fine_code_end"] <= 118
    assert figures["prop_code_start"] == 16
    assert figures["prop_code_end"] in (8, 24)
    assert figures["wire_count_end"] == 7
    assert figures["gear_end"] == 0
    assert figures["osc_en_reset"] == 0
    assert abs(figures["osc_en_end"] - 1.2) < 1e-6
