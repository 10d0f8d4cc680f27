"""Standby stress, wake start-up and the first divider edge"""

import math
import re
from dataclasses import dataclass
from pathlib import Path
from time import monotonic

import numpy as np

from tools import simulator
from tools.waveform import WaveformError, falling_edges, rising_edges

THIN_OXIDE = ("sg13_lv_nmos", "sg13_lv_pmos")
THIN_OXIDE_LIMIT_V = 1.32
REFERENCE_PERIOD_S = 1 / 312.5e6
LOCK_OFFSET_S = 0.6e-9
START_COUNTS = range(8, 16)
SEED_COUNT = 8
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class StandbyError(RuntimeError):
    pass


# netlist

@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nodes: tuple


def _logical_lines(text, where):
    """Netlist lines with comments dropped and continuations joined, each with its line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[$;]", " " + raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StandbyError(f"{where}:{number}: continuation line with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def read_subcircuits(text, where="netlist"):
    """Subcircuits of a netlist as {name: (ports, [(number, line), ...])}."""
    circuits = {}
    current = None
    for number, line in _logical_lines(text, where):
        words = line.lower().split()
        if words[0] == ".subckt":
            if current is not None:
                raise StandbyError(f"{where}:{number}: .subckt {words[1:2]} inside .subckt {current}")
            if len(words) < 2:
                raise StandbyError(f"{where}:{number}: .subckt without a name")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            circuits[current] = (ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise StandbyError(f"{where}:{number}: .ends without .subckt")
            current = None
        elif current is not None:
            circuits[current][1].append((number, line.lower()))
    if current is not None:
        raise StandbyError(f"{where}: .subckt {current} has no .ends")
    return circuits


def thin_oxide_devices(circuits, top, ports, prefix=""):
    """Every thin-oxide transistor under one instance of top, with ngspice's hierarchical node names.

    ports maps the subcircuit's port names to the nets they connect to; the nets of the top deck have no
    prefix, and ground may be given as 0.
    """
    if top not in circuits:
        raise StandbyError(f"subcircuit {top} is not in the netlist")
    names, body = circuits[top]
    missing = [name for name in names if name not in ports]
    if missing:
        raise StandbyError(f"instance {prefix or top} leaves ports {missing} unconnected")

    def net(node):
        if node in ports:
            return ports[node]
        return "0" if node == "0" else f"{prefix}{node}"

    devices = []
    for number, line in body:
        words = line.split()
        if not words[0].startswith("x"):
            continue
        pins = [word for word in words[1:] if "=" not in word]
        if len(pins) < 2:
            raise StandbyError(f"{top}:{number}: instance {words[0]} names no subcircuit")
        model, pins = pins[-1], pins[:-1]
        name = f"{prefix}{words[0]}"
        if model in THIN_OXIDE:
            if len(pins) != 4:
                raise StandbyError(f"{top}:{number}: {words[0]} has {len(pins)} terminals, a MOSFET has 4")
            devices.append(Device(name, model, tuple(net(pin) for pin in pins)))
        elif model in circuits:
            child_ports = circuits[model][0]
            if len(child_ports) != len(pins):
                raise StandbyError(f"{top}:{number}: {words[0]} gives {len(pins)} nets to {model}, "
                                   f"which has {len(child_ports)} ports")
            mapping = {port: net(pin) for port, pin in zip(child_ports, pins)}
            devices += thin_oxide_devices(circuits, model, mapping, f"{name}.")
    return devices


def operating_point(log):
    """Node voltages of an ngspice 'print all' after an operating point."""
    bad = re.findall(r"^([A-Za-z_][\w.#]*) = [-+]?(?:nan|inf)\s*$", log, re.M | re.I)
    if bad:
        raise StandbyError(f"node voltages are not finite: {bad[:5]}")
    found = re.findall(rf"^([A-Za-z_][\w.#]*) = ({NUMBER})\s*$", log, re.M)
    voltages = {name.lower(): float(value) for name, value in found if "#" not in name}
    if not voltages:
        raise StandbyError("the log holds no node voltages")
    return voltages


def sweep_points(path, count):
    """Node voltages at each point of a DC sweep written by wrdata with vector names."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise StandbyError(f"{path}: cannot read ({error.strerror or error})") from error
    names = lines[0].split() if lines else []
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not names or len(rows) != count or any(len(row) != len(names) for row in rows):
        raise StandbyError(f"{path}: expected {count} rows of {len(names)} values")
    points = []
    for row in rows:
        voltages = {}
        for name, text in zip(names, row):
            value = float(text)
            if not math.isfinite(value):
                raise StandbyError(f"{path}: {name} is not finite")
            if "#" not in name:
                voltages[name.lower()] = value
        points.append(voltages)
    return points


@dataclass
class Stress:
    volts: float
    device: str
    pair: tuple
    time_s: float = None


def worst_stress(devices, voltages):
    """Largest voltage across any terminal pair of any device, with the device and the pair."""
    if not devices:
        raise StandbyError("no thin-oxide devices to judge")
    worst = None
    for device in devices:
        levels = []
        for node in device.nodes:
            if node == "0":
                levels.append(0.0)
            elif node in voltages:
                levels.append(voltages[node])
            else:
                raise StandbyError(f"no voltage for node {node} of {device.name}")
        for first in range(4):
            for second in range(first + 1, 4):
                volts = abs(levels[first] - levels[second])
                if worst is None or volts > worst.volts:
                    worst = Stress(volts, device.name, (device.nodes[first], device.nodes[second]))
    return worst


def written(vectors, more):
    """vectors, then those of more that are not among them, each once."""
    names = list(vectors)
    for vector in more:
        if vector not in names:
            names.append(vector)
    return names


def stress_vectors(devices):
    """The node vectors a transient must write for its devices to be judged, ground left out."""
    if not devices:
        raise StandbyError("no thin-oxide devices to judge")
    return [f"v({node})" for node in sorted({node for device in devices for node in device.nodes if node != "0"})]


def read_transient(path):
    """A transient written by wrdata with vector names."""
    from tools.waveform import read_wrdata
    try:
        return read_wrdata(path)
    except WaveformError as error:
        raise StandbyError(str(error)) from error


