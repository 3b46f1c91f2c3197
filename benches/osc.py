# ------------------------------------------------------------------------------
# osc.py      Band table, Q, start-up and gains of the oscillator
# ------------------------------------------------------------------------------

import concurrent.futures
import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path.cwd()
sys.path.insert(0, str(ROOT))

from benches import shared_runs
from model.measure import (MeasurementError, band_coverage, band_overlap, frequency,
                           read_wrdata, settled_frequency, supply_power)
from model.osc_measure import (channel_current, loaded_admittance, loop_gain,
                               port_extremes, read_ac, resonance_q, startup,
                               startup_time, swing_q)

NS = 1e-9
BANDS = 15
STRIPS = 14
TARGET = 4.0e9
PROP_MID = 16

# Every frequency is read once the tank has settled. Each run holds its codes
# from the operating point, and a frequency is the mean over SETTLE_SPAN, whose
# two halves must agree within one fine unit of the band. At ss, 1.14 V and
# -40 C the tank still pulls in by about a fine unit a nanosecond at 7 ns, and
# its open strip ends drift with their bias network's 13 ns for longer, so
# windows inside the first few nanoseconds read spans up to a fifth wide.
SETTLE_STOP = 12.0 * NS
SETTLE_SPAN = (10.0 * NS, 12.0 * NS)
CODE_LOW    = 0
CODE_HIGH   = 255

# gain runs in band 7: code 128, code 144, and code 144 with 32 proportional ones
PRESET_BAND = 7
PRESET_CODE = 128
FINE_CODE   = 144
PROP_HIGH   = 32

# start-up and the open switches' currents over the first cycles at code 0
EARLY_STOP = 2.3 * NS
EARLY_SPAN = (1.0 * NS, 2.3 * NS)

# pushing runs in band 7 at code 128, every supply moved each way
PUSH_VOLTS  = 0.03

EDGE = 20e-12
# decks at a time: the fault check runs this bench alone at one crossing
WORKERS = int(os.environ.get("OSC_BENCH_WORKERS", "8"))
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


def simulate_shared(run, name, text):
    """A band deck, which the model bench runs too: run once in a sign-off
    run (benches/shared_runs.py)."""
    (run / f"{name}.sp").write_text(text)
    shared_runs.run(run, run, name, text, (run / ".spiceinit").read_text(),
                    lambda: simulate(run, name, text))


def oscillator_cells(folder, netlist):
    """The cells of the netlist that the oscillator decks reach, as a file of
    their own in folder, so that the model bench's copy of a static deck is
    the same deck as this bench's."""
    text = shared_runs.used_cells(pathlib.Path(netlist).read_text(),
                                  oscillator(static_sources(CODE_LOW)),
                                  (ROOT / "analog" / "swo.sp").read_text())
    path = pathlib.Path(folder) / "oscillator_cells.spice"
    path.write_text("* cells of the netlist that the oscillator decks reach, written by benches/osc.py\n" + text)
    return path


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

# groups that are on at each fine code
FINE_GROUPS = {CODE_LOW:    (),
               PRESET_CODE: ("fine_low",),
               FINE_CODE:   ("fine_low", "fine_step"),
               CODE_HIGH:   ("fine_low", "fine_step", "fine_high", "fine_unit")}


def static_sources(code, prop=PROP_MID):
    """Sources that hold fine code and proportional ones (16 or 32) from the start."""
    if code not in FINE_GROUPS or prop not in (PROP_MID, PROP_HIGH):
        raise MeasurementError(f"no static groups for fine code {code} with {prop} proportional ones")
    sources = {group: static_source(group, group in FINE_GROUPS[code])
               for group in ("fine_low", "fine_step", "fine_high", "fine_unit")}
    sources["prop_low"] = static_source("prop_low", True)
    sources["prop_high"] = static_source("prop_high", prop == PROP_HIGH)
    sources["enable"] = static_source("enable", True)
    return sources


def run_name(count, code, prop=PROP_MID):
    return f"b{count:02d}_c{code:03d}" + ("" if prop == PROP_MID else f"_p{prop}")


def strip_ends(count):
    """Both ends of the open strips of a band, as the core's ports."""
    open_strips = range(count, STRIPS)
    return [f"xosc.bwa{k}" for k in open_strips] + [f"xosc.bwb{k}" for k in open_strips]


