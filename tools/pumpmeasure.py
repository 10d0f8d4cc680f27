"""PFD and pump measurements"""

import dataclasses
import math
import os
import re
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tools import simulator
from tools.waveform import falling_edges, read_wrdata, rising_edges

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
REFERENCE_HZ = 312.5e6
PERIOD = 1 / REFERENCE_HZ
THIN_OXIDE = ("sg13_lv_nmos", "sg13_lv_pmos")
STRESS_GROUPS = {"xpump": "pump", "xpfd": "pfd"}
DN_SWITCHES = ("xpump.xmdno", "xpump.xmdnd")
DRAW_DEVICES = (("xbias.xpsink", "sg13_hv_pmos"), ("xbias.xpfeed", "sg13_hv_pmos"), ("xbias.xnbotout", "sg13_hv_nmos"))
RUN_TIMEOUT_S = 1800
FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal)\b|failed!|[Tt]imestep too small|aborted|no such vector|"
                     r"Unable to open|Transient op|Undefined parameter|unknown subckt", re.M)

# Timeline of a run. The pump and PFD start held while the bias settles, the pump is released long
# before the PFD so that the gates of its sources recover from the charge they share at wake-up, and a
# bench switch holds vctrl until the cycles start.
SUPPLY_RAMP_S = 20e-9
RAMPS_S = (SUPPLY_RAMP_S, 60e-9, 150e-9)
POWER_UP_S = 250e-9
PRESET_S = 1.2e-6
OFFSET_LEAD_S = 100e-9
SWITCH_EDGE_S = 5e-9
CURVE_PRESET_S = 60e-9
# Steady-state charge curve. Each block runs CURVE_CYCLES cycles at one phase or at two phases in turn,
# and the curve of count n is the mean of cycles n - 3 to n at each phase. The dump node and vctrl's
# first step after the release take several cycles, and cycles 3 to 6 and 7 to 10 are the first two
# equal spans whose windows all start with the bench switch fully off (cycle 3 starts 7.2 ns after the
# release against the 5 ns gate ramp).
CURVE_CYCLES = 10
SETTLED_COUNTS = (6, 10)
SETTLED_SPAN = 4
# The bench switch resets vctrl between points, but the zero node follows through R1 into C1 (about
# 200 ns), so a point held 60 ns after one that moved vctrl by 40 mV would start 30 mV off. Curve points
# are held 400 ns, which leaves about an eighth of the last point's walk on the zero node.
CURVE_HOLD_S = 400e-9
# Charge sequence under the modulator's edges. The first cycles after the release carry the switch ramp
# and the dump node's start, so they are driven and not kept.
SEQUENCE_SKIP = 12
SEQUENCE_NODES = ("ref", "div", "up", "dn", "vctrl")
# The bench switch holds vctrl, but the filter's zero node follows only through R1 into C1 (about 220 ns).
# A block that starts at a new level is held for PRESET_S, because one held for CURVE_PRESET_S after a
# level 0.4 V away let vctrl relax toward the zero node by tens of mV/ns, and the pump's own output
# capacitance added about 35 fC to that cycle.
LEVEL_STEP_V = 1e-3
CODE_SETTLE_S = 200e-9
# Charges of tens of fC rest on currents of hundreds of uA here, so 100 pA of current tolerance is ample.
PULSED_OPTIONS = "abstol=1e-10"
PULSED_MAX_STEP_S = 20e-9
# blind time: divider edges 0.2 to 1.0 ns after each release of the PFD's hold, the reference 1 ns later
BLIND_DELAYS_S = tuple(round(0.2e-9 + 0.05e-9 * index, 15) for index in range(17))
BLIND_LEAD_S = 1.0e-9
BLIND_SPACING_S = 8e-9
BLIND_MAX_STEP_S = 0.5e-9
CURVE_PHASES_S = np.array([-1.0, -0.5, -0.2, 0.0, 0.2, 0.5, 0.8, 1.5]) * 1e-9
SPAN_S = 60e-12
INJECTION_GUESS_S = 50e-12
# vctrl, the zero node and the dump node take about ten cycles to settle after the release, and the charge
# still creeps by 0.2 to 0.4 fC a cycle after twenty. Eight cycles below and two above read 0.654 ns at
# 0.948 V (typical), as twelve and three do, and eight and three read 0.650 ns.
LOCK_CYCLES_BELOW = 8
LOCK_CYCLES_ABOVE = 2
NOMINAL_RATIO = 3 / 16
EDGE_S = 40e-12
# The static runs step by up to a few ns, at which the trapezoidal rule rings for several steps after an
# input edge and reads as overshoot. Forced time points after each input change resolve the edge instead.
MARKS_S = tuple(np.concatenate((np.arange(0, 0.15e-9, 5e-12), np.arange(0.15e-9, 0.6e-9, 30e-12))))
WINDOW_LEAD_S = 1.15e-9
LATE_PHASE_S = 0.75e-9


PUMP_NETS = ["up", "dn", "code0", "code1", "code2", "code3", "code4", "code5", "offset_en", "hold", "preset0",
             "preset1", "iref", "vlo", "vmid", "vhi", "pout", "vcc", "vdd", "0"]
PFD_NETS = ["ref", "div", "pfd_hold", "up", "dn", "vdd", "0"]


class MeasureError(RuntimeError):
    pass


@dataclass
class Blind:
    seconds: float
    events: list
    run: str


def registered_edges(wave, events, span, threshold):
    """(delay, registered) of each release event: the divider edge's delay after hold fell at the PFD's pin,
    and whether dn rose after that edge and before up did (the reference edge comes after the divider's)."""
    time = wave.time
    hold, div, up, dn = (np.asarray(wave.column(name)) for name in ("pfd_hold", "div", "up", "dn"))
    falls = falling_edges(time, hold, threshold)
    div_rises = rising_edges(time, div, threshold)
    up_rises = rising_edges(time, up, threshold)
    dn_rises = rising_edges(time, dn, threshold)
    found = []
    for event in events:
        within = lambda edges, start: edges[(edges >= start) & (edges < event + span)]  # noqa: E731
        fall = within(falls, event)
        if not len(fall):
            raise MeasureError(f"hold did not fall at the PFD within {span * 1e9:.1f} ns of {event * 1e9:.2f} ns")
        edge = within(div_rises, fall[0])
        if not len(edge):
            raise MeasureError(f"no divider edge after the release at {fall[0] * 1e9:.3f} ns")
        first_dn, first_up = within(dn_rises, edge[0]), within(up_rises, fall[0])
        if not len(first_dn) and not len(first_up):
            raise MeasureError(f"neither up nor dn rose after the release at {fall[0] * 1e9:.3f} ns")
        registered = bool(len(first_dn)) and (not len(first_up) or first_dn[0] < first_up[0])
        found.append((float(edge[0] - fall[0]), registered))
    return found


def blind_from(delays, registered):
    """Blind time between the latest divider edge the PFD missed and the earliest it registered.

    Every edge later than a registered one must register too. With no edge missed the blind time is taken
    as the earliest delay, which it does not exceed.
    """
    delays = np.asarray(delays, dtype=float)
    registered = np.asarray(registered, dtype=bool)
    if delays.ndim != 1 or delays.shape != registered.shape or len(delays) < 2:
        raise MeasureError("blind time needs two events or more, each with a delay and an outcome")
    if not np.all(np.isfinite(delays)) or np.any(np.diff(delays) <= 0):
        raise MeasureError("blind-time delays must be finite and rise")
    if not registered.any():
        raise MeasureError(f"the PFD registered no divider edge up to {delays[-1] * 1e9:.3f} ns after its release")
    first = int(np.argmax(registered))
    if not registered[first:].all():
        raise MeasureError("the PFD missed a divider edge later than one it registered")
    if first == 0:
        return float(delays[0])
    return float((delays[first - 1] + delays[first]) / 2)


@dataclass
class Corner:
    name: str
    vdd: float
    vcc: float
    temp: float
    header: str
    netlist: str
    folder: str
    seed: str = ""

    @classmethod
    def from_environment(cls):
        return cls(*simulator.corner_settings(MeasureError), os.environ.get("SIGNOFF_SEED", ""))

    @property
    def window(self):
        return 0.6, self.vcc - 0.6


@dataclass
class Currents:
    code: int
    volts: np.ndarray
    up: np.ndarray
    dn: np.ndarray
    offset: np.ndarray


@dataclass
class Leakage:
    code: int
    volts: np.ndarray
    current: np.ndarray

    @property
    def worst(self):
        return float(np.max(np.abs(self.current)))


