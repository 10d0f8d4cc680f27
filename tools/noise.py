"""Device noise estimates at a corner"""

import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from tools import simulator  # noqa: E402
from tools.waveform import read_wrdata, rising_edges  # noqa: E402

DECKS = ROOT / "benches" / "loop"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

BOLTZMANN = 1.380649e-23
REFERENCE_HZ = 312.5e6
FREQUENCY_HZ = np.logspace(4, 8, 41)
BANERJEE_BAND_HZ = (1e4, 3e6)
NOTE = ("estimate from simulated sensitivities and device noise: ngspice has no periodic noise analysis and its "
        "devices are silent in transient")

# Fallback that a cold seed of these decks takes first
COLD_FIRST = {"noise_divider.sp": ".option gmin=1e-11", "noise_refrx.sp": ".option rshunt=1e9"}

# Allocations of the device sources, dB
ALLOCATION_DB = {"refrx": -225, "pfd": -225, "divider": -225, "pump_up": -222, "offset_sink": -222,
                 "filter": -225}


class NoiseError(RuntimeError):
    pass


class OperatingPointError(NoiseError):
    pass


@dataclass
class Spectrum:
    """One .noise run: output and input densities squared, and every generator's output density squared."""
    path: Path
    frequency: np.ndarray
    output: np.ndarray
    input: np.ndarray
    generators: dict

    def share(self, block):
        """Fraction of the output density, at each frequency, from the devices of one instance (xbias, say)."""
        devices = _device_totals(self.generators)
        total = sum(self.generators[name] for name in devices)
        part = sum((self.generators[name] for name in devices if f".{block}." in f".{name}."), np.zeros_like(total))
        return np.divide(part, total, out=np.zeros_like(total), where=total > 0)


@dataclass
class Source:
    name: str
    kind: str
    density: np.ndarray
    run: str
    jitter_s: float | None = None
    detail: dict = field(default_factory=dict)


@dataclass
class Isf:
    phase_rad: np.ndarray
    per_coulomb: np.ndarray
    rms: float
    dc: float
    residual_s: float
    run: str


@dataclass
class Noise:
    corner: str
    frequency_hz: np.ndarray
    sources: dict
    vco_dbc: np.ndarray
    isf: Isf | None
    note: str = NOTE
    cpu_s: float = 0.0


# ngspice output

def _device_totals(generators):
    """Names of the per-device totals among the generators of a summary (not their parts)."""
    names = set(generators)

    def part(name):
        return " " in name or any(name[:index] in names for index, letter in enumerate(name) if letter == "_")

    return sorted(name for name in names if not part(name))


