"""Runs behind the lock bench"""

import math
import os
import re
import shutil
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from tools import simulator
from tools.mash import modulus, sequence
from tools.waveform import WaveformError, falling_edges, read_wrdata, rising_edges

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
REFERENCE_HZ = 312.5e6
LPF_C1_NODE = "zero"
LEVELS = ["mmd.spice", "synth.spice"]
BIAS_NETS = ("vbg", "vbn", "vbn_rf", "iref", "vlo", "vmid", "vhi", "vvar0", "vvar1", "vvar2", "vvar3", "ref_pfd")
BENCH_INIT = ["set num_threads=1"]

# nets inside synth that the seed decks have at their top level, and synth's ports, named alike outside
SYNTH_NETS = ("vbg", "vbn", "vbn_rf", "iref", "vlo", "vmid", "vhi", "vvar0", "vvar1", "vvar2", "vvar3", "ref_pfd",
              "up", "dn", "vctrl")
RF_NETS = ("osc_p", "osc_n", "d2_p", "d2_n", "vbn_rf")
SYNTH_PORTS = ("div_clk", "strobe", "out_p", "out_n")
SEED_CHOICES = ("held", "parts", "loop")
CYCLES_SAVED = ("v(div_clk)", "v(strobe)", "v(p0)", "v(p1)", "v(p2)", "v(xsynth.ref_pfd)", "v(xsynth.osc_p)",
                "v(xsynth.osc_n)", "v(vtune)", "i(vvcc)", "i(vvdd)", "v(ref_src_p)", "v(hold)")
RF_BLOCKS = ("xbias", "xvco", "xcoil", "xoutbuf", "xdiv2", "xmmd")
# the settling deck also holds the logic's clock input, which is outside synth
SYNTH_BLOCKS = RF_BLOCKS + ("xrefrx", "xpfd", "xpump", "xlpf")
OPERATING_POINT_FAILED = re.compile(r"Transient solution failed|initial timepoint|Transient op failed")
FAILURE = re.compile(r"^\s*(Error|ERROR)\b|failed!|cannot|not found|[Tt]imestep too small|aborted|Unable to open|"
                     r"mismatched XSPICE/co-simulator", re.M)

# The divider loads the word on p0..p2 at each strobe for the period that starts at its next edge, and the
# modulator clocked by that strobe gives the word for the strobe after, so a word waits one strobe.
STROBE_PIPELINE = 1
MASH_RESET_S = 1.05e-9

# The correction must land within this ratio of the model's own over the ten cycles.
CORRECTION_RATIO = (2 / 3, 3 / 2)

# ngspice processes of the bench at once, each on one thread
SLOTS = 3

# A fit point this close to a point the band search measured on the same band takes that point.
SHARED_POINT_V = 0.015

# fallback option each seed file is first solved with, by its index in the simulator's list
# With the RF group off its CML tails float, and the RF seed's plain Newton failed at typical and slow
# only after about 230 s of stepping and transient op, where gmin at 1e-11 converges in 9 s.
FIRST_OPTION = {"seed_rf.sp": 1}

SETTLE_HEAD = "settle_head.dat"
SETTLE_SAVED = ("v(ref_pfd)", "v(div_clk)", "v(vtune)", "v(vctrl)", f"v(xlpf.{LPF_C1_NODE})", "v(m2)", "v(m1)", "v(m0)",
                "v(hold)")

# cycles of the phase mean that a reference step is measured from
STEP_MEAN_CYCLES = 64
# A pause lands just after a rising edge of the reference source and before the receiver moves, where the
# settling run takes its longest steps.
QUIET_AFTER_S = 0.25e-9


class RunError(RuntimeError):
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
        return cls(*simulator.corner_settings(RunError))


def values(log):
    """Printed 'name = number' pairs of an ngspice log, in order."""
    return [(key, float(value)) for key, value in re.findall(rf"^(\w[\w.]*)\s*=\s*({NUMBER})\s*$", log, re.M)]


def node_voltages(log):
    """Node voltages that 'print all' gives after an operating point, device-internal nodes left out."""
    found = re.findall(rf"^([A-Za-z_][\w.]*) = ({NUMBER})\s*$", log, re.M)
    return {name: float(value) for name, value in found if not re.match(r"^[nq]\.", name)}


def nodeset_lines(voltages, per_line=6, card=".nodeset"):
    """.nodeset cards for the given node voltages, or .ic cards that hold them while the operating point is found."""
    if card not in (".nodeset", ".ic"):
        raise RunError(f"{card} is neither .nodeset nor .ic")
    if not voltages:
        raise RunError("no node voltages to seed the operating point with")
    items = [f"v({name})={value:.7g}" for name, value in sorted(voltages.items())]
    return [f"{card} " + " ".join(items[index:index + per_line]) for index in range(0, len(items), per_line)]


def spiceinit(folder, environment=None):
    """Write signoff's ngspice start-up file into the run folder with the bench's own lines appended."""
    environment = os.environ if environment is None else environment
    source = environment.get("SPICE_USERINIT_DIR")
    if not source:
        raise RunError("SPICE_USERINIT_DIR is unset, so signoff's .spiceinit cannot be found")
    path = Path(source) / ".spiceinit"
    try:
        lines = path.read_text().rstrip("\n").split("\n")
    except OSError as error:
        raise RunError(f"{path}: cannot read ({error.strerror or error})") from error
    if not any(line.startswith("osdi ") for line in lines):
        raise RunError(f"{path} loads no OSDI model, so it is not signoff's start-up file")
    target = Path(folder) / ".spiceinit"
    target.write_text("\n".join(lines + BENCH_INIT) + "\n")
    return target


def frequency(path, column, skip_s):
    """Mean frequency of a column's rising zero crossings after skip_s."""
    wave = read_wrdata(path)
    edges = rising_edges(wave.time, wave.column(column), 0.0, hysteresis=0.02)
    edges = edges[edges > skip_s]
    if len(edges) < 5:
        raise RunError(f"{path}: only {len(edges)} cycles of {column} after {skip_s * 1e9:.1f} ns")
    return (len(edges) - 1) / (edges[-1] - edges[0])


# tuning curve

def check_curve(curve):
    """Return the curve as arrays, refusing one that is short, not finite or not rising."""
    try:
        volts, hertz = (np.asarray(part, dtype=float) for part in curve)
    except (TypeError, ValueError) as error:
        raise RunError(f"tuning curve cannot be read ({error})") from error
    if volts.ndim != 1 or volts.shape != hertz.shape or len(volts) < 2:
        raise RunError("a tuning curve needs two or more points of volts and hertz")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(hertz))):
        raise RunError("tuning curve holds a value that is not finite")
    if np.any(np.diff(volts) <= 0):
        raise RunError("tuning curve volts do not rise")
    if np.any(np.diff(hertz) <= 0):
        raise RunError(f"the band does not tune upwards: {np.round(hertz / 1e9, 4)} GHz")
    return volts, hertz


def _inside(hertz, target_hz):
    if not hertz[0] <= target_hz <= hertz[-1]:
        raise RunError(f"{target_hz / 1e9:.4f} GHz is outside the curve, "
                       f"{hertz[0] / 1e9:.4f} to {hertz[-1] / 1e9:.4f} GHz")


def lock_voltage(curve, target_hz):
    """Control voltage at which the tuning curve reaches the target."""
    volts, hertz = check_curve(curve)
    _inside(hertz, target_hz)
    return float(np.interp(target_hz, hertz, volts))


def gain_near(curve, target_hz):
    """Slope of the tuning curve, in Hz/V, between the two points around the target."""
    volts, hertz = check_curve(curve)
    _inside(hertz, target_hz)
    index = int(np.clip(np.searchsorted(hertz, target_hz), 1, len(hertz) - 1))
    return float((hertz[index] - hertz[index - 1]) / (volts[index] - volts[index - 1]))


def pick_band(frequency_at_vmid, channel_hz, frequency_at_tap=None):
    """Band search as the logic does it, from model/bandsearch.py, with every frequency it asks for.

    frequency_at_tap(band, side) gives the band at vhi (side +1) or vlo (side -1) for the neighbour check.
    Without it the check keeps the band nearer the channel at vmid.
    """
    from model import bandsearch

    measured = {}

    def measure(band):
        if band not in measured:
            hertz = float(frequency_at_vmid(band))
            if not (math.isfinite(hertz) and hertz > 0):
                raise RunError(f"band {band} gives {hertz} Hz at vmid")
            measured[band] = hertz
        return measured[band]

    def tap(band, side):
        hertz = float(frequency_at_tap(band, side))
        if not (math.isfinite(hertz) and hertz > 0):
            raise RunError(f"band {band} gives {hertz} Hz at its {'upper' if side > 0 else 'lower'} tap")
        return hertz

    try:
        band = bandsearch.search(measure, channel_hz, tap if frequency_at_tap else None)
    except bandsearch.SearchError as error:
        raise RunError(f"band search: {error}") from None

    # A search over bands that fall with the code ends on a wrong band, so refuse it.
    order = sorted(measured)
    if np.any(np.diff([measured[b] for b in order]) <= 0):
        listed = ", ".join(f"{b}: {measured[b] / 1e9:.4f}" for b in order)
        raise RunError(f"band frequencies at vmid do not rise with the code ({listed} GHz)")
    return band, measured


# reference placement

@dataclass
class Placement:
    source_s: float
    ref_delay_s: float
    release_s: float


def receiver_delay(source_edges, receiver_edges, count=4):
    """Median delay from a source edge to the receiver edge after it, over the last count pairs."""
    source = np.asarray(source_edges, dtype=float)
    received = np.asarray(receiver_edges, dtype=float)
    if not len(source) or not len(received):
        raise RunError(f"{len(source)} source and {len(received)} receiver edges, both are needed")
    preceding = np.searchsorted(source, received) - 1
    usable = preceding >= 0
    if not usable.any():
        raise RunError("no receiver edge follows a source edge")
    delays = (received - source[np.maximum(preceding, 0)])[usable][-count:]
    period = 1 / REFERENCE_HZ
    if np.any(delays <= 0) or np.any(delays >= period):
        raise RunError(f"receiver delays {np.round(delays * 1e9, 3)} ns are not within one period")
    return float(np.median(delays))


