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

# The pair's transconductance and the open switches' channel currents come
# from a schematic deck of their own on analog/swo_core.sp, in which a 0 V
# source in each switch's source leg gives the channel current as a branch
# current. Every other figure reads nets and ports that a drawn core keeps.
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
DRIVER = {net: group for group, nets in GROUPS.items() for net in nets}


def head(title, header, netlist, extra=()):
    files = [header, netlist, *extra] if extra else [header, netlist, ROOT / "analog" / "swo.sp"]
    return f"{title}\n" + "".join(f".include {name}\n" for name in files) + """
vcore   vcore   0  {vdd}
vload   vload   0  {vdd}
vlogic  vlogic  0  {vdd}
"""


def oscillator(group_sources, cell="swo"):
    """Oscillator, its drivers and its loads; group_sources maps group to a source line."""
    pins = [f"c_{DRIVER.get(net, net)}" for net in CORE_INPUTS.split()]
    lines = ["xosc p n " + " ".join(pins) + f" ibias_osc vcore vcore 0 {cell}"]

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
# Device voltages
# ==============================================================================

# Every sg13_lv device of the core and the clock pairs of cml_div2 as
# (name, drain, gate, source, bulk), in the nets of their own cell. A kit
# inverter counts as its two devices, whose terminals are the cell's pins, and
# its PMOS well is its supply pin.
def inverter(name, out, inp, supply):
    return [(f"{name}.n", out, inp, "vss", "vss"), (f"{name}.p", out, inp, supply, supply)]


def core_devices():
    devices = [("xmnp", "p", "n", "foot", "vss"), ("xmnn", "n", "p", "foot", "vss"),
               ("xmpp", "p", "n", "top", "top"), ("xmpn", "n", "p", "top", "top"),
               ("xmtop", "top", "pgate", "vdd_osc", "vdd_osc"),
               ("xmpdiode", "pgate", "pgate", "vdd_osc", "vdd_osc"),
               ("xmnmirror", "pgate", "ngate", "vss", "vss"),
               ("xmndiode", "ibias_osc", "ibias_osc", "vss", "vss"),
               ("xmfoot", "foot", "en_gate", "vss", "vss")]
    devices += inverter("xdrv_en_a", "en_bar", "osc_en", "vdd") + inverter("xdrv_en_b", "en_gate", "en_bar", "vdd")
    for k in range(STRIPS):
        devices += [(f"xmsw{k}", f"swa{k}", f"gate{k}", f"swb{k}", "vss"),
                    (f"xmpda{k}", f"swa{k}", f"gate{k}", "vss", "vss"),
                    (f"xmpdb{k}", f"swb{k}", f"gate{k}", "vss", "vss")]
        devices += (inverter(f"xdrv_band{k}a", f"bandb{k}", f"band{k}", "vdd")
                    + inverter(f"xdrv_band{k}b", f"gate{k}", f"bandb{k}", "vdd")
                    + inverter(f"xdrv_band{k}c", f"rest{k}", f"band{k}", "vmid"))
    for bank, count in (("fseg", 15), ("funit", 16), ("prop", 32)):
        for k in range(count):
            devices += inverter(f"xdrv_{bank}{k}", f"{bank}b{k}", f"{bank}{k}", "vbank")
            devices += [(f"xc{bank}{k}{side}", side, f"{bank}b{k}", side, "vss") for side in "pn"]
    return devices


DIVIDER_PAIR = (("xm_ck_m", "track_m", "clk", "tail_m", "vss"), ("xm_ckb_m", "hold_m", "clkb", "tail_m", "vss"),
                ("xm_ck_s", "track_s", "clkb", "tail_s", "vss"), ("xm_ckb_s", "hold_s", "clk", "tail_s", "vss"))

# terminal pairs as (name, first, second), indices into (d, g, s, b)
PAIRS = (("vgs", 1, 2), ("vgd", 1, 0), ("vds", 0, 2), ("vgb", 1, 3), ("vdb", 0, 3), ("vsb", 2, 3))
RATED = ("vgs", "vgd", "vds", "vgb")
JUNCTIONS = ("vdb", "vsb")