def transient_stress(devices, wave, start_s=None, stop_s=None, max_gap_s=0.1e-9):
    """Largest voltage across any terminal pair of any device at any sample of a transient, with its time.

    The samples must lie within max_gap_s of each other, so that an excursion of a nanosecond cannot fall
    between them.
    """
    if not devices:
        raise StandbyError("no thin-oxide devices to judge")
    time = np.asarray(wave.time, dtype=float)
    start = time[0] if start_s is None else start_s
    stop = time[-1] if stop_s is None else stop_s
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise StandbyError(f"fewer than 2 samples between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    gap = float(np.max(np.diff(time[inside])))
    if not gap <= max_gap_s:
        raise StandbyError(f"samples lie up to {gap * 1e12:.0f} ps apart, more than the {max_gap_s * 1e12:.0f} ps "
                           f"that a short excursion needs")
    levels = {}

    def level(node, device):
        if node == "0":
            return np.zeros(int(inside.sum()))
        if node not in levels:
            try:
                values = np.asarray(wave.column(f"v({node})"), dtype=float)[inside]
            except WaveformError as error:
                raise StandbyError(f"no voltage for node {node} of {device.name}") from error
            if not np.all(np.isfinite(values)):
                raise StandbyError(f"node {node} of {device.name} is not finite")
            levels[node] = values
        return levels[node]

    worst = None
    for device in devices:
        traces = [level(node, device) for node in device.nodes]
        for first in range(4):
            for second in range(first + 1, 4):
                across = np.abs(traces[first] - traces[second])
                index = int(np.argmax(across))
                if worst is None or across[index] > worst.volts:
                    worst = Stress(float(across[index]), device.name, (device.nodes[first], device.nodes[second]),
                                   float(time[inside][index]))
    return worst


# wake

def settle_time(time, values, start, stop, tolerance):
    """First time after start from which values stay within tolerance of their mean over the last tenth."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1 or len(time) < 10:
        raise StandbyError("settle_time needs two equal 1-D arrays of at least 10 samples")
    if not start < stop:
        raise StandbyError(f"settle window {start} to {stop} is empty")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise StandbyError("fewer than 10 samples in the settle window")
    t, v = time[inside], values[inside]
    tenth = (stop - start) / 10
    last = v[t >= stop - tenth]
    before = v[(t >= stop - 2 * tenth) & (t < stop - tenth)]
    if len(last) == 0 or len(before) == 0:
        raise StandbyError("too few samples in the last fifth of the settle window")
    final = float(np.mean(last))
    if final == 0:
        raise StandbyError("the settled value is zero, so no relative tolerance applies")
    if abs(final - float(np.mean(before))) > tolerance / 2 * abs(final):
        raise StandbyError("the signal is still drifting at the end of the window, so it has not settled")
    outside = np.flatnonzero(np.abs(v - final) > tolerance * abs(final))
    if len(outside) == 0:
        return float(t[0]), final
    settled = float(t[outside[-1] + 1]) if outside[-1] + 1 < len(t) else float(stop)
    if settled > stop - (stop - start) / 10:
        raise StandbyError("the signal has not settled before the last tenth of the window")
    return settled, final


def envelope(time, values):
    """Peak-to-peak amplitude of an oscillation, one value per cycle, at each rising zero crossing."""
    mean = 0.5 * (np.max(values) + np.min(values))
    edges = rising_edges(time, values, mean, hysteresis=0.01 * (np.max(values) - np.min(values)))
    if len(edges) < 4:
        raise StandbyError(f"only {len(edges)} cycles to take an envelope from")
    index = np.searchsorted(time, edges)
    amplitude = [np.ptp(values[a:b]) for a, b in zip(index[:-1], index[1:])]
    return edges[1:], np.asarray(amplitude)


@dataclass
class StartUp:
    seconds: float
    bias_s: float
    oscillator_s: float
    amplitude: float


def running_mean(time, values, span_s):
    """Mean of values over span_s centred on each sample, which takes the tails' ripple off the bias."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if span_s <= 0:
        return values
    area = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))))
    low = np.clip(time - span_s / 2, time[0], time[-1])
    high = np.clip(time + span_s / 2, time[0], time[-1])
    mean = values.copy()
    inside = high > low
    mean[inside] = (np.interp(high, time, area) - np.interp(low, time, area))[inside] / (high - low)[inside]
    return mean


def startup(time, tank, bias, rf_on, stop, amplitude_tolerance=0.05, bias_tolerance=0.01, smoothing_s=1e-9):
    """Time from rf_on until the RF bias and the tank amplitude both stay settled up to stop.

    tank is the differential tank voltage and bias the RF tail bias, whose mean over smoothing_s is judged.
    Each counts as settled once it stays within its tolerance of its own final value, taken over the last
    tenth of the window.
    """
    time = np.asarray(time, dtype=float)
    if not time[0] <= rf_on < stop <= time[-1]:
        raise StandbyError(f"rf_on {rf_on} and stop {stop} are not inside the run ({time[0]} to {time[-1]})")
    bias_s, _ = settle_time(time, running_mean(time, bias, smoothing_s), rf_on, stop, bias_tolerance)
    inside = (time >= rf_on) & (time <= stop)
    cycles, amplitude = envelope(time[inside], np.asarray(tank, dtype=float)[inside])
    oscillator_s, final = settle_time(cycles, amplitude, cycles[0], cycles[-1], amplitude_tolerance)
    if final < 0.05:
        raise StandbyError(f"the tank swings {final:.3f} V peak to peak, so it never started")
    ready = max(bias_s, oscillator_s)
    return StartUp(ready - rf_on, bias_s - rf_on, oscillator_s - rf_on, final)


@dataclass
class Release:
    release_s: float
    r0_s: float
    r1_s: float
    first_edge_s: float

    @property
    def delay_s(self):
        """First divider edge after the reference edge that released div_rst."""
        return self.first_edge_s - self.r0_s

    @property
    def offset_s(self):
        """First divider edge after R1, the reference edge it must pair with."""
        return self.first_edge_s - self.r1_s

    @property
    def latency_s(self):
        """First divider edge after div_rst fell."""
        return self.first_edge_s - self.release_s


def release(time, ref_pfd, div_clk, div_rst, threshold, falling=False):
    """Reference edges R0 and R1 around the div_rst release, and the first divider edge after it.

    R0 is the last rising ref_pfd edge before div_rst falls, or the last falling one when falling is set.
    hold is released on the first falling edge after div_rst, so R1, the edge that pairs, is the first
    rising edge after that.
    """
    try:
        falls = falling_edges(time, div_rst, threshold)
        ref = rising_edges(time, ref_pfd, threshold)
        down = falling_edges(time, ref_pfd, threshold)
        div = rising_edges(time, div_clk, threshold)
    except WaveformError as error:
        raise StandbyError(str(error)) from error
    if len(falls) != 1:
        raise StandbyError(f"div_rst falls {len(falls)} times, once is expected")
    released = float(falls[0])
    taken = down if falling else ref
    before = taken[taken < released]
    armed = down[down > released]
    after = ref[ref > armed[0]] if len(armed) else armed
    if len(before) == 0 or len(after) == 0:
        raise StandbyError("no reference edge on both sides of the release")
    early = div[div < released]
    if len(early) > 0:
        raise StandbyError(f"a divider edge at {early[-1] * 1e9:.3f} ns came while div_rst was high")
    late = div[div > released]
    if len(late) == 0:
        raise StandbyError("no divider edge after the release")
    return Release(released, float(before[-1]), float(after[0]), float(late[0]))


def start_count(release_delay_s, latency_rest_s, period_s, reference_s=REFERENCE_PERIOD_S,
                offset_s=LOCK_OFFSET_S, counts=START_COUNTS, reach=True):
    """Start modulus that puts the first divider edge nearest the lock offset after R1.

    The first edge comes release_delay_s + latency_rest_s + S * period_s after R0, release_delay_s being
    R0 to div_rst falling and latency_rest_s the release latency less S divide-by-2 periods. With reach set,
    a best count that lands more than one period from the offset is refused.
    """
    for name, value in (("release delay", release_delay_s), ("latency", latency_rest_s),
                        ("period", period_s), ("reference period", reference_s)):
        if not math.isfinite(value) or value < 0 or (name.endswith("period") and value == 0):
            raise StandbyError(f"{name} {value} is not a usable time")
    target = reference_s + offset_s - release_delay_s - latency_rest_s
    best = min(counts, key=lambda count: abs(count * period_s - target))
    landing = release_delay_s + latency_rest_s + best * period_s - reference_s
    if reach and abs(landing - offset_s) > period_s:
        raise StandbyError(f"no start count in {counts.start} to {counts.stop - 1} lands within one period "
                           f"of the offset (best {best} lands {landing * 1e9:.3f} ns after R1)")
    return best, landing


