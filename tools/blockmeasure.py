"""Block runs behind the loop model"""

import os
import re
import subprocess
import threading
import time
from concurrent.futures import Future, ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tools import simulator
from tools.waveform import WaveformError, read_wrdata, rising_edges

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "loop"
LEVELS = ["mmd.spice", "synth.spice"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FAILURE = re.compile(r"^\s*(Error|ERROR)\b|failed!|cannot|not found|[Tt]imestep too small|aborted", re.M)

# Each tuning point starts from the operating point and is measured once the swing has built up: a step
# of vtune within a run moves the varactor gate bias, which then creeps for more than 5 ns.
# The swing has settled 1 ns after the kick, and the frequency from 1.0 to 1.8 ns reads within 0.5 MHz of
# the one from 2 to 3 ns (band 4 at typical), with the gain between the taps within 0.2%.
TUNING_NS = 1.8
TUNING_MEASURE_NS = 0.8
SHUNT_OHM = 1e10


class MeasureError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    vcc: float
    temp: float
    header: str
    netlist: str
    folder: str

    @classmethod
    def from_environment(cls):
        return cls(*simulator.corner_settings(MeasureError))

    @property
    def taps(self):
        """vlo, vmid and vhi as the bias block makes them."""
        return self.vcc / 2 - 0.3, self.vcc / 2, self.vcc / 2 + 0.3

    @property
    def window(self):
        return 0.6, self.vcc - 0.6


def printed(log):
    """Printed 'name = number' pairs of an ngspice log."""
    return {key: float(value) for key, value in re.findall(rf"^(\w[\w.]*)\s*=\s*({NUMBER})\s*$", log, re.M)}


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


class Runner:
    """ngspice runs of the corner's header and cells, with their CPU time kept."""

    def __init__(self, corner, tag="loop"):
        self.corner = corner
        self.tag = tag
        self.folder = Path(corner.folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cpu_s = 0.0
        self.guard = threading.Lock()
        init = self.folder / ".spiceinit"
        if not init.exists():
            pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
            osdi = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
            lines = ["set num_threads=1"] + [f"osdi '{pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}'" for name in osdi]
            init.write_text("\n".join(lines) + "\n")

    def run(self, name, params, circuit, control, timeout=1800):
        deck = self.folder / f"{name}.sp"
        text = [f"* {name}", f".include {self.corner.header}", f".include {self.corner.netlist}"]
        text += [f".include {ROOT / 'blocks' / level}" for level in LEVELS]
        text += [f".param {key}={value}" for key, value in params.items()]
        text += [(DECKS / part).read_text() if part.endswith(".sp") else part for part in circuit]
        text += [".control", "set num_threads=1", "option method=trap", control.strip(), "rusage cputime", ".endc",
                 ".end", ""]
        deck.write_text("\n".join(text))
        print(f"{self.tag}: running {name}", flush=True)
        started = time.time()
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True,
                                    text=True, timeout=timeout)
        except subprocess.TimeoutExpired as error:
            raise MeasureError(f"ngspice timed out on {name}") from error
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        cpu = re.findall(rf"Total (?:analysis|elapsed) time \(seconds\) = ({NUMBER})", log)
        used = float(cpu[-1]) if cpu else time.time() - started
        with self.guard:
            self.cpu_s += used
        print(f"{self.tag}: {name} done, {used:.1f} s", flush=True)
        if result.returncode != 0 or FAILURE.search(log):
            raise MeasureError(f"ngspice failed on {name}, see {deck.with_suffix('.log')}")
        return log


def frequency(path, column="osc", skip_s=(TUNING_NS - TUNING_MEASURE_NS) * 1e-9):
    """Mean frequency of a column's rising zero crossings after skip_s."""
    try:
        wave = read_wrdata(path)
        edges = rising_edges(wave.time, wave.column(column), 0.0, hysteresis=0.02)
    except WaveformError as error:
        raise MeasureError(str(error)) from error
    edges = edges[edges > skip_s]
    if len(edges) < 5:
        raise MeasureError(f"{path}: only {len(edges)} cycles of {column} after {skip_s * 1e9:.2f} ns")
    return (len(edges) - 1) / (edges[-1] - edges[0])


class Tuning:
    """Oscillator frequency by band and control voltage, each point simulated once."""

    def __init__(self, runner):
        self.runner = runner
        self.points = {}
        self.pending = {}
        self.guard = threading.Lock()

    def __call__(self, band, vtune):
        # A point asked for from two threads at once is simulated once, by the first.
        key = (band, round(vtune, 4))
        with self.guard:
            if key in self.points:
                return self.points[key]
            waiting = key in self.pending
            if not waiting:
                self.pending[key] = Future()
            promise = self.pending[key]
        if waiting:
            return promise.result()
        try:
            name = f"tuning_b{band}_{vtune:.3f}".replace(".", "p")
            params = {f"band{index}": bit for index, bit in enumerate(bits(band, 3))}
            params["vtune"] = f"{vtune:.4f}"
            control = f"""
set wr_singlescale
set wr_vecnames
option method=trap
tran 1p {TUNING_NS}n 0 2.4p
let osc = v(osc_p) - v(osc_n)
wrdata {name}.dat osc
"""
            self.runner.run(name, params, ["tuning.sp"], control)
            value = frequency(self.runner.folder / f"{name}.dat")
        except BaseException as error:
            promise.set_exception(error)
            with self.guard:
                del self.pending[key]
            raise
        with self.guard:
            self.points[key] = value
            del self.pending[key]
        promise.set_result(value)
        return value

    def curve(self, band, volts):
        """The band's frequencies at the given voltages, the ones not yet simulated side by side."""
        volts = sorted(volts)
        with ThreadPoolExecutor(max_workers=len(volts) or 1) as pool:
            freqs = list(pool.map(lambda v: self(band, v), volts))
        return np.array(volts), np.array(freqs)


def run_settled(runner, name, params, deck, control):
    """A run of a deck that starts from its nodeset, and once more without it if that fails.

    The bandgap's operating point is fragile: at slow a nodeset near its working point is what converges
    for some decks and control voltages, and what fails for others.
    """
    text = (DECKS / deck).read_text()
    try:
        return runner.run(name, params, [text], control)
    except MeasureError:
        bare = "\n".join(line for line in text.splitlines() if not line.startswith(".nodeset"))
        if bare == text:
            raise
        print(f"{runner.tag}: {name} again without its nodeset", flush=True)
        return runner.run(name, params, [bare], control)


@dataclass
class Impedance:
    hertz: np.ndarray
    z_ctrl: np.ndarray
    z_tune: np.ndarray
    vtune_leak_a: float
    run: str
    passive_ctrl: np.ndarray
    passive_tune: np.ndarray
    pump_conductance_s: float


def impedance(runner, band, vtune, pump, points_per_decade=40):
    """AC run of lpf with the oscillator on vtune, and the held pump's load on vctrl added in parallel.

    pump is the (hertz, admittance) of pump_load. Its capacitance moves by under 5% over the window, so one
    run at vmid serves every lock voltage.

    The oscillator is biased as in standby (rf_en low), so its operating point gives the standby leakage
    into vtune too. The varactors see the same dc with rf_en high, because their gates hang on the bias
    block's taps in both states.
    """
    params = {f"band{index}": bit for index, bit in enumerate(bits(band, 3))}
    params.update({"rf": 0, "vset": f"{vtune:.5f}"})
    name = f"filter_b{band}_{vtune:.3f}".replace(".", "p")
    # The ac run keeps its operating point as plot op1, which gives the leakage without a second solve.
    control = f"""
option keepopinfo
ac dec {points_per_decade} 1k 10g
setplot op1
let leak = i(vleak) - v(vtune_osc) / {SHUNT_OHM}
echo "filter.vtune_leak = $&leak"
setplot ac1
set wr_singlescale
set wr_vecnames
wrdata {name}.dat real(v(vctrl)) imag(v(vctrl)) real(v(vtune)) imag(v(vtune))
"""
    found = printed(run_settled(runner, name, params, "filter_ac.sp", control))
    if "filter.vtune_leak" not in found:
        raise MeasureError(f"{name} printed no vtune current")
    hertz, z_ctrl, z_tune = read_ac(runner.folder / f"{name}.dat")
    load_hertz, load = pump
    if load_hertz.shape != hertz.shape or np.any(np.abs(load_hertz / hertz - 1) > 1e-9):
        raise MeasureError("the pump and filter runs have different frequencies")

    # The pump's admittance adds at vctrl and leaves the ratio of vtune to vctrl as it is.
    whole = 1 / (1 / z_ctrl + load)

    # Give the passive network the pump as its capacitance at 1 MHz. The dump follower makes the held
    # pump's conductance negative above about 10 MHz (-46 uS at 100 MHz at fast) and its capacitance rise
    # by a third towards 100 MHz, which no network of resistors and capacitors can fit; the linear loop
    # takes the whole impedance.
    passive = with_capacitance(hertz, z_ctrl, load)
    top = int(np.argmin(np.abs(hertz - 1e8)))
    return Impedance(hertz, whole, z_tune * whole / z_ctrl, found["filter.vtune_leak"], f"{name} and pump_load at vmid",
                     passive, z_tune * passive / z_ctrl, float(load[top].real))


def with_capacitance(hertz, z_ctrl, load, at_hz=1e6):
    """z_ctrl with the capacitance that the admittance load shows at at_hz in parallel."""
    hertz = np.asarray(hertz, dtype=float)
    load = np.asarray(load, dtype=complex)
    if hertz.shape != load.shape or not np.all(np.isfinite(load)) or not hertz[0] <= at_hz <= hertz[-1]:
        raise MeasureError(f"no admittance at {at_hz:.3g} Hz to take a capacitance from")
    near = int(np.argmin(np.abs(hertz - at_hz)))
    capacitance = load[near].imag / (2 * np.pi * hertz[near])
    if not capacitance > 0:
        raise MeasureError(f"the load is not capacitive at {hertz[near]:.3g} Hz ({capacitance:.3g} F)")
    return 1 / (1 / np.asarray(z_ctrl, dtype=complex) + 2j * np.pi * hertz * capacitance)


def pump_load(runner, vtune, preset, points_per_decade=40):
    """Admittance of the held pump at vctrl, less the run's own shunt."""
    params = {"vset": f"{vtune:.5f}", "preset0": preset & 1, "preset1": preset >> 1}
    name = f"pump_load_{vtune:.3f}_p{preset}".replace(".", "p")
    control = f"""
ac dec {points_per_decade} 1k 10g
set wr_singlescale
set wr_vecnames
wrdata {name}.dat real(v(vctrl)) imag(v(vctrl)) real(v(vctrl)) imag(v(vctrl))
"""
    run_settled(runner, name, params, "pump_ac.sp", control)
    hertz, z_pump, _ = read_ac(runner.folder / f"{name}.dat")
    return hertz, 1 / z_pump - 1 / SHUNT_OHM


def tap_resistance(runner, vmid, held):
    """Source impedance of the vmid preset, from the admittance it adds to the held pump at low frequency.

    vctrl is held at the tap's nominal level, so next to no dc flows through the preset. held is the
    pump_load run at vmid with the preset off.
    """
    hertz, held = held
    _, preset = pump_load(runner, vmid, 2)
    low = (hertz >= 1e4) & (hertz <= 1e5)
    conductance = float(np.median((preset[low] - held[low]).real))
    if not conductance > 0:
        raise MeasureError("the preset adds no conductance at vctrl")
    return 1 / conductance


def read_ac(path):
    """Frequency and the two complex voltages of an ac wrdata file."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror or error})") from error
    if len(lines) < 3:
        raise MeasureError(f"{path}: too few rows")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: not a number ({error})") from error
    if data.ndim != 2 or data.shape[1] != 5 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: expected 5 finite columns of frequency and two complex voltages")
    hertz = data[:, 0]
    return hertz, data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]