@dataclass
class Cycle:
    phase: float
    charge: float
    up_width: float
    dn_width: float


@dataclass
class LockOffset:
    code: int
    vctrl: float
    offset: float
    ratio_period: float
    reset_overlap: float
    mismatch: float
    injection: float
    slope: float
    ripple: float
    up: float
    dn: float
    offset_current: float
    reset: float

    @property
    def terms(self):
        return {"ratio_period": self.ratio_period, "reset_overlap": self.reset_overlap,
                "mismatch": self.mismatch, "injection": self.injection}


@dataclass
class Stress:
    volts: float = 0.0
    device: str = ""
    pair: str = ""
    run: str = ""


def mismatch_in_header(path):
    """The mismatch sections and seed that a signoff header loads, or "" when it loads none."""
    text = Path(path).read_text()
    sections = re.findall(r"(?im)^\.lib\s+\S+\s+(\w+_mismatch)\s*$", text)
    seed = re.search(r"(?im)^\.option\s+seed\s*=\s*(\d+)", text)
    if not sections:
        return ""
    return f"{', '.join(sections)} with seed {seed[1] if seed else 'unset'}"


def run_counted(command, folder, log_path, timeout=RUN_TIMEOUT_S):
    """Exit code, own CPU seconds and log of one command, refused when it runs past timeout seconds."""
    returncode, cpu, expired = simulator.run_counted(command, folder, log_path, timeout)
    if expired:
        raise MeasureError(f"{command[0]} ran past {timeout:.0f} s, see {log_path}")
    return returncode, cpu, Path(log_path).read_text(errors="replace")


def window_lead(delays):
    """How far a cycle's window starts ahead of its reference edge, for a block's divider delays.

    The window keeps WINDOW_LEAD_S for early edges, and starts later by as much as the latest delay passes
    LATE_PHASE_S, so that a late divider edge and its reset pulse stay inside the window.
    """
    lead = WINDOW_LEAD_S - max(0.0, max(delays) - LATE_PHASE_S)
    if lead < 0.1e-9 - min(0.0, min(delays)):
        raise MeasureError(f"delays from {min(delays) * 1e9:.3f} to {max(delays) * 1e9:.3f} ns do not fit in one "
                           "window; run them as separate blocks")
    return lead


def settled(charges, count, span=SETTLED_SPAN, period=1, phase=0):
    """Mean charge of the cycles count - span + 1 to count (counted from 1) of a block that takes period
    phases in turn, over those of its phase-th phase."""
    charges = np.asarray(charges, dtype=float)
    if charges.ndim != 1 or not np.all(np.isfinite(charges)):
        raise MeasureError("the charges of a block must be a list of finite numbers")
    if not 1 <= span <= count or int(count) != count or span % period or not 0 <= phase < period:
        raise MeasureError(f"a mean over {span} cycles up to cycle {count} at phase {phase} of {period} cannot be "
                           "taken")
    if charges.size < count:
        raise MeasureError(f"the block has {charges.size} cycles, fewer than the {count} asked for")
    numbers = np.arange(count - span, count)
    return float(np.mean(charges[numbers[numbers % period == phase]]))


def hold_times(blocks, preset):
    """How long each block of a pulsed run is held before its cycles: PRESET_S for the first block and for
    every block whose vctrl differs from the block before it, preset for the rest."""
    times, previous = [], None
    for number, block in enumerate(blocks):
        if "vctrl" not in block:
            raise MeasureError(f"block {number} has no vctrl")
        level = float(block["vctrl"])
        moved = previous is None or abs(level - previous) > LEVEL_STEP_V
        times.append(PRESET_S if moved else float(preset))
        previous = level
    return times


def marks(moves):
    """PWL points that force time points at MARKS_S after each time in moves, alternating 0 and 1 mV."""
    points, last = [(0.0, 0.0)], 0.0
    for move in sorted(moves):
        for offset in MARKS_S:
            moment = move + offset
            if moment > last + 1e-13:
                points.append((moment, 1e-3 * (len(points) % 2)))
                last = moment
    return points


def bits(code):
    if not 0 <= int(code) <= 63 or int(code) != code:
        raise MeasureError(f"pump code {code} is outside 0 to 63")
    return [(int(code) >> index) & 1 for index in range(6)]


def edge_drivers(ref_body, div_body):
    """Reference and divider edges from PWL bodies through a 50 ohm source and kit inverters."""
    return ["* reference and divider edges through a 50 ohm source and kit inverters",
            f"vref_src ref_src 0 {ref_body}",
            f"vdiv_src div_src 0 {div_body}",
            "rref_src ref_src ref_in 50",
            "rdiv_src div_src div_in 50",
            "xref1 ref_b ref_in vdd 0 sg13g2_inv_2",
            "xref2 ref ref_b vdd 0 sg13g2_inv_4",
            "xdiv1 div_b div_in vdd 0 sg13g2_inv_2",
            "xdiv2 div div_b vdd 0 sg13g2_inv_4",
            "cw_ref ref 0 10f",
            "cw_div div 0 10f",
            "* the receiver's buffer to the logic on ref, loaded by the logic's clock input as in synth",
            "xclock ref ref_clk vdd 0 refclk_buf",
            "cw_ref_clk ref_clk 0 10f",
            "xlogic_clock ref_clk logic_clk vdd 0 logic_clock"]