def read_noise(path):
    """Read the ASCII raw file of a .noise run's spectral density plot, refusing anything odd.

    Every generator must be finite and not negative: the kit gives some fully-on switches a negative
    thermal noise, which ngspice reports as nan in the summary and subtracts from the total.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NoiseError(f"{path}: cannot read ({error.strerror or error})") from error
    if "Values:\n" not in text or "Variables:\n" not in text:
        raise NoiseError(f"{path}: not an ngspice ASCII raw file")
    head, body = text.split("Values:\n", 1)
    if not re.search(r"^Plotname: Noise Spectral Density Curves", head, re.M):
        raise NoiseError(f"{path}: not a noise spectral density plot")
    counts = re.search(r"^No\. Variables:\s*(\d+)\s*$", head, re.M), re.search(r"^No\. Points:\s*(\d+)\s*$", head, re.M)
    if not all(counts):
        raise NoiseError(f"{path}: header lacks the variable or point count")
    variables, points = int(counts[0][1]), int(counts[1][1])
    lines = [line for line in head.split("Variables:\n", 1)[1].splitlines() if line.strip()]
    names = []
    for line in lines:
        fields = line.split("\t")
        if len(fields) < 3 or not fields[1].strip().isdigit():
            raise NoiseError(f"{path}: unreadable variable line {line.strip()!r}")
        names.append(fields[2].strip())
    if len(names) != variables:
        raise NoiseError(f"{path}: {len(names)} variables where the header says {variables}")
    tokens = body.split()
    if points < 1 or len(tokens) != points * (variables + 1):
        raise NoiseError(f"{path}: {len(tokens)} values where {points} points of {variables} variables need "
                         f"{points * (variables + 1)}")
    try:
        table = np.array(tokens, dtype=float).reshape(points, variables + 1)
    except ValueError as error:
        raise NoiseError(f"{path}: a value is not a number ({error})") from error
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise NoiseError(f"{path}: point indices out of order")
    data = dict(zip(names, table[:, 1:].T))
    for needed in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if needed not in data:
            raise NoiseError(f"{path}: no {needed}")
    frequency = data.pop("frequency")
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path}: frequency grid is not positive and increasing")
    output, inputs = data.pop("onoise_spectrum"), data.pop("inoise_spectrum")
    for name, values in [("onoise_spectrum", output), ("inoise_spectrum", inputs), *data.items()]:
        bad = ~np.isfinite(values) | (values < 0)
        if bad.any():
            where = frequency[np.argmax(bad)]
            raise NoiseError(f"{path}: {name} is {values[np.argmax(bad)]} at {where:.4g} Hz; a device with negative "
                             "noise (a fully-on switch in the kit's models) makes the total unreliable")
    generators = {name[len("onoise_"):]: values ** 2 for name, values in data.items() if name.startswith("onoise_")}
    if not generators:
        raise NoiseError(f"{path}: no generator summary; the run needs pts_per_summary")
    total = sum(generators[name] for name in _device_totals(generators))
    if not np.allclose(total, output ** 2, rtol=0.02, atol=0):
        raise NoiseError(f"{path}: device contributions do not add up to the total noise")
    return Spectrum(path, frequency, output ** 2, inputs ** 2, generators)


def _values(log):
    return dict((key, float(value)) for key, value in
                re.findall(rf"^(\w[\w.]*)\s*=\s*({NUMBER})\s*$", log, re.M))


def _nodesets(log, wanted):
    """.nodeset cards for the node voltages that 'print all' gave after an operating point."""
    found = re.findall(rf"^([A-Za-z_][\w.]*) = ({NUMBER})\s*$", log, re.M)
    voltages = {node: float(value) for node, value in found if not re.match(r"^[a-z]\.", node) and wanted(node)}
    if "vcc" not in voltages and not any(node.startswith("xbias.") for node in voltages):
        raise NoiseError("a seed run printed no operating point")
    items = [f"v({node})={value:.7g}" for node, value in sorted(voltages.items())]
    return [".nodeset " + " ".join(items[index:index + 6]) for index in range(0, len(items), 6)]


def _state_nodesets(state, when, nodes):
    """.nodeset cards for every node at one time of a linearized transient."""
    items = [f"v({node})={float(np.interp(when, state.time, state.column(f'v({node})'))):.6g}" for node in nodes]
    return [".nodeset " + " ".join(items[index:index + 6]) for index in range(0, len(items), 6)]


def _node_names(point):
    """Node voltages of a 'print all' operating point, without branch currents or device-internal nodes."""
    return sorted(node for node in point if "#" not in node and not re.match(r"^[a-z]\.", node))


def _ngspice(deck, folder, timeout):
    """One batch run and the CPU seconds of that process alone, so runs in other threads do not count.

    Returns (None, seconds) when the run is stopped at timeout.
    """
    folder = Path(folder)
    out, err = folder / f"{deck}.out", folder / f"{deck}.err"
    command = ["ngspice", "-b", deck]
    code, used, expired = simulator.run_counted(command, folder, out, timeout, errors_path=err)
    if expired:
        return None, used
    stdout, stderr = out.read_text(), err.read_text()
    out.unlink()
    err.unlink()
    return subprocess.CompletedProcess(command, code, stdout, stderr), used


class Runner:
    """Writes and runs the noise decks of one corner in its own folder."""

    def __init__(self, corner, folder=None):
        self.corner = corner
        self.folder = Path(folder) if folder else Path(corner.folder) / "noise"
        self.folder.mkdir(parents=True, exist_ok=True)
        lines = ["set num_threads=1"]
        lines += [f"osdi '{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}'" for name in OSDI]
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")
        self.cpu_s = 0.0
        self.bias = None
        self.seeds = {}

    def run(self, name, fragment, params, control, extra=()):
        """Run one deck of the corner's header, its cells, a fragment of benches/loop and a control block.

        The run starts from its seed's nodesets, so its plain Newton solve comes first. From a cold start (the
        seed runs) most decks converge fastest when gmin is stepped at once instead, skipping a plain solve that
        fails in the bias core, but the oscillator and the divider converge best the usual way. Either can
        fail at some corner, so a deck whose operating point fails is run once more the other way.
        """
        extra = [*extra, *self.seed(name, fragment, params, extra)] if fragment != "noise_pfd.sp" else extra
        return self.attempts(name, fragment, params, control, extra)

    def seed(self, name, fragment, params, extra):
        """Nodesets for every node from the deck's own operating point with nothing held.

        From a cold start the bias core's Newton steps can run to nan once other nodes are held, so every
        run starts from this solution instead. That operating point itself starts from the bias solved alone,
        and runs of the same circuit share it.
        """
        key = (fragment, tuple(sorted(params.items())), tuple(extra))
        if key in self.seeds:
            self.operating_point = self.seeds[key][1]
            return self.seeds[key][0]
        self.solve_bias()
        log = self.attempts(f"{name}_seed", fragment, params, "op\nprint all", [*extra, *self.bias], cold=True)
        found = re.findall(rf"^([A-Za-z_][\w.#]*) = ({NUMBER})\s*$", log, re.M)
        self.operating_point = {node: float(value) for node, value in found}
        self.seeds[key] = (_nodesets(log, lambda node: True), self.operating_point)
        return self.seeds[key][0]

    def solve_bias(self):
        """Nodesets of the bias solved alone, which every seed starts from."""
        if self.bias is None:
            log = self.attempts("bias_seed", "noise_seed.sp", {"vcc": self.corner.vcc, "vdd": self.corner.vdd},
                                "op\nprint all", (), cold=True)
            self.bias = _nodesets(log, lambda node: node.startswith("xbias.") or node in ("vbg", "vbn", "vbn_rf"))
        return self.bias

    def sibling(self):
        """A runner in the same folder that starts from this one's bias, for runs in another thread."""
        other = Runner(self.corner, self.folder)
        other.bias = self.solve_bias()
        return other

    def attempts(self, name, fragment, params, control, extra, cold=False):
        first = cold and fragment not in ("noise_vco.sp", "noise_divider.sp")
        fallbacks = list(simulator.OP_FALLBACKS)

        # The divider's and the receiver's cold solves fail both plain paths at slow, at about 65 and 20 s of
        # CPU each, before the one fallback that gets them through, so a seed of theirs takes it first.
        if cold and fragment in COLD_FIRST:
            fallbacks.remove(COLD_FIRST[fragment])
            try:
                return self._run(name, fragment, params, control, [*extra, COLD_FIRST[fragment]], True, False)
            except OperatingPointError as error:
                print(f"noise: {name}: {error} with {COLD_FIRST[fragment].split(None, 1)[1]}; running it again the "
                      "usual way", flush=True)
        try:
            return self._run(name, fragment, params, control, extra, first, not cold)
        except OperatingPointError as error:
            print(f"noise: {name}: {error}; running it again with gmin stepped {'later' if first else 'at once'}",
                  flush=True)
        try:
            return self._run(name, fragment, params, control, extra, not first, False)
        except OperatingPointError as error:
            if not cold:
                raise

            # The divider and pump decks' cold solves at slow run the bandgap core to nan by either path since
            # the converter's wake clamp and the pump's cascode bias came in. Only a seed is solved with the
            # fallback options; the runs that start from it carry none.
            for shunts in fallbacks:
                print(f"noise: {name}: {error}; running it again with {shunts.split(None, 1)[1]}", flush=True)
                try:
                    return self._run(name, fragment, params, control, [*extra, shunts], True, False)
                except OperatingPointError as again:
                    error = again
            raise error

    def frozen(self, name, fragment, params, control, extra):
        """A run held at one point of a transient, starting from the transient's nodes there.

        The plain Newton solve is skipped. From these nodesets it fails at nearly every point at typical and
        leaves gmin stepping a worse start, which costs each operating point about twice the time of stepping
        at once. A point whose operating point fails is run again the usual way.
        """
        try:
            return self._run(name, fragment, params, control, extra, False, True, newton=False)
        except OperatingPointError as error:
            print(f"noise: {name}: {error} without the plain Newton solve; running it again with it", flush=True)
            return self.attempts(name, fragment, params, control, extra)

    def _run(self, name, fragment, params, control, extra, stepped, warm, newton=True, trial=False):
        deck = self.folder / f"{name}.sp"
        text = [f"* noise {name}", f".include {self.corner.header}", f".include {self.corner.netlist}",
                *simulator.LOGIC_INCLUDES]
        if stepped:
            text.append(".option noopiter gminsteps=1 srcsteps=1")
        elif trial:
            # The transient fallback gets a single step, because a trial that needs it is run again anyway.
            control = "optran 1 1 1 1n 1n 0\n" + control
        elif warm:
            # A run that starts near its solution and still fails the usual steps will not be saved by the
            # transient fallback's default 10 us, which can take minutes, so it gets 1 us.
            control = f"optran {int(newton)} 1 1 10n 1u 0\n" + control
        text += [f".param {key}={value}" for key, value in params.items()]
        text += [(DECKS / fragment).read_text(), *extra]
        text += [".control", control.strip(), ".endc", ".end", ""]
        deck.write_text("\n".join(text))
        print(f"noise: running {name}", flush=True)
        started = time.time()
        result, used = _ngspice(deck.name, self.folder, 900)
        self.cpu_s += used
        if result is None:
            raise NoiseError(f"ngspice timed out on {name}")
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        print(f"noise: {name} done in {time.time() - started:.1f} s, {used:.1f} s of CPU", flush=True)
        if re.search(r"Transient op failed|operating point could not|initial timepoint|DC:\s+Timestep too small", log):
            raise OperatingPointError(f"the operating point failed, see {deck.with_suffix('.log')}")
        failed = re.search(r"^\s*(Error|ERROR)\b.*|.*(failed!|aborted|[Tt]imestep too small|no such vector|"
                           r"cannot|not found|simulation\(s\) aborted).*", log, re.M)
        if result.returncode != 0 or failed:
            reason = failed[0].strip() if failed else f"exit {result.returncode}"
            raise NoiseError(f"ngspice failed on {name} ({reason}), see {deck.with_suffix('.log')}")
        if re.search(r"\bKLU\b", log):
            raise NoiseError(f"{name} ran with KLU, which breaks .noise; keep the default solver")
        return log

    def unseeded(self, name, fragment, params, control, extra=()):
        """A run from a cold start the usual way, its operating point printed first, or the seeded run if that fails.

        Nodesets from a seed make the plain Newton solve of the pump and filter decks fail at slow, and the
        seed itself is a solve with gmin stepped from the start, so the two cost up to ten times one cold solve.
        A cold start that needs the transient fallback is run again from a seed, because the fallback's end
        is not a settled operating point and the seeded run solves from it by gmin stepping.
        """
        try:
            log = self._run(name, fragment, params, "op\nprint all\n" + control, extra, False, True, trial=True)
            if re.search(r"Transient op started", log):
                raise OperatingPointError("gmin and source stepping failed")
        except OperatingPointError as error:
            print(f"noise: {name}: {error}; running it again from a seed", flush=True)
            return self.run(name, fragment, params, control, extra)
        found = re.findall(rf"^([A-Za-z_][\w.#]*) = ({NUMBER})\s*$", log, re.M)
        self.operating_point = {node: float(value) for node, value in found}
        return log

    def noise(self, name, fragment, params, output, source, sweep, extra=(), seeded=True):
        """One .noise run with a generator summary, read back from its raw file."""
        raw = self.folder / f"{name}.raw"
        raw.unlink(missing_ok=True)
        control = f"""
noise {output} {source} {sweep} 1
setplot noise1
set filetype=ascii
write {raw.name} all
"""
        if seeded:
            log = self.run(name, fragment, params, control, extra)
        else:
            log = self.unseeded(name, fragment, params, control, extra)
        if not raw.exists():
            raise NoiseError(f"{name} wrote no noise spectrum")
        return read_noise(raw), log