def place_reference(divider_edge_s, offset_s, error_s, delay_s, period_s=1 / REFERENCE_HZ, previous_edge_s=None):
    """Source edge and release that put a received reference edge offset + error ahead of a divider edge.

    The loop is released half a period before that reference edge, which must come after the divider
    edge before the target, or the PFD would first pair that one and start with a long DN pulse.
    """
    for name, value in (("divider edge", divider_edge_s), ("offset", offset_s), ("error", error_s),
                        ("delay", delay_s)):
        if value is None or not math.isfinite(value):
            raise RunError(f"{name} {value} is not a number")
    if not delay_s > 0:
        raise RunError(f"receiver delay {delay_s} s is not positive")
    source = divider_edge_s - (offset_s + error_s) - delay_s
    ref_delay = source - period_s * math.floor(source / period_s)

    # The source's first edge must come after time zero, because its start-up ramp begins there.
    if ref_delay < 0.05e-9:
        ref_delay += period_s
    release = source - period_s / 2
    if not release > 0:
        raise RunError(f"a reference edge at {source * 1e9:.3f} ns leaves no time to release the loop")
    if previous_edge_s is not None and not release > previous_edge_s:
        raise RunError(f"the loop would be released at {release * 1e9:.3f} ns, before the divider edge at "
                       f"{previous_edge_s * 1e9:.3f} ns that comes ahead of the target")
    return Placement(source, ref_delay, release)


# settling run

@dataclass
class Settled:
    waveform: Path
    vctrl: float
    vtune: float
    vfilter: float
    release_ns: float


# transistor run

@dataclass
class Cycles:
    counts: list
    moduli: list
    count_errors: int
    correction_mv: float
    power_mw: float
    start_s: float
    reference_s: list = field(default_factory=list)
    vtune_v: list = field(default_factory=list)
    phase_ns: list = field(default_factory=list)
    margin_ns: float | None = None
    waveform: Path | None = None
    divider_s: list = field(default_factory=list)
    clocks: list = field(default_factory=list)


@dataclass
class Paused:
    name: str
    process: subprocess.Popen
    log: object
    log_path: Path
    started: float
    done: bool = False
    resumed: bool = False
    guard: threading.Lock = field(default_factory=threading.Lock)


@dataclass
class Settling:
    paused: Paused
    head: Path
    length_ns: float
    release_ns: float
    ref_delay_ns: float
    pause_ns: float
    steps: list = field(default_factory=list)
    shift_s: float = 0.0


@dataclass
class Warm:
    paused: Paused
    divider: np.ndarray
    strobe: np.ndarray
    strobe_s: float
    receiver_s: float
    pause_s: float
    length_ns: float


def quiet_time(near_s, ref_delay_s, period_s=1 / REFERENCE_HZ, after_s=QUIET_AFTER_S):
    """The first time from near_s on that lies after_s past a rising edge of the reference source."""
    if not 0 < after_s < period_s:
        raise RunError(f"a pause {after_s} s after the reference edge is outside its period")
    cycles = np.ceil((near_s - ref_delay_s - after_s) / period_s - 1e-9)
    return ref_delay_s + max(cycles, 0) * period_s + after_s


def run_counted(command, folder, log_path, timeout):
    """Exit code and own CPU seconds of one command, refused when it runs past timeout seconds."""
    returncode, cpu, expired = simulator.run_counted(command, folder, log_path, timeout)
    if expired:
        raise RunError(f"{command[-1]} ran past {timeout} s and was stopped")
    return returncode, cpu


def named_params(params, text):
    """The parameters that a deck's brace expressions name."""
    words = set(re.findall(r"[A-Za-z_]\w*", " ".join(re.findall(r"\{([^}]*)\}", text))))
    return {key: value for key, value in params.items() if key in words}


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def cosim_model(name, image, nint, frac, delay_s):
    """A d_cosim model line for the MASH image with its delay set, because ngspice defaults it to 1 ns.

    ngspice lowercases model lines, quoted strings too, so the image must be named in lower case, as the
    copy beside the decks is (Runner.image).
    """
    if not delay_s > 0:
        raise RunError(f"co-simulation delay {delay_s} s is not positive")
    if str(image) != str(image).lower():
        raise RunError(f"co-simulation image {image} has capitals, which ngspice's model line would lose")
    return (f'.model {name} d_cosim(simulation="ivlng" delay={delay_s * 1e12:.1f}p'
            f' sim_args=["{image}" "+nint={nint}" "+frac={frac}"])')


