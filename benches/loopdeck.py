# ------------------------------------------------------------------------------
# loopdeck.py      Decks and runs of the closed-loop benches
# ------------------------------------------------------------------------------

import dataclasses
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np

from benches import timing
from model.measure import MeasurementError, crossings

F_TARGET     = 4.0e9
REF_PERIOD   = 32 / F_TARGET
MAX_STEP     = 2.5e-12
REF_EDGE     = 50e-12
LEAD_EDGES   = 6
LEAD_START   = 0.5e-9
LEAD_SPACING = 2e-9
RESET_AT     = 1e-9

# The TSPC stages leave nodes floating at DC. At 10 G their leakage at 125 C
# holds a state node near mid-rail and the slow operating point fails, so every
# node gets 1 G.
DC_SHUNT = ".options rshunt=1e9"

# A noiseless run can hold the CML latches balanced, and .ic on them defeats the
# operating point, so one master wire load is made 10 % heavier to seed the toggle
SEED_TOGGLE = "alter @c.{path}.c_mq[capacitance] = 4.4e-15"

# ngspice cuts the truncation-error tolerance to 1 once XSPICE devices are
# present, and the time step then collapsed at reference breakpoints; 7 is the
# tolerance of a run without them
XSPICE_TRTOL = ".options xtrtol=7"

# A noiseless tank can rest at its balance point, so a short current kick
# across it starts every oscillator run, as in the oscillator bench
KICK       = 2e-3
KICK_WIDTH = 30e-12
FIT_KICK   = 0.1e-9

# A step that lands within rounding of a source corner has stopped ngspice with
# "timestep too small", so every corner of a bench source is moved off the
# step grid by its own fraction of a step
GRID_FRACTION = 0.6180339887

# The logic reads a decision on its falling edge and updates the codes one
# output delay of d_cosim after its next rising edge; the delay at each corner
# is the latest clock-to-code delay of the timing check (logic_delay)
LOGIC_LIBRARY = "clockgen_cosim.so"

# The divider's delay still grows by 6 to 9 ps over the first divided cycle
# after the tank starts, and at the slow corner by 3 ps over the second, so a
# run started in lock starts on the first divided edge whose period in the open
# run holds 32 tank periods within START_DRIFT
DIVIDER_WARMUP = 9e-9
START_DRIFT    = 0.3e-12

# Fit runs: each setting held 4 ns and measured once the tank has settled.
# The first setting is held FIT_LEAD longer, because the start moves the
# current source's gate and the frequency settles over about 6 ns after it
# (doc/notes/loop-fit-start.md).
FIT_LEAD   = 6e-9
FIT_HOLD   = 4e-9
FIT_SETTLE = 1.5e-9

OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")


class RunError(RuntimeError):
    pass


def off_grid(times):
    """Source corners nudged off the step grid, each by its own fraction."""
    times = np.asarray(times, dtype=float)
    nudge = (0.2 + 0.25 * (np.arange(times.size) * GRID_FRACTION % 1.0)) * MAX_STEP
    return times + nudge


@dataclasses.dataclass
class Preset:
    band: int
    fine: int
    shift_hz: float = 0.0
    delay: float = 0.0            # change of the divided edge's delay from fine code 128


@dataclasses.dataclass
class Oscillator:
    anchor_hz: float
    anchor_code: int
    fine_gain: float              # Hz per fine unit, over whole segments
    prop_gain: float              # Hz per proportional half-unit
    unit_gain: float              # Hz per single fine unit within a segment


# ==============================================================================
# Logic interface
# ==============================================================================

# Vectors of the cosimulated logic, most significant bit first
def _bits(name, width):
    return [f"{name}{k}" for k in reversed(range(width))]


LOGIC_INPUTS = (["clk", "rst_n", "bb", "fd", "div_tap"] + _bits("preset_band", 4)
                + _bits("preset_fine", 8) + ["warm_start", "hold_acquisition", "hold_open"])

CONTROL_LINES = (_bits("band", 14) + _bits("fseg", 15) + _bits("funit", 16) + _bits("prop", 32)
                 + ["osc_en"])

STATUS_LINES = (["gear", "lock", "cal_fail"] + _bits("wire_count", 4) + _bits("fine_code", 8)
                + _bits("prop_code", 6) + _bits("state", 2) + ["freq_flag"])