def static_deck(header, netlist, vdd, name, count, code, prop=PROP_MID, step="2.5p", supply=None,
                saves=(), ac=False):
    """One band held at one fine and proportional code from the operating point
    to SETTLE_STOP. Writes tran_NAME.dat (p - n and the core's supply current)
    and, for each (stem, vectors) of saves, STEM_NAME.dat."""
    saved = ["p", "n", "vcore#branch"]
    saved += [vector[2:-1] if vector.startswith("v(") else vector for _, vectors in saves for vector in vectors]
    control = [".control", "save " + " ".join(saved), band_alters(count, vdd)]
    if supply is not None:
        control += [f"alter {source} dc = {supply:.4f}" for source in ("vcore", "vload", "vlogic")]
    if ac:
        control += [AC_SWEEP, "let z = v(p) - v(n)", f"wrdata ac_b{count:02d}.dat real(z) imag(z)"]
    control += [f"tran {step} {SETTLE_STOP:.4g} 0 {step}", f"wrdata tran_{name}.dat v(p)-v(n) i(vcore)"]
    control += [f"wrdata {stem}_{name}.dat " + " ".join(vectors) for stem, vectors in saves]
    control += [".endc", ".end"]
    return (head(f"oscillator, wire count {count}, fine code {code}, {prop} proportional ones",
                 header, netlist)
            + oscillator(static_sources(code, prop)) + "\n".join(control) + "\n")


def band_decks(header, netlist, vdd):
    """Both ends of every band, with the device nets and the open strip ends."""
    nets = device_nets(device_table())
    decks = {}
    for count in range(BANDS):
        for code in (CODE_LOW, CODE_HIGH):
            saves = [("devices", [f"v({net})" for net in nets])]
            if count < STRIPS:
                saves.append(("strips", strip_ends(count)))
            name = run_name(count, code)
            decks[name] = static_deck(header, netlist, vdd, name, count, code, saves=saves,
                                      ac=code == CODE_LOW)
    return decks


def gain_decks(header, netlist, vdd):
    """Preset, fine and proportional runs in the preset band, and supply pushing."""
    decks = {"preset_2500fs": static_deck(header, netlist, vdd, "preset_2500fs", PRESET_BAND, PRESET_CODE)}
    for code, prop in ((PRESET_CODE, PROP_MID), (FINE_CODE, PROP_MID), (FINE_CODE, PROP_HIGH)):
        name = f"gain_{run_name(PRESET_BAND, code, prop)}"
        decks[name] = static_deck(header, netlist, vdd, name, PRESET_BAND, code, prop, step="1.25p")
    for tag, supply in (("low", vdd - PUSH_VOLTS), ("high", vdd + PUSH_VOLTS)):
        decks[f"push_{tag}"] = static_deck(header, netlist, vdd, f"push_{tag}", PRESET_BAND, PRESET_CODE,
                                           supply=supply)
    return decks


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
            control += [f"tran 2.5p {EARLY_STOP:.4g} 0 2.5p",
                        f"wrdata switch_b{count:02d}.dat "
                        + " ".join([f"xosc.bwb{k}" for k in open_strips] + [sense(k) for k in open_strips])]
    control += [".endc", ".end"]
    return (head("oscillator core schematic", header, netlist, [run / "swo_probed.sp"])
            + oscillator(static_sources(CODE_LOW), cell="swo_probed") + "\n".join(control) + "\n")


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


def settled_samples(time):
    return (time >= SETTLE_SPAN[0]) & (time <= SETTLE_SPAN[1])


def strip_figures(run, count, figures):
    """Open strip ends of one band over the settled span at both codes."""
    open_strips = range(count, STRIPS)
    names = [f"bwa{k}" for k in open_strips] + [f"bwb{k}" for k in open_strips]
    lows, highs = [], []
    for code in (CODE_LOW, CODE_HIGH):
        time, wave = read_wrdata(run / f"strips_{run_name(count, code)}.dat", names)
        keep = settled_samples(time)
        low, high, _, _ = port_extremes({name: wave[name][keep] for name in names})
        lows.append(low)
        highs.append(high)
    figures[f"strip_min_v_b{count:02d}"] = min(lows)
    figures[f"strip_max_v_b{count:02d}"] = max(highs)