def core_net(name):
    """Deck vector of a net of the core: a port by what the bench ties to it,
    an inner net by its name under the core's instance."""
    if name in ("p", "n", "ibias_osc"):
        return name
    if name in ("vdd", "vdd_osc"):
        return "vcore"
    if name == "vss":
        return "0"
    if name.startswith("band") and name[4:].isdigit():
        return f"c_{name}"
    if name in DRIVER:
        return f"c_{DRIVER[name]}"
    return f"xosc.xcore.{name}"


def divider_net(name):
    return "0" if name == "vss" else f"xdiv.{name}"


def device_table():
    """Devices of the figure with their terminals as deck vectors."""
    table = [(f"core.{name}", *map(core_net, terminals)) for name, *terminals in core_devices()]
    table += [(f"cml_div2.{name}", *map(divider_net, terminals)) for name, *terminals in DIVIDER_PAIR]
    return table


def device_nets(table):
    return sorted({net for _, *nets in table for net in nets if net != "0"})


def device_voltages(waves, table):
    """Largest magnitude of every terminal pair of PAIRS over the devices of
    table, each (name, drain, gate, source, bulk).

    waves maps a deck vector to its samples; the net "0" is ground. Returns a
    dict from each pair name to (volts, device)."""
    worst = {pair: (-1.0, "") for pair, _, _ in PAIRS}
    if not table:
        raise MeasurementError("no device to measure")
    length = None
    for name, *nets in table:
        if len(nets) != 4:
            raise MeasurementError(f"{name} has {len(nets)} terminals, not drain, gate, source and bulk")
        terminals = []
        for net in nets:
            if net == "0":
                terminals.append(0.0)
                continue
            if net not in waves:
                raise MeasurementError(f"net {net} of {name} was not saved")
            value = np.asarray(waves[net], dtype=float)
            if value.size == 0 or not np.all(np.isfinite(value)):
                raise MeasurementError(f"net {net} of {name} has no finite samples")
            if length is None:
                length = value.size
            if value.size != length:
                raise MeasurementError(f"net {net} of {name} differs in length")
            terminals.append(value)
        for pair, first, second in PAIRS:
            volts = float(np.max(np.abs(np.asarray(terminals[first]) - np.asarray(terminals[second]))))
            if volts > worst[pair][0]:
                worst[pair] = (volts, name)
    return worst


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


def strip_ends(count):
    """Both ends of the open strips of a band, as the core's ports."""
    open_strips = range(count, STRIPS)
    return [f"xosc.bwa{k}" for k in open_strips] + [f"xosc.bwb{k}" for k in open_strips]


def band_deck(header, netlist, vdd, counts=range(BANDS)):
    nets = device_nets(device_table())
    saved = ["p", "n", "vcore#branch"] + strip_ends(0) + nets
    control = [".control", "save " + " ".join(saved)]
    for count in counts:
        # A transient that follows another one in the same deck stalled in
        # wire count 1 of the generated ring, while that band alone ran in
        # 20 s, so every band starts from a reset circuit.
        control += ["reset", band_alters(count, vdd)]
        control += [AC_SWEEP, "let z = v(p) - v(n)", f"wrdata ac_b{count:02d}.dat real(z) imag(z)"]
        control += [f"tran 2.5p {BAND_STOP:.4g} 0 2.5p",
                    f"wrdata tran_b{count:02d}.dat v(p)-v(n) i(vcore)",
                    f"wrdata devices_b{count:02d}.dat " + " ".join(f"v({net})" for net in nets)]
        if count < STRIPS:
            control.append(f"wrdata strips_b{count:02d}.dat " + " ".join(strip_ends(count)))
    control += [".endc", ".end"]
    return head("oscillator band table", header, netlist) + oscillator(BAND_SOURCES) + "\n".join(control) + "\n"