def pwl(points):
    """A PWL source body from (time, value) pairs, with times in increasing order."""
    times = [point[0] for point in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("PWL times must increase")
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def steps(start, changes, edge=EDGE_S):
    """PWL points of a level that starts at start and moves to each (time, level) with a linear edge."""
    points = [(0.0, start)]
    level = start
    for moment, target in changes:
        if target == level:
            continue
        points += [(moment, level), (moment + edge, target)]
        level = target
    return points


# thin-oxide devices of the pump and PFD, with their nets in the bench's node names
def thin_oxide_devices(netlist_text, top):
    """Map each thin-oxide device under the given top instances to its drain, gate, source and bulk nodes."""
    subckts, ports, body = {}, {}, None
    for line in _logical_lines(netlist_text):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            body = words[1].lower()
            ports[body] = [word.lower() for word in words[2:] if "=" not in word]
            subckts[body] = []
        elif head == ".ends":
            body = None
        elif body and head.startswith("x"):
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            subckts[body].append((head, nodes[:-1], nodes[-1]))
    devices = {}

    def walk(cell, prefix, mapping, depth):
        if depth > 10:
            raise MeasureError(f"subcircuit {cell} nests too deep")
        for name, nodes, model in subckts.get(cell, []):
            resolved = [mapping.get(node, f"{prefix}.{node}") for node in nodes]
            if model in THIN_OXIDE:
                if len(resolved) != 4:
                    raise MeasureError(f"{prefix}.{name}: a thin-oxide device needs four nodes")
                devices[f"{prefix}.{name}"] = resolved
            elif model in subckts:
                walk(model, f"{prefix}.{name}", dict(zip(ports[model], resolved)), depth + 1)

    for instance, cell, nets in top:
        if cell not in subckts:
            raise MeasureError(f"the netlist holds no subcircuit {cell}")
        walk(cell, instance, dict(zip(ports[cell], nets)), 0)
    return devices


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


class PumpMeasure:
    """Runs the PFD, pump and filter at one corner and keeps the worst thin-oxide stress it sees."""

    def __init__(self, corner, tag="pump"):
        self.corner = corner
        self.folder = Path(corner.folder) / tag
        self.folder.mkdir(parents=True, exist_ok=True)
        self.stresses = {group: Stress() for group in STRESS_GROUPS.values()}
        self.draws = None
        self.switch_stress = Stress()
        self.cpu_s = 0.0
        self.runs = 0
        netlist = Path(corner.netlist).read_text()
        for cell in ("bias", "pfd", "pump", "lpf"):
            if not re.search(rf"(?im)^\.subckt\s+{cell}\s", netlist):
                raise MeasureError(f"{corner.netlist} holds no subcircuit {cell}")
        self.netlist_text = netlist

    # running ngspice
    def ngspice(self, name, circuit, control, options=""):
        deck = self.folder / f"{name}.sp"
        text = [f"* {name}", f".include {self.corner.header}", f".include {self.corner.netlist}",
                *simulator.LOGIC_INCLUDES, f".option method=trap klu {options}", circuit, ".control", control.strip(),
                ".endc", ".end", ""]
        deck.write_text("\n".join(text))
        print(f"pump: running {name}", flush=True)
        started = time.time()
        returncode, cpu, log = run_counted(["ngspice", "-b", deck.name], self.folder, self.folder / f"{name}.log")
        self.cpu_s += cpu
        self.runs += 1
        print(f"pump: {name} done, {cpu:.1f} s of CPU, {time.time() - started:.1f} s", flush=True)
        if returncode != 0 or FAILURE.search(log):
            found = FAILURE.search(log)
            raise MeasureError(f"ngspice failed on {name} ({found[0].strip() if found else 'exit code '}"
                               f"{'' if found else returncode}), see {deck.with_suffix('.log')}")
        return log

    def powered(self, name, make):
        """Run a deck that starts from zero with the supplies ramping, again with a slower ramp if it stops.

        The bias's bandgap now and then stops a run with too small a time step while it starts, and a
        slower ramp gets it through. make() builds the circuit and control for the present ramp.
        """
        for attempt, ramp in enumerate(RAMPS_S):
            self.ramp = ramp
            circuit, control, options = make()
            try:
                return self.ngspice(name if attempt == 0 else f"{name}_ramp{attempt}", circuit, control, options)
            except MeasureError as error:
                if "Timestep too small" not in str(error) or attempt + 1 == len(RAMPS_S):
                    raise
                print(f"pump: {name} stopped while the bias started, again with a {RAMPS_S[attempt + 1] * 1e9:.0f} ns "
                      "supply ramp", flush=True)
            finally:
                self.ramp = SUPPLY_RAMP_S

    # mismatch draws of a few bias devices, read once a session
    def _draw_probe(self):
        if self.draws is not None:
            return ""
        return "print " + " ".join(f"@n.{device}.n{model}[delvto]" for device, model in DRAW_DEVICES)

    def _read_draws(self, log):
        if self.draws is not None:
            return
        found = {}
        for device, model in DRAW_DEVICES:
            match = re.search(rf"(?im)^@n\.{re.escape(device)}\.n{model}\[delvto\]\s*=\s*({NUMBER})", log)
            if not match:
                raise MeasureError(f"the run printed no mismatch draw of {device}")
            found[device] = float(match[1])
        self.draws = found

    # common circuit
    def _core(self, hold, offset_en, codes):
        """Pump first, then bias, so that a mismatch sample draws the same devices in every deck.

        hold, offset_en and the code bits are PWL bodies at the pins' levels. hold and offset_en reach their
        pins through two kit inverters, as the logic would drive them.
        """
        vdd, vcc = self.corner.vdd, self.corner.vcc
        lines = [
            "xpump up dn code0 code1 code2 code3 code4 code5 offset_en hold preset0 preset1 iref vlo vmid vhi"
            " pout vcc vdd 0 pump",
            "xbias vdd vdd vbg vbn vbn_rf iref vlo vmid vhi vvar0 vvar1 vvar2 vvar3 vcc 0 bias",
            f"vvcc vcc 0 {pwl([(0, 0), (self.ramp, vcc)])}",
            f"vvdd vdd 0 {pwl([(0, 0), (self.ramp, vdd)])}",
            "vpreset0 preset0 0 0",
            "vpreset1 preset1 0 0",
        ]
        for pin, body in (("hold", hold), ("offset_en", offset_en)):
            lines += [f"v{pin}_src {pin}_src 0 {body}",
                      f"x{pin}_inv1 {pin}_b {pin}_src vdd 0 sg13g2_inv_1",
                      f"x{pin}_inv2 {pin} {pin}_b vdd 0 sg13g2_inv_1"]
        # The code bits only move while the pump is held or quiet, so a resistor stands in for their drivers.
        for index, body in enumerate(codes):
            lines += [f"vcode{index}_src code{index}_src 0 {body}", f"rcode{index} code{index}_src code{index} 2k"]
        lines += [
            "* wire loads as in synth",
            "cw_up up 0 5f",
            "cw_dn dn 0 5f",
            "cw_iref iref 0 10f",
            "cw_vlo vlo 0 10f",
            "cw_vmid vmid 0 10f",
            "cw_vhi vhi 0 10f",
            "cw_vctrl pout 0 15f",
        ]
        return lines

    def _monitored(self, with_pfd, extra=()):
        top = [("xpump", "pump", PUMP_NETS)] + [("xpfd", "pfd", PFD_NETS)] * bool(with_pfd)
        devices = thin_oxide_devices(self.netlist_text, top)
        nodes = sorted({node for nets in devices.values() for node in nets if node != "0"} | set(extra))
        return devices, nodes

    def _record_stress(self, wave, devices, run, after=0.0):
        """Largest voltage across any terminal pair of every thin-oxide device in a waveform."""
        keep = wave.time >= after
        columns = {}
        for nets in devices.values():
            for node in nets:
                if node != "0" and node not in columns:
                    columns[node] = wave.column(node)[keep]
        zero = np.zeros(int(np.count_nonzero(keep)))
        labels = ("d", "g", "s", "b")
        for device, nets in devices.items():
            group = STRESS_GROUPS[device.split(".")[0]]
            traces = [columns.get(node, zero) if node != "0" else zero for node in nets]
            for first in range(4):
                for second in range(first + 1, 4):
                    worst = float(np.max(np.abs(traces[first] - traces[second])))
                    if worst > self.stresses[group].volts:
                        self.stresses[group] = Stress(worst, device, labels[first] + labels[second], run)
                    if device in DN_SWITCHES and worst > self.switch_stress.volts:
                        self.switch_stress = Stress(worst, device, labels[first] + labels[second], run)

    @property
    def stress(self):
        return max(self.stresses.values(), key=lambda stress: stress.volts)

    # static runs: pump alone, vctrl held by a bench source
    def static(self, name, segments, options=""):
        """Mean current that the pump drives into vctrl over the last part of each segment.

        Each segment is a dict with code, up, dn, offset and hold (0 or 1), vctrl, settle and measure (s).
        The pump inputs are static levels through kit inverters, and vctrl is held by a bench source.
        """
        if not segments:
            raise MeasureError("a static run needs at least one segment")
        vdd = self.corner.vdd
        start = POWER_UP_S
        changes = {key: [] for key in ("up", "dn", "offset", "hold", "vctrl")}
        code_changes = [[] for _ in range(6)]
        windows, moves, previous = [], [], None
        for segment in segments:
            inputs = [bool(segment[key]) for key in ("up", "dn", "offset", "hold")] + bits(segment["code"])
            if inputs != previous:
                moves.append(start)
            previous = inputs
            for key in changes:
                level = float(segment[key]) if key == "vctrl" else vdd * bool(segment[key])
                changes[key].append((start, level))
            for index, bit in enumerate(bits(segment["code"])):
                code_changes[index].append((start, bit * vdd))
            begin = start + float(segment["settle"])
            end = begin + float(segment["measure"])
            windows.append((begin, end))
            start = end
        stop = start + 1e-9

        def levels(key, initial, edge=EDGE_S):
            return pwl(steps(initial, changes[key], edge))

        codes = [pwl(steps(0.0, code)) for code in code_changes]
        hold_changes = [(0.0, vdd)] + changes["hold"]
        core = (pwl(steps(vdd, hold_changes[1:])), levels("offset", 0.0), codes)
        circuit = [
            "* static pump inputs through kit inverters",
            f"vup_src up_src 0 {levels('up', 0.0)}",
            f"vdn_src dn_src 0 {levels('dn', 0.0)}",
            "xup_inv1 up_b up_src vdd 0 sg13g2_inv_1",
            "xup_inv2 up up_b vdd 0 sg13g2_inv_4",
            "xdn_inv1 dn_b dn_src vdd 0 sg13g2_inv_1",
            "xdn_inv2 dn dn_b vdd 0 sg13g2_inv_4",
            "* vctrl held by the bench",
            f"vforce pout 0 {pwl(steps(float(segments[0]['vctrl']), changes['vctrl'][1:], 1e-9))}",
            "* forced time points after each input change",
            f"vmarks marks 0 {pwl(marks(moves))}",
            "rmarks marks 0 1k",
        ]
        devices, nodes = self._monitored(False, ["up", "dn"])
        data = self.folder / f"{name}.dat"
        control = f"""
set wr_singlescale
set wr_vecnames
save {' '.join(f'v({node})' for node in nodes)} i(vforce)
tran 1n {stop:.6e} 0 {max(stop / 200, 1e-9):.3e} uic
let pump_current = i(vforce)
wrdata {data.name} {' '.join(f'v({node})' for node in nodes)} pump_current
{self._draw_probe()}"""
        log = self.powered(name, lambda: ("\n".join(self._core(*core) + circuit), control, options))
        self._read_draws(log)
        wave = read_wrdata(data)
        self._record_stress(wave, devices, name, after=POWER_UP_S)
        means = [_time_mean(wave.time, wave.column("pump_current"), begin, end) for begin, end in windows]
        data.unlink()
        return np.array(means)

    def currents(self, code, volts=None, settle=40e-9, measure=10e-9):
        """Up, dn and offset currents across the control window at one code."""
        return self.currents_at([code], volts, settle, measure)[code]

    def currents_at(self, codes, volts=None, settle=40e-9, measure=10e-9):
        """Up, dn and offset currents across the control window at each code, in one run."""
        if volts is None:
            low, high = self.corner.window
            volts = np.linspace(low, high, 5)
        volts = np.asarray(volts, dtype=float)
        segments = []
        for code in codes:
            for mode in ("up", "dn", "offset"):
                for number, volt in enumerate(volts):
                    first = number == 0
                    segments.append(dict(code=code, up=mode == "up", dn=mode == "dn", offset=mode == "offset",
                                         hold=0, vctrl=volt, settle=CODE_SETTLE_S if first else settle,
                                         measure=measure))
        means = self.static("currents_" + "_".join(str(code) for code in codes), segments)
        found = {}
        for index, code in enumerate(codes):
            block = means[index * 3 * len(volts):(index + 1) * 3 * len(volts)].reshape(3, len(volts))
            up, dn, offset = block[0], -block[1], -block[2]
            for label, values_ in (("up", up), ("dn", dn), ("offset", offset)):
                if np.any(values_ <= 0):
                    raise MeasureError(f"code {code}: the {label} current is not positive at every voltage: {values_}")
            found[code] = Currents(int(code), volts, up, dn, offset)
        return found

    def hold_leakage(self, code, volts=None, settle=10e-6, measure=90e-6):
        """Current into vctrl with hold asserted, averaged from 10 to 100 us after hold at each voltage."""
        if volts is None:
            low, high = self.corner.window
            volts = np.linspace(low, high, 3)
        volts = np.asarray(volts, dtype=float)
        segments = []
        for volt in volts:
            segments.append(dict(code=code, up=0, dn=0, offset=1, hold=0, vctrl=volt, settle=100e-9, measure=1e-9))
            segments.append(dict(code=code, up=0, dn=0, offset=1, hold=1, vctrl=volt, settle=settle, measure=measure))
        # Damp the trapezoidal rule a little, because its steps here reach microseconds and the held
        # source's current would otherwise ring by hundreds of nA from step to step.
        means = self.static(f"hold_{code}", segments, options="xmu=0.4")[1::2]
        return Leakage(int(code), volts, means)

    # pulsed runs: PFD, pump and filter with the vtune load
    def pulsed(self, name, blocks, vtune_load, preset=PRESET_S, stress=True):
        """Run blocks of reference cycles, each with its code, start voltage, offset and divider delays.

        Each block is a dict with code, vctrl, offset (bool) and delays (one per cycle, in s). Returns
        for each block the list of its Cycles, and the waveform. With stress false the run saves only the
        edges, vctrl and the charge current, and its Cycles carry no pulse widths, which suits long runs.

        The pump answers an edge up to about 0.6 ns late at slow, so the last pulses of a large phase reach
        past the end of its cycle's window. A block with tail set (the default for a single cycle) runs two
        quiet periods after its cycles, and its last cycle takes the first quiet period's charge less the
        second's, which is the part that spilled over.
        """
        if not blocks:
            raise MeasureError("a pulsed run needs at least one block")
        vdd, vcc = self.corner.vdd, self.corner.vcc
        hold_changes, offset_changes, switch_changes, pfd_changes = [], [], [], []
        code_changes = [[] for _ in range(6)]
        level_changes, ref_edges, div_edges, windows, quiet = [], [], [], [], []
        start = 0.0
        holds = hold_times(blocks, preset)
        for number, block in enumerate(blocks):
            delays = [float(delay) for delay in block["delays"]]
            if not delays or min(delays) < -1.05e-9 or max(delays) > 1.6e-9:
                raise MeasureError(f"block {number}: delays must lie within -1.05 to +1.6 ns")
            for index, bit in enumerate(bits(block["code"])):
                code_changes[index].append((start, bit * vdd))
            level_changes.append((start, float(block["vctrl"])))
            switch_changes.append((start + (SUPPLY_RAMP_S + 5e-9) * (number == 0), 1))
            if number == 0:
                hold_changes.append((POWER_UP_S, 0.0))
            hold_time = holds[number]
            release = start + hold_time
            switch_changes.append((release, 0))

            # Keep the offset on through the hold between two blocks that both have it on, because each of
            # its edges costs time steps in the inverters and level shifters.
            if not (block["offset"] and number and blocks[number - 1]["offset"]):
                offset_changes.append((start, 0.0))
                offset_changes.append((release - min(OFFSET_LEAD_S, hold_time / 2), vdd * bool(block["offset"])))

            # Hold the PFD through the power-up alone. Every later block finds both flops reset by the last
            # reset pulse, and a hold edge for each block cost time steps in the PFD and the pump's inputs.
            if number == 0:
                pfd_changes += [(start, vdd), (release + 0.5e-9, 0.0)]
            first = release + 2e-9
            block_windows = []
            lead = window_lead(delays)
            for index, delay in enumerate(delays):
                edge = first + index * PERIOD
                ref_edges.append(edge)
                div_edges.append(edge + delay)
                block_windows.append((edge - lead, edge - lead + PERIOD))
            windows.append(block_windows)
            periods = 2 * bool(block.get("tail", len(delays) == 1))
            begin = first + len(delays) * PERIOD - lead
            quiet.append([(begin + index * PERIOD, begin + (index + 1) * PERIOD) for index in range(periods)])
            start = max(begin + periods * PERIOD, release + SWITCH_EDGE_S) + 0.2e-9
        stop = start

        def clock(edges):
            points = [(0.0, 0.0)]
            for edge in edges:
                points += [(edge, 0.0), (edge + EDGE_S, vdd), (edge + PERIOD / 2, vdd),
                           (edge + PERIOD / 2 + EDGE_S, 0.0)]
            return pwl(points)

        def levels(changes, initial):
            return pwl(steps(initial, changes))

        codes = [levels(changes[1:], changes[0][1]) for changes in code_changes]
        core = (levels(hold_changes, vdd), levels(offset_changes, 0.0), codes)
        circuit = []
        bench_high = 3.3
        gate_n = [(0.0, 0.0)] + [(moment, bench_high * state) for moment, state in switch_changes]
        gate_p = [(0.0, bench_high)] + [(moment, bench_high * (1 - state)) for moment, state in switch_changes]
        first_vctrl = float(blocks[0]["vctrl"])
        circuit += edge_drivers(clock(ref_edges), clock(div_edges)) + [
            f"vpfd_hold pfd_hold 0 {levels(pfd_changes[1:], vdd)}",
            "xpfd ref div pfd_hold up dn vdd 0 pfd",
            "* charge into the filter",
            "vprobe pout vctrl 0",
            "xlpf vctrl vtune 0 lpf",
            f"xvtune_load vtune 0 cap_cmim w={vtune_load.side_um:.4f}u l={vtune_load.side_um:.4f}u",
            "* bench switch that holds vctrl between blocks",
            f"vlevel level 0 {levels(level_changes[1:], first_vctrl)}",
            "xrlevel level level_r 0 rppd w=2u l=1u",
            f"vbench bench 0 {bench_high}",
            f"vgate_n gate_n 0 {pwl(steps(gate_n[0][1], gate_n[1:], SWITCH_EDGE_S))}",
            f"vgate_p gate_p 0 {pwl(steps(gate_p[0][1], gate_p[1:], SWITCH_EDGE_S))}",
            "xmset_n level_r gate_n vctrl 0 sg13_hv_nmos w=20u l=0.45u",
            "xmset_p level_r gate_p vctrl bench sg13_hv_pmos w=40u l=0.45u",
            f".ic v(vtune)={first_vctrl} v(xlpf.zero)={first_vctrl}",
        ]
        if stress:
            devices, nodes = self._monitored(True, ["ref", "div", "up", "dn", "vtune", "vctrl"])
        else:
            devices, nodes = {}, list(SEQUENCE_NODES)
        data = self.folder / f"{name}.dat"
        control = f"""
set wr_singlescale
set wr_vecnames
save {' '.join(f'v({node})' for node in nodes)} i(vprobe)
tran 10p {stop:.6e} 0 {PULSED_MAX_STEP_S:.3e} uic
let charge_current = i(vprobe)
wrdata {data.name} {' '.join(f'v({node})' for node in nodes)} charge_current
{self._draw_probe()}"""
        log = self.powered(name, lambda: ("\n".join(self._core(*core) + circuit), control, PULSED_OPTIONS))
        self._read_draws(log)
        wave = read_wrdata(data)
        if stress:
            self._record_stress(wave, devices, name, after=POWER_UP_S)
            results = [[self._cycle(wave, edge_window, block["delays"][index])
                        for index, edge_window in enumerate(block_windows)]
                       for block, block_windows in zip(blocks, windows)]
        else:
            results = [self._cycles_fast(wave, block_windows) for block_windows in windows]
        for cycles, periods in zip(results, quiet):
            if periods:
                cycles[-1] = with_spill(wave, cycles[-1], periods)
        data.unlink()
        return results, wave, windows

    # blind time after hold
    def blind_time(self, code, vctrl, name="blind"):
        """Blind time of the PFD after its hold falls, from divider edges BLIND_DELAYS_S after the release.

        Each release is one event: hold falls, a divider edge follows at the event's delay and a reference
        edge BLIND_LEAD_S after it, and hold rises again once the pulses have ended. The pump runs at code
        with vctrl held by the bench, so the PFD drives its own load. Delays are read at the PFD's pins.
        """
        vdd = self.corner.vdd
        hold_points, ref_edges, div_edges, events = [(0.0, vdd)], [], [], []
        for index, delay in enumerate(BLIND_DELAYS_S):
            release = POWER_UP_S + index * BLIND_SPACING_S
            hold_points += [(release, vdd), (release + EDGE_S, 0.0), (release + BLIND_SPACING_S / 2, 0.0),
                            (release + BLIND_SPACING_S / 2 + EDGE_S, vdd)]
            div_edges.append(release + delay)
            ref_edges.append(release + delay + BLIND_LEAD_S)
            events.append(release)
        stop = events[-1] + BLIND_SPACING_S

        def clock(edges):
            points = [(0.0, 0.0)]
            for edge in edges:
                points += [(edge, 0.0), (edge + EDGE_S, vdd), (edge + BLIND_SPACING_S / 4, vdd),
                           (edge + BLIND_SPACING_S / 4 + EDGE_S, 0.0)]
            return pwl(points)

        codes = [pwl([(0.0, bit * vdd), (1e-9, bit * vdd)]) for bit in bits(code)]
        core = (pwl([(0.0, 0.0), (1e-9, 0.0)]), pwl([(0.0, vdd), (1e-9, vdd)]), codes)
        circuit = edge_drivers(clock(ref_edges), clock(div_edges)) + [
            "* the PFD's hold through two kit inverters, as the logic drives it",
            f"vpfd_hold_src pfd_hold_src 0 {pwl(hold_points)}",
            "xpfd_hold1 pfd_hold_b pfd_hold_src vdd 0 sg13g2_inv_1",
            "xpfd_hold2 pfd_hold pfd_hold_b vdd 0 sg13g2_inv_1",
            "xpfd ref div pfd_hold up dn vdd 0 pfd",
            "* vctrl held by the bench",
            f"vforce pout 0 {float(vctrl):.4f}",
        ]
        data = self.folder / f"{name}.dat"
        control = f"""
set wr_singlescale
set wr_vecnames
save v(ref) v(div) v(pfd_hold) v(up) v(dn)
tran 10p {stop:.6e} 0 {BLIND_MAX_STEP_S:.3e} uic
wrdata {data.name} v(ref) v(div) v(pfd_hold) v(up) v(dn)
{self._draw_probe()}"""
        log = self.powered(name, lambda: ("\n".join(self._core(*core) + circuit), control, PULSED_OPTIONS))
        self._read_draws(log)
        wave = read_wrdata(data)
        data.unlink()
        found = registered_edges(wave, events, BLIND_SPACING_S / 2, vdd / 2)
        return Blind(blind_from(*zip(*found)), found, f"{self.folder}/{name}")

    # lock offset and its terms
    def lock_offset(self, code, vctrl, vtune_load, currents=None, name="lock", guess=None):
        """Divider delay at which the net charge per reference cycle is zero with the offset on.

        The run holds the phase below the guess for LOCK_CYCLES_BELOW cycles and above it for
        LOCK_CYCLES_ABOVE, takes the last cycle of each, and puts the zero between them. A zero that lands
        more than SPAN_S outside the pair is taken again around the new estimate, once. Without the static
        currents the guess takes the nominal offset ratio, and the terms of the offset are left as None.
        """
        return self.lock_offsets([dict(code=code, vctrl=vctrl, currents=currents, guess=guess)], vtune_load,
                                 name)[0]

    def lock_offsets(self, points, vtune_load, name="lock"):
        """Lock offsets of several points (dicts with code, vctrl and, where known, currents and guess), as
        the blocks of one pulsed run with one vtune load. Points whose zero lands outside their pair are
        taken again together in one more run."""
        if not points:
            raise MeasureError("a lock run needs at least one point")
        centres, currents = [], []
        for point in points:
            found = point.get("currents")
            if found is None:
                currents.append(None)
                centre = NOMINAL_RATIO * PERIOD + INJECTION_GUESS_S
            else:
                currents.append(tuple(float(np.interp(point["vctrl"], found.volts, values_))
                                      for values_ in (found.up, found.dn, found.offset)))
                centre = currents[-1][2] / currents[-1][0] * PERIOD + INJECTION_GUESS_S
            centres.append(centre if point.get("guess") is None else point["guess"])
        locks, pending = [None] * len(points), list(range(len(points)))
        for attempt in range(2):
            blocks = [dict(code=points[index]["code"], vctrl=points[index]["vctrl"], offset=True,
                           delays=[centres[index] - SPAN_S] * LOCK_CYCLES_BELOW
                           + [centres[index] + SPAN_S] * LOCK_CYCLES_ABOVE) for index in pending]
            results, wave, windows = self.pulsed(f"{name}_{attempt}", blocks, vtune_load)
            again = []
            for index, cycles, window in zip(pending, results, windows):
                first, second = cycles[LOCK_CYCLES_BELOW - 1], cycles[-1]
                zero, _ = zero_crossing(first, second)
                if first.phase - SPAN_S <= zero <= second.phase + SPAN_S:
                    locks[index] = _lock_result(points[index], currents[index], cycles, window, wave)
                else:
                    centres[index] = zero
                    again.append(index)
            pending = again
            if not pending:
                return locks
        raise MeasureError(f"code {points[pending[0]]['code']} at {points[pending[0]]['vctrl']:.3f} V: the zero of "
                           f"the net charge, {centres[pending[0]] * 1e9:.3f} ns, stays outside the measured pair")

    ramp = SUPPLY_RAMP_S
    options = ""

    # charge curve in periodic steady state
    def steady(self, name, points, vtune_load):
        """Settled charge per cycle at each point, in one run.

        Each point is a dict with code, vctrl, offset and phases (one phase, or two taken in turn). It runs
        CURVE_CYCLES cycles from the bench switch at its vctrl, and each of its phases gets the mean charge
        of its cycles among the last SETTLED_SPAN up to each count of SETTLED_COUNTS. Returns for each point
        a list with a dict a phase: charge (count to coulombs), phase (measured), reset (the median dn pulse
        of the kept cycles) and walk (how far vctrl moved from its level over the kept cycles).
        """
        if not points:
            raise MeasureError("a steady-state run needs at least one point")
        if max(SETTLED_COUNTS) > CURVE_CYCLES:
            raise MeasureError(f"{max(SETTLED_COUNTS)} cycles are asked for, {CURVE_CYCLES} are run")
        first_kept = min(SETTLED_COUNTS) - SETTLED_SPAN
        if 2e-9 + first_kept * PERIOD - WINDOW_LEAD_S < SWITCH_EDGE_S:
            raise MeasureError("the first kept cycle starts before the bench switch is off")
        blocks = []
        for point in points:
            phases = [float(phase) for phase in point["phases"]]
            if not 1 <= len(phases) <= 2 or SETTLED_SPAN % len(phases):
                raise MeasureError(f"a point takes one or two phases, not {len(phases)}")
            blocks.append(dict(code=point["code"], vctrl=point["vctrl"], offset=point["offset"],
                               delays=[phases[index % len(phases)] for index in range(CURVE_CYCLES)], tail=True))
        results, wave, windows = self.pulsed(name, blocks, vtune_load, preset=CURVE_HOLD_S)
        found = []
        for point, cycles, block_windows in zip(points, results, windows):
            period = len(point["phases"])
            begin, end = block_windows[first_kept][0], block_windows[-1][1]
            inside = (wave.time >= begin) & (wave.time <= end)
            walk = float(np.max(np.abs(wave.column("vctrl")[inside] - float(point["vctrl"]))))
            charges = [cycle.charge for cycle in cycles]
            each = []
            for phase in range(period):
                kept = [cycle for index, cycle in enumerate(cycles) if index >= first_kept and index % period == phase]
                each.append(dict(charge={count: settled(charges, count, period=period, phase=phase)
                                         for count in SETTLED_COUNTS}, walk=walk,
                                 reset=float(np.median([cycle.dn_width for cycle in kept])),
                                 phase=float(np.mean([cycle.phase for cycle in kept]))))
            found.append(each)
        return found

    # charge of each cycle under a given edge sequence
    def sequence(self, name, code, vctrl, offset, delays, vtune_load):
        """Phase and charge of each cycle with the divider edges at delays after the reference edges.

        The run starts from the bench switch at vctrl and drives SEQUENCE_SKIP cycles at the first delay
        before the sequence, so the switch is off and the dump node settled when the kept cycles start.
        Returns the phases, the charges and how far vctrl moved from its start over the kept cycles.
        """
        delays = np.asarray(delays, dtype=float)
        if delays.ndim != 1 or delays.size < 2 or not np.all(np.isfinite(delays)):
            raise MeasureError("a charge sequence needs a list of finite delays")
        block = dict(code=code, vctrl=vctrl, offset=offset, delays=[float(delays[0])] * SEQUENCE_SKIP
                     + [float(delay) for delay in delays], tail=False)
        results, wave, windows = self.pulsed(name, [block], vtune_load, stress=False)
        cycles = results[0][SEQUENCE_SKIP:]
        begin = windows[0][SEQUENCE_SKIP][0]
        inside = wave.time >= begin
        walk = wave.column("vctrl")[inside] - float(vctrl)
        return (np.array([cycle.phase for cycle in cycles]), np.array([cycle.charge for cycle in cycles]),
                float(walk[np.argmax(np.abs(walk))]))

    def _cycles_fast(self, wave, windows):
        """Cycles of many windows at once: net charge and measured phase, no pulse widths."""
        threshold = self.corner.vdd / 2
        begins = np.array([window[0] for window in windows])
        ends = np.array([window[1] for window in windows])
        phases = {}
        for column in ("ref", "div"):
            edges = rising_edges(wave.time, wave.column(column), threshold, hysteresis=0.05)
            first = np.searchsorted(edges, begins)
            count = np.searchsorted(edges, ends) - first
            if np.any(count != 1):
                bad = int(np.argmax(count != 1))
                raise MeasureError(f"cycle from {begins[bad] * 1e9:.3f} ns has {count[bad]} {column} edges, not one")
            phases[column] = edges[first]
        charges = _window_charges(wave, windows)
        return [Cycle(float(div - ref), float(charge), math.nan, math.nan)
                for ref, div, charge in zip(phases["ref"], phases["div"], charges)]

    def _cycle(self, wave, window, delay):
        """Net charge, measured phase and pulse widths of one reference cycle."""
        begin, end = window
        time_ = wave.time
        inside = (time_ >= begin) & (time_ <= end)
        if np.count_nonzero(inside) < 10:
            raise MeasureError(f"too few time points in the cycle from {begin * 1e9:.3f} ns")
        charge = _charge(wave, begin, end)
        threshold = self.corner.vdd / 2
        ref = _edges_in(wave, "ref", threshold, begin, end)
        div = _edges_in(wave, "div", threshold, begin, end)
        up = _pulse_width(wave, "up", threshold, begin, end)
        dn = _pulse_width(wave, "dn", threshold, begin, end)
        if len(ref) != 1 or len(div) != 1:
            raise MeasureError(f"cycle from {begin * 1e9:.3f} ns has {len(ref)} reference and {len(div)} "
                               "divider edges, not one of each")
        return Cycle(float(div[0] - ref[0]), charge, up, dn)


def _window_charges(wave, windows):
    """Charge into the filter over each window, from one running integral of the charge current."""
    time_ = wave.time
    begins = np.array([window[0] for window in windows])
    ends = np.array([window[1] for window in windows])
    if begins.min() < time_[0] or ends.max() > time_[-1]:
        raise MeasureError("a cycle window lies outside the run")
    current = wave.column("charge_current")
    running = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time_))))
    return np.interp(ends, time_, running) - np.interp(begins, time_, running)