# densities and figures

def thermal_density(resistance, temp_c):
    """Open-circuit thermal noise of a resistor, V^2/Hz."""
    return 4 * BOLTZMANN * (temp_c + 273.15) * resistance


def _integral(frequency, density):
    return float(np.trapezoid(density, frequency))


def _on_grid(frequency, density, offsets):
    if offsets[0] < frequency[0] * 0.999 or offsets[-1] > frequency[-1] * 1.001:
        raise NoiseError(f"spectrum covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, not "
                         f"{offsets[0]:.3g} to {offsets[-1]:.3g} Hz")
    return np.exp(np.interp(np.log(offsets), np.log(frequency), np.log(np.maximum(density, 1e-300))))


def threshold_jitter(frequency, density, slew, window_s=None, reference_hz=REFERENCE_HZ, offsets=FREQUENCY_HZ):
    """Edge time of a linear stage: the noise voltage at its crossing over its slew.

    density is the node's noise in V^2/Hz at the operating point of the crossing, from below the offsets to
    past the node's bandwidth. The stage that decides averages its input over its own transition, window_s,
    which is taken as two poles with the noise bandwidth of that window's boxcar, 1 / (2 window_s). Noise
    above half the edge rate aliases into a white floor. Returns the rms edge jitter (s) and the edge-time
    density on the offsets (s^2/Hz).
    """
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if not slew or not math.isfinite(slew):
        raise NoiseError(f"slew {slew} V/s cannot give a jitter")
    if len(frequency) < 4 or frequency.shape != density.shape:
        raise NoiseError("noise spectrum too short or misshapen")
    if window_s is not None:
        if not window_s > 0:
            raise NoiseError(f"averaging window {window_s} s is not positive")
        density = density / (1 + (frequency * math.pi * window_s / 2) ** 2) ** 2
    total = _integral(frequency, density)
    top = _integral(frequency[frequency >= frequency[-1] / 10], density[frequency >= frequency[-1] / 10])
    if not total > 0 or top > 0.05 * total:
        raise NoiseError(f"the noise spectrum has not rolled off by {frequency[-1]:.3g} Hz "
                         f"({100 * top / max(total, 1e-300):.0f}% in its last decade)")
    above = frequency >= reference_hz / 2
    aliased = 2 / reference_hz * _integral(frequency[above], density[above])
    slew2 = slew ** 2
    return math.sqrt(total / slew2), (_on_grid(frequency, density, offsets) + aliased) / slew2


def charge_jitter(frequency, density, current, window_s, reference_hz=REFERENCE_HZ, offsets=FREQUENCY_HZ):
    """Edge time of a switching node: the noise charge of its driver over the window of its transition.

    density is the short-circuit noise current into the node (A^2/Hz) with the node held at its crossing
    and the driver's inputs at their values there, current the driver's current at that point and window_s
    the time from the start of the transition to the crossing. White noise integrates over the window
    (variance S window / 2); slower noise moves the crossing by i window / current.
    """
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if not current or not math.isfinite(current) or not window_s > 0:
        raise NoiseError(f"current {current} A over {window_s} s cannot give a jitter")
    if len(frequency) < 4 or frequency.shape != density.shape or not np.all(density > 0):
        raise NoiseError("noise current spectrum too short, misshapen or not positive")
    white = float(np.median(density[frequency >= frequency[-1] / 10]))
    variance = white * window_s / (2 * current ** 2)
    slow = _on_grid(frequency, density, offsets) * (window_s / current) ** 2
    return math.sqrt(variance), slow + 2 * variance / reference_hz


def banerjee_db(source, pump_a=None, on_s=None, reference_hz=REFERENCE_HZ, band=BANERJEE_BAND_HZ,
                frequency=FREQUENCY_HZ):
    """Worst Banerjee figure of one source over the band: L at the PFD less 10 log10 of the edge rate."""
    density = np.asarray(source.density, float)
    inside = (frequency >= band[0] * 0.999) & (frequency <= band[1] * 1.001)
    if source.kind == "edge":
        phase = (2 * math.pi * reference_hz) ** 2 * density
    elif source.kind == "current":
        if not pump_a or pump_a <= 0:
            raise NoiseError(f"{source.name}: a pump current is needed, not {pump_a}")
        duty = 1.0 if on_s is None else on_s * reference_hz
        if not 0 < duty <= 1:
            raise NoiseError(f"{source.name}: on time {on_s} s is outside the reference period")
        phase = (2 * math.pi / pump_a) ** 2 * density * duty
    else:
        raise NoiseError(f"{source.name}: no Banerjee figure for a {source.kind} source")
    return float(np.max(10 * np.log10(phase[inside] / 2)) - 10 * math.log10(reference_hz))


# pump

UNIT_A = 12.5e-6
OFFSET_RATIO = 3 / 16
SWEEP = "dec 10 1e4 1e8"


def _bits(value, width):
    return {f"code{index}": (value >> index) & 1 for index in range(width)}


def check_state(name, current, expected):
    """Refuse a held pump state whose output current is not the one asked for (a swapped or dead state)."""
    if not 0.6 < current / expected < 1.5:
        raise NoiseError(f"noise_pump: {name} gives {current * 1e6:.1f} uA, expected about {expected * 1e6:.1f} uA")
    return current


def measure_pump(runner, code, vctrl_v):
    """Output current noise of the pump with UP on, DN on, and only the offset sink on, at one bias point.

    The bias block's share is taken out of each source and kept in its detail: it scales UP, DN and the
    offset together, so in lock, where their charges cancel, its noise cancels too.
    """
    corner = runner.corner
    states = {"pump_up": (1, 0, 0, 1.0), "pump_dn": (0, 1, 0, -1.0), "offset_sink": (0, 0, 1, -OFFSET_RATIO)}
    sources = {}
    for name, (up, dn, offset, sign) in states.items():
        params = {"vcc": corner.vcc, "vdd": corner.vdd, "vctrl_v": f"{vctrl_v:.4f}", "up": up, "dn": dn,
                  "offset": offset, **_bits(code, 6)}
        spectrum, _ = runner.noise(f"noise_{name}", "noise_pump.sp", params, "v(probe)", "vctrl", SWEEP, seeded=False)
        held = runner.operating_point.get("vctrl#branch")
        if held is None:
            raise NoiseError(f"noise_{name} printed no output current")
        current = check_state(name, held, sign * code * UNIT_A)
        bias = spectrum.share("xbias")
        own = _on_grid(spectrum.frequency, spectrum.output * (1 - bias), FREQUENCY_HZ)
        shared = _on_grid(spectrum.frequency, spectrum.output * bias, FREQUENCY_HZ)
        sources[name] = Source(name, "current", own, f"noise_{name}",
                               detail={"current_a": current, "vctrl_v": vctrl_v, "bias_density": shared,
                                       "bias_share_1mhz": float(bias[20])})
    return sources