LOGIC_OUTPUTS = CONTROL_LINES + STATUS_LINES + _bits("spare", 26)

# Proportional bank gates either side of the mid code, one of which changes
# with every move of the proportional code
BANK_GATES = ("propb15", "propb16")

# Port order of the oscillator and the analog top
SWO_CONTROLS = ([f"band{k}" for k in range(14)] + [f"fseg{k}" for k in range(15)]
                + [f"funit{k}" for k in range(16)] + [f"prop{k}" for k in range(32)] + ["osc_en"])


# A settling run can stop with "timestep too small" at a reference corner for
# some d_cosim delays and run through for others 0.1 ps away, so the delay is
# moved off the timing figure as the source corners are. With 0.3 of a step the
# slow settling run of the present core stopped, and with 0.6 the settling runs
# at typ, slow and fast ran through (doc/notes/loop-settle-delay-slow.md).
DELAY_NUDGE = 0.6 * MAX_STEP


def logic_delay(corner):
    """The logic's output delay at a corner (s): the latest clock-to-code
    delay of any code line in the pre-layout timing check, read from its
    file benches/logic_delay.toml, and DELAY_NUDGE."""
    try:
        return timing.code_delay(corner) + DELAY_NUDGE
    except (OSError, KeyError, ValueError) as error:
        raise RunError(f"no logic output delay at corner {corner}: {error}") from error


def cosim_block(inputs, constants, delay):
    """Logic through d_cosim with an output delay; analog inputs by
    adc_bridge, constants by pull cells."""
    lines = ["* logic",
             ".model adc_logic adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} "
             "rise_delay=1e-12 fall_delay=1e-12)",
             ".model dac_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} "
             "input_load=1e-15 t_rise=20e-12 t_fall=20e-12)",
             ".model one_logic d_pullup(load=1e-15)",
             ".model zero_logic d_pulldown(load=1e-15)",
             f'.model ctrl_logic d_cosim(simulation="./{LOGIC_LIBRARY}" delay={delay:.4e})']
    for name in LOGIC_INPUTS:
        if name in inputs:
            lines.append(f"a_in_{name} [{inputs[name]}] [d_{name}] adc_logic")
        else:
            lines.append(f"a_in_{name} d_{name} {'one_logic' if constants[name] else 'zero_logic'}")
    lines.append("a_ctrl [" + " ".join(f"d_{name}" for name in LOGIC_INPUTS) + "]")
    lines.append("+ [" + " ".join(f"d_{name}" for name in LOGIC_OUTPUTS) + "] ctrl_logic")
    return lines


def constant_inputs(preset, hold_acquisition, hold_open):
    """The loop decks start from the preset codes in acquisition."""
    values = {"warm_start": 1, "hold_acquisition": int(hold_acquisition),
              "hold_open": int(hold_open)}
    for k in range(4):
        values[f"preset_band{k}"] = (preset.band >> k) & 1
    for k in range(8):
        values[f"preset_fine{k}"] = (preset.fine >> k) & 1
    return values


def control_lines(lines):
    """Control lines from the logic into the core, whose first stages are kit
    standard-cell inverters."""
    out = ["* control lines"]
    for name in lines:
        out.append(f"a_dac_{name} [d_{name}] [{name}] dac_logic")
        out.append(f"c_{name} {name} 0 2f")
    return out


def status_probes():
    out = ["* status probes"]
    for name in STATUS_LINES:
        out.append(f"a_dac_{name} [d_{name}] [{name}] dac_logic")
    return out


# ==============================================================================
# Reference source
# ==============================================================================

def reference_source(edges, node="ref_in"):
    """Reference pulses with real edges behind a 50 ohm source impedance."""
    return [f"vref ref_src 0 {_pulse_train(edges)}", f"rref ref_src {node} 50"]


def kick_source(at, p="p", n="n"):
    """Current kick across the tank, which starts it once the core is enabled."""
    corners = off_grid([at, at + REF_EDGE / 5, at + KICK_WIDTH, at + KICK_WIDTH + REF_EDGE / 5])
    points = zip(corners, (0, KICK, KICK, 0))
    return [f"ikick {n} {p} pwl(0 0 " + " ".join(f"{t:.6e} {i:.4g}" for t, i in points) + ")"]