def _charge(wave, begin, end):
    """Charge into the filter over a window of a pulsed run."""
    time_ = wave.time
    if not time_[0] <= begin < end <= time_[-1]:
        raise MeasureError(f"the window from {begin * 1e9:.3f} to {end * 1e9:.3f} ns is outside the run")
    inside = (time_ > begin) & (time_ < end)
    grid = np.concatenate(([begin], time_[inside], [end]))
    return float(np.trapezoid(np.interp(grid, time_, wave.column("charge_current")), grid))


def with_spill(wave, cycle, periods):
    """The cycle with the charge that spilled into the first of the two quiet periods after it added.

    The second quiet period carries the offset alone, so the difference of the two is the spill.
    """
    if len(periods) != 2:
        raise MeasureError(f"the spill needs two quiet periods, not {len(periods)}")
    for begin, end in periods:
        if abs((end - begin) - PERIOD) > 1e-13:
            raise MeasureError(f"a quiet period of {(end - begin) * 1e9:.3f} ns is not one reference period")
    spill = _charge(wave, *periods[0]) - _charge(wave, *periods[1])
    return dataclasses.replace(cycle, charge=cycle.charge + spill)


def _lock_result(point, currents, cycles, window, wave):
    """LockOffset of a lock block from its last cycle below and its last cycle above."""
    first, second = cycles[LOCK_CYCLES_BELOW - 1], cycles[-1]
    zero, share = zero_crossing(first, second)

    def between(a, b):
        return a + share * (b - a)

    # The ripple above is read over its last cycle alone, because the first one after the step still
    # carries the filter's answer to it.
    ripple_below = ripple(wave, "vtune", window[LOCK_CYCLES_BELOW - 2][0], window[LOCK_CYCLES_BELOW - 1][1])
    ripple_above = ripple(wave, "vtune", *window[-1])
    up_width = between(first.up_width, second.up_width)
    dn_width = between(first.dn_width, second.dn_width)
    up, dn, offset = currents if currents is not None else (None, None, None)
    if currents is None:
        terms = dict.fromkeys(("ratio_period", "reset_overlap", "mismatch", "injection"))
    else:
        terms = lock_terms(zero, up, dn, offset, up_width, dn_width)
    return LockOffset(int(point["code"]), float(point["vctrl"]), float(zero), terms["ratio_period"],
                      terms["reset_overlap"], terms["mismatch"], terms["injection"],
                      (second.charge - first.charge) / (second.phase - first.phase),
                      between(ripple_below, ripple_above), up, dn, offset, dn_width)