def release_choice(release_delay_s, latency_rest_s, period_s, lead_s, reference_s=REFERENCE_PERIOD_S,
                   offset_s=LOCK_OFFSET_S, counts=START_COUNTS, reach=True):
    """Release edge and start count that put the first divider edge nearest the lock offset after R1.

    A falling ref_clk edge comes lead_s before a rising edge and pairs with the rising edge after that one,
    so each count lands lead_s earlier than on R0, which reaches a latency too long for the least count on
    R0. The falling path is taken to have the rising one's delay. Returns (falling, count, landing); the
    rising edge wins a tie.
    """
    if not math.isfinite(lead_s) or not 0 < lead_s < reference_s:
        raise StandbyError(f"falling-edge lead {lead_s} is not inside a reference period")
    options = []
    for falling, reference in ((False, reference_s), (True, reference_s + lead_s)):
        count, landing = start_count(release_delay_s, latency_rest_s, period_s, reference, offset_s, counts,
                                     reach=False)
        options.append((abs(landing - offset_s), falling, count, landing))
    _, falling, count, landing = min(options, key=lambda option: (option[0], option[1]))
    if reach and abs(landing - offset_s) > period_s:
        raise StandbyError(f"no start count in {counts.start} to {counts.stop - 1} on either edge lands within "
                           f"one period of the offset (best {count} lands {landing * 1e9:.3f} ns after R1)")
    return falling, count, landing


def program_bits(count):
    """p0, p1, p2 for a modulus from 8 to 15."""
    if count not in START_COUNTS:
        raise StandbyError(f"modulus {count} is outside 8 to 15")
    return [(count - 8) >> bit & 1 for bit in range(3)]


def netlist_text(paths):
    """The text of several netlist files, in order."""
    parts = []
    for path in paths:
        try:
            parts.append(Path(path).read_text())
        except OSError as error:
            raise StandbyError(f"{path}: cannot read ({error.strerror or error})") from error
    return "\n".join(parts)


# runs

LEVELS = ("mmd.spice", "synth.spice")
# Go straight to gmin stepping in larger steps for a transient's operating point. With the parts held,
# plain Newton fails at tt and slow after its 100 iterations. The DC decks keep the default path, because
# another path can park a divider latch in its other state.
HELD_OP_OPTIONS = "option noopiter gminfactor=100"

# parts' holds
HOLD_SIEMENS = 1e3
IC_ITEM = re.compile(rf"v\(([^()\s]+)\)=({NUMBER})")

FAILURE = re.compile(r"^(Error|.*[Tt]imestep too small|.*simulation\(s\) aborted)", re.M)


@dataclass
class Corner:
    name: str
    vdd: float
    vcc: float
    header: str
    netlist: str
    folder: str

    @classmethod
    def from_environment(cls, environment):
        names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VCC", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
        missing = [name for name in names if not environment.get(name)]
        if missing:
            raise StandbyError(f"not run under signoff: {', '.join(missing)} unset")
        return cls(environment["SIGNOFF_CORNER"], float(environment["SIGNOFF_VDD"]),
                   float(environment["SIGNOFF_VCC"]), environment["SIGNOFF_HEADER"],
                   environment["SIGNOFF_NETLIST"], environment["SIGNOFF_DIR"])