class Runner:
    def __init__(self, corner, decks, rtl, environment=None):
        self.corner = corner
        self.decks = Path(decks)
        self.rtl = Path(rtl)
        self.folder = Path(corner.folder)
        self.measured = {}
        self.seeds = {}
        self.solved = {}
        self.solving = {}
        self.solving_guard = threading.Lock()
        self.image_guard = threading.Lock()
        self.first_option = dict(FIRST_OPTION)
        self.seeded = None
        self.cpu_s = 0.0
        self.slots = threading.BoundedSemaphore(SLOTS)
        self.folder.mkdir(parents=True, exist_ok=True)
        spiceinit(self.folder, environment)

    def image(self):
        """The MASH image copied beside the decks, named without its folder, whose path may have capitals."""
        source = self.rtl / "mash11_cosim.vvp"
        if not source.is_file():
            raise RunError(f"no co-simulation image {source}; make builds it")
        target = self.folder / source.name
        with self.image_guard:
            if not target.is_file() or target.read_bytes() != source.read_bytes():
                shutil.copyfile(source, target)
        return target.name

    @contextmanager
    def slot(self):
        """Hold one of the bench's ngspice slots, for a caller that runs its own simulator."""
        with self.slots:
            yield

    def parallel(self, calls):
        """Results of the given argument-free calls, run side by side in the ngspice slots."""
        with ThreadPoolExecutor(max_workers=SLOTS) as pool:
            return [job.result() for job in [pool.submit(call) for call in calls]]

    def write_deck(self, name, params, circuit, control, extra=()):
        """Write one deck made of the corner's header, its cells, a circuit file and a control block."""
        deck = self.folder / f"{name}.sp"
        text = [f"* {name}", f".include {self.corner.header}", f".include {self.corner.netlist}"]
        text += [f".include {self.decks.parent.parent / 'blocks' / level}" for level in LEVELS]
        text += list(simulator.LOGIC_INCLUDES)
        text += [f".include {path}" for path in extra]
        text += [f".param {key}={value}" for key, value in params.items()]
        text += [(self.decks / part).read_text() if part.endswith(".sp") else part for part in circuit]
        text += [".control", control.strip(), ".endc", ".end", ""]
        deck.write_text("\n".join(text))
        return deck

    def ngspice(self, name, params, circuit, control, timeout=3600, extra=()):
        """Run one deck made of the corner's header, its cells, a circuit file and a control block."""
        deck = self.write_deck(name, params, circuit, control, extra)
        path = self.folder / f"{name}.log"
        with self.slots:
            print(f"lock: running {name}", flush=True)
            start = time.time()
            returncode, cpu = run_counted(["ngspice", "-b", deck.name], self.folder, path, timeout)
        self.cpu_s += cpu
        log = path.read_text(errors="replace")
        print(f"lock: {name} done in {time.time() - start:.0f} s, {cpu:.0f} s of CPU", flush=True)
        if returncode != 0 or FAILURE.search(log):
            raise RunError(f"ngspice failed on {name}, see {path}")
        return log, cpu

    def start_paused(self, name, params, circuit, control, timeout=7200):
        """Start a deck whose control block stops its transient and touches name.paused, and wait for that.

        ngspice then reads further commands from its input, which resume() sends. The run holds its slot
        while it waits, though it takes no CPU then.
        """
        deck = self.write_deck(name, params, circuit, control)
        path = self.folder / f"{name}.log"
        marker = self.folder / f"{name}.paused"
        marker.unlink(missing_ok=True)
        self.slots.acquire()
        print(f"lock: running {name} to its pause", flush=True)
        log = open(path, "w")
        process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=self.folder, stdin=subprocess.PIPE,
                                   stdout=log, stderr=subprocess.STDOUT, text=True)
        paused = Paused(name, process, log, path, time.time())
        self._wait_for_pause(paused, marker, timeout)
        return paused

    def advance(self, paused, commands, timeout=7200):
        """Send commands to a paused run that end in its next pause, and wait for that pause."""
        marker = self.folder / f"{paused.name}.paused"
        marker.unlink(missing_ok=True)
        try:
            paused.process.stdin.write("\n".join(list(commands) + [f"shell touch {marker.name}", ""]))
            paused.process.stdin.flush()
        except BrokenPipeError:
            pass
        self._wait_for_pause(paused, marker, timeout)

    def _wait_for_pause(self, paused, marker, timeout):
        started = time.time()
        while not marker.exists():
            pid, status, usage = os.wait4(paused.process.pid, os.WNOHANG)
            if pid:
                paused.process.returncode = os.waitstatus_to_exitcode(status)
                paused.resumed = True
                self._finished(paused, usage.ru_utime + usage.ru_stime)
                raise RunError(f"ngspice ended {paused.name} before its pause, see {paused.log_path}")
            if time.time() - started > timeout:
                self.resume(paused, [], timeout=60)
                raise RunError(f"{paused.name} did not reach its pause within {timeout} s")
            time.sleep(1)
        print(f"lock: {paused.name} paused after {time.time() - paused.started:.0f} s", flush=True)

    def resume(self, paused, commands, timeout=3600):
        """Send commands to a paused run, then quit it; return its log and its CPU seconds."""
        with paused.guard:
            if paused.resumed:
                raise RunError(f"{paused.name} has already been resumed")
            paused.resumed = True
        try:
            paused.process.stdin.write("\n".join(list(commands) + ["quit", ""]))
            paused.process.stdin.close()
        except BrokenPipeError:
            pass
        timer = threading.Timer(timeout, paused.process.kill)
        timer.start()
        try:
            _, status, usage = os.wait4(paused.process.pid, 0)
        finally:
            timer.cancel()
        paused.process.returncode = os.waitstatus_to_exitcode(status)
        cpu = usage.ru_utime + usage.ru_stime
        self._finished(paused, cpu)
        log = paused.log_path.read_text(errors="replace")
        print(f"lock: {paused.name} done in {time.time() - paused.started:.0f} s, {cpu:.0f} s of CPU", flush=True)
        if paused.process.returncode != 0 or FAILURE.search(log):
            raise RunError(f"ngspice failed on {paused.name}, see {paused.log_path}")
        return log, cpu

    def _finished(self, paused, cpu):
        paused.log.close()
        paused.done = True
        self.cpu_s += cpu
        self.slots.release()

    # kit flop

    def flop_delay(self):
        """Clock-to-output delay of the kit's sg13g2_dfrbp_1 at this corner, the slower of rise and fall."""
        vdd = self.corner.vdd
        control = f"""
option method=trap
tran 1p 20n 0 5p
meas tran q_rise when v(q)={vdd / 2} rise=2
meas tran clock_rise when v(clk)={vdd / 2} rise=3
meas tran q_fall when v(q)={vdd / 2} fall=2
meas tran clock_fall when v(clk)={vdd / 2} rise=4
echo "flop.rise = $&q_rise $&clock_rise"
echo "flop.fall = $&q_fall $&clock_fall"
"""
        log, _ = self.ngspice("flop", {}, ["flop.sp"], control)
        found = re.findall(rf"^flop\.(rise|fall) = ({NUMBER}) ({NUMBER})\s*$", log, re.M)
        delays = {edge: float(q) - float(clock) for edge, q, clock in found}
        if set(delays) != {"rise", "fall"}:
            raise RunError("the flop run printed no clock-to-output delay")
        worst = max(delays.values())
        if not 0 < worst < 1e-9:
            raise RunError(f"flop clock-to-output delays {delays} are not within 0 to 1 ns")
        return worst, delays

    # oscillator fit

    def vco_point(self, band, vtune, length_ns=2.5, measure_ns=1.0):
        """Frequency of the transistor oscillator at one band and control voltage."""
        key = (band, round(vtune, 4))
        if key in self.measured:
            return self.measured[key]
        name = f"vco_b{band}_{vtune:.3f}".replace(".", "p")
        params = {f"band{index}": bit for index, bit in enumerate(bits(band, 3))}
        params["vt"] = f"{vtune:.4f}"
        data = self.folder / f"{name}.dat"
        control = f"""
set wr_singlescale
set wr_vecnames
option method=trap
save v(osc_p) v(osc_n)
tran 1p {length_ns}n 0 2p
let osc = v(osc_p) - v(osc_n)
wrdata {data.name} osc
"""
        drive = ["vtune_src tune_src 0 {vt}", "xrtune tune_src vtune 0 rppd w=1u l=46.4u"]
        self.ngspice(name, params, ["vco_fit.sp"] + drive, control)
        self.measured[key] = frequency(data, "osc", (length_ns - measure_ns) * 1e-9)
        return self.measured[key]

    def vco_curve(self, channel_hz, points=5):
        """Band search as the logic does it, then the chosen band's tuning curve over the window."""
        vcc = self.corner.vcc
        band, _ = pick_band(lambda b: self.vco_point(b, vcc / 2), channel_hz,
                            lambda b, side: self.vco_point(b, vcc / 2 + side * vcc / 8))
        volts = np.array([self.shared_point(band, v) for v in np.linspace(0.6, vcc - 0.6, points)])
        hertz = np.array(self.parallel([lambda v=v: self.vco_point(band, v) for v in volts]))
        return band, check_curve((volts, hertz))

    def shared_point(self, band, vtune, within_v=SHARED_POINT_V):
        """The nearest control voltage already measured on the band if it lies within within_v, else vtune."""
        near = [volts for measured_band, volts in self.measured if measured_band == band
                and abs(volts - vtune) <= within_v]
        return min(near, key=lambda volts: abs(volts - vtune)) if near else vtune

    def vtune_load_near(self, band, volts, vtune):
        """vtune capacitance at a lock voltage, interpolated between the fit's two points around it.

        The fit's points are the voltages at which the loaded oscillator is known to start, so the load
        is measured there rather than at the lock voltage itself.
        """
        volts = np.asarray(volts, dtype=float)
        if not volts[0] <= vtune <= volts[-1]:
            raise RunError(f"lock voltage {vtune:.3f} V is outside the fit's {volts[0]:.3f} to {volts[-1]:.3f} V")
        upper = int(np.clip(np.searchsorted(volts, vtune), 1, len(volts) - 1))
        low, high = float(volts[upper - 1]), float(volts[upper])
        loads = self.parallel([lambda v=v: self.vtune_load(band, v) for v in (low, high)])
        return float(np.interp(vtune, [low, high], loads)), (low, high), loads

    def vtune_load(self, band, vtune, step_v=0.02, length_ns=5.0, step_ns=3.5):
        """Capacitance of the running oscillator's vtune input: charge drawn by a small step over the step.

        The step comes through 1 kohm, which settles it within 0.4 ns.
        """
        params = {f"band{index}": bit for index, bit in enumerate(bits(band, 3))}
        params["vt"] = f"{vtune:.4f}"
        params["step"] = f"{step_v}"
        params["step_at"] = f"{step_ns}n"
        name = f"vtune_load_b{band}_{vtune:.3f}".replace(".", "p")
        control = f"""
option method=trap
save i(vtune_probe)
tran 1p {length_ns}n 0 2p
let charge = integ(-i(vtune_probe))
meas tran before avg charge from={step_ns - 1.5}n to={step_ns - 0.1}n
meas tran after avg charge from={step_ns + 0.5}n to={length_ns}n
echo "vtune.charge_step = $&before $&after"
"""
        drive = ["vtune_probe tune_src 0 pwl(0 {vt} {step_at} {vt} {step_at + 50p} {vt + step})",
                 "xrtune tune_src vtune 0 rppd w=1u l=3.6u"]
        log, _ = self.ngspice(name, params, ["vco_fit.sp"] + drive, control)
        found = re.findall(rf"^vtune\.charge_step = ({NUMBER}) ({NUMBER})\s*$", log, re.M)
        if not found:
            raise RunError("the vtune load run printed no charge")
        before, after = (float(value) for value in found[-1])
        capacitance = (after - before) / step_v
        if not 0 < capacitance < 10e-12:
            raise RunError(f"vtune load {capacitance * 1e12:.3f} pF is not within 0 to 10 pF")
        return capacitance

    # settling run

    def settle_begin(self, curve, code, vtune_load, nint, frac, length_ns, release_ns, cosim_delay_s, near_ns,
                     ref_delay_ns=1.0):
        """Settling run, behavioural oscillator and dividers and every other block on transistors, paused.

        The run pauses at the first quiet time from near_ns on (quiet_time) with its clocks so far in
        settle_head.dat. settle_on() takes it to a later pause and settle_end() to its end. length_ns is
        the longest the run may go.
        """
        pause_ns = quiet_time(near_ns * 1e-9, ref_delay_ns * 1e-9) * 1e9
        volts, hertz = check_curve(curve)
        vmid = self.corner.vcc / 2
        blocks = self.settle_seed(code, release_ns, ref_delay_ns)
        params = dict(self._settle_params(code, release_ns, ref_delay_ns), vtune_load=f"{vtune_load:.4g}")
        table = " ".join(f"({v:.5f}, {f / 1e9:.6f})" for v, f in zip(volts, hertz))
        fit = [
            f"eoscillator fosc 0 table {{v(vtune)}} = {table}",
            cosim_model("mash", self.image(), nint, frac, cosim_delay_s),
            f".ic v(vctrl)={vmid} v(vtune)={vmid} v(xlpf.{LPF_C1_NODE})={vmid}",
        ]
        control = f"""
set wr_singlescale
set wr_vecnames
option method=trap xtrtol=7
save {" ".join(SETTLE_SAVED)}
stop when time > {pause_ns}n
tran 2p {length_ns}n 0 100p
wrdata {SETTLE_HEAD} v(ref_pfd) v(div_clk)
shell touch settle.paused
"""
        circuit = ["settle.sp", "standin.sp"] + fit + nodeset_lines(blocks)
        paused = self.start_paused("settle", params, circuit, control)
        return Settling(paused, self.folder / SETTLE_HEAD, length_ns, release_ns, ref_delay_ns, pause_ns)

    def settle_on(self, settling, near_ns, commands=()):
        """Take a paused settling run on to its first quiet time from near_ns on, after the given commands."""
        pause_ns = quiet_time(near_ns * 1e-9, settling.ref_delay_ns * 1e-9) * 1e9
        if pause_ns >= settling.length_ns:
            raise RunError(f"a pause at {pause_ns:.2f} ns is past the settling run's {settling.length_ns:.0f} ns")
        self.advance(settling.paused, ["delete all"] + list(commands)
                     + [f"stop when time > {pause_ns}n", "resume", f"wrdata {SETTLE_HEAD} v(ref_pfd) v(div_clk)"])
        check_paused(settling.paused.log_path, settling.head, pause_ns * 1e-9)
        settling.pause_ns = pause_ns

    def settle_release(self, settling, release_s, near_ns):
        """Move the hold and preset release of a run paused before it, then take the run on to near_ns."""
        if not release_s > settling.pause_ns * 1e-9 + 0.1e-9:
            raise RunError(f"a release at {release_s * 1e9:.3f} ns does not come after the pause at "
                           f"{settling.pause_ns:.3f} ns")
        commands = []
        for source in ("vhold", "vpreset1"):
            commands += [f"let release_pwl = @{source}[pwl]",
                         f"let release_pwl[2] = {release_s:.6e}",
                         f"let release_pwl[4] = {release_s + 50e-12:.6e}",
                         f"alter @{source}[pwl] = release_pwl"]
        self.settle_on(settling, near_ns, commands)
        settling.release_ns = release_s * 1e9

    def settle_step(self, settling, shift_s, near_ns):
        """Step the reference of a paused settling run by shift_s from its next edge, and run on to near_ns."""
        step_ns = settling.pause_ns
        self.settle_on(settling, near_ns, self._step_commands(settling, shift_s))
        settling.steps.append((step_ns * 1e-9, float(shift_s)))

    @staticmethod
    def _step_commands(settling, shift_s):
        """Commands that move both reference sources by shift_s more at the pause.

        The pause lies just after a source edge, where the source is high whichever way its delay moves
        by less than QUIET_AFTER_S, so the step makes no jump in the source at the pause.
        """
        if not 0 < abs(shift_s) < QUIET_AFTER_S - 50e-12:
            raise RunError(f"a reference step of {shift_s * 1e9:.3f} ns would move the source at the pause")
        delay_s = settling.ref_delay_ns * 1e-9 + settling.shift_s + shift_s
        settling.shift_s += shift_s
        commands = []
        for source in ("vrefp", "vrefn"):
            commands += [f"let reference_pulse = @{source}[pulse]",
                         f"let reference_pulse[2] = {delay_s:.6e}",
                         f"alter @{source}[pulse] = reference_pulse"]
        return commands

    def settle_end(self, settling, end_ns, level_ns, shift_s=None):
        """Take a paused settling run on to end_ns and read its levels over the 200 ns before level_ns.

        With shift_s the reference steps at the pause first. An end_ns at the pause ends the run there.
        """
        waveform = self.folder / "settle.dat"
        commands = ["delete all"]
        if shift_s is not None:
            commands += self._step_commands(settling, shift_s)
            settling.steps.append((settling.pause_ns * 1e-9, float(shift_s)))
        if end_ns > settling.pause_ns:
            end_ns = quiet_time(end_ns * 1e-9, settling.ref_delay_ns * 1e-9) * 1e9
            if end_ns >= settling.length_ns:
                raise RunError(f"the settling run would end at {end_ns:.2f} ns, past its "
                               f"{settling.length_ns:.0f} ns")
            commands += [f"stop when time > {end_ns}n", "resume"]
            settling.pause_ns = end_ns
        elif shift_s is not None:
            raise RunError("a reference step needs the run to go on after it")
        commands += [
            f"wrdata {waveform.name} {' '.join(SETTLE_SAVED)}",
            f"meas tran vctrl_end avg v(vctrl) from={level_ns - 200}n to={level_ns}n",
            f"meas tran vtune_end avg v(vtune) from={level_ns - 200}n to={level_ns}n",
            f"meas tran vfilter_end avg v(xlpf.{LPF_C1_NODE}) from={level_ns - 200}n to={level_ns}n",
            'echo "settle.vctrl = $&vctrl_end"',
            'echo "settle.vtune = $&vtune_end"',
            'echo "settle.vfilter = $&vfilter_end"',
        ]
        log, _ = self.resume(settling.paused, commands)
        found = dict(values(log))
        missing = [key for key in ("settle.vctrl", "settle.vtune", "settle.vfilter") if key not in found]
        if missing:
            raise RunError(f"settle run printed no {', '.join(missing)}")
        check_release(waveform, settling.release_ns * 1e-9, self.corner.vdd)
        return Settled(waveform, found["settle.vctrl"], found["settle.vtune"], found["settle.vfilter"],
                       settling.release_ns)

    @staticmethod
    def _settle_params(code, release_ns, ref_delay_ns):
        params = {"release": f"{release_ns}n", "ref_delay": f"{ref_delay_ns}n", "offset": 1, "preset": 1}
        params.update({f"code{index}": bit for index, bit in enumerate(bits(code, 6))})
        return params

    def settle_seed(self, code, release_ns, ref_delay_ns=1.0):
        """Nodesets of the settling deck's transistor blocks, which need neither the stand-in nor its fit."""
        params = self._settle_params(code, release_ns, ref_delay_ns)
        parts = self.seed("bias_seed", params, ["seed_bias.sp"], ("xbias", "xrefrx"), BIAS_NETS)
        parts.update(self.seed("pump_seed", params, ["seed_pump.sp"], ("xpump", "xlpf"), ("vctrl", "vtune")))
        return self.seed("blocks_seed", params, ["settle.sp", "vseed_divider div_clk 0 0"] + nodeset_lines(parts),
                         pseudo_transient=True)

    def seed(self, name, params, circuit, blocks=None, nets=(), pseudo_transient=False):
        """Operating point of part of a deck, as nodesets for the next one.

        From a cold start the settling deck's Newton iterations fail at slow through gmin and source
        stepping, and the bias with the pump attached fails too, though each converges alone. So the bias
        and receiver and the pump and filter are solved alone, then every transistor block together from
        them with the stand-in's divider output held low, and the settling run starts from that. The
        blocks together are solved by a pseudo-transient of 1 us in 1 ns steps with the supplies on, which
        leaves vctrl and vbg within 40 uV of a 3 us one; ngspice's own fallback, in 100 ns steps, fails.
        """
        control = ("optran 0 0 0 1n 1u 0\n" if pseudo_transient else "") + "op\nprint all"

        # Solve each deck once, because the settling run and the whole deck ask for some of the same seeds
        # with parameters that differ only in their timing, which an operating point never reads.
        key = (tuple(circuit), control, tuple(sorted(named_params(params, self.deck_text(circuit)).items())))
        with self.solving_guard:
            guard = self.solving.setdefault(key, threading.Lock())
        with guard:
            if key not in self.solved:
                self.solved[key] = node_voltages(self._seed_run(name, params, circuit, control))
        voltages = self.solved[key]
        if "vbg" not in voltages and "vctrl" not in voltages:
            raise RunError(f"the seed run {name} printed no operating point")
        if blocks is None:
            return {node: value for node, value in voltages.items() if node != "div_clk"}
        return {node: value for node, value in voltages.items() if node.split(".")[0] in blocks or node in nets}

    def deck_text(self, circuit):
        """The circuit part of a deck as write_deck puts it together."""
        return "\n".join((self.decks / part).read_text() if part.endswith(".sp") else part for part in circuit)

    def _seed_run(self, name, params, circuit, control):
        """A seed deck as it is, then with each of the simulator's fallback options until one converges.

        A failed operating point can take minutes, so a deck made from the same seed file as one that has
        converged starts with the option that converged there.
        """
        options = ("",) + simulator.OP_FALLBACKS
        first = self.first_option.get(circuit[0], 0)
        failure = None
        for index in [first] + [index for index in range(len(options)) if index != first]:
            if failure is not None:
                print(f"lock: {failure}; running it again with "
                      f"{options[index].split(None, 1)[1] if index else 'no fallback option'}", flush=True)
            try:
                if index:
                    log = self.ngspice(f"{name}_f{index}", params, [*circuit, options[index]], control)[0]
                else:
                    log = self.ngspice(name, params, circuit, control)[0]
            except RunError as error:
                failure = error
                continue
            self.first_option[circuit[0]] = index
            return log
        raise failure

    # transistor run

    def _transistor_models(self, nint, frac, vtune, cosim_delay_s):
        vdd = self.corner.vdd
        return [
            cosim_model("mash", self.image(), nint, frac, cosim_delay_s),
            f".model logic_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)",
            f".model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2}"
            " input_load=1f t_rise=30p t_fall=30p)",
            f".ic v(vtune)={vtune:.5f} v(xsynth.vctrl)={vtune:.5f} v(xsynth.xlpf.{LPF_C1_NODE})={vtune:.5f}",
        ]

    def transistor_seed(self, band, code, vtune, choice):
        """Nodesets or initial conditions for the whole deck from parts solved alone, with vtune at the lock voltage.

        From the zero start, Newton finds a false solution in the varactor well's isolbox at 27 and 125 C,
        with its p-well edge diode driven into breakdown and vtune below ground, and at 125 C every stepping
        fails as well. The "parts" choice seeds the bias and receiver and the pump and filter, each alone.
        The "loop" choice seeds the settling run's own pseudo-transient of bias, receiver, PFD, pump and filter
        and the RF group with the bias and rf_en low. Each converges where the other fails: parts at fast,
        loop at slow for the trim code where parts failed. The "held" choice holds the parts as .ic while the
        operating point is found, which converges at every corner with today's blocks where both nodeset
        choices fail at slow and fast, so it is tried first and the nodeset choices stay as fallbacks.
        """
        key = (band, code, choice)
        if choice not in SEED_CHOICES:
            raise RunError(f"no seed choice {choice!r}")
        if key not in self.seeds:
            params = {"release": "1u", "ref_delay": "1n", "offset": 1, "preset": 1, "vt": f"{vtune:.4f}"}
            params.update({f"code{index}": bit for index, bit in enumerate(bits(code, 6))})
            params.update({f"band{index}": bit for index, bit in enumerate(bits(band, 3))})
            parts = self.seed("cycles_bias_seed", params, ["seed_bias.sp"], ("xbias", "xrefrx"), BIAS_NETS)
            parts.update(self.seed("cycles_pump_seed", params, ["seed_pump.sp"], ("xpump", "xlpf"), ("vctrl",)))
            if choice == "parts":
                seeds = {f"xsynth.{node}": value for node, value in parts.items()}
            else:
                loop = self.seed("cycles_loop_seed", params, ["settle.sp", "vseed_divider div_clk 0 0"]
                                 + nodeset_lines(parts), pseudo_transient=True)
                seeds = {f"xsynth.{node}": value for node, value in loop.items()
                         if node.split(".")[0] in SYNTH_BLOCKS or node in SYNTH_NETS}
                if choice == "held":
                    seeds = self._held_seeds(params, vtune, seeds)
                else:
                    rf = self.seed("cycles_rf_seed", params, ["seed_rf.sp", f".nodeset v(vtune)={vtune:.4f}"],
                                   RF_BLOCKS[1:], RF_NETS + SYNTH_PORTS)
                    seeds.update({node if node in SYNTH_PORTS else f"xsynth.{node}": value
                                  for node, value in rf.items()})
            self.seeds[key] = seeds
        voltages = dict(self.seeds[key])
        voltages.update({"vtune": vtune, "xsynth.vctrl": vtune, f"xsynth.xlpf.{LPF_C1_NODE}": vtune})
        return nodeset_lines(voltages, card=".ic" if choice == "held" else ".nodeset")

    def _held_seeds(self, params, vtune, seeds):
        """Part voltages as the whole deck starts, to be held while its operating point is found.

        Held nodes jump when the transient starts wherever a part was solved in another state than the whole
        deck's first instant. So the bias comes with the RF group and rf_en low, since the settling deck's bias
        has its RF outputs on, and the pump comes with preset off and vctrl at the lock voltage, since a held
        preset switch pulls vctrl to vmid in the first picosecond. Only the receiver and the PFD come from the
        settling deck.
        """
        rf = self.seed("cycles_rf_seed", params, ["seed_rf.sp", f".nodeset v(vtune)={vtune:.4f}"],
                       RF_BLOCKS, RF_NETS + SYNTH_PORTS + BIAS_NETS)
        held = dict(params, preset=0)
        pump = self.seed("cycles_held_pump_seed", held, ["seed_pump.sp", "vseed_vctrl vctrl 0 {vt}"],
                         ("xpump", "xlpf"), ("iref",))
        missing = [node for node, found in (("vbn_rf", rf), ("iref", pump), ("xsynth.ref_pfd", seeds))
                   if node not in found]
        if missing:
            raise RunError(f"the held seeds have no {', '.join(missing)}")
        voltages = {node: value for node, value in seeds.items()
                    if node.split(".")[1] in ("xrefrx", "xpfd", "ref_pfd", "up", "dn")}
        voltages.update({node if node in SYNTH_PORTS else f"xsynth.{node}": value for node, value in rf.items()
                         if node not in ("iref", "ref_pfd")})
        voltages.update({f"xsynth.{node}": value for node, value in pump.items()})
        return voltages

    def whole_deck(self, name, params, circuit, control, band, code, vtune, launch=None):
        """Run the whole deck from the first seed choice that gives it an operating point, and keep that one."""
        launch = launch or self.ngspice
        choices = [self.seeded] if self.seeded else list(SEED_CHOICES)
        for choice in choices:
            try:
                result = launch(name, params, circuit + self.transistor_seed(band, code, vtune, choice), control)
                self.seeded = choice
                return result
            except RunError:
                log = (self.folder / f"{name}.log").read_text() if (self.folder / f"{name}.log").exists() else ""
                if choice == choices[-1] or not OPERATING_POINT_FAILED.search(log):
                    raise
                print(f"lock: {name} has no operating point from the {choice} seeds, trying the next", flush=True)
        raise RunError(f"{name}: no seed choice left")

    def _transistor_params(self, band, code):
        params = {f"band{index}": bit for index, bit in enumerate(bits(band, 3))}
        params.update({f"code{index}": bit for index, bit in enumerate(bits(code, 6))})
        return params

    def warm_up(self, band, code, vtune, nint, frac, cosim_delay_s, warm_ns=30.0, length_ns=100.0):
        """Every block on transistors with the loop held, paused at warm_ns: divider, strobe and receiver timing.

        At slow the first divider edge comes 14.3 ns in, since div2's release is retimed on the tank and the
        converter holds its gates until its sinks are up, and the period after it still runs 1.4% slow, so
        the pause is at 30 ns, which leaves two settled periods to predict from.

        The run stays paused for cycles(), which places the reference and releases the loop from there, so
        the oscillator and divider start up only once.
        """
        params = self._transistor_params(band, code)
        params.update({"release": "1u", "ref_delay": "1n"})
        warm = self.folder / "cycles_warm.dat"
        control = f"""
set wr_singlescale
set wr_vecnames
option method=trap xtrtol=7
save {" ".join(CYCLES_SAVED)}
stop when time > {warm_ns}n
tran 1p {length_ns}n 0 2.4p
wrdata {warm.name} v(div_clk) v(strobe) v(xsynth.ref_pfd) v(ref_src_p)
shell touch cycles.paused
"""

        def launch(name, params, circuit, control):
            warm.unlink(missing_ok=True)
            paused = self.start_paused(name, params, circuit, control)
            try:
                reached = read_wrdata(warm).time[-1] >= warm_ns * 1e-9
            except WaveformError:
                reached = False
            if not reached:
                # The control block goes on past a failed transient, so the log is completed before it is read.
                self.resume(paused, [], timeout=60)
                raise RunError(f"ngspice ended the transient of {name} before its pause, see {paused.log_path}")
            return paused

        paused = self.whole_deck("cycles", params,
                                 ["cycles.sp"] + self._transistor_models(nint, frac, vtune, cosim_delay_s), control,
                                 band, code, vtune, launch=launch)
        try:
            wave = read_wrdata(warm)
            threshold = self.corner.vdd / 2
            divider = rising_edges(wave.time, wave.column("div_clk"), threshold)
            strobe = rising_edges(wave.time, wave.column("strobe"), threshold)
            refclk = rising_edges(wave.time, wave.column("xsynth.ref_pfd"), threshold)
            source = rising_edges(wave.time, wave.column("ref_src_p"), 1.25)
            if len(divider) < 2:
                raise RunError(f"warm-up pass: {len(divider)} divider edges")
            return Warm(paused, divider, strobe, strobe_delay(divider, strobe), receiver_delay(source, refclk),
                        float(wave.time[-1]), length_ns)
        except Exception:
            self.abandon(paused)
            raise

    def abandon(self, warm_or_paused):
        """Quit a paused run that will not be resumed."""
        paused = warm_or_paused.paused if isinstance(warm_or_paused, Warm) else warm_or_paused
        if not paused.resumed:
            try:
                self.resume(paused, [], timeout=60)
            except RunError as error:
                print(f"lock: {error}", flush=True)

    def cycles(self, warm, offset_s, error_s, nint, frac, count_ns, pipeline=STROBE_PIPELINE,
               margin_s=1e-9):
        """Ten reference cycles, every block on transistors, started in lock with a small phase error.

        The paused warm-up run goes on. Its reference is moved so that a received edge comes offset_s +
        error_s ahead of a predicted divider edge, and the loop is released half a period before that edge,
        at least margin_s after the pause, because the move steps the reference source at the pause.
        """
        try:
            placement = next_placement(warm, offset_s, error_s, nint, frac, pipeline, margin_s)
        except RunError:
            self.abandon(warm)
            raise
        start = placement.source_s
        stop_ns = (start + count_ns * 1e-9 + 1 / REFERENCE_HZ / 4) * 1e9
        if stop_ns >= warm.length_ns:
            self.abandon(warm)
            raise RunError(f"the counting pass would end at {stop_ns:.3f} ns, past the run's {warm.length_ns:.0f} ns")
        data = self.folder / "cycles.dat"
        print(f"lock: reference edge placed at {start * 1e9:.3f} ns, loop released at "
              f"{placement.release_s * 1e9:.3f} ns", flush=True)
        commands = [
            "delete all",
            "let reference_pulse = @vrefp[pulse]",
            f"let reference_pulse[2] = {placement.ref_delay_s:.6e}",
            "alter @vrefp[pulse] = reference_pulse",
            "let reference_pulse = @vrefn[pulse]",
            f"let reference_pulse[2] = {placement.ref_delay_s:.6e}",
            "alter @vrefn[pulse] = reference_pulse",
            "let hold_pwl = @vhold[pwl]",
            f"let hold_pwl[2] = {placement.release_s:.6e}",
            f"let hold_pwl[4] = {placement.release_s + 50e-12:.6e}",
            "alter @vhold[pwl] = hold_pwl",
            f"stop when time > {stop_ns:.3f}n",
            "resume",
            "let osc = v(xsynth.osc_p) - v(xsynth.osc_n)",
            f"let supply = -(i(vvcc) * {self.corner.vcc} + i(vvdd) * {self.corner.vdd})",
            f"wrdata {data.name} v(div_clk) v(strobe) v(p0) v(p1) v(p2) v(xsynth.ref_pfd) osc v(vtune) supply "
            "v(hold) v(ref_src_p)",
            f"meas tran power avg supply from={start * 1e9:.4f}n to={stop_ns:.3f}n",
            'echo "cycles.power = $&power"',
        ]
        log, _ = self.resume(warm.paused, commands)
        found = dict(values(log))
        if "cycles.power" not in found:
            raise RunError("counting pass printed no power")
        check_placement(data, placement, self.corner.vdd)
        return judge_cycles(data, start, stop_ns * 1e-9, nint, frac, pipeline, found["cycles.power"],
                            self.corner.vdd)

    def cpu_probe(self, band, code, vtune, nint, frac, length_ns, cosim_delay_s):
        """CPU time of the whole transistor deck over length_ns, the loop released after 10 ns."""
        params = self._transistor_params(band, code)
        params.update({"release": "10n", "ref_delay": "1n"})
        control = f"""
option method=trap xtrtol=7
tran 1p {length_ns}n 0 2.4p
"""
        _, cpu = self.whole_deck("cpu_probe", params,
                                 ["cycles.sp"] + self._transistor_models(nint, frac, vtune, cosim_delay_s), control,
                                 band, code, vtune)
        if cpu is None:
            raise RunError("the CPU probe printed no CPU time")
        return cpu


