# ------------------------------------------------------------------------------
# plot_lock.py      Lock-transient plot from a loop bench run
# ------------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt                                  # noqa: E402


def main(run_folder, output):
    result_path = Path(run_folder) / "loop_result.json"
    if not result_path.exists():
        sys.exit(f"plot_lock: {result_path} is missing; run the loop bench first")
    record = json.loads(result_path.read_text())
    errors = record["settle_errors_ps"]
    codes = record["settle_codes"]
    figures = record["figures"]

    figure, (phase_axis, code_axis) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    cycles = range(len(errors))
    phase_axis.plot(cycles, errors, marker=".", linewidth=0.8)
    mean = figures["settle_final_mean_ps"]
    for bound in (mean - 5, mean + 5):
        phase_axis.axhline(bound, color="grey", linewidth=0.6, linestyle="--")
    phase_axis.axvline(figures["settle_cycles"], color="tab:red", linewidth=0.8)
    phase_axis.set_ylabel("phase error e[n] (ps)")
    phase_axis.set_title(f"{record['run'].capitalize()}, {record['corner']} (schematic): "
                         f"settled after {figures['settle_cycles']} cycles", fontsize=9)

    code_axis.plot(cycles, [c["frequency_units"] for c in codes], drawstyle="steps-post",
                   label="fine + proportional/2")
    code_axis.plot(cycles, [c["fine"] for c in codes], drawstyle="steps-post", label="fine")
    code_axis.set_xlabel("reference cycle")
    code_axis.set_ylabel("code (fine units)")
    code_axis.legend(fontsize=8)

    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