def zero_crossing(first, second):
    """Phase at which the net charge of two cycles, taken on a straight line, passes zero, and its share."""
    if not second.phase > first.phase:
        raise MeasureError("the second cycle must be at the later phase")
    if not second.charge > first.charge:
        raise MeasureError(f"the net charge does not rise with phase ({first.charge * 1e15:.2f} fC at "
                           f"{first.phase * 1e9:.3f} ns, {second.charge * 1e15:.2f} fC at {second.phase * 1e9:.3f} ns)")
    share = -first.charge / (second.charge - first.charge)
    return first.phase + share * (second.phase - first.phase), share


def lock_terms(zero, up, dn, offset, up_width, dn_width):
    """Split a lock offset into the offset ratio over the period, the PFD's pulse asymmetry, the up and dn
    mismatch over the reset pulse, and the remainder, which is switch charge and current transients."""
    if not (up > 0 and dn > 0 and offset > 0 and dn_width > 0 and up_width > 0):
        raise MeasureError("lock terms need positive currents and pulse widths")
    ratio_period = offset / up * PERIOD
    reset_overlap = -((up_width - dn_width) - zero)
    mismatch = -(up - dn) / up * dn_width
    injection = zero - ratio_period - reset_overlap - mismatch
    return {"ratio_period": ratio_period, "reset_overlap": reset_overlap, "mismatch": mismatch, "injection": injection}