def strobe_delay(divider_edges, strobe_edges, count=4):
    """Median delay from a divider edge to the next strobe edge, over the last count edges."""
    divider = np.asarray(divider_edges, dtype=float)
    strobe = np.asarray(strobe_edges, dtype=float)
    if not len(divider) or not len(strobe):
        raise RunError(f"{len(divider)} divider and {len(strobe)} strobe edges, both are needed")
    following = np.searchsorted(strobe, divider)
    usable = following < len(strobe)
    if not usable.any():
        raise RunError("no strobe edge follows a divider edge")
    delays = (strobe[np.minimum(following, len(strobe) - 1)] - divider)[usable][-count:]
    gaps = np.diff(divider)
    if np.any(delays >= np.min(gaps)):
        raise RunError(f"strobe delays {np.round(delays * 1e9, 3)} ns are not within one divider period")
    return float(np.median(delays))


def predict_edges(divider_edges, strobe_edges, nint, frac, pipeline=STROBE_PIPELINE, count=4):
    """The last divider edge and the count edges after it, from the moduli to come and the oscillator's rate.

    The rate is taken from the last period and its modulus, because the oscillator's amplitude and so its
    frequency still creep up at the pause. The period before must agree within 1%, which a modulus taken
    from the wrong strobe misses by 6% or more. Each period past the record has one strobe, so its
    modulator clock is one on from the period before.
    """
    divider = np.asarray(divider_edges, dtype=float)
    strobe = np.asarray(strobe_edges, dtype=float)
    divider = divider[divider > MASH_RESET_S]
    strobe = strobe[strobe > MASH_RESET_S]
    if len(divider) < 3:
        raise RunError(f"{len(divider)} divider edges after the modulator's reset, three are needed to predict")
    clocks = period_words(divider, strobe, pipeline)
    if any(clock is None for clock in clocks[-3:]):
        raise RunError("a recent divider period has no strobe before it, so its modulus is unknown")
    last = clocks[-1]
    ys = sequence(max(last, 0) + count + 2, nint, frac, frac_en=True, dither_en=False)

    def word(clock):
        return 8 if clock < 0 else modulus(nint, ys[clock])

    rates = [2 * word(clocks[index]) / (divider[index + 1] - divider[index]) for index in (-3, -2)]
    if abs(rates[0] - rates[1]) > 0.01 * rates[1]:
        raise RunError(f"the oscillator ran at {rates[0] / 1e9:.4f} and {rates[1] / 1e9:.4f} GHz over the last two "
                       "periods, too far apart to predict from")
    rate = float(rates[1])
    edges = [float(divider[-1])]
    for step in range(count):
        edges.append(edges[-1] + 2 * word(last + step) / rate)
    return edges