def _pulse_train(edges):
    times, levels = [0.0], [0]
    for index, rise in enumerate(edges):
        gap = edges[index + 1] - rise if index + 1 < len(edges) else REF_PERIOD
        high = min(gap, REF_PERIOD) / 2
        times += [rise - REF_EDGE / 2, rise + REF_EDGE / 2,
                  rise + high - REF_EDGE / 2, rise + high + REF_EDGE / 2]
        levels += [0, 1, 1, 0]
    times = np.concatenate([[0.0], off_grid(times[1:])])
    return "pwl(" + " ".join(f"{t:.6e} {{{v}*vdd}}" for t, v in zip(times, levels)) + ")"


def lead_edges():
    """Start-up edges at 2 ns, which take the sequencer through reset release,
    enable and preset load in 10 ns instead of 40; the last starts the loop."""
    return LEAD_START + LEAD_SPACING * np.arange(LEAD_EDGES)


def free_ref_edges(cycles):
    lead = lead_edges()
    return np.concatenate([lead, lead[-1] + REF_PERIOD * np.arange(1, cycles + 1)])


def divider_drift(div_edges, tank_rises):
    """Each divided period less 32 tank periods, the tank's mean period
    taken within that divided period; one value for each edge after the first."""
    drift = []
    for a, b in zip(div_edges[:-1], div_edges[1:]):
        inside = tank_rises[(tank_rises > a) & (tank_rises <= b)]
        if inside.size < 3:
            raise MeasurementError(f"tank has {inside.size} cycles between divided edges "
                                   f"at {a:.4e} and {b:.4e} s")
        drift.append((b - a) - 32 * float(np.mean(np.diff(inside))))
    return np.array(drift)


def start_edge(div_edges, tank_rises):
    """First divided edge after the warm-up whose period in the open run holds
    32 tank periods within START_DRIFT."""
    lead = lead_edges()
    drift = divider_drift(div_edges, tank_rises)
    for edge, value in zip(div_edges[1:], drift):
        if edge > lead[-1] + DIVIDER_WARMUP and abs(value) < START_DRIFT:
            return float(edge)
    raise RunError(f"open run has no divided edge after its lead-in with a drift under "
                   f"{START_DRIFT * 1e12:.1f} ps (last {drift[-1] * 1e12:.2f} ps)")


def aligned_ref_edges(first, frequency, shift_hz, refbuf_delay, cycles, steps, delay,
                      start_error):
    """Lead-in edges as in the open run, then edges whose buffered crossings at
    the flops fall on the divided edges from the open run's edge first, earlier
    by start_error. A preset shift_hz away from the open run's codes moves
    the divided edges by its frequency shift. steps holds (cycle, delay)
    pairs of reference phase steps, each delaying that edge and every later
    one. delay is the logic's output delay."""
    lead = lead_edges()
    # the preset takes effect one output delay after the edge that loads it
    start = first - shift_hz / frequency * (first - lead[-2] - delay)
    active = start - refbuf_delay - start_error + REF_PERIOD * np.arange(cycles)
    for cycle, delay in steps:
        active[cycle:] += delay
    return np.concatenate([lead, active])


# ==============================================================================
# Runs
# ==============================================================================

