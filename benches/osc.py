# ------------------------------------------------------------------------------
# osc.py      Band table, Q, start-up and gains of the oscillator
# ------------------------------------------------------------------------------

import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path.cwd()
sys.path.insert(0, str(ROOT))

from model.measure import (MeasurementError, band_coverage, band_overlap,
                           frequency, read_wrdata, supply_power)
from model.osc_measure import (channel_current, loaded_admittance, loop_gain,
                               port_extremes, read_ac, resonance_q, startup,
                               startup_time, swing_q)

NS = 1e-9
BANDS = 15
STRIPS = 14
TARGET = 4.0e9
PROP_MID = 16

# band table runs: code 0, then code 255 from the switch onward
BAND_STOP   = 3.6 * NS
BAND_SWITCH = 2.3 * NS
BAND_LOW    = (1.0 * NS, 2.3 * NS)
BAND_HIGH   = (2.6 * NS, 3.6 * NS)

# gain runs in band 7: code 128, then 144, then proportional 32 ones
# The current-limited tank's frequency settles about 2 ns after the kick at
# fast, and a preset window from 1 ns read 5 MHz high there.
GAIN_STOP   = 5.6 * NS
GAIN_SWITCH = (3.0 * NS, 4.3 * NS)
GAIN_PRESET = (2.0 * NS, 3.0 * NS)
GAIN_FINE   = (3.3 * NS, 4.3 * NS)
GAIN_PROP   = (4.6 * NS, 5.6 * NS)
PRESET_BAND = 7

# pushing runs in band 7 at code 128, every supply moved each way
PUSH_VOLTS  = 0.03

EDGE = 20e-12
AC_SWEEP = "ac lin 501 2g 7g"

# The pair's transconductance is read from the model inside the kit's wrapper,
# and the switch currents from the core's sense sources, by the schematic's
# instance names. An extracted core renames its devices, and these names must
# follow it.
PAIR = (("xmnp", "nmos"), ("xmnn", "nmos"), ("xmpp", "pmos"), ("xmpn", "pmos"))
UA = 1e-6
UW = 1e-6

# The transient starts from the operating point at rest and a 0.5 pC kick
# across the tank, which starts the current-limited pair close to its swing,
# at the slow, cold crossing too, where a 0.2 pC kick left band 14 still
# growing through the first window. An initial condition on p and n would hold them apart
# through the operating point, and the ring, a DC short from p to n, would
# then store current and kick the tank hard. A start with uic loses the
# charge state of the OSDI devices.
KICK = 18e-3
KICK_END = 50e-12


# ==============================================================================
# Setup
# ==============================================================================

