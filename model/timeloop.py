"""Reference-cycle loop in time"""

import bisect
import copy
import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator

from model.plant import PlantError

TABLE_STEP_V = 1e-3
TABLE_MARGIN_V = 0.8
NEWTON_TOLERANCE = 1e-9
CORRECTION_STEP_S = 10e-12


class LoopError(RuntimeError):
    pass


class Modes:
    """Eigen decomposition of the filter's state matrix, so a segment of constant input is exact."""

    def __init__(self, matrix):
        rates, vectors = np.linalg.eig(matrix)
        if np.max(np.abs(rates.imag)) > 1e-9 * np.max(np.abs(rates.real)):
            raise LoopError("filter modes are not real, so this is not an RC network")
        order = np.argsort(rates.real)
        self.rates = [float(r) for r in rates.real[order]]
        self.vectors = np.real(vectors[:, order])
        self.inverse = np.linalg.inv(self.vectors)
        self.size = len(self.rates)
        self.tune_row = [float(v) for v in self.vectors[2]]
        self.ctrl_row = [float(v) for v in self.vectors[1]]
        self.ctrl_column = [float(v) for v in self.inverse[:, 1]]
        self.tune_column = [float(v) for v in self.inverse[:, 2]]

    def to_modes(self, nodes):
        return [float(v) for v in self.inverse @ np.asarray(nodes, dtype=float)]

    def to_nodes(self, modes):
        return self.vectors @ np.asarray(modes, dtype=float)


class Oscillator:
    """Tuning curve of one band, tabulated on a fine grid so a cycle needs no spline call."""

    def __init__(self, volts, hertz):
        volts = np.asarray(volts, dtype=float)
        hertz = np.asarray(hertz, dtype=float)
        curve = PchipInterpolator(volts, hertz)
        slope = curve.derivative()
        grid = np.arange(volts[0] - TABLE_MARGIN_V, volts[-1] + TABLE_MARGIN_V + TABLE_STEP_V, TABLE_STEP_V)
        inside = np.clip(grid, volts[0], volts[-1])

        # straight beyond the measured points, at the end slopes
        frequency = curve(inside) + slope(inside) * (grid - inside)
        gain = slope(inside)
        self.start = float(grid[0])
        self.stop = float(grid[-1])
        self.frequency = [float(f) for f in frequency]
        self.gain = [float(g) for g in gain]
        self.last = len(grid) - 2
        self.volts = volts
        self.hertz = hertz

    def at(self, vtune):
        """Frequency and gain at vtune."""
        if not self.start <= vtune <= self.stop:
            raise LoopError(f"vtune {vtune:.3f} V is far outside the tuning curve")
        position = (vtune - self.start) / TABLE_STEP_V
        index = min(int(position), self.last)
        share = position - index
        frequency = self.frequency[index] + share * (self.frequency[index + 1] - self.frequency[index])
        return frequency, self.gain[index]


@dataclass
class Pair:
    reference_s: float
    divider_s: float