class Result:
    def __init__(self, folder, vdd):
        self.vdd = vdd
        self.time, self.vectors = _read_table(folder / "waves.txt")
        self.stop = self.time[-1]
        codes_path = folder / "codes.txt"
        self.code_time, self.code_vectors = (_read_table(codes_path)
                                             if codes_path.exists() else (None, None))

    def vector(self, name):
        if name not in self.vectors:
            raise MeasurementError(f"vector {name} was not written")
        return self.vectors[name]

    def edges(self, name, edge):
        return crossings(self.time, self.vector(name), self.vdd / 2, edge)

    def tank_rises(self):
        return crossings(self.time, self.vector("tank"), 0.0, "rise")

    def tank_frequency(self, start, stop):
        rises = self.tank_rises()
        rises = rises[(rises >= start) & (rises <= stop)]
        if rises.size < 4:
            raise MeasurementError(f"tank has {rises.size} cycles in {start:.3e}..{stop:.3e} s")
        return (rises.size - 1) / (rises[-1] - rises[0])

    def levels_at(self, name, times):
        """Logic level of a vector at each time, 1 above vdd/2."""
        value = self.vector(name)
        times = np.asarray(times, dtype=float)
        if times.size == 0 or times.min() < self.time[0] or times.max() > self.stop:
            raise MeasurementError(f"{name} is not written over the times asked")
        return (np.interp(times, self.time, value) > self.vdd / 2).astype(int)

    def tank_counts(self, div_edges):
        """Tank cycles in each divided period, as its length over the tank
        periods within it.

        A count of crossings between the divided edges would read 31 or 33
        whenever a divided edge falls within a few picoseconds of a tank
        crossing while the codes move the divider's delay.
        """
        rises = crossings(self.time, self.vector("tank"), 0.0, "rise")
        counts = []
        for a, b in zip(div_edges[:-1], div_edges[1:]):
            inside = rises[(rises > a) & (rises <= b)]
            if inside.size < 3:
                raise MeasurementError(f"tank has {inside.size} cycles between divided edges "
                                       f"at {a:.4e} and {b:.4e} s")
            counts.append(int(round((b - a) / np.mean(np.diff(inside)))))
        return counts

    def rise_time(self, name):
        value = self.vector(name)
        low = crossings(self.time, value, 0.1 * self.vdd, "rise")
        high = crossings(self.time, value, 0.9 * self.vdd, "rise")
        times = [h - low[low < h][-1] for h in high if np.any(low < h)]
        if not times:
            raise MeasurementError(f"no rising edge of {name}")
        return float(np.median(times))

    def lag(self, late, early):
        late_edges = self.edges(late, "rise")
        early_edges = self.edges(early, "rise")
        lags = [t - early_edges[early_edges < t][-1] for t in late_edges if np.any(early_edges < t)]
        if not lags:
            raise MeasurementError(f"no edge of {late} after {early}")
        return float(np.median(lags))

    def output_delay(self, clock, gates, window, start=0.0):
        """Median time from each rising edge of the clock vector from start on
        to the first crossing of any of the gate vectors within window after it."""
        delays = []
        changes = np.sort(np.concatenate([np.concatenate([self.edges(name, "rise"),
                                                          self.edges(name, "fall")])
                                          for name in gates]))
        for edge in self.edges(clock, "rise")[self.edges(clock, "rise") >= start]:
            after = changes[(changes > edge) & (changes < edge + window)]
            if after.size:
                delays.append(after[0] - edge)
        if not delays:
            raise MeasurementError(f"no change of {', '.join(gates)} after an edge of {clock}")
        return float(np.median(delays))

    def codes_at(self, times):
        if self.code_time is None:
            raise MeasurementError("codes were not written")
        rows = []
        for t in times:
            index = int(np.searchsorted(self.code_time, t))
            index = min(index, self.code_time.size - 1)

            def word(prefix, width):
                return sum(int(self.code_vectors[f"{prefix}{k}"][index] > self.vdd / 2) << k
                           for k in range(width))

            fine, prop = word("fine_code", 8), word("prop_code", 6)
            rows.append({"time": float(t), "band": word("wire_count", 4), "fine": fine,
                         "prop": prop, "gear": int(self.code_vectors["gear"][index] > self.vdd / 2),
                         "frequency_units": fine + (prop - 16) / 2})
        return rows


def _read_table(path):
    try:
        with open(path) as handle:
            names = handle.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from error
    if data.shape[1] != len(names) or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: garbled table")

    # event breakpoints of the bridges repeat a time point
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    data = data[np.concatenate([[True], steps > 0])]
    return data[:, 0], {name: data[:, k] for k, name in enumerate(names) if k > 0}