def next_placement(warm, offset_s, error_s, nint, frac, pipeline=STROBE_PIPELINE, margin_s=1e-9):
    """Placement on the first predicted divider edge whose release comes margin_s after the pause or later."""
    predicted = predict_edges(warm.divider, warm.strobe, nint, frac, pipeline, count=6)
    for previous, target in zip(predicted[:-1], predicted[1:]):
        try:
            placement = place_reference(target, offset_s, error_s, warm.receiver_s, previous_edge_s=previous)
        except RunError:
            continue
        if placement.release_s > warm.pause_s + margin_s:
            return placement
    raise RunError(f"no predicted divider edge after {warm.pause_s * 1e9:.3f} ns can take the reference")


def check_placement(path, placement, vdd, tolerance_s=20e-12):
    """Refuse a transistor run whose loop release or reference edge is not where the placement put them."""
    wave = read_wrdata(path)
    falls = crossings(wave.time, wave.column("v(hold)"), vdd / 2)
    release = falls[falls > 0]
    if not len(release) or abs(release[-1] - (placement.release_s + 25e-12)) > tolerance_s:
        found = "none" if not len(release) else f"{release[-1] * 1e9:.4f} ns"
        raise RunError(f"hold fell at {found}, not at the release {placement.release_s * 1e9:.4f} ns")
    source = rising_edges(wave.time, wave.column("v(ref_src_p)"), 1.25)
    if not len(source) or np.min(np.abs(source - (placement.source_s + 50e-12))) > tolerance_s:
        raise RunError(f"no reference source edge at {placement.source_s * 1e9:.4f} ns")


