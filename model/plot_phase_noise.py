# ------------------------------------------------------------------------------
# plot_phase_noise.py      Generates the phase-noise-by-source plot
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt                                  # noqa: E402
import numpy as np                                               # noqa: E402

LABELS = {
    "free_running": "oscillator, free running",
    "osc":          "oscillator, in the loop",
    "bbpd":         "detector",
    "ref":          "reference buffer",
    "refsrc":       "reference floor (assumed)",
    "sampled":      "sampled loop, every source",
}


def read_tables(path):
    """The two comma-separated tables that the model bench writes."""
    tables, header, rows = [], None, []
    for line in Path(path).read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        if line.startswith("offset_hz"):
            if header:
                tables.append((header, np.array(rows, dtype=float)))
            header, rows = line.split(","), []
            continue
        rows.append(line.split(","))
    if header:
        tables.append((header, np.array(rows, dtype=float)))
    if len(tables) != 2 or any(table.ndim != 2 or table.shape[0] < 2 for _, table in tables):
        sys.exit(f"plot_phase_noise: {path} does not hold the two tables of the model bench")
    return tables


def main(run_folder, output, corner):
    path = Path(run_folder) / "phase_noise.csv"
    if not path.exists():
        sys.exit(f"plot_phase_noise: {path} is missing; run the model bench first")
    (parts_header, parts), (sampled_header, sampled) = read_tables(path)

    figure, axis = plt.subplots(figsize=(6.4, 4.2))
    for column, name in enumerate(parts_header[1:], start=1):
        style = "--" if name == "free_running" else "-"
        axis.semilogx(parts[:, 0], parts[:, column], style, linewidth=1.0,
                      label=LABELS.get(name, name))
    # mean power in log-spaced bins keeps the Welch spectrum readable
    edges = np.geomspace(parts[0, 0], parts[-1, 0], 120)
    index = np.digitize(sampled[:, 0], edges)
    centres, levels = [], []
    for k in range(1, edges.size):
        inside = index == k
        if np.any(inside):
            centres.append(np.sqrt(edges[k - 1] * edges[k]))
            levels.append(10 * np.log10(np.mean(10 ** (sampled[inside, 1] / 10))))
    axis.semilogx(centres, levels, color="grey", linewidth=1.0, label=LABELS["sampled"])
    axis.set_xlim(parts[0, 0], parts[-1, 0])
    axis.set_ylim(-170, -60)
    axis.set_xlabel("offset from 4 GHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(f"Estimate from simulated sensitivities and device noise, "
                   f"model at {corner}", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="upper right")

    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_phase_noise.py RUN_FOLDER OUTPUT.png CORNER")
    main(*sys.argv[1:])
