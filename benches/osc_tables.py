"""Prints the oscillator datasheet's result tables (doc/oscillator.md, sections
7.1 to 7.3) from the command logs of three osc bench runs.

    python3 benches/osc_tables.py TYP_FOLDER SLOW_FOLDER FAST_FOLDER

Each folder is a run folder of the osc bench (spec/osc/CORNER under the --out
of `signoff sim`), holding the command.log that the bench wrote.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.run_log import command_log, table, value  # noqa: E402

BANDS = 15
CORNERS = ("typ", "slow", "fast")

ROWS = (("cover_min_ghz", "≤ 3.90 GHz", "{:.4f}"),
        ("cover_max_ghz", "≥ 4.10 GHz", "{:.4f}"),
        ("overlap_min_pct", "≥ 25 %", "{:.1f}"),
        ("ring_q", "10 to 12 (typ)", "{:.2f}"),
        ("device_v_max", "≤ 1.32 V", "{:.3f}"))

BUDGETS = (("band_step_min_pct", "≥ 1.0 % (typ)", "{:.2f}"),
           ("band_step_max_pct", "≤ 1.4 % (typ)", "{:.2f}"),
           ("span_over_step_min", "≥ 1.5", "{:.2f}"),
           ("fine_span_mhz", "smallest of the bands", "{:.1f}"),
           ("preset_2500fs_ghz", "4.00 GHz (typ)", "{:.4f}"),
           ("preset_1250fs_ghz", "4.00 GHz (typ)", "{:.4f}"),
           ("fine_unit_mhz", "0.35 to 0.45 MHz", "{:.3f}"),
           ("prop_unit_mhz", "half a fine unit", "{:.3f}"),
           ("lossiest_band", "wire count", "{:.0f}"),
           ("loop_gain_lossiest", "≥ 2.5 (slow)", "{:.2f}"),
           ("swing_min_v", "≥ 0.8 V (slow)", "{:.3f}"),
           ("strip_min_v", "≥ −0.3 V", "{:.3f}"),
           ("strip_max_v", "–", "{:.3f}"),
           ("gate_current_max_ua", "≤ 10 µA", "{:.2f}"),
           ("device_vgs_max", "≤ 1.32 V", "{:.3f}"),
           ("device_vgd_max", "≤ 1.32 V", "{:.3f}"),
           ("device_vds_max", "≤ 1.32 V", "{:.3f}"),
           ("device_vgb_max", "≤ 1.32 V", "{:.3f}"),
           ("device_vdb_max", "junction, printed", "{:.3f}"),
           ("device_vsb_max", "junction, printed", "{:.3f}"),
           ("device_v_core_max", "≤ 1.32 V", "{:.3f}"),
           ("device_v_div_max", "≤ 1.32 V", "{:.3f}"),
           ("push_low_ghz", "supply 30 mV low", "{:.4f}"),
           ("push_high_ghz", "supply 30 mV high", "{:.4f}"),
           ("pushing_mhz_per_v", "under 300 MHz/V", "{:.0f}"),
           ("power_core_mw", "10 mW (typ)", "{:.2f}"))


def figures(folder):
    """The figures of an osc bench run's command.log."""
    return command_log(folder)[0]


def device_worst(values, band):
    """Largest of a band's |Vgs|, |Vgd|, |Vds| and |Vgb| maxima."""
    return "{:.3f}".format(max(float(value(values, f"device_{pair}_b{band:02d}", "{!r}"))
                               for pair in ("vgs", "vgd", "vds", "vgb")))


def corner_tables(values):
    first, second = [], []
    for band in range(BANDS):
        low, high = values[f"f_b{band:02d}_c000_ghz"], values[f"f_b{band:02d}_c255_ghz"]
        if band:
            below = (values[f"f_b{band - 1:02d}_c000_ghz"] + values[f"f_b{band - 1:02d}_c255_ghz"]) / 2
            step = f"{((low + high) / 2 / below - 1) * 100:.2f}"
        else:
            step = "–"
        first.append([str(band), f"{low:.4f}", f"{high:.4f}", f"{(high - low) * 1e3:.1f}", step,
                      value(values, f"startup_b{band:02d}_ns", "{:.2f}"),
                      value(values, f"swing_b{band:02d}_v", "{:.3f}"),
                      value(values, f"startup_growth_b{band:02d}", "{:.1f}")])
        if band < BANDS - 1:
            ends = [value(values, f"strip_min_v_b{band:02d}", "{:.3f}"),
                    value(values, f"strip_max_v_b{band:02d}", "{:.3f}"),
                    value(values, f"gate_current_ua_b{band:02d}", "{:.2f}"),
                    value(values, f"gate_loss_uw_b{band:02d}", "{:.2f}")]
        else:
            ends = ["none open", "none open", "–", "–"]
        second.append([str(band), value(values, f"q_ring_b{band:02d}", "{:.2f}"),
                       value(values, f"q_loaded_b{band:02d}", "{:.2f}"),
                       value(values, f"q_b{band:02d}", "{:.2f}")] + ends + [device_worst(values, band)])
    return (table(["Wire count", "Code 0 (GHz)", "Code 255 (GHz)", "Span (MHz)", "Step (%)",
                   "Start-up (ns)", "Swing (V)", "Growth"], first),
            table(["Wire count", "Ring Q", "Loaded Q", "Q at swing", "End min (V)", "End max (V)",
                   "Switch current (µA)", "Switch loss (µW)", "Device max (V)"], second))


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    runs = [figures(folder) for folder in sys.argv[1:]]
    print(table(["Figure", "Limit", *CORNERS],
                [[name, limit, *(value(run, name, form) for run in runs)] for name, limit, form in ROWS]))
    print()
    print(table(["Figure", "Budget", *CORNERS],
                [[name, limit, *(value(run, name, form) for run in runs)]
                 for name, limit, form in BUDGETS]))
    for corner, run in zip(CORNERS, runs):
        first, second = corner_tables(run)
        print(f"\nThe tables below are from the {corner} run.\n\n{first}\n\n{second}")


if __name__ == "__main__":
    main()