def environment():
    try:
        run = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        sys.exit(f"osc: signoff environment incomplete ({error})")
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    osdi = f"{pdk}/ihp-sg13g2/libs.tech/ngspice/osdi"
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(
        "set num_threads=1\n"
        "set ng_nomodcheck\n"
        + "".join(f"osdi {osdi}/{name}.osdi\n" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")))
    return run, header, netlist, vdd


def simulate(run, name, text):
    deck = run / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run, capture_output=True, text=True)
    (run / f"{name}.log").write_text(result.stdout + result.stderr)
    failed = [line for line in (result.stdout + result.stderr).splitlines()
              if "error" in line.lower() and "errors" not in line.lower()]
    if result.returncode != 0 or failed:
        sys.exit(f"osc: ngspice failed on {name}: {failed[:3] or result.returncode}")


# ==============================================================================
# Deck text
# ==============================================================================

CORE_INPUTS = (" ".join(f"band{k}" for k in range(STRIPS)) + " "
               + " ".join(f"fseg{k}" for k in range(15)) + " "
               + " ".join(f"funit{k}" for k in range(16)) + " "
               + " ".join(f"prop{k}" for k in range(32)) + " osc_en")

# One kit inverter drives each group of control lines, standing in for the
# logic's output cells. The groups give fine codes 0, 128, 144 and 255 and
# proportional codes 16 and 32.
GROUPS = {
    "fine_low":  [f"fseg{k}" for k in range(8)],
    "fine_step": ["fseg8"],
    "fine_high": [f"fseg{k}" for k in range(9, 15)],
    "fine_unit": [f"funit{k}" for k in range(16)],
    "prop_low":  [f"prop{k}" for k in range(PROP_MID)],
    "prop_high": [f"prop{k}" for k in range(PROP_MID, 32)],
    "enable":    ["osc_en"],
}


def head(title, header, netlist):
    swo = ROOT / "analog" / "swo.sp"
    return f"""{title}
.include {header}
.include {netlist}
.include {swo}

vcore   vcore   0  {{vdd}}
vload   vload   0  {{vdd}}
vlogic  vlogic  0  {{vdd}}
"""


def oscillator(group_sources):
    """Oscillator, its drivers and its loads; group_sources maps group to a source line."""
    driver = {net: group for group, nets in GROUPS.items() for net in nets}
    pins = [f"c_{driver.get(net, net)}" for net in CORE_INPUTS.split()]
    lines = ["xosc p n " + " ".join(pins) + " ibias_osc vcore vcore 0 swo"]

    # band lines, one kit inverter each
    for k in range(STRIPS):
        lines.append(f"vband{k:<2d} sband{k:<3d} 0 dc 0")
        lines.append(f"xiband{k:<2d} c_band{k:<3d} sband{k:<3d} vlogic 0 sg13g2_inv_1")

    # grouped fine, proportional and enable lines
    for group, nets in GROUPS.items():
        lines.append(group_sources[group])
        lines.append(f"xi{group:<10s} c_{group:<10s} s_{group:<10s} vlogic 0 sg13g2_inv_1")

    lines += [
        "",
        "* next stages",
        "xbias   vload   ibias_cml ibias_rx ibias_osc vload 0 bias",
        "xdiv    p n ibias_cml div_out div_outb vload 0 cml_div2",
        "xrx     p n ibias_rx clk_out vload 0 rx_amp",
        "cout    clk_out 0 100f",
        "",
        "* AC probe, and the kick that starts the transient",
        f"iprobe  n p dc 0 ac 1 pwl(0 0 {EDGE:.4g} {KICK:.4g} {KICK_END - EDGE:.4g} {KICK:.4g} {KICK_END:.4g} 0)",
        "",
        ".option method=trap",
    ]
    return "\n".join(lines) + "\n"


def level(logic_one):
    """Inverter input for a logic level at the core."""
    return "0" if logic_one else "{vdd}"


def step_source(group, start_one, switch):
    """Source that holds a group at one level and flips it at switch."""
    first, last = (0.0, "{vdd}") if start_one else ("{vdd}", 0.0)
    return (f"v_{group:<10s} s_{group:<10s} 0 pwl(0 {first} {switch:.4g} {first} "
            f"{switch + EDGE:.4g} {last})")


def static_source(group, one):
    return f"v_{group:<10s} s_{group:<10s} 0 dc {level(one)}"


def band_alters(count, vdd):
    """Thermometer band code at the inverter inputs, count strips closed."""
    return "\n".join(f"alter vband{k} dc = {0 if k < count else vdd}" for k in range(STRIPS))


# ==============================================================================
# Runs
# ==============================================================================

BAND_SOURCES = {
    "fine_low":  step_source("fine_low", False, BAND_SWITCH),
    "fine_step": step_source("fine_step", False, BAND_SWITCH),
    "fine_high": step_source("fine_high", False, BAND_SWITCH),
    "fine_unit": step_source("fine_unit", False, BAND_SWITCH),
    "prop_low":  static_source("prop_low", True),
    "prop_high": static_source("prop_high", False),
    "enable":    static_source("enable", True),
}

GAIN_SOURCES = {
    "fine_low":  static_source("fine_low", True),
    "fine_step": step_source("fine_step", False, GAIN_SWITCH[0]),
    "fine_high": static_source("fine_high", False),
    "fine_unit": static_source("fine_unit", False),
    "prop_low":  static_source("prop_low", True),
    "prop_high": step_source("prop_high", False, GAIN_SWITCH[1]),
    "enable":    static_source("enable", True),
}


def device(name, kind="nmos"):
    return f"@n.xosc.xcore.{name}.nsg13_lv_{kind}"


def sense(k):
    return f"v.xosc.xcore.vsense{k}#branch"


def strip_vectors(count):
    """Both ends of the open strips of a band, then their switches' source currents."""
    open_strips = range(count, STRIPS)
    return ([f"xosc.bwa{k}" for k in open_strips] + [f"xosc.bwb{k}" for k in open_strips]
            + [sense(k) for k in open_strips])


def band_deck(header, netlist, vdd):
    saved = ["p", "n", "vcore#branch"] + strip_vectors(0)
    control = [".control", "save " + " ".join(saved)]
    for count in range(BANDS):
        # A transient that follows another one in the same deck stalled in
        # wire count 1 of the generated ring, while that band alone ran in
        # 20 s, so every band starts from a reset circuit.
        control += ["reset", band_alters(count, vdd)]

        # whole oscillator at rest, and the pair's transconductance
        control += [AC_SWEEP, "let z = v(p) - v(n)", f"wrdata ac_b{count:02d}.dat real(z) imag(z)"]
        control += [f"let gm{k} = real(z) * 0 + {device(name, kind)}[gm]" for k, (name, kind) in enumerate(PAIR)]
        control.append(f"wrdata pair_b{count:02d}.dat " + " ".join(f"gm{k}" for k in range(len(PAIR))))

        control += [f"tran 2.5p {BAND_STOP:.4g} 0 2.5p",
                    f"wrdata tran_b{count:02d}.dat v(p)-v(n) i(vcore)"]
        if count < STRIPS:
            control.append(f"wrdata strips_b{count:02d}.dat " + " ".join(strip_vectors(count)))
    control += [".endc", ".end"]
    return head("oscillator band table", header, netlist) + oscillator(BAND_SOURCES) + "\n".join(control) + "\n"


def gain_deck(header, netlist, vdd):
    control = [".control"]
    # the 2.5 ps run needs only the preset window, and the 1.25 ps run after
    # it stalled at ss and -40 C unless the circuit is reset, as in the band deck
    for step, tag, stop in (("2.5p", "2500fs", GAIN_PRESET[1]), ("1.25p", "1250fs", GAIN_STOP)):
        control += ["reset", band_alters(PRESET_BAND, vdd), f"tran {step} {stop:.4g} 0 {step}",
                    f"wrdata gain_{tag}.dat v(p)-v(n) i(vcore)"]

    # supply pushing, the core, its loads and the logic's drivers moved together
    for tag, supply in (("low", vdd - PUSH_VOLTS), ("high", vdd + PUSH_VOLTS)):
        control += ["reset", band_alters(PRESET_BAND, vdd)]
        control += [f"alter {source} dc = {supply:.4f}" for source in ("vcore", "vload", "vlogic")]
        control += [f"tran 2.5p {GAIN_PRESET[1]:.4g} 0 2.5p", f"wrdata push_{tag}.dat v(p)-v(n)"]
    control += [".endc", ".end"]
    return head("oscillator gains", header, netlist) + oscillator(GAIN_SOURCES) + "\n".join(control) + "\n"


def ring_deck(header, netlist):
    """Ring alone: strips open, and strips 0..K-1 shorted across their ends."""
    lines = ["oscillator ring alone", f".include {header}", f".include {netlist}", ""]
    for count in range(BANDS):
        ends = {side: [f"{side if k >= count else 's'}{count}_{k}" for k in range(STRIPS)] for side in "ab"}
        lines.append(f"xring{count:<2d} p{count} n{count} {' '.join(ends['a'])} {' '.join(ends['b'])} 0 swo_ring")
        lines.append(f"iring{count:<2d} n{count} p{count} dc 0 ac 1")
        lines.append(f"rbias{count}p p{count} 0 1g")
        lines.append(f"rbias{count}n n{count} 0 1g")
        for k in range(STRIPS):
            for side in "ab" if k >= count else "s":
                lines.append(f"rfloat{side}{count}_{k} {side}{count}_{k} 0 1g")
    control = [".control", AC_SWEEP]
    for count in range(BANDS):
        control.append(f"let z{count} = v(p{count}) - v(n{count})")
    vectors = " ".join(f"real(z{count}) imag(z{count})" for count in range(BANDS))
    lines += control + [f"wrdata ac_ring.dat {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ==============================================================================
# Figures
# ==============================================================================

def window(time, value, span):
    keep = (time >= span[0]) & (time <= span[1])
    return time[keep], value[keep]


def admittance(freq, impedance):
    if np.any(np.abs(impedance) == 0):
        raise MeasurementError("zero impedance in AC data")
    return 1 / impedance


def strip_figures(run, count, figures):
    """Open strip ends and switches of one band, over both settled windows."""
    open_strips = range(count, STRIPS)
    names = ([f"bwa{k}" for k in open_strips] + [f"bwb{k}" for k in open_strips]
             + [f"isw{k}" for k in open_strips])
    time, wave = read_wrdata(run / f"strips_b{count:02d}.dat", names)
    settled = ((time >= BAND_LOW[0]) & (time <= BAND_LOW[1])) | ((time >= BAND_HIGH[0]) & (time <= BAND_HIGH[1]))
    ends = {f"bw{side}{k}": wave[f"bw{side}{k}"][settled] for k in open_strips for side in "ab"}
    low, high, _, _ = port_extremes(ends)
    figures[f"strip_min_v_b{count:02d}"] = low
    figures[f"strip_max_v_b{count:02d}"] = high

    # worst switch over both codes, and the loss at code 0, where the AC run sits
    worst, loss = 0.0, 0.0
    for span in (BAND_LOW, BAND_HIGH):
        keep = (time >= span[0]) & (time <= span[1])
        for k in open_strips:
            current, power = channel_current(time[keep], wave[f"bwb{k}"][keep], wave[f"isw{k}"][keep])
            worst = max(worst, current)
            if span is BAND_LOW:
                loss += power
    figures[f"gate_current_ua_b{count:02d}"] = worst / UA
    figures[f"gate_loss_uw_b{count:02d}"] = loss / UW
    return loss


def main():
    run, header, netlist, vdd = environment()
    figures = {}

    # ring alone, for its Q with every strip open
    simulate(run, "ring", ring_deck(header, netlist))
    freq, ring = read_ac(run / "ac_ring.dat", [f"z{count}" for count in range(BANDS)])
    ring_y = [admittance(freq, ring[f"z{count}"]) for count in range(BANDS)]
    figures["ring_q"] = resonance_q(freq, ring_y[0], tune=TARGET)[1]

    simulate(run, "band", band_deck(header, netlist, vdd))
    simulate(run, "gain", gain_deck(header, netlist, vdd))

    # band table, start-up, strips and loaded Q
    low, high, swings, totals, loaded, q_swing = [], [], [], [], [], []
    for count in range(BANDS):
        time, wave = read_wrdata(run / f"tran_b{count:02d}.dat", ["v", "i"])
        f_low = frequency(*window(time, wave["v"], BAND_LOW), 0.0, skip=0)
        f_high = frequency(*window(time, wave["v"], BAND_HIGH), 0.0, skip=0)
        before = (time >= KICK_END) & (time <= BAND_SWITCH)
        growth, swing = startup(time[before], wave["v"][before], settle=BAND_LOW[0])
        start = startup_time(time[before], wave["v"][before], swing)
        low.append(f_low)
        high.append(f_high)
        swings.append(swing)
        figures[f"f_b{count:02d}_c000_ghz"] = f_low / 1e9
        figures[f"f_b{count:02d}_c255_ghz"] = f_high / 1e9
        figures[f"startup_growth_b{count:02d}"] = growth
        figures[f"startup_b{count:02d}_ns"] = start / NS
        figures[f"swing_b{count:02d}_v"] = swing
        figures[f"q_ring_b{count:02d}"] = resonance_q(freq, ring_y[count], tune=0.5 * (f_low + f_high))[1]

        # the whole oscillator at rest less the pair's transconductance
        freq_band, total = read_ac(run / f"ac_b{count:02d}.dat", ["z"])
        if not np.array_equal(freq_band, freq):
            raise MeasurementError(f"AC sweeps of ring and band {count} differ")
        _, pair = read_wrdata(run / f"pair_b{count:02d}.dat", [f"gm{k}" for k in range(len(PAIR))])
        y_total = admittance(freq, total["z"])
        y_loaded = loaded_admittance(y_total, [pair[f"gm{k}"][0] for k in range(len(PAIR))])
        f_peak, q_loaded = resonance_q(freq, y_loaded)
        totals.append(y_total)
        loaded.append(y_loaded)
        figures[f"q_loaded_b{count:02d}"] = q_loaded

        loss = strip_figures(run, count, figures) if count < STRIPS else 0.0
        conductance = float(np.interp(f_peak, freq, y_loaded.real))
        q_swing.append(swing_q(q_loaded, conductance, swing, loss))
        figures[f"q_b{count:02d}"] = q_swing[-1]

    cover_min, cover_max = band_coverage(low, high, TARGET)
    figures["cover_min_ghz"] = cover_min / 1e9
    figures["cover_max_ghz"] = cover_max / 1e9
    figures["overlap_min_pct"] = band_overlap(low, high)
    centre = 0.5 * (np.array(low) + np.array(high))
    steps = 100 * np.diff(centre) / centre[:-1]
    spans = np.array(high) - np.array(low)
    figures["band_step_min_pct"] = float(np.min(steps))
    figures["band_step_max_pct"] = float(np.max(steps))
    figures["span_over_step_min"] = float(np.min(spans) / np.max(np.diff(centre)))

    # lossiest band from the loaded Q at full swing
    lossiest = int(np.argmin(q_swing))
    figures["lossiest_band"] = lossiest
    figures["loop_gain_lossiest"] = loop_gain(freq, totals[lossiest], loaded[lossiest])[1]
    figures["swing_min_v"] = float(np.min(swings))
    figures["strip_min_v"] = min(figures[f"strip_min_v_b{count:02d}"] for count in range(STRIPS))
    figures["strip_max_v"] = max(figures[f"strip_max_v_b{count:02d}"] for count in range(STRIPS))
    figures["gate_current_max_ua"] = max(figures[f"gate_current_ua_b{count:02d}"] for count in range(STRIPS))

    # preset code and gains in band 7
    for tag, step in (("2500fs", 2.5e-12), ("1250fs", 1.25e-12)):
        time, wave = read_wrdata(run / f"gain_{tag}.dat", ["v", "i"])
        preset = frequency(*window(time, wave["v"], GAIN_PRESET), 0.0, skip=0)
        figures[f"preset_{tag}_ghz"] = preset / 1e9
        if tag == "1250fs":
            fine = frequency(*window(time, wave["v"], GAIN_FINE), 0.0, skip=0)
            prop = frequency(*window(time, wave["v"], GAIN_PROP), 0.0, skip=0)
            figures["fine_unit_mhz"] = (fine - preset) / 16 / 1e6
            figures["prop_unit_mhz"] = (prop - fine) / (32 - PROP_MID) / 1e6
            figures["power_core_mw"] = supply_power(time, wave["i"], vdd, *GAIN_PRESET) * 1e3
    figures["fine_span_mhz"] = float(np.min(spans)) / 1e6

    # pushing in band 7 at code 128
    pushed = []
    for tag in ("low", "high"):
        time, wave = read_wrdata(run / f"push_{tag}.dat", ["v"])
        pushed.append(frequency(*window(time, wave["v"], GAIN_PRESET), 0.0, skip=0))
        figures[f"push_{tag}_ghz"] = pushed[-1] / 1e9
    figures["pushing_mhz_per_v"] = (pushed[1] - pushed[0]) / (2 * PUSH_VOLTS) / 1e6

    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"osc: {error}")