# filter

def measure_filter(runner, band, vtune_v):
    """Noise of the filter's resistors and the oscillator's control input, referred to a current at vctrl.

    The run's input is a current at vctrl, so the input-referred density is the current that would give the
    same noise on vtune through the filter impedance (v_n at vtune over Z_t).
    """
    corner = runner.corner
    params = {"vcc": corner.vcc, "vdd": corner.vdd, "vtune_v": f"{vtune_v:.4f}",
              **{f"band{index}": (band >> index) & 1 for index in range(3)}}
    spectrum, _ = runner.noise("noise_filter", "noise_filter.sp", params, "v(vtune)", "iin", SWEEP, seeded=False)
    resistors = spectrum.share("xlpf")
    return Source("filter", "current", _on_grid(spectrum.frequency, spectrum.input, FREQUENCY_HZ), "noise_filter",
                  detail={"lpf_share_1mhz": float(resistors[20]),
                          "vtune_v_per_rthz_1mhz": math.sqrt(spectrum.output[20])})


# edge chains

@dataclass
class Stage:
    """One node of an edge's path: its name ("p,n" for a pair), how its noise is taken, and its drivers."""
    node: str
    method: str
    inputs: tuple = ()
    load: str = ""
    hold: tuple = ()


REFRX_CHAIN = [
    Stage("xrefrx.cmpinp,xrefrx.cmpinn", "balanced"),
    Stage("xrefrx.amp", "switch", ("xrefrx.cmpinp", "xrefrx.cmpinn"), "xrefrx.stage2"),
    Stage("xrefrx.stage2", "switch", ("xrefrx.amp",)),
    Stage("xrefrx.stage3", "switch", ("xrefrx.stage2",)),
    Stage("ref_pfd", "switch", ("xrefrx.stage3",)),
]
PFD_CHAINS = {
    "up": [Stage("xpfd.yup", "switch", ("ref", "xpfd.xup")), Stage("up", "switch", ("xpfd.yup",))],
    "dn": [Stage("xpfd.ydn", "switch", ("div", "xpfd.xdn")), Stage("dn", "switch", ("xpfd.ydn",))],
}
DIVIDER_CHAIN = [
    Stage("xdown.gate_p,xdown.gate_n", "balanced"),
    Stage("xdown.swing", "switch", ("xdown.gate_p", "xdown.gate_n"), "xdown.drive"),
    Stage("xdown.drive", "switch", ("xdown.swing",)),
    Stage("fo1", "switch", ("xdown.drive",), hold=("xcell2.clock_b",)),
    Stage("xretimer.clock_b", "switch", ("fo1",)),
    Stage("xretimer.slave_b", "switch", ("fo1", "xretimer.clock_b", "xretimer.master", "div_out")),
    Stage("div_out", "switch", ("xretimer.slave_b",)),
]
FORCE_OFF_OHM = 1e15
FORCE_ON_OHM = 1.0
EDGE_SWEEP = "dec 10 1e4 1e9"
EDGE_STEP_PS = 5
BALANCED_SWEEP = "dec 10 1e4 1e12"


def check_drive(node, current, slew):
    """Refuse a held crossing whose driver pushes against the edge, which a wrong forcing would give."""
    if not current or np.sign(current) != np.sign(slew):
        raise NoiseError(f"{node} held at its crossing draws {current:.3g} A, against its slew of {slew:.3g} V/s")


def _ident(node):
    return re.sub(r"\W", "_", node)


def _pair(node):
    return node.split(",") if "," in node else [node]


def _forced(chain):
    nodes = []
    for stage in chain:
        wanted = list(stage.inputs) + list(stage.hold) + ([stage.node] if stage.method == "switch" else [])
        nodes += [node for node in wanted if node not in nodes]
    return nodes


def _forcing(nodes):
    """Noiseless forcing networks: a source behind a resistor switched between open and shorted by alter."""
    lines = ["* forcing networks, open until a step shorts them"]
    for node in nodes:
        key = _ident(node)
        lines += [f"vforce_{key} force_{key} 0 dc 0 ac 1", f"rforce_{key} force_{key} {node} {FORCE_OFF_OHM} noisy=0",
                  f"hprobe_{key} probe_{key} 0 vforce_{key} 1"]
    return lines


def _crossing(wave, column, threshold, before):
    """Last crossing of a column through threshold at or before a time: time, slew (V/s) and sample index."""
    values = wave[column] if isinstance(column, str) else column
    times = wave["time"]
    above = values >= threshold
    index = np.flatnonzero(above[1:] != above[:-1]) + 1
    t0, t1, v0, v1 = times[index - 1], times[index], values[index - 1], values[index]
    when = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
    keep = when <= before
    if not keep.any():
        raise NoiseError(f"no crossing of {column if isinstance(column, str) else 'the pair'} through "
                         f"{threshold:.3f} V before {before * 1e9:.3f} ns")
    k = np.flatnonzero(keep)[-1]
    return float(when[k]), float((v1[k] - v0[k]) / (t1[k] - t0[k])), int(index[k])


def _window(wave, column, crossing_index, vdd):
    """Time from the start of a switching node's transition to its crossing."""
    times, values = wave["time"], wave[column]
    rising = values[crossing_index] > values[crossing_index - 1]
    rail = 0.0 if rising else vdd
    k = crossing_index - 1
    while k > 0 and abs(values[k] - rail) > 0.05 * vdd and (values[k] - values[k - 1]) * (1 if rising else -1) > 0:
        k -= 1
    return times[crossing_index] - times[k]