class Bench:
    def __init__(self, directory, header, netlist, vdd, corner):
        self.directory = Path(directory)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.vdd = vdd
        self.corner = corner
        self.logic_delay = logic_delay(corner)
        self.root = Path.cwd()
        self.logic = self.root / "build" / "rtl" / LOGIC_LIBRARY
        # The divider's delay settles by about 0.4 a cycle after the tank
        # starts, and at typ it first holds 32 tank periods within
        # START_DRIFT in the sixth divided period
        self.open_cycles = 6

        # The tank runs up to 130 MHz fast while its amplitude builds, and
        # settles within about 8 ns of the kick at the slow corner
        self.open_measure_start = 18e-9
        self.cpu_seconds = {}

    @classmethod
    def from_environment(cls):
        try:
            return cls(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                       os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]),
                       os.environ["SIGNOFF_CORNER"])
        except KeyError as error:
            raise RunError(f"environment variable {error} is not set") from error

    def run(self, name, deck):
        folder = self.directory / name
        folder.mkdir(parents=True, exist_ok=True)
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
        init += [f"osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}.osdi" for name in OSDI]
        (folder / ".spiceinit").write_text("\n".join(init) + "\n")
        if not self.logic.exists():
            raise RunError(f"{self.logic} is missing; run make rtl")
        shutil.copy(self.logic, folder / LOGIC_LIBRARY)
        (folder / "run.sp").write_text("\n".join(deck) + "\n")

        # CPU time of this run alone, since two runs can go side by side
        with open(folder / "run.log", "w") as log:
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT)
            _, wait_status, usage = os.wait4(process.pid, 0)
        status = os.waitstatus_to_exitcode(wait_status)
        process.returncode = status

        text = (folder / "run.log").read_text(errors="replace")
        if status != 0 or "error" in text.lower() and "Error" in text:
            raise RunError(f"ngspice failed in {folder} (exit {status})")
        if not (folder / "waves.txt").exists():
            raise RunError(f"ngspice wrote no waveform in {folder}")
        self.cpu_seconds[name] = usage.ru_utime + usage.ru_stime
        return Result(folder, self.vdd)

    def preamble(self, title):
        return [f"* {title}", f".include {self.header}", f".include {self.netlist}"]


def control_section(waves, stop, codes=None, before=()):
    """Transient at the loop's step; waves are (name, expression) pairs."""
    lines = [XSPICE_TRTOL, ".control", "set wr_singlescale", "set wr_vecnames", *before,
             f"tran {REF_PERIOD / 32:.4e} {stop:.6e} 0 {MAX_STEP:.4e}"]
    lines += [f"let {name} = {expression}" for name, expression in waves]
    lines.append(f"wrdata waves.txt {' '.join(name for name, _ in waves)}")
    if codes:
        lines += ["linearize " + " ".join(codes), f"wrdata codes.txt {' '.join(codes)}"]
    lines += ["quit", ".endc", ".end"]
    return lines



# ==============================================================================
# Code levels
# ==============================================================================