def ripple(wave, column, begin, end, harmonics=12):
    """Amplitude of the reference-frequency component of a column over whole reference cycles.

    The tone, its harmonics and a straight-line drift are fitted together, because a drift taken out on its
    own also takes part of the tone with it.
    """
    cycles = round((end - begin) / PERIOD)
    if cycles < 1 or abs((end - begin) - cycles * PERIOD) > 1e-12:
        raise MeasureError(f"the ripple window of {(end - begin) * 1e9:.3f} ns is not a whole number of cycles")
    grid = begin + (np.arange(cycles * 256) + 0.5) * (end - begin) / (cycles * 256)
    if grid[0] < wave.time[0] or grid[-1] > wave.time[-1]:
        raise MeasureError("the ripple window lies outside the run")
    value = np.interp(grid, wave.time, wave.column(column))
    angle = 2 * np.pi * REFERENCE_HZ * (grid - begin)
    basis = [np.ones_like(grid), (grid - begin) / (end - begin)]
    for harmonic in range(1, harmonics + 1):
        basis += [np.cos(harmonic * angle), np.sin(harmonic * angle)]
    weights = np.linalg.lstsq(np.column_stack(basis), value, rcond=None)[0]
    return float(math.hypot(weights[2], weights[3]))


def spur_dbc(gain_hz_per_v, ripple_v, reference_hz=REFERENCE_HZ):
    """Reference sideband of a tone of ripple_v on vtune through an oscillator gain (narrow-band FM)."""
    if not (gain_hz_per_v > 0 and ripple_v > 0):
        raise MeasureError(f"a spur needs a positive gain and ripple, not {gain_hz_per_v} and {ripple_v}")
    return 20 * math.log10(gain_hz_per_v * ripple_v / (2 * reference_hz))