def _read_sweep(path, column):
    """Sweep variable and one column of a dc sweep written by wrdata with wr_vecnames."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
        names = [name.lower() for name in lines[0]]
        table = np.array(lines[1:], dtype=float)
    except (OSError, IndexError, ValueError) as error:
        raise NoiseError(f"{path}: cannot read the sweep ({error})") from error
    if column.lower() not in names or table.ndim != 2 or table.shape[1] != len(names) or len(table) < 10:
        raise NoiseError(f"{path}: no column {column} in a sweep of {len(table)} rows")
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: the sweep holds a value that is not finite")
    return table[:, 0], table[:, names.index(column.lower())]


def _level_at(sweep, values, target):
    """Sweep value at which a monotonic response crosses the target."""
    above = values >= target
    change = np.flatnonzero(above[1:] != above[:-1])
    if len(change) != 1:
        raise NoiseError(f"the sweep crosses {target:.3f} V {len(change)} times, not once")
    k = change[0]
    return float(sweep[k] + (target - values[k]) * (sweep[k + 1] - sweep[k]) / (values[k + 1] - values[k]))


def _wave(path, names):
    wave = read_wrdata(path)
    columns = {"time": wave.time}
    for name in names:
        columns[name] = wave.column(f"v({name})")
    return columns


def measure_chain(runner, name, fragment, params, chains, stop_ns, source, balance=(), reference_hz=REFERENCE_HZ):
    """Edge jitter of one or more paths of a block, stage by stage, from a transient and frozen operating points.

    chains maps a path name to its stages, input first; each path ends on a rising edge at its last node.
    balance holds the control lines that bring the block's input to its crossing for a balanced stage.
    Returns {path: (jitter_s, density on FREQUENCY_HZ, stages)} with each stage's share.
    """
    vdd = runner.corner.vdd
    everything = [stage for chain in chains.values() for stage in chain]
    forced = _forced(everything)
    extra = _forcing(forced)
    probes = sorted({node for stage in everything
                     for node in [*_pair(stage.node), *stage.inputs, *stage.hold, stage.load] if node})
    tripped = [stage for stage in everything if stage.load]

    # transient, with every node kept on its step grid, then the trip of each load that is not a plain
    # half-supply gate
    if fragment != "noise_pfd.sp":
        runner.seed(f"{name}_edges", fragment, params, extra)
        nodes = _node_names(runner.operating_point)
    else:
        nodes = probes
    control = ["set wr_singlescale", "set wr_vecnames", "option method=trap",
               f"tran {EDGE_STEP_PS}p {stop_ns}n 0 {EDGE_STEP_PS}p",
               f"wrdata {name}_tran.dat " + " ".join(f"v({node})" for node in probes),
               "linearize " + " ".join(f"v({node})" for node in nodes),
               f"wrdata {name}_state.dat " + " ".join(f"v({node})" for node in nodes)]
    for stage in tripped:
        key = _ident(stage.node)
        control += [f"alter rforce_{key} resistance = {FORCE_ON_OHM}", f"dc vforce_{key} 0 {vdd} 10m",
                    f"wrdata {name}_trip_{key}.dat v({stage.load})", f"alter rforce_{key} resistance = {FORCE_OFF_OHM}"]
    runner.run(f"{name}_edges", fragment, params, "\n".join(control), extra)
    wave = _wave(runner.folder / f"{name}_tran.dat", probes)

    # thresholds and operating points of the crossings, walking back from each path's last rising edge
    plan = {}
    for path, chain in chains.items():
        last = chain[-1].node
        edges = rising_edges(wave["time"], wave[last], vdd / 2)
        if not len(edges) or edges[-1] < 1e-9:
            raise NoiseError(f"{name}: no rising edge of {last} after the first nanosecond of the transient")
        before, window, after = edges[-1], None, None
        steps = []
        for stage in reversed(chain):
            if stage.method == "balanced":
                if window is None:
                    raise NoiseError(f"{name}: the balanced stage {stage.node} needs a switching stage after it")
                positive, negative = _pair(stage.node)
                when, slew, _ = _crossing(wave, wave[positive] - wave[negative], 0.0, before)
                force = {after: float(np.interp(when, wave["time"], wave[after]))}
                steps.append((stage, {"slew": slew, "time": when, "window": window, "force": force}))
            else:
                threshold = vdd / 2
                if stage.load:
                    sweep = _read_sweep(runner.folder / f"{name}_trip_{_ident(stage.node)}.dat", f"v({stage.load})")
                    threshold = _level_at(*sweep, vdd / 2)
                when, slew, index = _crossing(wave, stage.node, threshold, before)
                force = {stage.node: threshold}
                for node in stage.inputs:
                    force[node] = float(np.interp(when, wave["time"], wave[node]))

                # Hold the next node where it is too, and any other gate that the node clocks, because a gate
                # left at its trip point feeds latches a mid-rail clock and the operating point then has no
                # single solution.
                for node in ([after] if after is not None else []) + list(stage.hold):
                    force[node] = float(np.interp(when, wave["time"], wave[node]))
                window = _window(wave, stage.node, index, vdd)
                steps.append((stage, {"slew": slew, "time": when, "threshold": threshold, "force": force,
                                      "window": window}))
                after = stage.node
            before = when
        plan[path] = list(reversed(steps))

    # frozen operating points, a run each that starts from the transient's nodes at its crossing
    state = read_wrdata(runner.folder / f"{name}_state.dat")
    order, found = [], {}
    for path, steps in plan.items():
        for stage, point in steps:
            key = _ident(stage.node)
            control = []
            for node, volts in point.get("force", {}).items():
                control += [f"alter vforce_{_ident(node)} dc = {volts:.6g}",
                            f"alter rforce_{_ident(node)} resistance = {FORCE_ON_OHM}"]
            if stage.method == "switch":
                control += ["op", f"echo \"force.{key} = $&i(vforce_{key})\"",
                            f"noise v(probe_{key}) vforce_{key} {EDGE_SWEEP} 1"]
            else:
                positive, negative = _pair(stage.node)
                control += list(balance) + [f"noise v({positive},{negative}) {source} {BALANCED_SWEEP} 1"]
            order.append((path, stage, point))
            control += ["setplot noise1", "set filetype=ascii", f"write {name}_{path}_{key}.raw all"]
            start = _state_nodesets(state, point["time"], nodes)
            found.update(_values(runner.frozen(f"{name}_{path}_{key}", fragment, params, "\n".join(control),
                                                 extra + start)))

    # each stage's jitter and edge-time density, added along each path
    result = {}
    for path in plan:
        total_variance, total_density, stages = 0.0, np.zeros_like(FREQUENCY_HZ), []
        for stage_path, stage, point in order:
            if stage_path != path:
                continue
            key = _ident(stage.node)
            spectrum = read_noise(runner.folder / f"{name}_{path}_{key}.raw")
            if stage.method == "switch":
                current = found.get(f"force.{key}")
                if current is None:
                    raise NoiseError(f"{name}: no forcing current printed for {stage.node}")
                check_drive(stage.node, current, point["slew"])
                jitter, density = charge_jitter(spectrum.frequency, spectrum.output, abs(current), point["window"],
                                                reference_hz)
                point["capacitance_f"] = abs(current / point["slew"])
            else:
                jitter, density = threshold_jitter(spectrum.frequency, spectrum.output, point["slew"], point["window"],
                                                   reference_hz)
            total_variance += jitter ** 2
            total_density = total_density + density
            stages.append({"node": stage.node, "method": stage.method, "jitter_s": jitter,
                           "slew_v_per_ns": point["slew"] * 1e-9, **{k: v for k, v in point.items()
                                                                    if k in ("window", "capacitance_f", "threshold")}})
        result[path] = (math.sqrt(total_variance), total_density, stages)
    result["wave"] = wave
    return result


def measure_refrx(runner):
    params = {"vcc": runner.corner.vcc, "vdd": runner.corner.vdd}
    paths = measure_chain(runner, "refrx", "noise_refrx.sp", params, {"ref": REFRX_CHAIN}, 5.0, "vrefp")
    jitter, density, stages = paths["ref"]
    return Source("refrx", "edge", density, "refrx_noise", jitter, {"stages": stages})


def measure_pfd(runner):
    params = {"vdd": runner.corner.vdd}
    paths = measure_chain(runner, "pfd", "noise_pfd.sp", params, PFD_CHAINS, 6.0, "vref_src")
    wave = paths.pop("wave")
    jitter = math.sqrt(sum(value[0] ** 2 for value in paths.values()))
    density = sum(value[1] for value in paths.values())

    # pulse widths of the last cycle: UP spans the 0.6 ns offset and the reset, DN the reset alone
    widths = {}
    for name in ("up", "dn"):
        rises = rising_edges(wave["time"], wave[name], runner.corner.vdd / 2)
        falls = rising_edges(wave["time"], -wave[name], -runner.corner.vdd / 2)
        later = falls[falls > rises[-1]] if len(rises) else []
        if not len(later):
            raise NoiseError(f"pfd: no complete {name} pulse in the transient")
        widths[f"{name}_s"] = float(later[0] - rises[-1])
    return Source("pfd", "edge", density, "pfd_noise", jitter,
                  {**{path: value[2] for path, value in paths.items()}, **widths})


def measure_divider(runner):
    params = {"vcc": runner.corner.vcc, "vdd": runner.corner.vdd}
    vcc = runner.corner.vcc
    balance = [f"alter vfo1p dc = {vcc - 0.15}", f"alter vfo1n dc = {vcc - 0.15}"]
    paths = measure_chain(runner, "divider", "noise_divider.sp", params, {"div": DIVIDER_CHAIN}, 5.0, "vfo1p", balance)
    jitter, density, stages = paths["div"]
    return Source("divider", "edge", density, "divider_noise", jitter, {"stages": stages})


# oscillator

KICKS = 20
KICK_SPACING = 4
KICK_CHARGE_C = 5e-15
KICK_WIDTH_S = 3e-12
START_S = 2.2e-9
STEPS_PER_CYCLE = 100
FROZEN_PHASES = 8
TANK = ("osc_p", "osc_n")
HELD = ("xvco.base_p", "xvco.base_n", "half_p", "half_n", "xdiv2.master_p", "xdiv2.master_n")
TANK_FORCE_OHM = 0.2
HARMONICS = 5


def kick_times(channel_hz, kicks=KICKS, spacing=KICK_SPACING, start_s=START_S):
    """Kick centres whole cycles and a golden fraction apart.

    The phases then fill the cycle evenly for any number of kicks, and still do when the oscillator runs a
    few percent away from the channel.
    """
    period = 1 / channel_hz
    return start_s + np.arange(kicks) * (spacing + (math.sqrt(5) - 1) / 2) * period


def zero_crossings(time, values):
    """Every zero crossing of a waveform, interpolated, with its direction (+1 rising)."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    sign = values >= 0
    index = np.flatnonzero(sign[1:] != sign[:-1]) + 1
    t0, t1, v0, v1 = time[index - 1], time[index], values[index - 1], values[index]
    return t0 - v0 * (t1 - t0) / (v1 - v0), np.where(v1 > v0, 1, -1)