class Runner:
    """ngspice runs of the standby decks at one corner, in the corner's own folder."""

    def __init__(self, corner, root, environment, log=print):
        self.corner = corner
        self.root = Path(root)
        self.folder = Path(corner.folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cpu_s = 0.0
        self.log = log
        self.solved = {}
        source = environment.get("SPICE_USERINIT_DIR")
        if not source:
            raise StandbyError("SPICE_USERINIT_DIR is unset, so signoff's .spiceinit cannot be found")
        init = Path(source) / ".spiceinit"
        try:
            lines = init.read_text().rstrip("\n").split("\n")
        except OSError as error:
            raise StandbyError(f"{init}: cannot read ({error.strerror or error})") from error
        (self.folder / ".spiceinit").write_text("\n".join(lines + ["set num_threads=1"]) + "\n")

    def solve(self, name, params, circuit, lines=()):
        """Node voltages of one operating point, run once for each name."""
        if name not in self.solved:
            self.solved[name] = self.falling_back(name, lambda run, more: operating_point(
                self.ngspice(run, params, circuit, "op\nprint all", lines=[*lines, *more])))
        return self.solved[name]

    def falling_back(self, name, attempt):
        """attempt(run, lines) as it is, then with each of the simulator's fallback options until one converges."""
        try:
            return attempt(name, [])
        except StandbyError as error:
            failure = error
        for index, option in enumerate(simulator.OP_FALLBACKS, 1):
            self.log(f"standby: {failure}; running it again with {option.split(None, 1)[1]}")
            try:
                return attempt(f"{name}_f{index}", [option])
            except StandbyError as error:
                failure = error
        raise failure

    def sweep(self, name, params, circuit, source, values, lines=()):
        """Node voltages at each value of one source's DC sweep, each point started from the one before."""
        if len(values) < 2 or any(b <= a for a, b in zip(values, values[1:])):
            raise StandbyError(f"sweep values {values} are not rising")
        steps = len(values) - 1
        step = float(f"{(values[-1] - values[0]) / steps:.6g}")
        if any(abs(value - (values[0] + index * step)) > 1e-4 for index, value in enumerate(values)):
            raise StandbyError(f"sweep values {values} are not evenly spaced")

        # The stop sits a thousandth of a step past the last value, because ngspice's accumulated steps can
        # fall short of a stop given exactly and drop the last point.
        def attempt(run, more):
            control = (f"set wr_singlescale\nset wr_vecnames\n"
                       f"dc {source} {values[0]:.6g} {values[0] + (steps + 1e-3) * step:.9g} {step:.6g}\n"
                       f"wrdata {run}.dat all")
            self.ngspice(run, params, circuit, control, lines=[*lines, *more])
            return sweep_points(self.folder / f"{run}.dat", len(values))

        return self.falling_back(name, attempt)

    def netlist(self):
        """Text of every cell and level above, for finding the thin-oxide devices."""
        return netlist_text([self.corner.netlist] + [self.root / "blocks" / level for level in LEVELS])

    def ngspice(self, name, params, circuit, control, lines=()):
        deck = self.folder / f"{name}.sp"
        text = [f"* {name}", f".include {self.corner.header}", f".include {self.corner.netlist}"]
        text += [f".include {self.root / 'blocks' / level}" for level in LEVELS]
        text += list(simulator.LOGIC_INCLUDES)
        text += [f".param {key}={value}" for key, value in params.items()]
        text += list(lines)
        text += [(self.root / "benches" / "standby" / circuit).read_text()]
        text += [".control", control.strip(), ".endc", ".end", ""]
        deck.write_text("\n".join(text))
        self.log(f"standby: running {name}")
        started = monotonic()
        log = deck.with_suffix(".log")
        status, cpu = run_counted(["ngspice", "-b", deck.name], self.folder, log, 3600)
        self.cpu_s += cpu
        output = log.read_text(errors="replace")
        self.log(f"standby: {name} done in {monotonic() - started:.0f} s, {cpu:.0f} s of CPU")
        if status != 0 or FAILURE.search(output):
            raise StandbyError(f"ngspice failed on {name}, see {log}")
        return output


def run_counted(command, folder, log, timeout_s):
    """Exit status and own CPU seconds of one command, its output going to log; a stopped run exits -9."""
    status, cpu, _ = simulator.run_counted(command, folder, log, timeout_s)
    return status, cpu


def instance_devices(circuits, line, where="deck"):
    """Thin-oxide transistors under one top-level instance line of a deck."""
    words = [word for word in line.lower().split() if "=" not in word]
    if len(words) < 3 or not words[0].startswith("x"):
        raise StandbyError(f"{where}: {line!r} is not a subcircuit instance")
    model, nets = words[-1], words[1:-1]
    if model not in circuits:
        raise StandbyError(f"{where}: subcircuit {model} is not in the netlist")
    ports = circuits[model][0]
    if len(ports) != len(nets):
        raise StandbyError(f"{where}: {words[0]} gives {len(nets)} nets to {model}, which has {len(ports)} ports")
    return thin_oxide_devices(circuits, model, dict(zip(ports, nets)), f"{words[0]}.")


def deck_devices(circuits, text, where="deck"):
    """Thin-oxide transistors under every subcircuit instance of a deck fragment."""
    devices = []
    for _, line in _logical_lines(text, where):
        words = [word for word in line.lower().split() if "=" not in word]
        if words[0].startswith("x") and words[-1] in circuits:
            devices += instance_devices(circuits, line, where)
    return devices


BIAS_NETS = ("vbg", "vbn", "vbn_rf", "iref", "vlo", "vmid", "vhi", "vvar0", "vvar1", "vvar2", "vvar3")
STANDBY_COUNT = 12


def seed_lines(voltages, skip=(), card=".nodeset"):
    """.nodeset or .ic cards for node voltages, leaving out the nodes that start with any prefix in skip."""
    if card not in (".nodeset", ".ic"):
        raise StandbyError(f"{card} is neither .nodeset nor .ic")
    items = [f"v({node})={value:.7g}" for node, value in sorted(voltages.items()) if not node.startswith(tuple(skip))]
    if not items:
        raise StandbyError("no node voltages to seed with")
    return [f"{card} " + " ".join(items[index:index + 6]) for index in range(0, len(items), 6)]


def hold_lines(lines):
    """The nodes of .ic cards held by conductances that the operating point sees and the run does not.

    ngspice holds an .ic node in a transient's operating point by clearing its row against every node of the
    deck in every iteration, about 0.2 s an iteration with the parts' thousand nodes, and the fall run's
    operating point took 236 s of its 386 at typical that way. A 1 kS conductance to the same level, switched
    off after time zero, leaves the same solution within 5 uV at about 5 ms an iteration. Other lines pass
    unchanged.
    """
    held = []
    count = 0
    for line in lines:
        if not line.startswith(".ic "):
            held.append(line)
            continue
        items = line[4:].split()
        found = [IC_ITEM.fullmatch(item) for item in items]
        if not items or not all(found):
            raise StandbyError(f"{line[:60]!r} is not an .ic card of node voltages")
        for match in found:
            node, value = match.groups()
            count += 1
            held.append(f"bhold{count} {node} 0 i=(v({node})-({value}))*{HOLD_SIEMENS:g}*u(1e-18-time)")
    return held


def level(on):
    return "{vdd}" if on else "0"


def bias_voltages(runner, rf_on):
    """Node voltages of the bias alone, with rf_en as the deck that they seed."""
    voltages = runner.solve(f"bias_seed{int(rf_on)}", {"rf_level": level(rf_on)}, "bias_seed.sp")
    kept = {node: value for node, value in voltages.items() if node in BIAS_NETS or node.startswith("xbias.")}
    if "vbn" not in kept or "vmid" not in kept:
        raise StandbyError(f"bias_seed{int(rf_on)} gave no vbn or vmid to seed with")
    return kept


def bias_seed(runner, rf_on):
    """.nodeset cards for the bias from an operating point of the bias alone.

    The operating point of a deck with the bias and other blocks stops in the bandgap core unless the bias
    starts near its own solution, so every deck with the bias is seeded from this one.
    """
    return seed_lines(bias_voltages(runner, rf_on))


def rf_seed(runner, rf_on, count, vtune=None):
    """Node voltages of the bias, the reference receiver, the RF group and the parked divider, in two parts.

    At slow the RF group with the divider does not converge from the bias seed alone, while the group without
    the divider and the divider alone on the levels the group gives it both do. The receiver is in the first
    part because it loads vbn, and its tail bias settles over nanoseconds when it starts 12 mV off. vtune
    defaults to vmid.
    """
    bias = bias_voltages(runner, rf_on)
    vtune = bias["vmid"] if vtune is None else vtune
    group = runner.solve(f"rf_seed{int(rf_on)}_{vtune:.3f}", {"rf_level": level(rf_on), "vtune": f"{vtune:.4f}"},
                         "rf_seed.sp", seed_lines(bias))
    missing = [node for node in ("d2_p", "d2_n", "vbn_rf") if node not in group]
    if missing:
        raise StandbyError(f"the RF group's seed has no {', '.join(missing)}")
    bits = program_bits(count)
    params = {"rf_level": level(rf_on), "s0": bits[0], "s1": bits[1], "s2": bits[2]}
    params.update({node: f"{group[node]:.7g}" for node in ("d2_p", "d2_n", "vbn_rf")})
    params["vbn"] = f"{bias['vbn']:.7g}"
    name = f"mmd_seed{int(rf_on)}_{count}"
    if rf_on:
        # Ramp the tail bias up from zero, because the divider with its tails on does not converge from the
        # default start, while with them off it does.
        values = [group["vbn_rf"] * index / 8 for index in range(9)]
        if name not in runner.solved:
            runner.solved[name] = runner.sweep(name, params, "mmd_seed.sp", "vvbn_rf", values)[-1]
        divider = runner.solved[name]
    else:
        divider = parked_divider(runner, params, count)
    voltages = dict(group)
    voltages.update(divider_nodes(divider))
    return voltages


def divider_nodes(voltages):
    return {node: value for node, value in voltages.items()
            if node.startswith("xmmd.") or node in ("div_clk", "strobe")}


def parked_divider(runner, params, count):
    """Node voltages of the divider parked with rf_en low, solved again from the count-8 divider on failure.

    At slow the operating point of some counts (11) fails from the default start, while from .nodeset cards
    of the count-8 solution it converges, since the counts differ only in the program bits. The default start
    is tried first, because another start can leave the parked latches in the other state.
    """
    name = f"mmd_seed0_{count}"
    try:
        return runner.solve(name, params, "mmd_seed.sp")
    except StandbyError as error:
        if count == SEED_COUNT:
            raise
        runner.log(f"standby: {error}; solving it again from the count-{SEED_COUNT} divider")
    base = dict(params, **dict(zip(("s0", "s1", "s2"), program_bits(SEED_COUNT))))
    seed = seed_lines(divider_nodes(runner.solve(f"mmd_seed0_{SEED_COUNT}", base, "mmd_seed.sp")))
    runner.solved[name] = runner.solve(f"{name}_from{SEED_COUNT}", params, "mmd_seed.sp", seed)
    return runner.solved[name]


def ref_seed(runner, rf_on, count, falling=False):
    """Node voltages of the bias, the reference path and the logic stand-in as the wake deck starts."""
    bits = program_bits(count)
    params = {"on0": level(rf_on), "s0": bits[0], "s1": bits[1], "s2": bits[2], "edge": int(falling)}
    name = f"ref_seed{int(rf_on)}_{count}" + ("_falling" if falling else "")
    return runner.solve(name, params, "ref_seed.sp")


def wake_seed(runner, rf_on, count, falling=False):
    """Initial conditions of a transient from its parts, or the bias seed alone when a part cannot be solved.

    At slow the transient's operating point fails from the bias seed, with rf_en high as with it low, and it
    fails from .nodeset cards of its parts too. The logic stand-in with the PFD and the RF group with the
    receiver and the divider are solved on their own, and their voltages are held (see hold_lines) while the
    operating point is found, which then converges.
    """
    try:
        voltages = {node: value for node, value in ref_seed(runner, rf_on, count, falling).items()
                    if node != "div_clk"}
        voltages.update(rf_seed(runner, rf_on, count))
        return seed_lines(voltages, ("tune_src",), ".ic")
    except StandbyError as error:
        runner.log(f"standby: {error}; the transient starts from the bias seed alone")
        return bias_seed(runner, rf_on)


def standby_starts(runner, circuit, vtune):
    """Operating-point starts for one standby deck, in the order they are tried.

    The RF group starts from the seed of its two parts, the reference path from the default start, and each
    falls back on the bias seed.
    """
    if circuit == "standby_rf.sp":
        yield seed_lines(rf_seed(runner, False, STANDBY_COUNT, vtune))
    else:
        yield ()
    yield bias_seed(runner, False)


# DC points per standby deck
# The RF deck takes the upper end in one step, which gives the same point within 3 uV as five points and
# saves 24 s at typical. The reference path's deck keeps five, because in one step its receiver settled
# 57 mV away at genc and saved nothing.
STANDBY_POINTS = (("standby_rf.sp", 2), ("standby_ref.sp", 5))


def standby_stress(runner, window=0.6, decks=STANDBY_POINTS):
    """Worst thin-oxide stress of every block in standby, with vtune held at each end of the window.

    The RF group and the reference path run as two decks on the same bias, because the operating point of the
    whole synth at once does not converge. They meet in standby only at the bias, the parked div_clk and vtune.
    Each deck sweeps vtune across the window from its lower end, so only the first point needs a full
    operating point.
    """
    circuits = read_subcircuits(runner.netlist(), "cells and levels")
    bits = program_bits(STANDBY_COUNT)
    low, high = window, runner.corner.vcc - window
    results = []
    count = 0
    for circuit, points in decks:
        values = [low + (high - low) * index / (points - 1) for index in range(points)]
        text = (runner.root / "benches" / "standby" / circuit).read_text()
        devices = deck_devices(circuits, text, circuit)
        if not devices:
            raise StandbyError(f"{circuit} holds no thin-oxide devices")
        count += len(devices)
        params = {"vtune": f"{low:.4f}", "s0": bits[0], "s1": bits[1], "s2": bits[2]}
        sweep = None
        for attempt, lines in enumerate(standby_starts(runner, circuit, low)):
            try:
                sweep = runner.sweep(f"{Path(circuit).stem}_{attempt}", params, circuit, "vtune_hold", values, lines)
                break
            except StandbyError as error:
                runner.log(f"standby: {error}; the operating point is tried again from another start")
        if sweep is None:
            raise StandbyError(f"the operating point of {circuit} at vtune {low:.3f} V does not converge")
        for vtune, voltages in ((low, sweep[0]), (high, sweep[-1])):
            if abs(voltages.get("vtune", math.nan) - vtune) > 0.01:
                raise StandbyError(f"{circuit}: vtune reads {voltages.get('vtune')} V where {vtune:.3f} V is held")
            stress = worst_stress(devices, voltages)
            runner.log(f"standby: {circuit} at vtune {vtune:.3f} V, {len(devices)} thin-oxide devices, worst "
                       f"{stress.volts:.3f} V on {stress.device} between {stress.pair[0]} and {stress.pair[1]}")
            results.append(stress)
    return max(results, key=lambda stress: stress.volts), count


WAKE_VECTORS = ("v(ref_pfd)", "v(div_clk)", "v(div_rst)", "v(hold)", "v(rf_en)", "tank", "v(vbn_rf)", "v(up)",
                "v(dn)", "half", "v(strobe)")


def stop_chain(conditions, stop_s):
    """Control lines for a transient to stop_s that pauses on each condition in turn and ends on the last.

    Each condition is (vector, ">" or "<", value). A paused run is resumed for the next condition only while
    it is short of stop_s, because resume after a finished run would start the whole run again.
    """
    lines = []
    for index, condition in enumerate(conditions):
        if len(condition) != 3 or condition[1] not in (">", "<") or not math.isfinite(condition[2]):
            raise StandbyError(f"stop condition {condition!r} is not (vector, > or <, value)")
        vector, sense, value = condition
        when = f"stop when {vector} {sense} {value:.6g}"
        if index == 0:
            lines.append(when)
            continue
        lines += [f"if time[length(time) - 1] < {stop_s * 0.999 * 1e9:.4f}n", "delete all", when, "resume", "end"]
    return lines


def probe_stops(vdd):
    """Stop conditions of a probe: the first divider edge, then ref_pfd high.

    At fast the first edge with the probe's start count comes before R1, which release() needs as well. Once
    the edge has come, ref_pfd can be high only after R1, because the latency is more than half a reference
    period.
    """
    return [("v(div_clk)", ">", 0.75 * vdd), ("v(ref_pfd)", ">", 0.75 * vdd)]


def wake_run(runner, name, start, t_on, t_req, stop, powered, kick_a=10e-6, kick_s=None, seed=(), fallback=(),
             step_s=8e-12, until=None, falling=False, vectors=()):
    """One transient of the oscillator, dividers and phase detector, with the logic stand-in's timing.

    The run ends at stop, or earlier on the last of the until conditions (see stop_chain). A powered run is a
    probe, which by default ends once it holds the first divider edge and R1 (see probe_stops).
    """
    from tools.waveform import read_wrdata
    if until is None:
        until = probe_stops(runner.corner.vdd) if powered else []
    bits = program_bits(start)
    params = {"t_on": f"{t_on * 1e9:.4f}n", "t_req": f"{t_req * 1e9:.4f}n", "on0": "{vdd}" if powered else "0",
              "s0": bits[0], "s1": bits[1], "s2": bits[2],
              "t_kick": f"{(t_on + 1e-9 if kick_s is None else kick_s) * 1e9:.4f}n",
              "kick": f"{kick_a * 1e6:.3f}u", "edge": int(falling)}
    chain = stop_chain(until, stop)
    tran = f"tran 2p {stop * 1e9:.3f}n 0 {step_s * 1e12:.1f}p"
    data = f"{name}.dat"
    control = "\n".join(["set wr_singlescale", "set wr_vecnames", HELD_OP_OPTIONS, "option method=trap", *chain[:1],
                         tran, *chain[1:], "let tank = v(osc_p) - v(osc_n)", "let half = v(d2_p) - v(d2_n)",
                         f"wrdata {data} {' '.join(written(WAKE_VECTORS, vectors))}"])
    starts = [seed] + ([fallback] if fallback and fallback != seed else [])
    for attempt, lines in enumerate(starts):
        try:
            runner.ngspice(f"{name}" if attempt == 0 else f"{name}_{attempt}", params, "wake.sp",
                           control.replace(data, data if attempt == 0 else f"{name}_{attempt}.dat"),
                           lines=hold_lines(lines))
            data = data if attempt == 0 else f"{name}_{attempt}.dat"
            break
        except StandbyError as error:
            if attempt == len(starts) - 1:
                raise
            runner.log(f"standby: {error}; the transient is tried again from the bias seed alone")
    try:
        return read_wrdata(runner.folder / data)
    except WaveformError as error:
        raise StandbyError(str(error)) from error


def divide_edges(time, half, start, stop):
    """Rising edges of the divide-by-2 between two times, at least five of them."""
    try:
        edges = rising_edges(time, half, 0.0, hysteresis=0.02)
    except WaveformError as error:
        raise StandbyError(str(error)) from error
    edges = edges[(edges > start) & (edges < stop)]
    if len(edges) < 5:
        raise StandbyError(f"only {len(edges)} divide-by-2 cycles between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return edges


def half_period(time, half, start, stop):
    """Mean divide-by-2 period between two times."""
    edges = divide_edges(time, half, start, stop)
    return (edges[-1] - edges[0]) / (len(edges) - 1)


def marginal_start(edges):
    """True when the divide-by-2 made a first cycle under three quarters of the others."""
    gaps = np.diff(edges)
    return bool(gaps[0] < 0.75 * np.median(gaps[1:]))


@dataclass
class Wake:
    stress: Stress
    devices: int
    probe_start: int
    probe_latency_rest_s: float
    release_delay_s: float
    period_s: float
    start: int
    predicted_offset_s: float
    startup: StartUp
    release: Release
    up_pulse_s: float
    falling: bool = False
    rise: Stress = None
    phase_offsets_s: tuple = ()
    phases: tuple = ()
    probe_runs: tuple = ()


def quiet_until(time, values, until_s, limit):
    """Largest excursion of values from their start before until_s, which must stay within limit."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    before = values[time < until_s]
    if len(before) < 2:
        raise StandbyError(f"fewer than 2 samples before {until_s * 1e9:.2f} ns")
    excursion = float(np.max(np.abs(before - before[0])))
    if not excursion <= limit:
        raise StandbyError(f"the start moves {excursion * 1e3:.1f} mV before {until_s * 1e9:.2f} ns, "
                           f"more than {limit * 1e3:.1f} mV, so it was not the standby state")
    return excursion


def up_pulse(time, up, from_s, threshold):
    """Width of the first UP pulse that starts after from_s."""
    try:
        rises = rising_edges(time, up, threshold)
        falls = falling_edges(time, up, threshold)
    except WaveformError as error:
        raise StandbyError(str(error)) from error
    rises = rises[rises > from_s]
    if len(rises) == 0:
        raise StandbyError("no UP pulse after R1")
    falls = falls[falls > rises[0]]
    if len(falls) == 0:
        raise StandbyError("the UP pulse after R1 does not end")
    return float(falls[0] - rises[0])


def measure(runner, probe_start=8, cycles=6, step_s=12e-12):
    """Standby stress, then a probe release that measures the latency, then the wake with the chosen count."""
    stress, devices = standby_stress(runner)
    return measure_wake(runner, stress, devices, probe_start, cycles, step_s)


@dataclass
class Probe:
    release: Release
    period_s: float
    rest_s: float
    delay_s: float
    latencies_s: tuple
    phases: tuple
    runs: tuple


PHASES = 4
KICK_S = 20e-12


def tank_phase(time, tank, at_s):
    """Phase of the tank at at_s, in cycles after its last rising zero crossing."""
    try:
        edges = rising_edges(time, tank, 0.0, hysteresis=0.01)
    except WaveformError as error:
        raise StandbyError(str(error)) from error
    before = edges[edges <= at_s]
    if len(before) < 2:
        raise StandbyError(f"fewer than two tank cycles before {at_s * 1e9:.3f} ns")
    cycle = before[-1] - before[-2]
    phase = (at_s - before[-1]) / cycle
    if not 0 <= phase < 1.05:
        raise StandbyError(f"the tank shows no cycle around {at_s * 1e9:.3f} ns")
    return float(phase % 1.0)


def phase_gap(phases):
    """Largest gap between tank phases around the cycle, in cycles."""
    if len(phases) < 2 or not all(math.isfinite(phase) and 0 <= phase < 1 for phase in phases):
        raise StandbyError(f"tank phases {phases} are not two or more fractions of a cycle")
    ordered = sorted(phases)
    return max([b - a for a, b in zip(ordered, ordered[1:])] + [ordered[0] + 1 - ordered[-1]])


def probe(runner, probe_start=8, step_s=12e-12, stop_s=9.6e-9, phases=PHASES):
    """Release latency at several tank phases, with the divider running from a kicked oscillator.

    Each probe is released on the second reference edge. The first one gives the divide-by-2 period, and
    each later one kicks the oscillator a further 1/phases of a tank cycle later, which moves the tank's
    phase at release by as much while the reference path and div_rst keep their timing. rest_s is the
    middle of the latencies less probe_start divide-by-2 periods and delay_s the time from R0 to div_rst
    falling. A short first divide-by-2 cycle in any probe is a failure of div2's release.
    """
    vdd = runner.corner.vdd
    first = period = None
    latencies, seen, names = [], [], []
    for index in range(phases):
        name = "probe" if index == 0 else f"probe_phase{index}"
        kick_s = KICK_S + (index * period / 2 / phases if index else 0.0)
        wave = wake_run(runner, name, probe_start, 0.1e-9, 3.3e-9, stop_s, powered=True, kick_a=2e-3,
                        kick_s=kick_s, seed=wake_seed(runner, True, probe_start),
                        fallback=bias_seed(runner, rf_on=True), step_s=step_s)
        found = release(wave.time, wave.column("v(ref_pfd)"), wave.column("v(div_clk)"),
                        wave.column("v(div_rst)"), vdd / 2)
        edges = divide_edges(wave.time, wave.column("half"), found.release_s, found.first_edge_s)
        if marginal_start(edges):
            raise StandbyError(f"{name} starts the divide-by-2 with a {(edges[1] - edges[0]) * 1e12:.0f} ps cycle, "
                               f"so div2's first cycle after release depends on the tank's phase")
        if index == 0:
            first = found
            period = (edges[-1] - edges[0]) / (len(edges) - 1)
        phase = tank_phase(wave.time, wave.column("tank"), found.release_s)
        runner.log(f"standby: {name} kicked at {kick_s * 1e12:.1f} ps releases at tank phase {phase:.2f}, "
                   f"first edge {found.latency_s * 1e9:.3f} ns after div_rst")
        latencies.append(found.latency_s)
        seen.append(phase)
        names.append(name)
    if phases > 1 and phase_gap(seen) > 1.6 / phases:
        raise StandbyError(f"the probes' tank phases {[round(phase, 2) for phase in seen]} leave a gap of "
                           f"{phase_gap(seen):.2f} cycles")
    rest = (min(latencies) + max(latencies)) / 2 - probe_start * period
    delay = first.release_s - first.r0_s
    runner.log(f"standby: probe released {delay * 1e12:.0f} ps after R0, first edge {min(latencies) * 1e9:.3f} to "
               f"{max(latencies) * 1e9:.3f} ns after div_rst with start count {probe_start}, so {rest * 1e9:.3f} ns "
               f"at the middle besides {probe_start} periods of {period * 1e12:.2f} ps")
    return Probe(first, period, rest, delay, tuple(latencies), tuple(seen), tuple(names))


def phase_offsets(wake, latencies_s, shift_s):
    """First divider edge after R1 at each probe's tank phase, from the wake's release and R1 timing.

    The wake's div_rst fall and R1 come from the reference path and the logic stand-in, which do not see the
    tank, and its first edge comes one release latency after div_rst falls. That latency depends only on
    the tank's phase at release and the start count, each count more adding one divide-by-2 period
    (shift_s in all), and the probes take it with the same div_rst driver and divider chain. A wake whose
    tank had a probe's phase at release would therefore give that probe's latency and this edge.
    """
    if not latencies_s:
        raise StandbyError("no probe latencies to combine with the wake")
    for value in (*latencies_s, shift_s, wake.release_s, wake.r1_s):
        if not math.isfinite(value):
            raise StandbyError(f"time {value} is not finite")
    if any(latency <= 0 for latency in latencies_s):
        raise StandbyError(f"latencies {latencies_s} are not all after the release")
    return tuple(wake.release_s + latency + shift_s - wake.r1_s for latency in latencies_s)


def worst_offset(offsets_s, target_s=LOCK_OFFSET_S):
    """Index and value of the first edge farthest from the lock offset; the earlier index wins a tie."""
    if len(offsets_s) == 0 or not all(math.isfinite(value) for value in offsets_s):
        raise StandbyError(f"first-edge offsets {offsets_s} are empty or not finite")
    index = max(range(len(offsets_s)), key=lambda item: (abs(offsets_s[item] - target_s), -item))
    return index, offsets_s[index]


def measure_wake(runner, stress, devices, probe_start=8, cycles=6, step_s=12e-12):
    """Probe releases at several tank phases that measure the latency, then the wake with the count they give.

    The count puts the middle of the probes' first edges nearest the lock offset, and the first edge after
    R1 is given at each probe's phase (see phase_offsets). The wake releases div_rst after cycles reference cycles. The sequence waits 8, but the oscillator and
    the bias have settled well before 6, and nothing after that moves the first edge, so the run stops short
    to save time. The start-up it measures must end before the release or the run fails. The wake ends when
    the UP pulse that pairs R1 with the first divider edge has ended.
    """
    vdd = runner.corner.vdd
    measured = probe(runner, probe_start, step_s)
    period, rest, delay = measured.period_s, measured.rest_s, measured.delay_s
    # Take the falling edge as half a period ahead of the rising one. The probe's own falling edge comes
    # while the receiver is still settling from its start, about 90 ps early at slow, so it is not used.
    lead = REFERENCE_PERIOD_S / 2
    try:
        falling, start, predicted = release_choice(delay, rest, period, lead)
    except StandbyError as error:
        # Measure the wake with the nearest count anyway, so the first-edge row fails on a figure.
        runner.log(f"standby: {error}; the wake runs with that count")
        falling, start, predicted = release_choice(delay, rest, period, lead, reach=False)
    edge = "falling" if falling else "rising"
    runner.log(f"standby: start count {start} on the {edge} edge puts the first edge {predicted * 1e9:.3f} ns "
               f"after R1")

    # wake: rf_en at 0.5 ns, the start-up cycles, then release on R0 or the falling edge after it
    # The falling-edge release pairs with the second rising edge after R0, a period later.
    t_on = 0.5e-9
    t_req = t_on + cycles * REFERENCE_PERIOD_S - 1.0e-9
    stop = t_req + 0.3e-9 + REFERENCE_PERIOD_S + 4.5e-9 + (REFERENCE_PERIOD_S if falling else 0.0)
    pulse_end = [("v(dn)", ">", 0.75 * vdd), ("v(up)", ">", 0.75 * vdd), ("v(up)", "<", 0.25 * vdd)]
    judged = wake_devices(runner)
    wave = wake_run(runner, "wake", start, t_on, t_req, stop, powered=False,
                    seed=wake_seed(runner, False, start, falling), fallback=bias_seed(runner, rf_on=False),
                    step_s=step_s, until=pulse_end, falling=falling, vectors=stress_vectors(judged))
    time = wave.time
    rf_on = rising_edges(time, wave.column("v(rf_en)"), vdd / 2)
    if len(rf_on) != 1:
        raise StandbyError(f"rf_en rises {len(rf_on)} times in the wake run")
    # Check that the run starts static, because its initial conditions come from the parts' own solutions.
    # The window ends where the stand-in starts rf_en, because the heavily loaded rf_en takes about 0.8 ns
    # to reach vdd/2 and vbn_rf follows it from its first millivolts.
    for column in ("tank", "v(vbn_rf)"):
        moved = quiet_until(time, wave.column(column), t_on, 0.01)
        runner.log(f"standby: {column} moves {moved * 1e3:.2f} mV before rf_en starts to rise")
    result = release(time, wave.column("v(ref_pfd)"), wave.column("v(div_clk)"), wave.column("v(div_rst)"), vdd / 2,
                     falling)
    ready = startup(time, wave.column("tank"), wave.column("v(vbn_rf)"), float(rf_on[0]), result.release_s)
    pulse = up_pulse(time, wave.column("v(up)"), result.r1_s - 0.2e-9, vdd / 2)

    # first edge at each probe's tank phase
    offsets = phase_offsets(result, measured.latencies_s, (start - probe_start) * period)
    worst, offset = worst_offset(offsets)
    runner.log(f"standby: wake latency {result.latency_s * 1e9:.3f} ns at start count {start}, the probes "
               f"{(min(measured.latencies_s) + (start - probe_start) * period) * 1e9:.3f} to "
               f"{(max(measured.latencies_s) + (start - probe_start) * period) * 1e9:.3f} ns")
    runner.log(f"standby: worst first edge {offset * 1e9:.3f} ns after R1, at tank phase "
               f"{measured.phases[worst]:.2f} ({measured.runs[worst]})")
    rise = rise_stress(runner, judged, wave, t_on)
    return Wake(stress, devices, probe_start, rest, delay, period, start, predicted, ready, result, pulse, falling,
                rise=rise, phase_offsets_s=offsets, phases=measured.phases, probe_runs=measured.runs)


# stress through the rf_en edges

def wake_devices(runner):
    """Thin-oxide devices of the wake deck."""
    circuits = read_subcircuits(runner.netlist(), "cells and levels")
    devices = deck_devices(circuits, (runner.root / "benches" / "standby" / "wake.sp").read_text(), "wake.sp")
    if not devices:
        raise StandbyError("wake.sp holds no thin-oxide devices")
    return devices


def rise_stress(runner, devices, wave, t_on):
    """Worst stress of the wake run from just before rf_en rises to its end."""
    stress = transient_stress(devices, wave, start_s=t_on - 0.2e-9)
    runner.log(f"standby: rf_en rise, {len(devices)} thin-oxide devices, worst {stress.volts:.3f} V on "
               f"{stress.device} between {stress.pair[0]} and {stress.pair[1]} at {stress.time_s * 1e9:.2f} ns")
    return stress


# Blocks that rf_en switches off; the reference path keeps running in standby.
RF_GROUP = ("xvco.", "xoutbuf.", "xdiv2.", "xmmd.")
FALL_VECTORS = ("v(rf_en)", "v(div_rst)", "v(hold)", "v(vbn_rf)", "tank")
# Nets that the entry's sources drive to other levels than the parts' solutions hold.
FALL_DRIVEN = ("rf_en", "div_rst", "hold", "offset_en", "tune_src", "vtune", "vctrl")


@dataclass
class Fall:
    stress: Stress
    devices: int
    bias_v: float
    tank_v: float
    moved_v: float


def fall_seed(runner, count):
    """Initial conditions of the fall run: the powered parts, and vctrl and vtune at vmid."""
    voltages = rf_seed(runner, True, count)
    lines = seed_lines(voltages, FALL_DRIVEN, ".ic")
    vmid = voltages["vmid"]
    return lines + [f".ic v(vctrl)={vmid:.7g} v(vtune)={vmid:.7g}"]


def settled_until(wave, vectors, stop_s, span_s):
    """Largest move of any of the vectors over the last span_s of a run."""
    time = np.asarray(wave.time, dtype=float)
    last = time >= stop_s - span_s
    if last.sum() < 2:
        raise StandbyError(f"fewer than 2 samples in the last {span_s * 1e9:.2f} ns")
    moved = 0.0
    for vector in vectors:
        try:
            values = np.asarray(wave.column(vector), dtype=float)[last]
        except WaveformError as error:
            raise StandbyError(str(error)) from error
        moved = max(moved, float(np.ptp(values)))
    return moved


def fall_stress(runner, count=SEED_COUNT, step_s=20e-12, t_hold=0.6e-9, t_rst=0.9e-9, t_off=1.2e-9,
                settle_s=80e-9, settled_v=0.02, bias_off_v=0.05):
    """Worst stress of every thin-oxide device of the synth through the standby entry, ending with rf_en low.

    The run starts with the synth powered and the divider released from its parked state, then holds the pump
    and the PFD, asserts div_rst and drops rf_en, and ends once vbn_rf is under bias_off_v, which takes about
    45 ns at slow, or settle_s after rf_en. It is judged from just before the
    hold, and every node of the RF group must move less than settled_v over its last half nanosecond, while the
    reference path runs on. While the divider runs, the truncation error keeps the steps near 4 ps, so the
    20 ps limit acts on the tail after the tank has stopped, where the receiver's edges still run: steps of
    80 ps crossed its 30 to 60 ps edges in one or two steps and rang stage3 78 mV under ground at fast.
    """
    circuits = read_subcircuits(runner.netlist(), "cells and levels")
    devices = deck_devices(circuits, (runner.root / "benches" / "standby" / "fall.sp").read_text(), "fall.sp")
    if not devices:
        raise StandbyError("fall.sp holds no thin-oxide devices")
    vectors = stress_vectors(devices)
    bits = program_bits(count)
    stop = t_off + settle_s
    params = {"t_hold": f"{t_hold * 1e9:.4f}n", "t_rst": f"{t_rst * 1e9:.4f}n", "t_off": f"{t_off * 1e9:.4f}n",
              "s0": bits[0], "s1": bits[1], "s2": bits[2], "t_kick": "0.02n", "kick": "2m"}
    control = "\n".join(["set wr_singlescale", "set wr_vecnames", HELD_OP_OPTIONS, "option method=trap",
                         f"stop when v(vbn_rf) < {bias_off_v:.4g}",
                         f"tran 2p {stop * 1e9:.3f}n 0 {step_s * 1e12:.1f}p",
                         "let tank = v(osc_p) - v(osc_n)",
                         f"wrdata fall.dat {' '.join(written(FALL_VECTORS, vectors))}"])
    starts = [fall_seed(runner, count), bias_seed(runner, rf_on=True)]
    for attempt, lines in enumerate(starts):
        name = "fall" if attempt == 0 else f"fall_{attempt}"
        try:
            runner.ngspice(name, params, "fall.sp", control.replace("fall.dat", f"{name}.dat"),
                           lines=hold_lines(lines))
            break
        except StandbyError as error:
            if attempt == len(starts) - 1:
                raise
            runner.log(f"standby: {error}; the fall run is tried again from the bias seed alone")
    wave = read_transient(runner.folder / f"{name}.dat")
    try:
        falls = falling_edges(wave.time, wave.column("v(rf_en)"), runner.corner.vdd / 2)
    except WaveformError as error:
        raise StandbyError(str(error)) from error
    if len(falls) != 1:
        raise StandbyError(f"rf_en falls {len(falls)} times in the fall run, once is expected")

    end = float(wave.time[-1])
    bias = float(np.max(np.abs(wave.column("v(vbn_rf)")[wave.time >= end - 0.5e-9])))
    tank = settled_until(wave, ["tank"], end, 0.5e-9)
    group = [device for device in devices if device.name.startswith(RF_GROUP)]
    moved = settled_until(wave, stress_vectors(group), end, 0.5e-9)
    runner.log(f"standby: fall run ends {(end - t_off) * 1e9:.1f} ns after rf_en with vbn_rf at {bias * 1e3:.1f} mV, the tank moving {tank * 1e3:.2f} mV "
               f"and no node of the RF group more than {moved * 1e3:.2f} mV over its last 0.5 ns")
    if not moved <= settled_v:
        raise StandbyError(f"a node of the RF group still moves {moved * 1e3:.1f} mV at the end of the fall run, so it "
                           f"has not settled")
    if not bias <= bias_off_v * 1.5:
        raise StandbyError(f"vbn_rf is still {bias:.3f} V at the end of the fall run, so the RF bias has not fallen")
    stress = transient_stress(devices, wave, start_s=t_hold - 0.1e-9)
    runner.log(f"standby: rf_en fall, {len(devices)} thin-oxide devices, worst {stress.volts:.3f} V on "
               f"{stress.device} between {stress.pair[0]} and {stress.pair[1]} at {stress.time_s * 1e9:.2f} ns")
    return Fall(stress, len(devices), bias, tank, moved)