def probed_core():
    """The core's schematic with a 0 V source in each switch's source leg,
    as a cell of its own, and the parent that holds it."""
    text = (ROOT / "analog" / "swo_core.sp").read_text()
    lines = []
    found = set()
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("xmsw") and fields[0][4:].isdigit():
            k = int(fields[0][4:])
            if fields[3] != f"swb{k}":
                raise MeasurementError(f"switch {fields[0]} has its source on {fields[3]}, not swb{k}")
            fields[3] = f"sws{k}"
            lines += [" ".join(fields), f"vsense{k} swb{k} sws{k} dc 0"]
            found.add(k)
            continue
        lines.append(line)
    if found != set(range(STRIPS)):
        raise MeasurementError(f"switches {sorted(set(range(STRIPS)) - found)} not found in swo_core.sp")
    core = "\n".join(lines).replace(".subckt swo_core", ".subckt swo_core_probed")
    core = core.replace(".ends swo_core", ".ends swo_core_probed")
    parent = (ROOT / "analog" / "swo.sp").read_text()
    if "swo_core\n" not in parent or ".subckt swo " not in parent:
        raise MeasurementError("swo.sp does not hold swo_core as expected")
    parent = parent.replace("swo_core\n", "swo_core_probed\n").replace(".subckt swo ", ".subckt swo_probed ")
    parent = parent.replace(".ends swo\n", ".ends swo_probed\n")
    return core + "\n" + parent


def sense(k):
    return f"v.xosc.xcore.vsense{k}#branch"


def device(name, kind="nmos"):
    return f"@n.xosc.xcore.{name}.nsg13_lv_{kind}"


def schematic_deck(run, header, netlist, vdd, counts=range(BANDS)):
    """The pair's transconductance at rest and the open switches' channel
    currents at code 0, on the schematic of the core."""
    (run / "swo_probed.sp").write_text(probed_core())
    control = [".control", "save " + " ".join(["p", "n"] + strip_ends(0) + [sense(k) for k in range(STRIPS)])]
    for count in counts:
        control += ["reset", band_alters(count, vdd), "op"]
        control += [f"let gm{k} = {device(name, kind)}[gm]" for k, (name, kind) in enumerate(PAIR)]
        control.append(f"wrdata pair_b{count:02d}.dat " + " ".join(f"gm{k}" for k in range(len(PAIR))))
        if count < STRIPS:
            open_strips = range(count, STRIPS)
            control += [f"tran 2.5p {BAND_SWITCH:.4g} 0 2.5p",
                        f"wrdata switch_b{count:02d}.dat "
                        + " ".join([f"xosc.bwb{k}" for k in open_strips] + [sense(k) for k in open_strips])]
    control += [".endc", ".end"]
    return (head("oscillator core schematic", header, netlist, [run / "swo_probed.sp"])
            + oscillator(BAND_SOURCES, cell="swo_probed") + "\n".join(control) + "\n")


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


def settled(time):
    return ((time >= BAND_LOW[0]) & (time <= BAND_LOW[1])) | ((time >= BAND_HIGH[0]) & (time <= BAND_HIGH[1]))


def strip_figures(run, count, figures):
    """Open strip ends of one band over both settled windows."""
    open_strips = range(count, STRIPS)
    names = [f"bwa{k}" for k in open_strips] + [f"bwb{k}" for k in open_strips]
    time, wave = read_wrdata(run / f"strips_b{count:02d}.dat", names)
    keep = settled(time)
    low, high, _, _ = port_extremes({name: wave[name][keep] for name in names})
    figures[f"strip_min_v_b{count:02d}"] = low
    figures[f"strip_max_v_b{count:02d}"] = high


def switch_figures(run, count, figures):
    """Worst open switch of one band at code 0 on the schematic, and the loss
    that the open switches take from their strips."""
    open_strips = range(count, STRIPS)
    names = [f"bwb{k}" for k in open_strips] + [f"isw{k}" for k in open_strips]
    time, wave = read_wrdata(run / f"switch_b{count:02d}.dat", names)
    keep = (time >= BAND_LOW[0]) & (time <= BAND_LOW[1])
    worst, loss = 0.0, 0.0
    for k in open_strips:
        current, power = channel_current(time[keep], wave[f"bwb{k}"][keep], wave[f"isw{k}"][keep])
        worst = max(worst, current)
        loss += power
    figures[f"gate_current_ua_b{count:02d}"] = worst / UA
    figures[f"gate_loss_uw_b{count:02d}"] = loss / UW
    return loss