class Loop:
    """The loop stepped one reference cycle at a time, divider edges out.

    State: the filter's capacitor voltages, the oscillator cycles since the last divider edge, the PFD
    flops and the time of the next reference edge. Every segment of constant pump current is propagated
    exactly through the filter's modes, and each divider edge is solved for on the oscillator phase.
    """

    def __init__(self, plant, band, code, vtune, phase_s=None, offset_en=True, modulus=13, reference_s=0.0):
        self.plant = plant
        self.network = plant.network
        self.period = plant.period_s
        self.oscillators = {}
        self._modes = {}
        self.band = self._check_band(band)
        self.code = self._check_code(code)
        self.offset_en = bool(offset_en)
        self.preset = 0
        self.hold_on = False
        self.running = True
        self.pin_hz = 0.0
        self.pinned_hz = None
        self.shift_s = 0.0
        self.reference_edge = float(reference_s)
        self.time = self.reference_edge
        self.size = len(self.network.capacitances)
        self.modes = self._modes_for(0)
        self.z = self.modes.to_modes([vtune] * self.size)
        self.up = False
        self.dn = False
        self.reset_at = None
        self.pair_reference = None
        self.pair_divider = None
        self.last_reference = None
        self.pairs = []
        self.queue = []
        self.held_modulus = self._check_modulus(modulus)
        if phase_s is None:
            phase_s = plant.pump.lock_phase_s(offset_en=offset_en)

        # first divider edge phase_s after the first reference edge, at the present frequency
        # A divider edge that leads the first reference edge came before the loop's start, so the first
        # step counts on from it and pairs it with that reference edge, as the PFD would.
        if not -0.5 * self.period < phase_s < self.period:
            raise LoopError(f"start phase {phase_s * 1e9:.3f} ns is not within a reference cycle")
        frequency = self._frequency()
        self.count = 2 * self.held_modulus
        self.lead_s = None
        if phase_s < 0:
            self.lead_s = -float(phase_s)
            self.cycles = 0.0
        else:
            self.cycles = self.count - frequency * phase_s
        self.cycle_count = 0.0

        # charge correction: the measured curve less the model's own pulses, at the curve's conditions
        pump = plant.pump
        self._pump_span = (float(pump.volts[0]), float(pump.volts[-1]))
        grid = np.arange(pump.charge_phase_s[0], pump.charge_phase_s[-1] + CORRECTION_STEP_S / 2, CORRECTION_STEP_S)
        self.correction_phase = [float(v) for v in grid]
        self.correction = {}
        for offset in (True, False):
            measured = pump.charge(grid, pump.charge_code, offset)
            pulses = pump.pulse_charge(grid, pump.charge_code, pump.charge_vctrl, offset, plant.reference_hz)
            self.correction[offset] = [float(v) / pump.charge_code for v in measured - pulses]

    # checks and cached tables

    def _check_band(self, band):
        if band not in self.plant.bands:
            raise PlantError(f"band {band!r} has no tuning curve in the plant")
        return band

    @staticmethod
    def _check_code(code):
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 63:
            raise PlantError(f"code {code!r} is not a 6-bit code")
        return int(code)

    @staticmethod
    def _check_modulus(modulus):
        if isinstance(modulus, bool) or not isinstance(modulus, (int, np.integer)) or not 8 <= modulus <= 15:
            raise PlantError(f"modulus {modulus!r} is not one of 8..15")
        return int(modulus)

    def _oscillator(self, band):
        if band not in self.oscillators:
            self.oscillators[band] = Oscillator(*self.plant.bands[band])
        return self.oscillators[band]

    def _frequency(self):
        if self.pinned_hz is not None:
            return self.pinned_hz + self.pin_hz
        return self._oscillator(self.band).at(self.vtune)[0] + self.pin_hz

    def _modes_for(self, preset):
        key = preset != 0
        if key not in self._modes:
            conductance = 1 / self.plant.tap_ohm if key else 0.0
            self._modes[key] = Modes(self.network.state_matrix(conductance))
        return self._modes[key]

    # node voltages

    def nodes(self):
        return self.modes.to_nodes(self.z)

    @property
    def vtune(self):
        return sum(w * z for w, z in zip(self.modes.tune_row, self.z))

    @property
    def vctrl(self):
        return sum(w * z for w, z in zip(self.modes.ctrl_row, self.z))

    def _set_modes(self, modes):
        if modes is not self.modes:
            nodes = self.modes.to_nodes(self.z)
            self.modes = modes
            self.z = modes.to_modes(nodes)

    # exact propagation

    def _drive(self, current, tap_v, tune_current):
        """Modal input for a current into vctrl, a preset tap and a current into vtune."""
        network = self.network
        ctrl = current / network.c2
        if self.preset:
            ctrl += tap_v / (self.plant.tap_ohm * network.c2)
        tune = tune_current / network.c3
        return [c * ctrl + t * tune for c, t in zip(self.modes.ctrl_column, self.modes.tune_column)]

    def _terms(self, tau, drive):
        """vtune at the end of tau and its integral over tau, for the present state and drive."""
        integral = 0.0
        vtune = 0.0
        for rate, w, z, b in zip(self.modes.rates, self.modes.tune_row, self.z, drive):
            x = rate * tau
            if abs(x) < 1e-4:
                p1 = tau * (1 + x / 2 + x * x / 6)
                p2 = tau * tau * (0.5 + x / 6 + x * x / 24)
                growth = 1 + x + x * x / 2
            else:
                m1 = math.expm1(x)
                p1 = m1 / rate
                p2 = (m1 - x) / (rate * rate)
                growth = m1 + 1
            integral += w * (p1 * z + p2 * b)
            vtune += w * (growth * z + p1 * b)
        return vtune, integral

    def _advance(self, tau, drive, frequency, gain, v0):
        """Move the state on by tau; return the oscillator cycles counted on the way."""
        if tau <= 0:
            return 0.0
        _, integral = self._terms(tau, drive)
        new = []
        for rate, z, b in zip(self.modes.rates, self.z, drive):
            x = rate * tau
            if abs(x) < 1e-4:
                new.append((1 + x + x * x / 2) * z + tau * (1 + x / 2 + x * x / 6) * b)
            else:
                m1 = math.expm1(x)
                new.append((m1 + 1) * z + m1 / rate * b)
        self.z = new
        return (frequency + self.pin_hz - gain * v0) * tau + gain * integral

    def _cycles_until(self, tau, drive, frequency, gain, v0):
        """Oscillator cycles over tau and the frequency at its end, without moving the state."""
        vtune, integral = self._terms(tau, drive)
        base = frequency + self.pin_hz - gain * v0
        return base * tau + gain * integral, base + gain * vtune

    def _solve_edge(self, remaining, limit, drive, frequency, gain, v0):
        """Time within limit at which the oscillator counts `remaining` more cycles, or None."""
        rate = frequency + self.pin_hz + gain * (self.vtune - v0)

        # Within a reference cycle vtune moves by millivolts, so a count 2% past the straight estimate
        # needs no exact check.
        if remaining > 1.02 * rate * limit:
            return None
        total, _ = self._cycles_until(limit, drive, frequency, gain, v0)
        if total < remaining:
            return None
        tau = min(limit, remaining / max(rate, 1.0))
        for _ in range(30):
            counted, rate = self._cycles_until(tau, drive, frequency, gain, v0)
            if rate <= 0:
                raise LoopError("the oscillator frequency fell to zero")
            step = (remaining - counted) / rate
            tau = min(max(tau + step, 0.0), limit)
            if abs(step) < NEWTON_TOLERANCE * self.period:
                return tau
        raise LoopError("the divider edge did not converge")

    # PFD and pump

    def _pump_current(self):
        if self.hold_on:
            return self.plant.hold_leak_a
        up, dn, offset = self._currents
        current = (up if self.up else 0.0) - (dn if self.dn else 0.0)
        if self.offset_en:
            current -= offset
        return current

    def _pump_currents(self, vctrl):
        """Pump currents at vctrl, tapering to nothing at the rails beyond the measured window.

        Outside the window the sources run out of headroom: up falls to zero at vcc, dn and the offset at
        ground. Only a loop far from lock gets there.
        """
        pump = self.plant.pump
        low, high = self._pump_span
        up, dn, offset = pump.currents(min(max(vctrl, low), high), self.code)
        if vctrl > high:
            up *= max(0.0, (self.plant.vcc - vctrl) / (self.plant.vcc - high))
        if vctrl < low:
            share = max(0.0, vctrl / low)
            dn *= share
            offset *= share
        return up, dn, offset

    def _correction(self, phase):
        """Measured charge less the pulse model's, per unit, at this phase error."""
        table = self.correction[self.offset_en]
        grid = self.correction_phase
        if phase <= grid[0]:
            return table[0]
        if phase >= grid[-1]:
            return table[-1]
        index = bisect.bisect_right(grid, phase) - 1
        share = (phase - grid[index]) / (grid[index + 1] - grid[index])
        return table[index] + share * (table[index + 1] - table[index])

    def _inject(self, charge):
        scale = charge / self.network.c2
        self.z = [z + c * scale for z, c in zip(self.z, self.modes.ctrl_column)]

    # inputs

    def pin(self, frequency_hz=None, offset_hz=0.0):
        """Hold the oscillator at frequency_hz whatever vtune does (None releases it), plus offset_hz."""
        if frequency_hz is not None and not (math.isfinite(frequency_hz) and frequency_hz > 0):
            raise PlantError(f"pinned frequency {frequency_hz!r} is not positive")
        self.pinned_hz = None if frequency_hz is None else float(frequency_hz)
        self.pin_hz = float(offset_hz)

    def shift_reference(self, seconds):
        """Move every reference edge after the next one by seconds (a reference phase step)."""
        if not -0.5 * self.period < seconds < 0.5 * self.period:
            raise PlantError(f"a reference step of {seconds * 1e9:.3f} ns is not within half a cycle")
        self.shift_s += float(seconds)

    def _next_count(self):
        if self.queue:
            return 2 * self.queue.pop(0)
        return 2 * self.held_modulus

    def clone(self):
        """An independent copy of the state, sharing the plant and its tables."""
        other = copy.copy(self)
        other.z = list(self.z)
        other.queue = list(self.queue)
        other.pairs = list(self.pairs)
        return other

    def step(self, band=None, code=None, preset=0, hold=False, offset_en=True, running=True, moduli=None,
             start_count=None, hold_at_s=None, release_at_s=None, released_s=0.0):
        """One reference cycle from the next reference edge; the divider edge times within it.

        On the cycle that releases the divider (running after a cycle without), the first divider period
        runs on start_count (the plant's own by default) and ends first_edge_s after the next reference
        edge at the plant's start count, two oscillator periods later for each count more. A divider
        released on the falling edge before this cycle's reference edge gives released_s, the time from the
        release to that edge, and its first edge comes that much earlier. hold_at_s holds the pump and PFD
        from that time after the reference edge on, and release_at_s releases a hold at that time, as the
        logic does on the falling ref_clk edge.
        """
        if band is not None and band != self.band:
            self.band = self._check_band(band)
        if code is not None:
            self.code = self._check_code(code)
        if preset not in (0, 1, 2, 3):
            raise PlantError(f"preset {preset!r} is not one of 0..3")
        if moduli is not None:
            if isinstance(moduli, (int, np.integer)) and not isinstance(moduli, bool):
                self.held_modulus = self._check_modulus(moduli)
                self.queue = []
            else:
                self.queue.extend(self._check_modulus(m) for m in moduli)
        self.offset_en = bool(offset_en)
        self.preset = preset
        self._set_modes(self._modes_for(preset))
        start = self.reference_edge
        stop = start + self.period + self.shift_s
        self.shift_s = 0.0

        # standby and release of the divider
        if hold:
            self.up = self.dn = False
            self.reset_at = None
        self.hold_on = bool(hold)
        if running and not self.running:
            if self.plant.first_edge_s is None:
                raise PlantError("the plant has no first divider edge, so it cannot release the divider")
            frequency = self._frequency()
            first = self.plant.start_count if start_count is None else self._check_modulus(start_count)
            self.count = 2 * first
            late = self.plant.first_edge_s + 2 * (first - self.plant.start_count) / frequency
            if not 0 <= released_s < self.period + late:
                raise PlantError(f"a release {released_s * 1e9:.3f} ns before the reference edge does not put "
                                 f"the first divider edge after it")
            self.cycles = self.count - frequency * (self.period + late - released_s)
            self.pair_reference = self.pair_divider = None
            self.last_reference = None
        self.running = bool(running)

        # quantities held over the cycle
        v0 = self.vtune
        frequency, gain = self._oscillator(self.band).at(v0)
        if self.pinned_hz is not None:
            frequency, gain = self.pinned_hz, 0.0
        self._currents = self._pump_currents(self.vctrl)
        tap_v = self.plant.taps[preset - 1] if preset else 0.0
        tune_current = self.plant.vtune_leak_a
        self.cycle_count = 0.0
        edges = []

        # divider edge before the first reference edge
        # Its dn charge up to the reference edge is put on the filter at once, since the loop starts here.
        lead, self.lead_s = self.lead_s, None
        if lead is not None and self.running:
            self.count = self._next_count()
            self.cycles = (frequency + self.pin_hz) * lead
            if not self.hold_on:
                self.dn = True
                self.pair_divider = start - lead
                self._inject(-self._currents[1] * lead)

        # reference edge
        self.time = start
        self.last_reference = start
        if not self.hold_on:
            if not self.up:
                self.up = True
                self.pair_reference = start
            if self.dn and self.reset_at is None:
                self.reset_at = start + self.plant.pump.reset_s

        hold_time = None if hold_at_s is None else start + float(hold_at_s)
        if release_at_s is not None:
            if not hold:
                raise PlantError("release_at_s needs the cycle to start in hold")
            if not 0 <= release_at_s < self.period:
                raise PlantError(f"release at {release_at_s * 1e9:.3f} ns is not within the cycle")
            hold_time = start + float(release_at_s)
        while True:
            if hold_time is not None and self.time >= hold_time:
                self.hold_on = release_at_s is None
                self.up = self.dn = False
                self.reset_at = None
                self.pair_reference = self.pair_divider = None
                hold_time = None
                if release_at_s is not None and self.preset:
                    self.preset = 0
                    self._set_modes(self._modes_for(0))
                    tap_v = 0.0
            drive = self._drive(self._pump_current(), tap_v, tune_current)
            limit = stop if self.reset_at is None else min(self.reset_at, stop)
            if hold_time is not None:
                limit = min(limit, hold_time)
            span = limit - self.time
            edge = None
            if self.running and span > 0:
                edge = self._solve_edge(self.count - self.cycles, span, drive, frequency, gain, v0)
            if edge is not None:
                counted = self._advance(edge, drive, frequency, gain, v0)
                self.cycle_count += counted
                self.time += edge
                self.cycles = 0.0
                self.count = self._next_count()
                edges.append(self.time)
                if not self.hold_on and not self.dn:
                    self.dn = True
                    self.pair_divider = self.time
                    if self.up and self.reset_at is None:
                        self.reset_at = self.time + self.plant.pump.reset_s
                continue
            counted = self._advance(span, drive, frequency, gain, v0)
            self.cycle_count += counted
            if self.running:
                self.cycles += counted
            self.time = limit
            if self.reset_at is not None and self.time >= self.reset_at:
                self._reset()
                continue
            if hold_time is not None and self.time >= hold_time:
                continue
            break
        self.reference_edge = stop
        return edges

    def _reset(self):
        reference, divider = self.pair_reference, self.pair_divider
        if reference is not None and divider is not None:
            phase = divider - reference
            self._inject(self._correction(phase) * self.code)
            self.pairs.append(Pair(reference, divider))
        self.up = self.dn = False
        self.reset_at = None
        self.pair_reference = self.pair_divider = None

    def hold(self, cycles):
        """Standby for whole reference cycles: pump held, divider and oscillator off, filter drooping."""
        if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 0:
            raise PlantError(f"cycles {cycles!r} is not a whole number of reference cycles")
        self.preset = 0
        self._set_modes(self._modes_for(0))
        self.up = self.dn = False
        self.reset_at = None
        self.hold_on = True
        self.running = False
        drive = self._drive(self.plant.hold_leak_a, 0.0, self.plant.standby_vtune_leak_a)
        self._advance(cycles * self.period, drive, 0.0, 0.0, 0.0)
        self.reference_edge += cycles * self.period
        self.time = self.reference_edge
        self.cycle_count = 0.0

    @property
    def frequency_hz(self):
        """Mean oscillator frequency over the last reference cycle."""
        return self.cycle_count / self.period