def crossings(time, values, threshold):
    """Times at which values cross threshold either way, interpolated."""
    values = np.asarray(values, dtype=float)
    above = values >= threshold
    index = np.flatnonzero(above[1:] != above[:-1]) + 1
    t0, t1 = time[index - 1], time[index]
    v0, v1 = values[index - 1], values[index]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def word_margin(strobe_edges, word_changes, start, stop):
    """Least time from the last program-word change after a strobe edge to the next strobe edge."""
    strobe = np.asarray([edge for edge in strobe_edges if start <= edge <= stop], dtype=float)
    changes = np.sort(np.asarray(word_changes, dtype=float))
    if len(strobe) < 3:
        raise RunError(f"{len(strobe)} strobe edges in the counting window, too few for the word margin")
    margins = []
    for edge, following in zip(strobe[:-1], strobe[1:]):
        inside = changes[(changes > edge) & (changes < following)]
        if len(inside):
            margins.append(following - inside[-1])
    if not margins:
        raise RunError("the program word never changed in the counting window")
    return float(min(margins))


def period_words(divider_edges, strobe_edges, pipeline):
    """For each divider edge, the modulator clock whose word sets the period it starts (-1 for the reset word).

    The divider loads at each strobe the word then on p0..p2, for the period that starts at its next edge.
    None marks a period with no strobe before it, whose word is unknown.
    """
    strobe = np.asarray(strobe_edges, dtype=float)
    words = []
    for edge in divider_edges:
        last = int(np.searchsorted(strobe, edge)) - 1
        words.append(None if last < 0 else max(last - pipeline, -1))
    return words


def judge_cycles(data, start, stop, nint, frac, pipeline, power, vdd):
    """Counts, expected moduli, correction, word margin and power of the transistor run's waveform."""
    wave = read_wrdata(data)
    threshold = vdd / 2
    divider = rising_edges(wave.time, wave.column("div_clk"), threshold)
    strobe = rising_edges(wave.time, wave.column("strobe"), threshold)
    oscillator = rising_edges(wave.time, wave.column("osc"), 0.0, hysteresis=0.05)
    refclk = rising_edges(wave.time, wave.column("xsynth.ref_pfd"), threshold)

    # every divider period after release, counted in oscillator cycles
    # Clock j of the modulator is the j-th strobe after its reset, and gives y[j]; the reset word is modulus 8.
    divider = divider[divider > MASH_RESET_S]
    strobe = strobe[strobe > MASH_RESET_S]
    clocks = period_words(divider, strobe, pipeline)
    ys = sequence(len(strobe) + 1, nint, frac, frac_en=True, dither_en=False)

    def word(clock):
        return None if clock is None else (8 if clock < 0 else modulus(nint, ys[clock]))

    counts, moduli = [], []
    for index in range(len(divider) - 1):
        if divider[index] < start - 1e-9:
            continue
        if clocks[index] is None:
            raise RunError(f"the period from {divider[index] * 1e9:.3f} ns has no strobe before it")
        inside = np.count_nonzero((oscillator > divider[index]) & (oscillator <= divider[index + 1]))
        counts.append(int(inside))
        moduli.append(word(clocks[index]))
    if len(counts) < 8:
        raise RunError(f"only {len(counts)} divider periods after release")
    errors = sum(1 for count, value in zip(counts, moduli) if count != 2 * value)

    # correction: vtune over the last two reference cycles against the first two
    vtune = wave.column("vtune")
    period = 1 / REFERENCE_HZ
    early = (wave.time >= start) & (wave.time < start + 2 * period)
    late = (wave.time >= stop - 2 * period) & (wave.time < stop)
    if not early.any() or not late.any():
        raise RunError("counting pass too short for the correction")
    correction = (time_mean(wave.time[late], vtune[late]) - time_mean(wave.time[early], vtune[early])) * 1e3

    # vtune at each received reference edge, as the model gives it
    edges = refclk[(refclk >= start) & (refclk <= stop)]
    sampled = np.interp(edges, wave.time, vtune)
    phase = [float(divider[np.argmin(abs(divider - edge))] - edge) * 1e9 for edge in refclk
             if edge >= start and np.min(abs(divider - edge)) < period / 2]

    # program word against the strobe that loads it
    changes = np.concatenate([crossings(wave.time, wave.column(bit), threshold) for bit in ("p0", "p1", "p2")])
    margin = word_margin(strobe, changes, start, stop)
    return Cycles(counts, moduli, errors, float(correction), power * 1e3, start, [float(e) for e in edges],
                  [float(v) for v in sampled], phase, margin * 1e9, data, [float(d) for d in divider], clocks)


def check_paused(log_path, head, pause_s, step_s=1e-9):
    """Refuse a paused run whose transient failed on the way, or whose record stops short of the pause.

    ngspice goes on to the next command after a failed transient, so a run that stopped early still
    writes its record and reaches its pause marker.
    """
    log = Path(log_path).read_text(errors="replace")
    failed = FAILURE.search(log)
    if failed:
        raise RunError(f"{Path(log_path).name}: {failed.group(0)!r} before the pause at {pause_s * 1e9:.2f} ns")
    end = read_wrdata(head).time[-1]
    if not pause_s <= end < pause_s + step_s:
        raise RunError(f"{Path(head).name} ends at {end * 1e9:.3f} ns, not at the pause at {pause_s * 1e9:.3f} ns")