def switch_figures(run, count, figures):
    """Worst open switch of one band at code 0 on the schematic, and the loss
    that the open switches take from their strips."""
    open_strips = range(count, STRIPS)
    names = [f"bwb{k}" for k in open_strips] + [f"isw{k}" for k in open_strips]
    time, wave = read_wrdata(run / f"switch_b{count:02d}.dat", names)
    keep = (time >= EARLY_SPAN[0]) & (time <= EARLY_SPAN[1])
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
    """Largest terminal voltages of the band over the settled span at both codes."""
    nets = device_nets(table)
    cells = (("core.", "core"), ("cml_div2.", "div"))
    worst = {pair: (-1.0, "") for pair, _, _ in PAIRS}
    cell_worst = {}
    for code in (CODE_LOW, CODE_HIGH):
        name = f"devices_{run_name(count, code)}.dat"
        time, wave = read_wrdata(run / name, nets)
        keep = settled_samples(time)
        if not np.any(keep):
            raise MeasurementError(f"{name} holds no settled sample")
        waves = {net: wave[net][keep] for net in nets}
        for pair, found in device_voltages(waves, table).items():
            worst[pair] = max(worst[pair], found)

        # the core and the divider's clock pairs apart
        for cell, tag in cells:
            part = [device for device in table if device[0].startswith(cell)]
            if part:
                part_worst = device_voltages(waves, part)
                volts = max(part_worst[pair][0] for pair in RATED)
                cell_worst[tag] = max(cell_worst.get(tag, 0.0), volts)

    for pair, (volts, device) in worst.items():
        figures[f"device_{pair}_b{count:02d}"] = volts
        worst_names.append(f"band {count:2d} {pair} {volts:.4f} V {device}")
    for tag, volts in cell_worst.items():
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


