"""Prints the model datasheet's result tables (doc/model.md, sections 3 and
5.2) from the command logs of three model bench runs.

    python3 benches/model_tables.py TYP_FOLDER SLOW_FOLDER FAST_FOLDER

Each folder is a run folder of the model bench (spec/model/CORNER under the
--out of `signoff sim`, or build/signoff/clockgen/spec/model/CORNER after a
sign-off run), holding the command.log that the bench wrote.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.run_log import command_log, table, value  # noqa: E402

CORNERS = ("typ", "slow", "fast")


def figures(folder):
    """The figures and the worst-case lines of a model bench run's command.log."""
    values, lines = command_log(folder)
    cases = {}
    for line in lines:
        match = re.fullmatch(r"(cold start|start grid|band-edge drift), worst of \d+: (.+)", line)
        if match:
            cases[match.group(1)] = re.sub(r"\s+", " ", match.group(2))
    return values, cases


def case(cases, name):
    if name not in cases:
        sys.exit(f"model_tables: the run holds no worst case of the {name}")
    return cases[name]


def start_tables(runs):
    rows = [("Cold start, worst of 240 (model.coldstart_us)", "10 µs (cold_start)",
             [value(v, "coldstart_us", "{:.2f} µs") for v, _ in runs]),
            ("Worst cold start", "", [case(c, "cold start") for _, c in runs]),
            ("Start grid, slowest settling (model.grid_worst_cycles)", "40 cycles (grid rule)",
             [value(v, "grid_worst_cycles", "{:.0f}") for v, _ in runs]),
            ("Slowest grid case", "", [case(c, "start grid") for _, c in runs]),
            ("Start grid, failed cases (model.grid_failed)", "0 (grid rule)",
             [value(v, "grid_failed", "{:.0f} of 102") for v, _ in runs]),
            ("Band-edge drift, largest \\|e\\| (model.drift_worst_ps)", "none",
             [value(v, "drift_worst_ps", "{:.1f} ps") for v, _ in runs]),
            ("Worst drift case", "", [case(c, "band-edge drift").replace("|", "\\|") for _, c in runs]),
            ("Drift cases not locked again or flagged (model.drift_not_relocked)", "",
             [value(v, "drift_not_relocked", "{:.0f}") for v, _ in runs]),
            ("Retime delay and output delay of the model", "",
             [value(v, "retime_delay_ps", "{:.1f} ps") + ", " + value(v, "output_delay_cycles", "{:.3f} cycle")
              for v, _ in runs])]
    return table(["Figure (model)", "Limit", *CORNERS], [[name, limit, *cells] for name, limit, cells in rows])


JITTER = (("Random jitter, every source (model.rj_ps)", "1.5 ps (random_jitter), 1.2 ps (stretch)", "rj_ps"),
          ("The IP's own jitter, without the assumed floor (model.rj_ip_ps)", "", "rj_ip_ps"),
          ("Oscillator core, differential mode (model.rj_osc_core_ps)", "", "rj_osc_core_ps"),
          ("Oscillator core, common mode (model.rj_osc_cm_ps)", "", "rj_osc_cm_ps"),
          ("Tank, 4kT·Re(Y) (model.rj_osc_tank_ps)", "", "rj_osc_tank_ps"),
          ("Oscillator, all three (model.rj_osc_ps)", "", "rj_osc_ps"),
          ("Detector (model.rj_bbpd_ps)", "", "rj_bbpd_ps"),
          ("Reference buffer (model.rj_ref_ps)", "", "rj_ref_ps"),
          ("Divider chain (model.rj_div_ps)", "", "rj_div_ps"),
          ("Reference floor, assumed (model.rj_refsrc_ps)", "", "rj_refsrc_ps"),
          ("Root sum of squares of the shares (model.rj_linear_ps)", "", "rj_linear_ps"),
          ("Loop quantisation with the noise present (model.rj_dither_ps)", "", "rj_dither_ps"))