def release_edge(path, vdd, before_s, period_s=1 / REFERENCE_HZ, count=3, tolerance_s=20e-12):
    """The last falling ref_pfd edge before before_s, predicted from the falls recorded so far.

    The sequencer releases hold and preset on the falling ref_clk edge, so the PFD is armed before the
    next reference edge. The recorded falls must already repeat at the reference period.
    """
    wave = read_wrdata(path)
    falls = falling_edges(wave.time, wave.column("ref_pfd"), vdd / 2)
    if len(falls) < count:
        raise RunError(f"{len(falls)} falling ref_pfd edges recorded, {count} are needed to predict the release")
    spread = np.abs(np.diff(falls[-count:]) - period_s)
    if np.max(spread) > tolerance_s:
        raise RunError(f"ref_pfd falls {np.round(np.diff(falls[-count:]) * 1e9, 4)} ns apart, not yet at the "
                       "reference period")
    last = float(falls[-1])
    if not last < before_s:
        raise RunError(f"the last recorded fall at {last * 1e9:.3f} ns is not before {before_s * 1e9:.3f} ns")
    return last + math.ceil((before_s - last) / period_s - 1) * period_s


def check_release(path, release_s, vdd, tolerance_s=20e-12, ramp_s=50e-12):
    """Refuse a settling run whose hold did not fall once, within tolerance_s of release_s.

    The run can take a 100 ps step across the 50 ps fall, where a crossing interpolated between two samples
    misses the source's own by up to half a step. So every sample of hold must lie between the source's
    ramp started tolerance_s early and the same ramp started tolerance_s late, which bounds the fall as
    closely as the samples around it allow.
    """
    wave = read_wrdata(path)
    hold = wave.column("v(hold)")
    falls = falling_edges(wave.time, hold, vdd / 2)
    early = vdd * np.clip(1 - (wave.time - (release_s - tolerance_s)) / ramp_s, 0, 1)
    late = vdd * np.clip(1 - (wave.time - (release_s + tolerance_s)) / ramp_s, 0, 1)
    outside = np.flatnonzero((hold < early - 0.02 * vdd) | (hold > late + 0.02 * vdd))
    if len(falls) != 1 or len(outside):
        found = ", ".join(f"{fall * 1e9:.4f}" for fall in falls) or "none"
        where = (f", {hold[outside[0]]:.3f} V at {wave.time[outside[0]] * 1e9:.4f} ns" if len(outside) else "")
        raise RunError(f"hold fell at {found} ns{where}, not once at the release {release_s * 1e9:.4f} ns")


def time_mean(time, value):
    """Mean over time of a waveform sampled at uneven points."""
    if len(time) < 2:
        raise RunError("too few samples for a time average")
    return float(np.trapezoid(value, time) / (time[-1] - time[0]))


# comparison with the model

@dataclass
class ModelStart:
    phase_s: float
    moduli: list
    cycles: int
    release_cycle: int
    time_origin_s: float
    phase_s_trace: np.ndarray
    release_at_s: float | None = None
    reference_s: np.ndarray | None = None
    divider_s: np.ndarray | None = None


def pair(reference, divider, period=1 / REFERENCE_HZ):
    """Divider edge less reference edge for each reference edge, NaN where no divider edge lies within half a period."""
    reference = np.asarray(reference, dtype=float)
    divider = np.asarray(divider, dtype=float)
    if not len(divider):
        return np.full(len(reference), np.nan), np.full(len(reference), -1)
    nearest = np.clip(np.searchsorted(divider, reference), 1, max(1, len(divider) - 1))
    nearest = np.minimum(nearest, len(divider) - 1)
    before = np.maximum(nearest - 1, 0)
    pick = np.where(abs(divider[nearest] - reference) < abs(divider[before] - reference), nearest, before)
    phase = divider[pick] - reference
    close = abs(phase) < period / 2
    return np.where(close, phase, np.nan), np.where(close, pick, -1)


def period_moduli(wave, divider, first, threshold):
    """Modulus of every divider period from the one that ends on divider edge first, read halfway through it.

    The register moves its word a ramp ahead of the divider output's threshold, so the end of a period
    already shows the next word.
    """
    if first < 1:
        raise RunError("the first paired divider edge has no period before it")
    words = [wave.column(name) for name in ("m2", "m1", "m0")]
    middles = (divider[first - 1:-1] + divider[first:]) / 2
    return [8 + sum(weight * int(np.interp(middle, wave.time, word) > threshold)
                    for weight, word in zip((4, 2, 1), words)) for middle in middles]


def settle_start(path, vdd, release_s, lead_cycles=2, stop_s=None):
    """The settling run's own start for the model: phase, word sequence and hold, a few cycles before release.

    With stop_s only the reference edges before it are modelled.
    """
    wave = read_wrdata(path)
    threshold = vdd / 2
    reference = rising_edges(wave.time, wave.column("ref_pfd"), threshold)
    divider = rising_edges(wave.time, wave.column("div_clk"), threshold)
    if stop_s is not None:
        reference = reference[reference < stop_s]
    before = reference[reference < release_s]
    if len(before) < lead_cycles:
        raise RunError(f"{len(before)} reference edges before the release, {lead_cycles} are needed")
    reference = reference[reference >= before[-lead_cycles]]
    phase, index = pair(reference, divider)
    if not np.isfinite(phase[0]):
        raise RunError("no divider edge pairs with the settling run's first reference edge")

    # word of each period
    moduli = period_moduli(wave, divider, int(index[0]), threshold)
    cycles = min(len(reference), len(moduli) - 2)
    if cycles < 2 * lead_cycles:
        raise RunError(f"only {cycles} reference cycles of the settling run can be modelled")

    # the release, timed from the last reference edge before it as the model takes it
    release_cycle = int(np.count_nonzero(reference < release_s))
    release_at = float(release_s - reference[release_cycle - 1])
    return ModelStart(float(phase[0]), moduli, int(cycles), release_cycle, float(reference[0]), phase[:cycles],
                      release_at, reference[:cycles], divider)


@dataclass
class StepStart:
    phase_s: float
    moduli: list
    cycles: int
    step_cycle: int
    shift_s: float
    nodes: tuple
    time_origin_s: float
    phase_s_trace: np.ndarray
    offset_s: float


def step_start(path, vdd, step_s, shift_s, stop_s, before=STEP_MEAN_CYCLES):
    """The settling run's own state for the model, before cycles ahead of a reference step at step_s.

    The step moves the source edges after step_s, so the first stepped reference edge is the first received
    edge more than half a period after it. The state is taken at the reference edge before cycles ahead
    of that one: the paired divider edge's phase, the filter's C1 node, vctrl and vtune, and the moduli
    from there on. offset_s is the mean phase over those cycles, the run's own lock offset. The record
    runs to the last reference edge before stop_s.
    """
    wave = read_wrdata(path)
    threshold = vdd / 2
    reference = rising_edges(wave.time, wave.column("ref_pfd"), threshold)
    divider = rising_edges(wave.time, wave.column("div_clk"), threshold)
    stepped = np.flatnonzero(reference > step_s + 0.5 / REFERENCE_HZ)
    if not len(stepped):
        raise RunError(f"no reference edge after the step at {step_s * 1e9:.3f} ns")
    first = int(stepped[0]) - before
    if first < 0:
        raise RunError(f"only {stepped[0]} reference edges before the step, {before} are needed")
    reference = reference[first:]
    reference = reference[reference < stop_s]
    phase, index = pair(reference, divider)
    if not np.isfinite(phase[0]):
        raise RunError("no divider edge pairs with the reference edge the model starts on")
    moduli = period_moduli(wave, divider, int(index[0]), threshold)
    cycles = min(len(reference), len(moduli) - 2)
    if cycles < before + 2:
        raise RunError(f"only {cycles} reference cycles around the step can be modelled")
    if not np.all(np.isfinite(phase[:before])):
        raise RunError("a reference edge before the step pairs with no divider edge")
    start = reference[0]
    nodes = tuple(float(np.interp(start, wave.time, wave.column(name)))
                  for name in (f"xlpf.{LPF_C1_NODE}", "vctrl", "vtune"))
    return StepStart(float(phase[0]), moduli, int(cycles), before, float(shift_s), nodes, float(start),
                     phase[:cycles], float(np.mean(phase[:before])))


def step_response_error(transistor_phase, model_phase, step_cycle, shift_s, before=STEP_MEAN_CYCLES):
    """Largest difference of the two responses to a reference step, as a share of the step.

    Each response is its phase error less its own mean over the before cycles ahead of step_cycle, the
    first stepped cycle, so the lock offsets of the two runs and the modulator's pattern drop out.
    """
    transistor = np.asarray(transistor_phase, dtype=float)
    model = np.asarray(model_phase, dtype=float)
    if transistor.shape != model.shape or transistor.ndim != 1:
        raise RunError(f"phase records of {transistor.shape} and {model.shape} cycles cannot be compared")
    if shift_s is None or not math.isfinite(shift_s) or shift_s == 0:
        raise RunError(f"reference step {shift_s} is not a number other than zero")
    if isinstance(step_cycle, bool) or not isinstance(step_cycle, (int, np.integer)):
        raise RunError(f"step cycle {step_cycle!r} is not a cycle index")
    if before < 1 or step_cycle < before or len(transistor) < step_cycle + 2:
        raise RunError(f"a step at cycle {step_cycle} of {len(transistor)} leaves no {before} cycles before it "
                       "and two after")
    window = slice(step_cycle - before, None)
    for name, record in (("transistor", transistor), ("model", model)):
        if not np.all(np.isfinite(record[window])):
            raise RunError(f"the {name} phase record has an unpaired cycle around the step")
    ahead = slice(step_cycle - before, step_cycle)
    response_transistor = transistor[step_cycle:] - np.mean(transistor[ahead])
    response_model = model[step_cycle:] - np.mean(model[ahead])
    return float(np.max(np.abs(response_transistor - response_model)) / abs(shift_s) * 100)