@dataclass
class Trace:
    reference_s: np.ndarray
    phase_s: np.ndarray
    vtune: np.ndarray
    vctrl: np.ndarray
    frequency_hz: np.ndarray


def run(plant, band, code, moduli, cycles, vtune, phase_s, release_cycle=0, offset_en=True, preset=2,
        release_at_s=None, nodes=None, steps=None):
    """Cycles of the loop from a preset start: vctrl preset and the pump held until release_cycle.

    moduli gives the modulus of each divider period in order (the first is the period that ends on the
    first divider edge, phase_s after the first reference edge, before it when negative). The hold and the
    preset are released release_at_s after the reference edge before release_cycle, half a cycle by
    default as the sequencer does on the falling ref_clk edge, so a divider edge that leads reference edge
    release_cycle pairs with it. nodes starts the filter from (C1 node, vctrl, vtune) instead of vtune on
    every node. steps maps a cycle to a reference step in seconds that moves its edge and every later one.
    Per reference cycle, the trace holds the divider edge less its reference edge (NaN where none pairs),
    and vtune, vctrl at the reference edge and the mean oscillator frequency.
    """
    moduli = [int(m) for m in moduli]
    if len(moduli) < cycles + 2:
        raise PlantError(f"{len(moduli)} moduli for {cycles} cycles")
    release = plant.period_s / 2 if release_at_s is None else float(release_at_s)
    if not 0 <= release < plant.period_s:
        raise PlantError(f"release at {release * 1e9:.3f} ns is not within a reference cycle")
    steps = dict(steps or {})
    for cycle in steps:
        if isinstance(cycle, bool) or not isinstance(cycle, (int, np.integer)) or not 1 <= cycle < cycles:
            raise PlantError(f"a reference step at cycle {cycle!r} is not within cycles 1 to {cycles - 1}")
    loop = Loop(plant, band, code, vtune, phase_s, offset_en, moduli[0])
    if nodes is not None:
        loop.z = loop.modes.to_modes(start_nodes(nodes, loop.size))
    loop.queue = list(moduli[1:])
    reference = np.empty(cycles)
    vtunes = np.empty(cycles)
    vctrls = np.empty(cycles)
    frequency = np.empty(cycles)
    for k in range(cycles):
        reference[k] = loop.reference_edge
        vtunes[k] = loop.vtune
        vctrls[k] = loop.vctrl
        if k + 1 in steps:
            loop.shift_reference(steps[k + 1])
        if k == release_cycle - 1:
            loop.step(preset=preset, hold=True, offset_en=offset_en, release_at_s=release)
        elif k < release_cycle:
            loop.step(preset=preset, hold=True, offset_en=offset_en)
        else:
            loop.step(offset_en=offset_en)
        frequency[k] = loop.frequency_hz
    phase = np.full(cycles, np.nan)
    index = {round(r / plant.period_s): i for i, r in enumerate(reference)}
    for pair in loop.pairs:
        i = index.get(round(pair.reference_s / plant.period_s))
        if i is not None:
            phase[i] = pair.divider_s - pair.reference_s
    return Trace(reference, phase, vtunes, vctrls, frequency)


def start_nodes(nodes, size):
    """Filter node voltages from (C1 node, vctrl, vtune), the load branch's node at vtune."""
    values = [float(v) for v in nodes]
    if len(values) != 3 or not all(math.isfinite(v) for v in values):
        raise PlantError(f"start nodes {nodes!r} are not three voltages")
    return values + [values[2]] * (size - 3)