NOISE = (("Oscillator, free running, at 1 MHz (model.osc_pn_1mhz_dbc)", "osc_pn_1mhz_dbc", "{:.1f} dBc/Hz", 1),
         ("Oscillator, free running, at 10 MHz (model.osc_pn_10mhz_dbc)", "osc_pn_10mhz_dbc", "{:.1f} dBc/Hz", 1),
         ("1/f³ corner of the oscillator (model.osc_flicker_corner_khz)", "osc_flicker_corner_khz", "{:.0f} kHz", 1),
         ("Tank share of the oscillator's white noise (model.osc_tank_share)", "osc_tank_share", "{:.1f} %", 100),
         ("Common-mode share of its white noise (model.osc_cm_share)", "osc_cm_share", "{:.1f} %", 100),
         ("Common-mode share of its flicker (model.osc_flicker_cm_share)", "osc_flicker_cm_share", "{:.1f} %", 100),
         ("First run's period settled within 0.05 ps (model.isf_settled_ns)", "isf_settled_ns", "{:.2f} ns", 1),
         ("Differential ISF, fundamental (model.isf_h1_fs_per_fc)", "isf_h1_fs_per_fc", "{:.2f} fs/fC", 1),
         ("Differential ISF, DC term (model.isf_dc_fs_per_fc)", "isf_dc_fs_per_fc", "{:.3f} fs/fC", 1),
         ("Differential ISF, second harmonic (model.isf_h2_fs_per_fc)", "isf_h2_fs_per_fc", "{:.3f} fs/fC", 1),
         ("Differential ISF, third harmonic (model.isf_h3_fs_per_fc)", "isf_h3_fs_per_fc", "{:.2f} fs/fC", 1),
         ("Largest even term over the fundamental, bound 2 % (model.isf_even_ratio)", "isf_even_ratio",
          "{:.2f} %", 100),
         ("Differential ISF, fit residual (model.isf_residual_fs_per_fc)", "isf_residual_fs_per_fc",
          "{:.3f} fs/fC", 1),
         ("Common-mode ISF, DC term (model.isf_cm_dc_fs_per_fc)", "isf_cm_dc_fs_per_fc", "{:.2f} fs/fC", 1),
         ("Common-mode ISF, second harmonic (model.isf_cm_h2_fs_per_fc)", "isf_cm_h2_fs_per_fc", "{:.2f} fs/fC", 1),
         ("Detector gain of the linearised loop (model.bb_gain_per_ps)", "bb_gain_per_ps", "{:.2f} /ps", 1),
         ("CPU of the two ISF runs (model.cpu_isf_s + model.cpu_isf_kick_s)", ("cpu_isf_s", "cpu_isf_kick_s"),
          "{:.0f} s", 1),
         ("CPU of the whole bench (model.cpu_total_s)", "cpu_total_s", "{:.0f} s", 1))


def noise_cell(values, keys, form, scale):
    """A NOISE cell, the sum of its figures when a row names several."""
    keys = (keys,) if isinstance(keys, str) else keys
    for key in keys:
        value(values, key, "{}")
    return form.format(sum(values[key] for key in keys) * scale)


def jitter_tables(runs):
    shares = table(["Figure (model, estimate)", "Limit", *CORNERS],
                   [[name, limit, *(value(v, key, "{:.3f} ps") for v, _ in runs)]
                    for name, limit, key in JITTER])
    noise = table(["Figure (model, estimate)", *CORNERS],
                  [[name, *(noise_cell(v, keys, form, scale) for v, _ in runs)]
                   for name, keys, form, scale in NOISE])
    return shares, noise


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    runs = [figures(folder) for folder in sys.argv[1:]]
    shares, noise = jitter_tables(runs)
    print(start_tables(runs), shares, noise, sep="\n\n")


if __name__ == "__main__":
    main()
