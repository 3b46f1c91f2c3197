# ------------------------------------------------------------------------------
# plot_lock.py      Lock-transient and step plots from a loop bench run
# ------------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt                                  # noqa: E402


def read_record(run_folder):
    result_path = Path(run_folder) / "loop_result.json"
    if not result_path.exists():
        sys.exit(f"plot_lock: {result_path} is missing; run the loop bench first")
    return json.loads(result_path.read_text())


def save(figure, output):
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=90)


def main(run_folder, output):
    record = read_record(run_folder)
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

    save(figure, output)


def step(run_folder, output):
    """Corrections of the closed transistor run and of the model, cycle by cycle."""
    record = read_record(run_folder)
    for key in ("transistor_correction_ps", "model_correction_ps", "closed_errors_ps",
                "model_errors_ps"):
        if key not in record:
            sys.exit(f"plot_lock: the run's record has no {key}")
    figures = record["figures"]

    figure, (error_axis, correction_axis) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    cycles = range(len(record["closed_errors_ps"]))
    for axis, transistor, model in (
            (error_axis, record["closed_errors_ps"], record["model_errors_ps"]),
            (correction_axis, record["transistor_correction_ps"], record["model_correction_ps"])):
        axis.plot(cycles, transistor, marker=".", linewidth=0.8, label="transistors")
        axis.plot(cycles, model, marker="x", linewidth=0.8, label="model")
    error_axis.set_ylabel("phase error e[n] (ps)")
    error_axis.set_title(f"Transistor run and model, {record['corner']} (schematic): "
                         f"step_mismatch_pct {figures['step_mismatch_pct']:.1f}", fontsize=9)
    correction_axis.set_ylabel("correction (ps)")
    correction_axis.set_xlabel("reference cycle")
    correction_axis.legend(fontsize=8)

    save(figure, output)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_lock.py RUN_FOLDER OUTPUT.png [STEP_OUTPUT.png]")
    main(sys.argv[1], sys.argv[2])
    if len(sys.argv) == 4:
        step(sys.argv[1], sys.argv[3])