def cycles_start(cycles, nint, frac):
    """The transistor run's own start for the model: phase of its first counted cycle and the word sequence."""
    reference = np.asarray(cycles.reference_s, dtype=float)
    divider = np.asarray(cycles.divider_s, dtype=float)
    if len(reference) < 2 or len(divider) < 2 or len(cycles.clocks) != len(divider):
        raise RunError(f"{len(reference)} reference and {len(divider)} divider edges in the counting window")
    phase, index = pair(reference, divider)
    if not np.isfinite(phase[0]):
        raise RunError("no divider edge pairs with the first counted reference edge")

    # The model's first period ends on the paired edge. Past the record one strobe comes each period.
    first = int(index[0])
    if first < 1 or cycles.clocks[first - 1] is None:
        raise RunError("the first counted period has no strobe before it")
    count = len(reference)
    clocks = []
    for step in range(count + 3):
        known = first - 1 + step < len(cycles.clocks) and cycles.clocks[first - 1 + step] is not None
        clocks.append(cycles.clocks[first - 1 + step] if known else clocks[-1] + 1)
    ys = sequence(max(clocks) + 1, nint, frac, frac_en=True, dither_en=False)
    moduli = [8 if clock < 0 else modulus(nint, ys[clock]) for clock in clocks]
    return ModelStart(float(phase[0]), moduli, count, 0, float(reference[0]), phase)


def pfd_phases(reference, divider, release_s, reset_s):
    """Divider edge less reference edge of each pair a PFD makes after release_s, by its reference edge.

    Each flop sets on its own edge and both clear reset_s after the later one. An edge that comes while its
    flop is set or the pair is resetting is lost, as in the model's loop, so a divider edge that leads its
    reference edge gives a negative phase and one that comes before the release starts nothing. NaN marks
    a reference edge that starts no pair.
    """
    reference = np.asarray(reference, dtype=float)
    divider = np.asarray(divider, dtype=float)
    for name, edges in (("reference", reference), ("divider", divider)):
        if edges.ndim != 1 or not len(edges) or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise RunError(f"{name} edges must be finite and rising")
    if release_s is None or not math.isfinite(release_s):
        raise RunError(f"release {release_s} is not a number")
    if reset_s is None or not (math.isfinite(reset_s) and 0 < reset_s < 1 / REFERENCE_HZ):
        raise RunError(f"reset pulse {reset_s} s is not within one reference period")

    # walk both edge lists in time order, dividers first at a tie
    events = sorted([(float(edge), 1, -1) for edge in divider if edge >= release_s]
                    + [(float(edge), 2, index) for index, edge in enumerate(reference) if edge >= release_s])
    phase = np.full(len(reference), np.nan)
    up = dn = reset_at = None
    for when, kind, index in events:
        if reset_at is not None:
            if when < reset_at:
                continue
            up = dn = reset_at = None
        if kind == 2 and up is None:
            up = (when, index)
        elif kind == 1 and dn is None:
            dn = when
        if up is not None and dn is not None:
            phase[up[1]] = dn - up[0]
            reset_at = max(up[0], dn) + reset_s
    return phase


def settle_step_error(transistor_phase, model_phase, offset):
    """Largest difference of the two runs' phase errors, as a share of the largest excursion from lock."""
    transistor = np.asarray(transistor_phase, dtype=float)
    model = np.asarray(model_phase, dtype=float)
    if transistor.shape != model.shape or transistor.ndim != 1 or len(transistor) < 2:
        raise RunError(f"phase records of {transistor.shape} and {model.shape} cycles cannot be compared")
    if offset is None or not math.isfinite(offset):
        raise RunError(f"lock offset {offset} is not a number")
    paired = np.isfinite(transistor) & np.isfinite(model)
    if np.count_nonzero(paired) < len(transistor) // 2:
        raise RunError(f"only {np.count_nonzero(paired)} of {len(transistor)} cycles pair in both runs")
    step = float(np.max(np.abs(transistor[paired] - offset)))
    if not step > 0:
        raise RunError("the transistor run never leaves its lock offset, so there is no step to compare")
    return float(np.max(np.abs(transistor[paired] - model[paired])) / step * 100)


def cycles_step_error(transistor_vtune, model_vtune):
    """Largest difference of the two runs' vtune changes from their start, as a share of the model's largest."""
    transistor = np.asarray(transistor_vtune, dtype=float)
    model = np.asarray(model_vtune, dtype=float)
    if transistor.shape != model.shape or transistor.ndim != 1 or len(transistor) < 2:
        raise RunError(f"vtune records of {transistor.shape} and {model.shape} cycles cannot be compared")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise RunError("a vtune record holds a value that is not finite")
    change_transistor = transistor - transistor[0]
    change_model = model - model[0]
    step = float(np.max(np.abs(change_model)))
    if not step > 0:
        raise RunError("the model's vtune does not move, so there is no step to compare")
    return float(np.max(np.abs(change_transistor - change_model)) / step * 100)


def correction_check(transistor_mv, model_mv, ratio=CORRECTION_RATIO):
    """Reasons the transistor run's correction fails against the model's: its sign, then its size."""
    for name, value in (("transistor", transistor_mv), ("model", model_mv)):
        if value is None or not math.isfinite(value):
            raise RunError(f"{name} correction {value} is not a number")
    if not model_mv > 0:
        raise RunError(f"the model corrects a late start by {model_mv:+.3g} mV, not upwards")
    reasons = []
    if not transistor_mv > 0:
        reasons.append(f"vtune moves {transistor_mv:+.3g} mV, the wrong way for a late divider")
    elif not ratio[0] <= transistor_mv / model_mv <= ratio[1]:
        reasons.append(f"vtune moves {transistor_mv:.3g} mV against the model's {model_mv:.3g} mV")
    return reasons


def decide(settled, count_errors, correction_reasons):
    """Lock on transistors: the settling run holds lock and the transistor run counts and corrects right."""
    if settled is None:
        raise RunError("no lock decision from the settling run")
    if count_errors is None or correction_reasons is None:
        raise RunError("no result from the transistor run")
    reasons = [f"settling run: {reason}" for reason in settled.reasons]
    if count_errors:
        reasons.append(f"transistor run: {count_errors} periods off their modulus")
    reasons += [f"transistor run: {reason}" for reason in correction_reasons]
    return not reasons, reasons


# plot

def phase_errors(path, threshold):
    """Divider edge less the nearest reference edge, for every reference edge, in ns."""
    wave = read_wrdata(path)
    reference = rising_edges(wave.time, wave.column("ref_pfd"), threshold)
    divider = rising_edges(wave.time, wave.column("div_clk"), threshold)
    if len(reference) < 2 or len(divider) < 2:
        raise RunError(f"{path}: too few edges to plot")
    nearest = np.clip(np.searchsorted(divider, reference), 1, len(divider) - 1)
    pick = np.where(abs(divider[nearest] - reference) < abs(divider[nearest - 1] - reference),
                    nearest, nearest - 1)
    return reference, (divider[pick] - reference) * 1e9, wave


def plot_step(transistor_phase, model_phase, step_cycle, shift_s, title, path, before=STEP_MEAN_CYCLES):
    """Phase after a reference step, transistors beside the model, each less its own mean before the step.

    The records are checked as step_response_error checks them, and the figure's title carries that error.
    """
    error = step_response_error(transistor_phase, model_phase, step_cycle, shift_s, before)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    ahead = slice(step_cycle - before, step_cycle)
    responses = []
    for record in (transistor_phase, model_phase):
        record = np.asarray(record, dtype=float)
        responses.append((record[step_cycle - before:] - np.mean(record[ahead])) * 1e12)
    cycles = np.arange(-before, len(responses[0]) - before)
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=90)
    axis.plot(cycles, responses[0], ".-", markersize=2, linewidth=0.6, label="transistors and stand-in")
    axis.plot(cycles, responses[1], linewidth=0.8, label="model from the run's state")
    axis.axvline(0, color="k", linewidth=0.5)
    axis.set_xlabel("reference cycles after the step")
    axis.set_ylabel("divider - ref, less its mean before (ps)")
    axis.set_title(f"{title}: reference step of {shift_s * 1e9:+.2f} ns, largest difference {error:.1f}% of it",
                   fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return error


def plot(settled, result, cycles, corner, path, model_settle=None, model_cycles=None):
    """Lock transient: vtune and phase error of the settling run, then the transistor run."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    reference, errors, wave = phase_errors(settled.waveform, corner.vdd / 2)
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 6.4), dpi=90)
    step = max(1, len(wave.time) // 20000)
    axes[0].plot(wave.time[::step] * 1e6, wave.column("vtune")[::step], linewidth=0.6)
    axes[0].set_ylabel("vtune (V)")
    axes[0].set_title(f"settling run at {corner.name}: behavioural oscillator and dividers", fontsize=9)
    axes[1].plot(reference * 1e6, errors, ".", markersize=1.5, label="settling run")
    if model_settle is not None:
        axes[1].plot(model_settle[0] * 1e6, model_settle[1] * 1e9, linewidth=0.6, label="model")
        axes[1].legend(fontsize=7, loc="upper right")
    if result.locked:
        axes[1].axhline(result.offset_ns, color="k", linewidth=0.6)
    axes[1].set_ylim(-1.6, 1.6)
    axes[1].set_ylabel("divider - ref (ns)")
    axes[1].set_xlabel("time (us)")
    cycle_wave = read_wrdata(cycles.waveform)
    axes[2].plot(cycle_wave.time * 1e9, cycle_wave.column("vtune"), linewidth=0.6, label="transistors")
    if model_cycles is not None:
        axes[2].plot(np.asarray(model_cycles[0]) * 1e9, model_cycles[1], "o-", markersize=2, linewidth=0.6,
                     label="model")
        axes[2].legend(fontsize=7, loc="upper left")
    axes[2].set_ylabel("vtune (V)")
    axes[2].set_xlabel("time (ns)")
    axes[2].set_title("ten reference cycles, every block on transistors", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