def read_pair(path):
    """The four pair transconductances of one operating point, written by
    wrdata as (scale, value) column pairs in one row."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: cannot read the pair's transconductances ({error})") from error
    if data.shape != (1, 2 * len(PAIR)):
        raise MeasurementError(f"{path}: expected one row of {2 * len(PAIR)} columns, found {data.shape}")
    gm = data[0, 1::2]
    if not np.all(np.isfinite(gm)):
        raise MeasurementError(f"{path}: transconductance is not finite")
    return list(gm)


def device_figures(run, count, table, figures, worst_names):
    """Largest terminal voltages of the band over both settled windows."""
    nets = device_nets(table)
    time, wave = read_wrdata(run / f"devices_b{count:02d}.dat", nets)
    keep = settled(time)
    if not np.any(keep):
        raise MeasurementError(f"devices_b{count:02d}.dat holds no settled sample")
    waves = {net: wave[net][keep] for net in nets}
    worst = device_voltages(waves, table)
    for pair, (volts, name) in worst.items():
        figures[f"device_{pair}_b{count:02d}"] = volts
        worst_names.append(f"band {count:2d} {pair} {volts:.4f} V {name}")

    # the core and the divider's clock pairs apart
    for cell, tag in (("core.", "core"), ("cml_div2.", "div")):
        part = [device for device in table if device[0].startswith(cell)]
        if part:
            part_worst = device_voltages(waves, part)
            volts = max(part_worst[pair][0] for pair in RATED)
            key = f"device_v_{tag}_max"
            figures[key] = max(figures.get(key, 0.0), volts)


def device_maxima(figures):
    """Every pair's largest over the bands, and device_v_max over the rated pairs."""
    for pair, _, _ in PAIRS:
        bands = [f"device_{pair}_b{count:02d}" for count in range(BANDS)]
        missing = [name for name in bands if name not in figures]
        if missing:
            raise MeasurementError(f"no {missing[0]}")
        figures[f"device_{pair}_max"] = max(figures[name] for name in bands)

    # junction maxima are printed only, device_v_max holds the oxide and channel pairs
    figures["device_v_max"] = max(figures[f"device_{pair}_max"] for pair in RATED)


def main():
    run, header, netlist, vdd = environment()
    figures = {}

    # ring alone, for its Q with every strip open
    simulate(run, "ring", ring_deck(header, netlist))
    freq, ring = read_ac(run / "ac_ring.dat", [f"z{count}" for count in range(BANDS)])
    ring_y = [admittance(freq, ring[f"z{count}"]) for count in range(BANDS)]
    figures["ring_q"] = resonance_q(freq, ring_y[0], tune=TARGET)[1]

    simulate(run, "band", band_deck(header, netlist, vdd))
    simulate(run, "schematic", schematic_deck(run, header, netlist, vdd))
    simulate(run, "gain", gain_deck(header, netlist, vdd))

    # band table, start-up, strips, device voltages and loaded Q
    table = device_table()
    low, high, swings, totals, loaded, q_swing, worst_names = [], [], [], [], [], [], []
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
        device_figures(run, count, table, figures, worst_names)

        # the whole oscillator at rest less the pair's transconductance
        freq_band, total = read_ac(run / f"ac_b{count:02d}.dat", ["z"])
        if not np.array_equal(freq_band, freq):
            raise MeasurementError(f"AC sweeps of ring and band {count} differ")
        y_total = admittance(freq, total["z"])
        y_loaded = loaded_admittance(y_total, read_pair(run / f"pair_b{count:02d}.dat"))
        f_peak, q_loaded = resonance_q(freq, y_loaded)
        totals.append(y_total)
        loaded.append(y_loaded)
        figures[f"q_loaded_b{count:02d}"] = q_loaded

        loss = 0.0
        if count < STRIPS:
            strip_figures(run, count, figures)
            loss = switch_figures(run, count, figures)
        conductance = float(np.interp(f_peak, freq, y_loaded.real))
        q_swing.append(swing_q(q_loaded, conductance, swing, loss))
        figures[f"q_b{count:02d}"] = q_swing[-1]
    (run / "device_worst.txt").write_text("\n".join(worst_names) + "\n")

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
    device_maxima(figures)
    figures["device_v_core_max"] = figures.pop("device_v_core_max")
    figures["device_v_div_max"] = figures.pop("device_v_div_max")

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