def _time_mean(time, value, begin, end):
    if not time[0] <= begin < end <= time[-1]:
        raise MeasureError(f"the window from {begin * 1e9:.2f} to {end * 1e9:.2f} ns is outside the run")
    inside = (time > begin) & (time < end)
    grid = np.concatenate(([begin], time[inside], [end]))
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (end - begin))


def _edges_in(wave, column, threshold, begin, end):
    edges = rising_edges(wave.time, wave.column(column), threshold, hysteresis=0.05)
    return edges[(edges >= begin) & (edges < end)]


def _pulse_width(wave, column, threshold, begin, end):
    """Width of the one high pulse of a column inside a window."""
    inside = (wave.time >= begin) & (wave.time <= end)
    time_, value = wave.time[inside], wave.column(column)[inside]
    rises = rising_edges(time_, value, threshold, hysteresis=0.05)
    falls = rising_edges(time_, -value, -threshold, hysteresis=0.05)
    if len(rises) != 1 or len(falls) != 1 or falls[0] <= rises[0]:
        raise MeasureError(f"{column} has {len(rises)} rising and {len(falls)} falling edges in the cycle from "
                           f"{begin * 1e9:.3f} ns, not one pulse")
    return float(falls[0] - rises[0])


# oscillator gain and vtune load, measured for the trim code
# The tank's swing and frequency settle within about 1.6 ns of the kick (at slow the count from 1.0 ns read
# 4 MHz low, the count from 1.6 ns within 0.5 MHz of one from 3 ns).
OSCILLATOR_START_S = 1.6e-9
OSCILLATOR_SETTLE_S = 0.3e-9
OSCILLATOR_COUNT_S = 0.6e-9
OSCILLATOR_STEP_S = 2.4e-12
OSCILLATOR_ATTEMPTS = ((53e-12, OSCILLATOR_STEP_S), (127e-12, 0.75 * OSCILLATOR_STEP_S))
LOAD_WINDOW_S = 0.25e-9
PLATE_UM = 16.0
TYPICAL_CMIM_F_PER_UM2 = 1.516e-15


@dataclass
class VtuneLoad:
    """Capacitance at vtune, and the cmim plate of this corner that matches it."""
    farad: float
    density: float

    @property
    def side_um(self):
        return math.sqrt(self.farad / self.density)


@dataclass
class Channel:
    hertz: float
    band: int
    vmid_hz: float
    tap_hz: float
    vmid: float
    tap: float
    gain: float
    vlock: float
    vtune_load: float

    @property
    def ratio(self):
        return self.hertz / REFERENCE_HZ