def isf_from_crossings(crossings, direction, kicks, charge, spacing=KICK_SPACING):
    """Phase shift per coulomb of each kick and the phase at which it lands.

    A line through the crossings of the cycles just before a kick and one through the last cycles before
    the next kick (or the end of the run) are taken at the kick; their difference is the time shift, which
    waits out most of the amplitude's recovery and so keeps its AM-to-PM share.
    """
    crossings, direction, kicks = np.asarray(crossings, float), np.asarray(direction), np.asarray(kicks, float)
    if len(crossings) < 8 or len(kicks) < 3 or not charge:
        raise NoiseError(f"{len(crossings)} crossings and {len(kicks)} kicks cannot give an ISF")
    gaps = np.diff(crossings)
    half = float(np.median(gaps))
    if np.any(gaps < 0.5 * half) or np.any(gaps > 1.5 * half) or np.any(direction[1:] == direction[:-1]):
        raise NoiseError("the crossings are not an oscillation of one steady frequency")
    count = np.arange(len(crossings))
    ends = np.append(kicks[1:], kicks[-1] + spacing * 2 * half)
    if ends[-1] > crossings[-1]:
        raise NoiseError("the run ends before the last kick has settled")

    def line(start, stop):
        pick = (crossings > start) & (crossings <= stop)
        if pick.sum() < 3:
            raise NoiseError(f"only {pick.sum()} crossings between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
        return np.polyfit(count[pick], crossings[pick], 1), count[pick], direction[pick]

    phases, shifts, residuals = [], [], []
    for kick, end in zip(kicks, ends):
        (slope, offset), before, sense = line(kick - 5 * half, kick - 0.6 * half)
        (slope_after, offset_after), after, _ = line(end - 5 * half, end - 0.6 * half)
        place = (kick - offset) / slope
        shift = (offset_after + slope_after * place) - (offset + slope * place)
        rising = before[sense > 0][-1]
        phases.append((math.pi * (place - rising)) % (2 * math.pi))
        shifts.append(-math.pi * shift / slope)
        residuals.append(np.std(crossings[(crossings > kick - 5 * half) & (crossings <= kick - 0.6 * half)]
                                - np.polyval((slope, offset), before)))
    order = np.argsort(phases)
    phase = np.array(phases)[order]
    per_coulomb = np.array(shifts)[order] / charge
    return phase, per_coulomb, float(np.max(residuals))


def fourier_fit(phase, values, harmonics=HARMONICS, points=360):
    """Periodic least-squares fit on an even grid of the cycle."""
    phase, values = np.asarray(phase, float), np.asarray(values, float)
    harmonics = min(harmonics, (len(phase) - 1) // 2)

    def basis(x):
        waves = [f(k * x) for k in range(1, harmonics + 1) for f in (np.cos, np.sin)]
        return np.column_stack([np.ones_like(x), *waves])
    coefficients, *_ = np.linalg.lstsq(basis(phase), values, rcond=None)
    grid = np.arange(points) * 2 * math.pi / points
    return grid, basis(grid) @ coefficients


def periodic_interp(phase, values, grid):
    phase, values = np.asarray(phase, float), np.asarray(values, float)
    order = np.argsort(phase)
    x = np.concatenate((phase[order] - 2 * math.pi, phase[order], phase[order] + 2 * math.pi))
    return np.interp(grid, x, np.tile(values[order], 3))


def vco_phase_density(isf_phase, per_coulomb, frozen_phase, white, slow, frequency, offsets=FREQUENCY_HZ):
    """Free-running phase noise (rad^2/Hz, one-sided) from the ISF and the tank noise at the cycle's points.

    white holds the differential noise current into the tank near the carrier (A^2/Hz) at each frozen phase,
    slow the same current's spectrum over the offsets. White noise folds down with the rms of ISF times
    noise; slower noise (flicker above each point's floor) moves the phase with their mean.
    """
    grid, h = fourier_fit(isf_phase, per_coulomb)
    noise_white = periodic_interp(frozen_phase, white, grid)
    excess = np.maximum(np.asarray(slow) - np.asarray(slow)[:, -1:], 0)
    amplitude = np.array([periodic_interp(frozen_phase, np.sqrt(excess[:, j]), grid) for j in range(excess.shape[1])])
    rate = np.mean(h ** 2 * noise_white) + np.mean(h * amplitude, axis=1) ** 2
    return _on_grid(frequency, rate / (2 * math.pi * frequency) ** 2, offsets)


def varactor_nodes(netlist, cell="vco", control="vtune"):
    """The far node of every MOS varactor slice of a cell: devices with drain and source tied, one side on the
    control net (the bulk can be anywhere)."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise NoiseError(f"{netlist}: cannot read ({error.strerror or error})") from error
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\b(.*?)^\.ends", text)
    if not body:
        raise NoiseError(f"{netlist}: no subcircuit {cell}")
    nodes = []
    for line in re.sub(r"\n\+", " ", body[1]).splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x") or "mos" not in fields[5].lower():
            continue
        drain, gate, source = (field.lower() for field in fields[1:4])
        if drain != source or control not in (drain, gate) or drain == gate:
            continue
        far = gate if drain == control else drain
        if far not in nodes:
            nodes.append(far)
    if not nodes:
        raise NoiseError(f"{netlist}: no varactor slice on {control} in {cell}")
    return nodes


def measure_varactor_bias(runner, band, vtune_v, swing_v, gain_hz_per_v, nodes):
    """Frequency noise from the varactor slices' own bias, referred to vtune and through the oscillator gain.

    Each slice tunes by the voltage from its far node to vtune. Its share of the gain is its change of
    small-signal capacitance between the two points that weigh a sinusoidal swing most (half the swing either
    side of the lock point). The noise of the shares' weighted sum gives the frequency noise.
    """
    corner = runner.corner
    params = {"vcc": corner.vcc, "vdd": corner.vdd, "vtune_v": f"{vtune_v:.4f}",
              **{f"band{index}": (band >> index) & 1 for index in range(3)}}
    keys = [_ident(node) for node in nodes]

    # slice capacitance: each far node held at AC ground through an ammeter, vtune driven
    extra = ["* capacitance probes, open for the noise run"]
    for node, key in zip(nodes, keys):
        extra += [f"rslice_{key} xvco.{node} slice_{key} {FORCE_OFF_OHM} noisy=0",
                  f"cslice_{key} slice_{key} meter_{key} 1u", f"vslice_{key} meter_{key} 0 0"]
    offsets = (-swing_v / 2, swing_v / 2)
    control = [f"alter rslice_{key} resistance = {FORCE_ON_OHM}" for key in keys]
    for index, offset in enumerate(offsets):
        control += [f"alter vtune_src dc = {vtune_v + offset:.5f}", "ac lin 1 1e6 1e6"]
        for key in keys:
            control += [f"let slice_{key} = imag(i(vslice_{key}))", f"echo \"slice.{index}.{key} = $&slice_{key}\""]
    found = _values(runner.run("varactor_cv", "noise_vco.sp", params, "\n".join(control), extra))
    slopes = []
    for key in keys:
        try:
            charge = [found[f"slice.{index}.{key}"] / (2 * math.pi * 1e6) for index in range(len(offsets))]
        except KeyError as error:
            raise NoiseError(f"varactor_cv printed no capacitance for {error}") from None
        slopes.append((charge[1] - charge[0]) / swing_v)
    slopes = np.array(slopes)
    if not slopes.sum() < 0 and not slopes.sum() > 0:
        raise NoiseError("the varactor slices show no slope of capacitance")
    weights = slopes / slopes.sum()

    # noise of the weighted sum of slice voltages
    terms = " + ".join(f"({weight:.6g}) * (v(xvco.{node}) - v(vtune))" for weight, node in zip(weights, nodes))
    spectrum, _ = runner.noise("varactor_noise", "noise_vco.sp", params, "v(slices)", "vtune_src", SWEEP,
                               extra=[f"bslices slices 0 v = {terms}"])
    volts = _on_grid(spectrum.frequency, spectrum.output, FREQUENCY_HZ)
    density = gain_hz_per_v ** 2 * volts / FREQUENCY_HZ ** 2
    return Source("varactor_bias", "phase", density, "varactor_cv, varactor_noise",
                  detail={"weights": dict(zip(nodes, np.round(weights, 4).tolist())),
                          "vtune_referred_v_per_rthz_1mhz": math.sqrt(volts[20]),
                          "bias_share_1mhz": float(spectrum.share("xbias")[20])})


def _spectrum(path):
    spectrum = read_noise(path)
    return spectrum.frequency, spectrum.output


def check_mirror(white, tolerance=0.3):
    """Refuse tank noise that differs between the two halves of the cycle, which mirror each other."""
    half = len(white) // 2
    for index in range(half):
        first, second = white[index], white[index + half]
        if abs(first / second - 1) > tolerance:
            raise NoiseError(f"the tank noise at frozen points {index} and {index + half}, half a cycle apart, "
                             f"reads {first:.3g} and {second:.3g} A^2/Hz")


def measure_vco(runner, band, vtune_v, channel_hz):
    """Oscillator phase noise from charge kicks in one transient and .noise at frozen points of its cycle."""
    corner = runner.corner
    params = {"vcc": corner.vcc, "vdd": corner.vdd, "vtune_v": f"{vtune_v:.4f}",
              **{f"band{index}": (band >> index) & 1 for index in range(3)}}
    period = 1 / channel_hz
    kicks = kick_times(channel_hz)
    stop = kicks[-1] + (KICK_SPACING + 0.5) * period * 1.05

    # one transient: start, then kicks of differential charge into the tank
    # The kicks are smooth pulses from a behavioural source, so no breakpoint lands next to a solver step.
    peak = KICK_CHARGE_C / (KICK_WIDTH_S * math.sqrt(2 * math.pi))
    terms = " + ".join(f"exp(-((time - {kick:.6e}) / {KICK_WIDTH_S:.3e}) ** 2 / 2)" for kick in kicks)
    stimulus = ["* start kick and ISF kicks", "istart osc_p 0 pulse(0 2m 20p 10p 10p 10p)",
                f"bkick osc_n osc_p i = {peak:.5e} * ({terms})"]
    # The run also keeps every node on a 20 ps grid, from which the held points start.
    step = period / STEPS_PER_CYCLE
    runner.seed("vco_isf", "noise_vco.sp", params, stimulus)
    nodes = _node_names(runner.operating_point)
    control = f"""
set wr_singlescale
set wr_vecnames
option method=trap
tran 20p {stop:.5e} 0 {step:.4e}
wrdata vco_isf.dat v(osc_p) v(osc_n) {" ".join(f"v({node})" for node in HELD)}
linearize {" ".join(f"v({node})" for node in nodes)}
wrdata vco_state.dat {" ".join(f"v({node})" for node in nodes)}
"""
    runner.run("vco_isf", "noise_vco.sp", params, control, stimulus)
    wave = read_wrdata(runner.folder / "vco_isf.dat")
    swing = wave.column("v(osc_p)") - wave.column("v(osc_n)")
    crossings, direction = zero_crossings(wave.time, swing)
    crossings, direction = crossings[crossings > START_S - 6 * period], direction[crossings > START_S - 6 * period]
    phase, per_coulomb, residual = isf_from_crossings(crossings, direction, kicks, KICK_CHARGE_C)
    frequency_run = 1 / (2 * np.median(np.diff(crossings)))
    shift_s = np.median(np.abs(per_coulomb)) * KICK_CHARGE_C / (2 * math.pi * frequency_run)
    if residual > 0.1 * shift_s:
        raise NoiseError(f"the crossings before a kick scatter by {residual * 1e15:.2f} fs, against kicks of "
                         f"{shift_s * 1e15:.1f} fs, so the oscillation had not settled")
    if abs(frequency_run / channel_hz - 1) > 0.1:
        raise NoiseError(f"the oscillator runs at {frequency_run / 1e9:.4f} GHz, not near {channel_hz / 1e9:.4f} GHz")

    # the cycle's points, from the last cycle before the first kick
    rising = crossings[(direction > 0) & (crossings < kicks[0] - period)][-1]
    frozen = np.arange(FROZEN_PHASES) * 2 * math.pi / FROZEN_PHASES
    times = rising + frozen / (2 * math.pi * frequency_run)
    levels = {node: np.interp(times, wave.time, wave.column(f"v({node})")) for node in TANK + HELD}
    cycle = (wave.time >= rising) & (wave.time < rising + 1 / frequency_run)
    swing_v = float(np.ptp(wave.column("v(osc_p)")[cycle]) / 2)

    # noise current into the held tank at each point
    # The core's bases and the divide-by-2's clock come through coupling capacitors, so at DC they would sit
    # at their bias whatever the tank holds, and the divider's latches would have no single solution. The
    # bases and the divider's outputs and master are held where the transient has them.
    extra = _forcing(TANK + HELD) + ["bprobe probe 0 v = 0.5 * (i(vforce_osc_p) - i(vforce_osc_n))"]
    # The tank's two halves mirror each other half a cycle apart, so the first half is held and mirrored,
    # and the point half a cycle after the first checks it.
    # Each point is a run of its own that starts from the transient's nodes there, so its operating point
    # converges at once.
    held = FROZEN_PHASES // 2 + 1
    state = read_wrdata(runner.folder / "vco_state.dat")
    for index in range(held):
        start = _state_nodesets(state, times[index], nodes)
        control = []
        for node in TANK + HELD:
            control += [f"alter vforce_{_ident(node)} dc = {levels[node][index]:.6f}",
                        f"alter rforce_{_ident(node)} resistance = {TANK_FORCE_OHM if node in TANK else FORCE_ON_OHM}"]

        # The carrier gets a sweep of its own: after a sweep up from 10 kHz the kit's varactor model gives
        # up to 300 times its noise at some points near the carrier.
        carrier = f"lin 3 {0.95 * frequency_run:.5e} {1.05 * frequency_run:.5e}"
        for part, (sweep, plot) in enumerate([(SWEEP, 1), (carrier, 3)]):
            control += [f"noise v(probe) vforce_osc_p {sweep} 1", f"setplot noise{plot}", "set filetype=ascii",
                        f"write vco_frozen_{index}_{part}.raw all"]
        runner.frozen(f"vco_frozen_{index}", "noise_vco.sp", params, "\n".join(control), extra + start)
    white, slow = [], []
    for index in range(held):
        slow.append(_on_grid(*_spectrum(runner.folder / f"vco_frozen_{index}_0.raw"), FREQUENCY_HZ))
        white.append(float(np.median(_spectrum(runner.folder / f"vco_frozen_{index}_1.raw")[1])))
    check_mirror([white[0], white[-1]])
    white, slow = (white[:-1] * 2), (slow[:-1] * 2)
    density = vco_phase_density(phase, per_coulomb, frozen, np.array(white), np.array(slow), FREQUENCY_HZ)
    grid, h = fourier_fit(phase, per_coulomb)
    isf = Isf(phase, per_coulomb, float(np.sqrt(np.mean(h ** 2))), float(np.mean(h)), residual, "vco_isf")
    return Source("vco", "phase", density, "vco_isf, vco_frozen",
                  detail={"frequency_hz": frequency_run, "white_a2_per_hz": white, "isf": isf, "swing_v": swing_v})


# all sources at a corner

def measure(corner, code, band, vtune, gain_hz_per_v, folder=None, channel_hz=8.2e9, oscillator=True):
    """Every device noise source of the loop at one corner, on FREQUENCY_HZ.

    With oscillator false the oscillator is left out (vco_dbc and isf None), for a corner that needs only
    the in-band sources.
    """
    runner = Runner(corner, folder)
    runner.solve_bias()

    def in_band(own):
        found = dict(measure_pump(own, code, vtune))
        found["filter"] = measure_filter(own, band, vtune)
        found["refrx"] = measure_refrx(own)
        found["pfd"] = measure_pfd(own)
        return found

    def tank_and_varactors(own):
        tank = measure_vco(own, band, vtune, channel_hz)
        varactors = measure_varactor_bias(own, band, vtune, tank.detail["swing_v"], gain_hz_per_v,
                                          varactor_nodes(corner.netlist))
        return tank, varactors

    # run the block groups side by side, each with a runner of its own
    parts = [(in_band, runner), (measure_divider, runner.sibling())]
    if oscillator:
        parts.append((tank_and_varactors, runner.sibling()))
    with ThreadPoolExecutor(max_workers=len(parts)) as pool:
        jobs = [pool.submit(part, own) for part, own in parts]
        results = [job.result() for job in jobs]
    cpu_s = sum(own.cpu_s for _, own in parts)
    sources = {**results[0], "divider": results[1]}
    if not oscillator:
        print(f"noise: {cpu_s:.0f} s of ngspice CPU at {corner.name}, oscillator not simulated", flush=True)
        return Noise(corner.name, FREQUENCY_HZ.copy(), sources, None, None, cpu_s=cpu_s)

    # oscillator: tank noise through the ISF, and its varactors' own bias through the gain
    tank, varactors = results[2]
    total = tank.density + varactors.density
    sources["vco"] = Source("vco", "phase", total, f"{tank.run}, {varactors.run}",
                            detail={"tank": tank.density, "varactor_bias": varactors.density, **tank.detail,
                                    "weights": varactors.detail["weights"]})
    print(f"noise: {cpu_s:.0f} s of ngspice CPU at {corner.name}", flush=True)
    return Noise(corner.name, FREQUENCY_HZ.copy(), sources, 10 * np.log10(total / 2), tank.detail["isf"],
                 cpu_s=cpu_s)


def figures(noise, pump_a, band=BANERJEE_BAND_HZ):
    """Banerjee figure of each in-band source against its allocation, worst over the band.

    UP and DN are on for the widths of the PFD run (the divider 0.6 ns late), the offset sink all the time.
    """
    widths = noise.sources["pfd"].detail
    rows = {}
    for name, allocation in [*ALLOCATION_DB.items(), ("pump_dn", None)]:
        on_s = {"pump_up": widths["up_s"], "pump_dn": widths["dn_s"]}.get(name)
        rows[name] = (banerjee_db(noise.sources[name], pump_a, on_s, band=band), allocation)
    return rows


# command-line use while designing
# Run alone as a command bench of signoff (python3 tools/noise.py), which gives the corner's environment.

def _corner():
    from tools.loopruns import Corner
    return Corner.from_environment()


if __name__ == "__main__":
    from model.trim import trim_code
    corner = _corner()
    band = int(os.environ.get("NOISE_BAND", {"slow": 5}.get(corner.name, 3)))
    vtune = float(os.environ.get("NOISE_VTUNE", corner.vcc / 2))
    # The oscillator bench's band 3 gain at vmid stands in when no gain is given (README results table).
    gain = float(os.environ.get("NOISE_GAIN", {"tt": 225e6, "slow": 199e6, "fast": 249e6}.get(corner.name, 225e6)))
    channel = float(os.environ.get("NOISE_CHANNEL", 8.2e9))
    code = int(os.environ.get("NOISE_CODE", trim_code(gain, channel / REFERENCE_HZ)))
    print(f"noise: corner {corner.name}, band {band}, vtune {vtune:.3f} V, gain {gain / 1e6:.0f} MHz/V, code {code}")
    noise = measure(corner, code, band, vtune, gain, Path(corner.folder) / "noise", channel)
    pump_a = abs(noise.sources["pump_up"].detail["current_a"])
    print(f"# device noise at {corner.name}, schematic: {noise.note}")
    print("# Banerjee figure of each source, worst from 10 kHz to 3 MHz, then at 1 MHz")
    for name, (figure, allocation) in figures(noise, pump_a).items():
        print(f"bfm_{name}_db = {figure:.2f}" + (f"   # allocation {allocation} dB" if allocation else ""))
    for name, (figure, _) in figures(noise, pump_a, (1e6, 1e6)).items():
        print(f"bfm_{name}_1mhz_db = {figure:.2f}")
    for name in ("refrx", "pfd", "divider"):
        print(f"jitter_{name}_fs = {noise.sources[name].jitter_s * 1e15:.1f}")
    for name in ("pump_up", "pump_dn", "offset_sink", "filter"):
        print(f"{name}_pa_1mhz = {math.sqrt(noise.sources[name].density[20]) * 1e12:.2f}")
    vco = noise.sources["vco"].detail
    print(f"vco_dbc_1mhz = {noise.vco_dbc[20]:.2f}")
    print(f"vco_tank_dbc_1mhz = {10 * math.log10(vco['tank'][20] / 2):.2f}")
    print(f"vco_varactor_dbc_1mhz = {10 * math.log10(vco['varactor_bias'][20] / 2):.2f}")
    print(f"vco_hz = {vco['frequency_hz']:.6g}")
    print(f"isf_rms_per_pc = {noise.isf.rms * 1e-12:.4g}")
    print(f"isf_dc_ratio = {noise.isf.dc / noise.isf.rms:.4g}")
    print(f"noise_cpu_s = {noise.cpu_s:.0f}")