def run_all(run, decks, shared=()):
    """Every deck of decks (name to text) in run, WORKERS at a time; those
    named in shared through the sign-off run's shared runs."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(simulate_shared if name in shared else simulate, run, name, text)
                   for name, text in decks.items()]
        for future in futures:
            future.result()


def settled_pair(low_path, high_path, steps):
    """Settled frequencies of two runs' tran files whose codes lie steps fine
    units apart; their difference over steps is the fine unit that bounds the
    settling, and is returned with them."""
    waves = [read_wrdata(path, ["v", "i"]) for path in (low_path, high_path)]
    rough = [frequency(*window(time, wave["v"], SETTLE_SPAN), 0.0, skip=0) for time, wave in waves]
    unit = (rough[1] - rough[0]) / steps
    if not unit > 0:
        raise MeasurementError(f"{high_path.name} does not run above {low_path.name}")
    return [settled_frequency(time, wave["v"], SETTLE_SPAN, unit) for time, wave in waves], unit


def main(bands_only=False):
    """Every figure of the bench; with bands_only, those of the ring and the
    band decks alone (band table, start-up, strips and device voltages),
    without the schematic deck's loaded Q and switch currents and without the
    gain and pushing decks."""
    run, header, netlist, vdd = environment()
    # the band decks run below the model bench's own decks
    shared_runs.lower_priority(shared_runs.NICENESS + shared_runs.BAND_LOWER)
    figures = {}

    decks = {"ring": ring_deck(header, netlist)}
    if not bands_only:
        decks["schematic"] = schematic_deck(run, header, netlist, vdd)
    cells = oscillator_cells(run, netlist)
    bands = band_decks(header, cells, vdd)
    decks.update(bands)
    if not bands_only:
        decks.update(gain_decks(header, cells, vdd))
    run_all(run, decks, shared=bands)

    # ring alone, for its Q with every strip open
    freq, ring = read_ac(run / "ac_ring.dat", [f"z{count}" for count in range(BANDS)])
    ring_y = [admittance(freq, ring[f"z{count}"]) for count in range(BANDS)]
    figures["ring_q"] = resonance_q(freq, ring_y[0], tune=TARGET)[1]

    # band table, start-up, strips, device voltages and loaded Q
    table = device_table()
    low, high, swings, totals, loaded, q_swing, worst_names = [], [], [], [], [], [], []
    for count in range(BANDS):
        (f_low, f_high), _ = settled_pair(run / f"tran_{run_name(count, CODE_LOW)}.dat",
                                          run / f"tran_{run_name(count, CODE_HIGH)}.dat",
                                          CODE_HIGH - CODE_LOW)
        time, wave = read_wrdata(run / f"tran_{run_name(count, CODE_LOW)}.dat", ["v", "i"])
        before = (time >= KICK_END) & (time <= EARLY_STOP)
        growth, swing = startup(time[before], wave["v"][before], settle=EARLY_SPAN[0])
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
        if count < STRIPS:
            strip_figures(run, count, figures)
        if bands_only:
            continue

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

        loss = switch_figures(run, count, figures) if count < STRIPS else 0.0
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
    figures["fine_span_mhz"] = float(np.min(spans)) / 1e6

    figures["swing_min_v"] = float(np.min(swings))
    figures["strip_min_v"] = min(figures[f"strip_min_v_b{count:02d}"] for count in range(STRIPS))
    figures["strip_max_v"] = max(figures[f"strip_max_v_b{count:02d}"] for count in range(STRIPS))
    device_maxima(figures)
    figures["device_v_core_max"] = figures.pop("device_v_core_max")
    figures["device_v_div_max"] = figures.pop("device_v_div_max")
    if not bands_only:
        gain_figures(run, vdd, figures, freq, totals, loaded, q_swing)
    print_figures(figures)


def gain_figures(run, vdd, figures, freq, totals, loaded, q_swing):
    """Loop gain of the lossiest band, gate currents, the preset code and
    gains in the preset band, and supply pushing."""
    # lossiest band from the loaded Q at full swing
    lossiest = int(np.argmin(q_swing))
    figures["lossiest_band"] = lossiest
    figures["loop_gain_lossiest"] = loop_gain(freq, totals[lossiest], loaded[lossiest])[1]
    figures["gate_current_max_ua"] = max(figures[f"gate_current_ua_b{count:02d}"] for count in range(STRIPS))

    # preset code and gains in the preset band
    preset = f"gain_{run_name(PRESET_BAND, PRESET_CODE)}"
    fine = f"gain_{run_name(PRESET_BAND, FINE_CODE)}"
    (f_preset, f_fine), unit = settled_pair(run / f"tran_{preset}.dat", run / f"tran_{fine}.dat",
                                            FINE_CODE - PRESET_CODE)
    time, wave = read_wrdata(run / f"tran_gain_{run_name(PRESET_BAND, FINE_CODE, PROP_HIGH)}.dat", ["v", "i"])
    f_prop = settled_frequency(time, wave["v"], SETTLE_SPAN, unit)
    figures["preset_1250fs_ghz"] = f_preset / 1e9
    figures["fine_unit_mhz"] = unit / 1e6
    figures["prop_unit_mhz"] = (f_prop - f_fine) / (PROP_HIGH - PROP_MID) / 1e6
    time, wave = read_wrdata(run / f"tran_{preset}.dat", ["v", "i"])
    figures["power_core_mw"] = supply_power(time, wave["i"], vdd, *SETTLE_SPAN) * 1e3

    # preset at the band table's step, and supply pushing
    for name, key in (("preset_2500fs", "preset_2500fs_ghz"), ("push_low", "push_low_ghz"),
                      ("push_high", "push_high_ghz")):
        time, wave = read_wrdata(run / f"tran_{name}.dat", ["v", "i"])
        figures[key] = settled_frequency(time, wave["v"], SETTLE_SPAN, unit) / 1e9
    figures["pushing_mhz_per_v"] = (figures["push_high_ghz"] - figures["push_low_ghz"]) * 1e3 / (2 * PUSH_VOLTS)


def print_figures(figures):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def arguments(argv):
    """--bands for the band decks alone; nothing else is taken."""
    if argv not in ([], ["--bands"]):
        sys.exit(f"osc: unknown arguments {' '.join(argv)} (only --bands)")
    return argv == ["--bands"]


if __name__ == "__main__":
    try:
        main(arguments(sys.argv[1:]))
    except MeasurementError as error:
        sys.exit(f"osc: {error}")