class OscillatorMeasure:
    """Frequencies of the transistor oscillator, loaded by div2 and outbuf, at a band and control voltages."""

    def __init__(self, pump):
        self.pump = pump
        self.corner = pump.corner
        self.cache = {}
        netlist = pump.netlist_text
        for cell in ("vco", "coil", "div2", "outbuf"):
            if not re.search(rf"(?im)^\.subckt\s+{cell}\s", netlist):
                raise MeasureError(f"{self.corner.netlist} holds no subcircuit {cell}")

    def _circuit(self, band, volts, start, first_counted=True):
        vdd, vcc = self.corner.vdd, self.corner.vcc
        points, moment = [(0.0, volts[0])], start + OSCILLATOR_COUNT_S * first_counted
        for volt in volts[1:]:
            points += [(moment, points[-1][1]), (moment + 50e-12, volt)]
            moment += OSCILLATOR_SETTLE_S + OSCILLATOR_COUNT_S
        lines = [
            "xbias vdd vdd vbg vbn vbn_rf iref vlo vmid vhi vvar0 vvar1 vvar2 vvar3 vcc 0 bias",
            f"vvcc vcc 0 {vcc}",
            f"vvdd vdd 0 {vdd}",
            "vrst div_rst 0 0",
            "* the pump's reference diode as the load of iref",
            "xrref vcc sref 0 rppd w=0.5u l=15.5u m=4",
            "xmref iref iref sref vcc sg13_hv_pmos w=24u l=0.6u m=4",
        ]
        lines += [f"vband{index} band{index} 0 {vdd * ((band >> index) & 1)}" for index in range(3)]
        lines += [
            "* reference plate that gives the corner's cmim density for the vtune load",
            f"vplate_src plate_src 0 {pwl(points)}",
            "xrplate plate_src plate_probe 0 rppd w=2u l=2u",
            "vplate_probe plate_probe plate 0",
            f"xcplate plate 0 cap_cmim w={PLATE_UM}u l={PLATE_UM}u",
            f"vtune_src tune_src 0 {pwl(points)}",
            "xrtune tune_src tune_probe 0 rppd w=2u l=2u",
            "vtune_probe tune_probe vtune 0",
            "xvco vtune band0 band1 band2 vdd vbn_rf vvar0 vvar1 vvar2 vvar3 osc_p osc_n vcc 0 vco",
            "xcoil osc_p osc_n vcc coil",
            "xoutbuf osc_p osc_n vdd vbn_rf out_p out_n vcc 0 outbuf",
            "rout out_p out_n 100",
            "cout_p out_p 0 0.2p",
            "cout_n out_n 0 0.2p",
            "xdiv2 osc_p osc_n vbn_rf vdd div_rst d2_p d2_n vcc 0 div2",
            "* replica of the first divider cell's clock pair as the load of div2",
            "xqload_p load_n d2_p load_tail 0 npn13G2 Nx=1",
            "xqload_n load_p d2_n load_tail 0 npn13G2 Nx=1",
            "xqload_tail load_tail vbn_rf load_emitter 0 npn13G2 Nx=1 m=12",
            "xrload_tail load_emitter 0 0 rppd w=1u l=6u m=12",
            "xrload_p vcc load_p 0 rppd w=2u l=2u",
            "xrload_n vcc load_n 0 rppd w=2u l=2u",
            "cload_p d2_p 0 10f",
            "cload_n d2_n 0 10f",
            "* start kick into one side of the tank",
            "ikick osc_p 0 pulse(0 1m 20p 10p 10p 30p 1)",
        ]
        return lines, moment

    def frequencies(self, band, volts, start=OSCILLATOR_START_S, first_counted=True):
        """Oscillator frequency at each control voltage, in one run that steps vtune, and the vtune load.

        The load is the charge into vtune over LOAD_WINDOW_S after each step, over the step, so it is the
        capacitance that the filter's third pole and the reference ripple see. With first_counted false the
        run starts at the first voltage only to step from it, and returns no frequency for it.
        """
        key = (band, tuple(round(volt, 4) for volt in volts), start, first_counted)
        if key in self.cache:
            return self.cache[key]
        if not first_counted and len(volts) < 2:
            raise MeasureError("a run that counts no frequency at its first voltage needs a second one")
        lines, stop = self._circuit(band, list(volts), start, first_counted)
        name = f"oscillator_b{band}_" + "_".join(f"{volt:.3f}".replace(".", "p") for volt in volts)
        data = self.pump.folder / f"{name}.dat"

        # Run on a little past the last window. A run that stops with too small a time step, as a mismatch
        # sample now and then does in a divider or buffer transistor, is taken again with a finer step.
        for attempt, (tail, step) in enumerate(OSCILLATOR_ATTEMPTS):
            # A breakpoint just before the end makes the last step short, because ngspice otherwise now and
            # then ends a step a few yoctoseconds short of the stop time and fails on the remainder.
            end = stop + tail
            marker = [f"vend_mark end_mark 0 {pwl([(0, 0), (end - 1e-12, 0), (end - 0.5e-12, 1)])}",
                      "rend_mark end_mark 0 1k"]
            control = f"""
set wr_singlescale
set wr_vecnames
save v(osc_p) v(osc_n) v(vtune) i(vtune_probe) v(plate) i(vplate_probe)
tran 1p {end:.6e} 0 {step:.3e}
let osc = v(osc_p) - v(osc_n)
let tune_current = i(vtune_probe)
let plate_current = i(vplate_probe)
wrdata {data.name} osc v(vtune) tune_current v(plate) plate_current
"""
            try:
                self.pump.ngspice(name if attempt == 0 else f"{name}_again", "\n".join(lines + marker), control)
                break
            except MeasureError as error:
                if "Timestep too small" not in str(error) or attempt + 1 == len(OSCILLATOR_ATTEMPTS):
                    raise
                print(f"pump: {name} stopped on a time step, again with a finer step", flush=True)
        wave = read_wrdata(data)
        found, loads, begin = [], [], start
        for index, _ in enumerate(volts):
            step = begin
            if index > 0 or first_counted:
                found.append(frequency(wave.time, wave.column("osc"), begin, begin + OSCILLATOR_COUNT_S))
                step = begin + OSCILLATOR_COUNT_S
            if index + 1 < len(volts):
                load = []
                for node, current in (("vtune", "tune_current"), ("plate", "plate_current")):
                    before = float(np.interp(step, wave.time, wave.column(node)))
                    after = float(np.interp(step + LOAD_WINDOW_S, wave.time, wave.column(node)))
                    charge = _time_mean(wave.time, wave.column(current), step, step + LOAD_WINDOW_S) * LOAD_WINDOW_S
                    if abs(after - before) < 0.05:
                        raise MeasureError(f"{name}: {node} moved only {after - before:.3f} V at the step")
                    load.append(charge / (after - before))
                loads.append(VtuneLoad(load[0], load[1] / PLATE_UM ** 2))
            begin = step + OSCILLATOR_SETTLE_S
        data.unlink()
        self.cache[key] = (found, loads)
        return found, loads

    def vmid_frequency(self, band):
        found, _ = self.frequencies(band, [self.corner.vcc / 2])
        return found[0]

    def tap_frequency(self, band, side):
        """Frequency at vhi (side +1) or vlo (side -1), from the same run as the gain toward that tap."""
        vmid = self.corner.vcc / 2
        (found,), _ = self.frequencies(band, [vmid, vmid + side * self.corner.vcc / 8], first_counted=False)
        return found

    def channel(self, channel_hz):
        """Band by the logic's search, gain toward the lock side, lock voltage and vtune load for a channel."""
        from model import bandsearch
        vcc = self.corner.vcc
        band = bandsearch.search(self.vmid_frequency, channel_hz, self.tap_frequency)
        vmid = vcc / 2
        f_mid = self.vmid_frequency(band)
        side = 1 if channel_hz >= f_mid else -1
        tap = vmid + side * vcc / 8

        # The run to the tap steps away from vmid as soon as the tank has settled, because the search's run
        # of the same band has counted vmid already. The search's neighbour check has usually made this run
        # already, because the band it keeps faces the channel from its lock side.
        (f_tap,), loads = self.frequencies(band, [vmid, tap], first_counted=False)
        gain = (f_tap - f_mid) / (tap - vmid)
        if not gain > 0:
            raise MeasureError(f"band {band} does not tune upward between {vmid:.3f} and {tap:.3f} V")
        vlock = vmid + (channel_hz - f_mid) / gain
        low, high = self.corner.window
        if not low <= vlock <= high:
            raise MeasureError(f"{channel_hz / 1e9:.3f} GHz locks at {vlock:.3f} V in band {band}, outside the window")
        return Channel(channel_hz, band, f_mid, f_tap, vmid, tap, gain, vlock, loads[0])


def frequency(time, value, begin, end, minimum_cycles=3):
    """Mean frequency from the rising zero crossings of a differential waveform inside a window.

    The period is the least-squares slope of the crossing times against their count.
    """
    edges = rising_edges(time, value, 0.0, hysteresis=0.02)
    edges = edges[(edges >= begin) & (edges <= end)]
    if len(edges) < minimum_cycles + 1:
        raise MeasureError(f"only {max(len(edges) - 1, 0)} oscillator cycles between {begin * 1e9:.2f} and "
                           f"{end * 1e9:.2f} ns")
    count = np.arange(len(edges))
    period = np.polyfit(count, edges, 1)[0]
    if not period > 0:
        raise MeasureError("oscillator crossings do not advance")
    return float(1 / period)


# calls of the loop bench
@dataclass
class PumpCurrents:
    code: int
    vctrl_v: np.ndarray
    up_a: np.ndarray
    dn_a: np.ndarray
    offset_a: np.ndarray
    run: str


@dataclass
class ChargeCurves:
    code: int
    phase_s: np.ndarray
    on_c: np.ndarray
    off_c: np.ndarray
    vctrl_v: float
    reset_s: float
    run: str
    off_phase_s: np.ndarray = None


@dataclass
class HoldLeakage:
    code: int
    vctrl_v: np.ndarray
    current_a: np.ndarray
    worst_a: float
    run: str


def _session(corner, folder):
    measure = Corner(corner.name, float(corner.vdd), float(corner.vcc), float(corner.temp), str(corner.header),
                     str(corner.netlist), str(folder or Path(corner.folder)), getattr(corner, "seed", "") or "")
    return PumpMeasure(measure, tag="pump" if folder is None else ".")


def currents(corner, code, folder=None, volts=None):
    """Up, dn and offset currents at a code across the control window, vctrl held at each point."""
    pump = _session(corner, folder)
    found = pump.currents(code, volts if volts is not None else np.linspace(*pump.corner.window, 5))
    return PumpCurrents(found.code, found.volts, found.up, found.dn, found.offset, f"{pump.folder}/currents_{code}")


def charge_curves(corner, code, folder=None, vctrl=None, vtune_load_f=0.44e-12, phases=None):
    """Net charge per reference cycle into the filter against phase, with the offset on and off.

    Each point is the settled charge of a block of cycles at its phase (PumpMeasure.steady, the last
    count), with the loop filter attached and vtune loaded by a cmim plate of vtune_load_f at the typical
    density.
    """
    pump = _session(corner, folder)
    vctrl = pump.corner.vcc / 2 if vctrl is None else float(vctrl)
    load = VtuneLoad(float(vtune_load_f), TYPICAL_CMIM_F_PER_UM2)
    phases = CURVE_PHASES_S if phases is None else np.asarray(phases, dtype=float)
    points = [dict(code=code, vctrl=vctrl, offset=offset_on, phases=(float(phase),))
              for offset_on in (True, False) for phase in phases]
    found = [each[0] for each in pump.steady(f"charge_{code}", points, load)]
    on, off = found[:len(phases)], found[len(phases):]
    late = [point["reset"] for point in on if point["phase"] > 0]
    if not late:
        raise MeasureError("no phase above zero to read the reset pulse from")
    count = max(SETTLED_COUNTS)
    return ChargeCurves(int(code), np.array([point["phase"] for point in on]),
                        np.array([point["charge"][count] for point in on]),
                        np.array([point["charge"][count] for point in off]), vctrl, float(np.median(late)),
                        f"{pump.folder}/charge_{code}")


def hold_leakage(corner, code=26, folder=None, volts=None):
    """Current into vctrl with hold asserted across the window, mean from 10 to 100 us after hold."""
    pump = _session(corner, folder)
    found = pump.hold_leakage(code, volts)
    worst = found.current[int(np.argmax(np.abs(found.current)))]
    return HoldLeakage(found.code, found.volts, found.current, float(worst), f"{pump.folder}/hold_{code}")