def control_levels(preset, prop):
    levels = {f"band{k}": int(k < preset.band) for k in range(14)}
    levels.update({f"fseg{k}": int(k < preset.fine // 16) for k in range(15)})
    levels.update({f"funit{k}": int(k < preset.fine % 16) for k in range(16)})
    levels.update({f"prop{k}": int(k < prop) for k in range(32)})
    levels["osc_en"] = 1
    return levels


def stepped_source(name, node, times, levels):
    """A control line stepped at the given times, its corners off the step grid."""
    points = [f"0 {{{levels[0]}*vdd}}"]
    for when, before, after in zip(times[1:], levels, levels[1:]):
        first, second = off_grid([when, when + REF_EDGE])
        points += [f"{first:.6e} {{{before}*vdd}}", f"{second:.6e} {{{after}*vdd}}"]
    return f"v_{name} {node} 0 pwl({' '.join(points)})"


# ==============================================================================
# Fit deck: oscillator with its loads, codes stepped by the bench
# ==============================================================================

def fit_switch(index):
    """Time at which the fit run leaves setting index for the next."""
    return FIT_LEAD + FIT_HOLD * (index + 1)


def fit_windows(count):
    return [(FIT_LEAD + FIT_HOLD * k + FIT_SETTLE, fit_switch(k)) for k in range(count)]


def phase_step(rises, before, after, switch):
    """Shift of the tank's later crossings at a code change at switch, from
    straight lines through its rising crossings in the windows before and
    after; positive when they come later."""
    lines = []
    for start, stop in (before, after):
        index = np.nonzero((rises >= start) & (rises <= stop))[0]
        if index.size < 4:
            raise MeasurementError(f"tank has {index.size} cycles in {start:.3e}..{stop:.3e} s")
        lines.append(np.polyfit(index, rises[index], 1))
    (period_before, offset_before), (period_after, offset_after) = lines
    count = (switch - offset_before) / period_before
    return float(offset_after + period_after * count - switch)


def divider_step(rises, divided, before, after):
    """Change of the divided edge's delay behind the tank's rising crossings
    from the window before to the one after, folded into half a tank period
    either way."""
    delays = []
    for start, stop in (before, after):
        index = np.nonzero((rises >= start) & (rises <= stop))[0]
        edges = divided[(divided >= start) & (divided <= stop)]
        if index.size < 4 or edges.size < 2:
            raise MeasurementError(f"too few tank or divided edges in {start:.3e}..{stop:.3e} s")
        period, offset = np.polyfit(index, rises[index], 1)
        angle = 2 * np.pi * ((edges - offset) / period % 1.0)
        mean = np.angle(np.mean(np.exp(1j * angle))) % (2 * np.pi)
        delays.append((mean / (2 * np.pi) * period, period))
    (first, period), (second, _) = delays
    return float((second - first + period / 2) % period - period / 2)


def fit_deck(bench, settings):
    """Oscillator with its loads at each (band, fine, proportional) setting in turn."""
    times = [0.0] + [fit_switch(k) for k in range(len(settings) - 1)]
    states = [control_levels(Preset(band, fine), prop) for band, fine, prop in settings]

    deck = bench.preamble("loop bench, oscillator fit") + [
        f".include {bench.root}/analog/swo.sp",
        "vdd vdd 0 {vdd}",
        "",
        "* oscillator and its loads",
        "xswo p n " + " ".join(SWO_CONTROLS) + " ibias_osc vdd vdd 0 swo",
        "xbias vdd ibias_cml ibias_rx ibias_osc vdd 0 bias",
        "xcml p n ibias_cml div2 div2_b vdd 0 cml_div2",
        "xtspc div2 div4 div4_b vdd 0 tspc_div2",
        "xrx p n ibias_rx clk_out vdd 0 rx_amp",
        "cout clk_out 0 100f",
        "",
        "* control lines behind a logic output's source impedance"]
    for name in CONTROL_LINES:
        deck.append(stepped_source(name, f"{name}_src", times, [s[name] for s in states]))
        deck.append(f"r_{name} {name}_src {name} 2k")
    deck += ["", *kick_source(FIT_KICK), DC_SHUNT]
    deck += control_section([("tank", "v(p) - v(n)"), ("div2", "v(div2)")],
                            fit_switch(len(settings) - 1),
                            before=[SEED_TOGGLE.format(path="xcml")])
    return deck


# ==============================================================================
# Transistor deck: every analog block, logic cosimulated
# ==============================================================================

def transistor_deck(bench, preset, ref_edges, hold_acquisition, release_hold_at=None):
    """The loop is held open until release_hold_at, or through the run.

    The CML divider runs free until the tank starts, and the tank cycle it
    then locks to depends on the numerics of the run. Every transistor deck
    therefore has the same sources and nodes until the preset takes effect,
    so that a run started in lock finds the divided edges of the open run.
    """
    stop = ref_edges[-1] + REF_PERIOD * 0.75
    inputs = {"clk": "clk_root", "rst_n": "rst_n", "bb": "bb", "fd": "fd", "div_tap": "div_tap",
              "hold_open": "hold_open"}
    constants = constant_inputs(preset, hold_acquisition, True)

    deck = bench.preamble("loop bench, transistor run") + [
        f".include {bench.root}/analog/swo.sp",
        f".include {bench.root}/analog/divider.sp",
        f".include {bench.root}/analog/clockgen_analog.sp",
        "vdd vdd 0 {vdd}",
        "",
        "* reference and reset"]
    deck += reference_source(ref_edges)
    deck += [stepped_source("rst_n", "rst_n", [0, RESET_AT], [0, 1])]
    if release_hold_at is None:
        deck += [stepped_source("hold_open", "hold_open", [0], [1])]
    else:
        deck += [stepped_source("hold_open", "hold_open", [0, release_hold_at], [1, 0])]
    deck += ["",
             "* analog top",
             "xtop ref_in " + " ".join(SWO_CONTROLS) + " vdd clk_ref bb fd div_tap clk_out vdd 0 "
             "clockgen_analog",
             "cout clk_out 0 100f",
             "xroot clk_root clk_ref vdd 0 sg13g2_buf_4",
             "croot clk_root 0 30f",
             ""]
    deck += cosim_block(inputs, constants, bench.logic_delay)
    deck += control_lines(CONTROL_LINES)
    deck += status_probes()
    deck += ["", *kick_source(enable_time(bench.logic_delay) + 0.5e-9, "xtop.p", "xtop.n"),
             DC_SHUNT]
    waves = [("tank", "v(xtop.p) - v(xtop.n)"), ("clk_at_flop", "v(clk_ref)"),
             ("div125_at_flop", "v(xtop.div125)"), ("div125q_at_flop", "v(xtop.div125q)"),
             ("bb_at_logic", "v(bb)"), ("i_vdd", "i(vdd)"), ("clk_root", "v(clk_root)")]
    waves += [(f"gate_{name}", f"v(xtop.x_swo.xcore.{name})") for name in BANK_GATES]
    deck += control_section(waves, stop, STATUS_LINES,
                            before=[SEED_TOGGLE.format(path="xtop.x_div.x_cml")])
    return deck


# ==============================================================================
# Settling deck: behavioural oscillator and dividers, transistor detector
# ==============================================================================

def settle_first_edge():
    return lead_edges()[-1] + REF_PERIOD


def enable_time(delay):
    """osc_en rises one output delay after the lead edge that starts the
    sequencer, two edges after reset release."""
    return lead_edges()[3] + delay


def hold_release(edge, delay, spacing=REF_PERIOD):
    """The loop's first update reads the decision of this reference edge.
    hold_open is registered at the logic's port, so it falls half the
    spacing from the edge before ahead of this edge, which the register then
    samples low; it falls one output delay after that point, as from a flop
    of the same clock."""
    return edge - spacing / 2 + delay


# div125 and div125_b at the flop through one rising edge of div125, each a sum
# of tanh steps (share, slope, centre) in the time from div125's crossing over
# its 10-90 % time. They are fitted to the real last stage and its loads in the
# detector bench (their mean at typ, slow and fast, within 0.007 of vdd), which rises
# more slowly through mid-rail than one tanh of the same 10-90 % time; that
# tanh moved the detector's split by 1 ps at slow.
EDGE_RISE = ((0.6383, 2.3469, -0.1618), (0.0171, 3.4101, 1.1357), (0.3446, 3.4235, 0.2140))
EDGE_FALL = ((0.0959, 3.8853, -0.5984), (0.7635, 2.3359, -0.0134), (0.1406, 5.5497, 0.2432))


def edge_expression(steps):
    return " + ".join(f"{share}*(1 + tanh({slope}*(v(edge_time) - ({centre}))))/2"
                      for share, slope, centre in steps)


def settle_deck(bench, oscillator, preset, cycles, start_error, refbuf_delay, rise, lag):
    edges = free_ref_edges(cycles)
    first = settle_first_edge()
    switch = first - REF_PERIOD / 2
    # the lead-in edges are LEAD_SPACING apart, so the release must fall
    # after the one before the last
    release = hold_release(lead_edges()[-1], bench.logic_delay, LEAD_SPACING)
    stop = edges[-1] + REF_PERIOD * 0.75
    phase0 = (-(first + refbuf_delay + start_error) / REF_PERIOD) % 1.0
    sharpness = 2.797e-9 / rise * REF_PERIOD / 8e-9

    fine = " + ".join(f"{1 << k}*v(fine_code{k})" for k in range(8))
    prop = " + ".join(f"{1 << k}*v(prop_code{k})" for k in range(6))
    inputs = {"clk": "clk_root", "rst_n": "rst_n", "bb": "bb", "fd": "fd", "div_tap": "div_tap",
              "hold_open": "hold_open"}
    constants = constant_inputs(preset, False, True)

    deck = bench.preamble("loop bench, settling run") + [
        "vdd vdd 0 {vdd}",
        "",
        "* reference and reset"]
    deck += reference_source(edges)
    deck += [stepped_source("rst_n", "rst_n", [0, RESET_AT], [0, 1]),
             stepped_source("hold_open", "hold_open", [0, release], [1, 0]),
             "",
             "* detector on transistors",
             "xref ref_in clk_ref vdd 0 refbuf",
             "xbb clk_ref div125 div125_b bb bb_b vdd 0 sa_flop",
             "xfd clk_ref div125q div125q_b fd fd_b vdd 0 sa_flop",
             "xroot clk_root clk_ref vdd 0 sg13g2_buf_4",
             "croot clk_root 0 30f",
             "xtap div_tap div125 vdd 0 sg13g2_buf_1",
             "xdummy div_dummy div125_b vdd 0 sg13g2_buf_1",
             "",
             "* loads of the analog top and the divider's last stage; an inverter stands",
             "* in for the retiming flop's data gates on div125, as x_d_dummy on div125_b",
             "c_clk_ref clk_ref 0 20f",
             "c_bb bb 0 4f",
             "c_fd fd 0 4f",
             "c_bb_b bb_b 0 2f",
             "c_fd_b fd_b 0 2f",
             "xretime_load retime_load div125 vdd 0 sg13g2_inv_1",
             "xd_dummy d_dummy div125_b vdd 0 sg13g2_inv_1",
             "c_div125 div125 0 5f",
             "c_div125_b div125_b 0 5f",
             "c_div125q div125q 0 3f",
             "c_div125q_b div125q_b 0 3f",
             "c_tap_dummy div_dummy 0 15f",
             "c_d_dummy d_dummy 0 1f",
             "",
             "* behavioural oscillator and dividers, fitted to the transistor runs",
             "* phase node counts divided cycles, one volt a cycle; frequency node in GHz",
             f".param f_anchor={oscillator.anchor_hz:.9e} c_anchor={oscillator.anchor_code} "
             f"k_fine={oscillator.fine_gain:.6e} k_prop={oscillator.prop_gain:.6e}",
             f"bcode_fine code_fine 0 v = ({fine}) / {{vdd}}",
             f"bcode_prop code_prop 0 v = ({prop}) / {{vdd}}",
             f"bfreq freq 0 v = 1e-9*(time < {switch:.6e} ? {F_TARGET:.6e} : "
             "f_anchor + k_fine*(v(code_fine) - c_anchor) + k_prop*(v(code_prop) - 16))",
             "bphase 0 phase i = time > 0 ? v(freq)/32 : 0",
             "cphase phase 0 1n",
             "rphase phase 0 1e12",
             "* time from div125's nearest crossing over its 10-90 % time, within 0.3 %",
             "* through the edge",
             f"bedge edge_time 0 v = sin(2*pi*v(phase))*{REF_PERIOD / (2 * np.pi * rise):.6f}",
             f"bdiv div_src 0 v = {{vdd}}*({edge_expression(EDGE_RISE)})",
             f"bdivb divb_src 0 v = {{vdd}}*(1 - ({edge_expression(EDGE_FALL)}))",
             f"bdivq divq_src 0 v = {{vdd}}/2*(1 + tanh({sharpness:.4f}*sin(2*pi*(v(phase) - {lag / REF_PERIOD:.6f}))))",
             f"bdivqb divqb_src 0 v = {{vdd}}/2*(1 - tanh({sharpness:.4f}*sin(2*pi*(v(phase) - {lag / REF_PERIOD:.6f}))))",
             "rdiv div_src div125 100",
             "rdivb divb_src div125_b 100",
             "rdivq divq_src div125q 100",
             "rdivqb divqb_src div125q_b 100",
             ""]
    deck += cosim_block(inputs, constants, bench.logic_delay)
    # the behavioural oscillator reads the binary codes behind the thermometer lines
    deck += status_probes()
    deck += ["", f".ic v(phase)={phase0:.9f}"]
    waves = [("clk_at_flop", "v(clk_ref)"), ("div125_at_flop", "v(div125)"), ("bb", "v(bb)"),
             ("fd", "v(fd)")]
    deck += control_section(waves, stop, STATUS_LINES)
    return deck
