"""Block measurements that the loop bench takes from the other benches' tools"""

import dataclasses
import importlib
import os
from pathlib import Path

import numpy as np

from model import measure
from model.filter import fit
from model.plant import REFERENCE_HZ, Plant, Pump

ROOT = Path(__file__).resolve().parent.parent


# charge curve points, dense where the modulator spreads the phase with the offset on and off
# The curve stops at 1.2 ns because at slow an up pulse of 1.5 ns and the reset runs out of the pump tool's
# cycle window, and starts at -0.5 ns because at slow the PFD misses a divider edge 0.6 ns after its hold
# is released, which a -1.0 ns point needs. Beyond the end points the model goes on at the end slopes.
CHARGE_PHASES_S = [-0.5e-9, -0.3e-9, -0.15e-9, 0.0, 0.15e-9, 0.3e-9, 0.45e-9, 0.6e-9, 0.75e-9, 0.9e-9, 1.05e-9,
                   1.2e-9]


# points about the lock offset that map the curve to another control voltage
MAP_PHASES_S = (0.45e-9, 0.85e-9)


class BlockError(RuntimeError):
    pass


def _tool(name):
    try:
        return importlib.import_module(f"tools.{name}")
    except ImportError as error:
        raise BlockError(f"tools/{name}.py cannot be imported ({error})") from error


def noise(corner, item, oscillator=True):
    """Device noise sources at the channel's band, code and lock voltage, the oscillator's if asked."""
    tool = _tool("noise")
    folder = Path(corner.folder) / "noise"
    try:
        return tool.measure(corner, item.code, item.band, item.vlock, item.gain, folder=str(folder),
                            channel_hz=item.hertz, oscillator=oscillator)
    except tool.NoiseError as error:
        raise BlockError(f"noise estimate failed: {error}") from error


def pump(corner, code, vctrl, vtune_load, others=()):
    """Pump units across the window, PFD and pump charge curves and hold leakage, from tools/pumpmeasure.py.

    The charge curves are taken at the lock voltage with vtune loaded as the oscillator loads it there.
    Each voltage in others gets two points about the lock offset in the same pulsed run, which saves a
    power-up for each, and mapped() carries the curve over to it through them. The up pulse loses part of
    its charge to the up sources' drain, which follows vctrl's ripple, so the slope and the level of the
    curve both move with vctrl. Returns the Pump, the hold leakage as a
    function of vctrl (signed, positive charges the filter) and the Pump at each voltage in others.
    """
    tool = _tool("pumpmeasure")
    folder = str(Path(corner.folder) / "pump")
    try:
        currents = tool.currents(corner, code, folder=folder)
        session = tool._session(corner, folder)
        load = tool.VtuneLoad(float(vtune_load), tool.TYPICAL_CMIM_F_PER_UM2)
        blocks = [dict(code=code, vctrl=float(vctrl), offset=offset, delays=[phase])
                  for offset in (True, False) for phase in CHARGE_PHASES_S]
        blocks += [dict(code=code, vctrl=float(other), offset=True, delays=[phase])
                   for other in others for phase in MAP_PHASES_S]
        results, _, _ = session.pulsed(f"charge_{code}", blocks, load, preset=tool.CURVE_PRESET_S)
        cycles = [block[0] for block in results]
        count = len(CHARGE_PHASES_S)
        on, off, points = cycles[:count], cycles[count:2 * count], cycles[2 * count:]
        late = [cycle.dn_width for cycle in on if cycle.phase > 0]
        if not late:
            raise BlockError("no phase above zero to read the reset pulse from")
        curves = tool.ChargeCurves(int(code), np.array([cycle.phase for cycle in on]),
                                   np.array([cycle.charge for cycle in on]),
                                   np.array([cycle.charge for cycle in off]), float(vctrl), float(np.median(late)),
                                   f"{session.folder}/charge_{code}")
        leakage = tool.hold_leakage(corner, code, folder=folder)
    except tool.MeasureError as error:
        raise BlockError(f"pump measurement failed: {error}") from error
    unit, hold_leak = pump_from(currents, curves, leakage, code)
    mapped_pumps = []
    for index, other in enumerate(others):
        pair = points[len(MAP_PHASES_S) * index:len(MAP_PHASES_S) * (index + 1)]
        mapped_pumps.append(mapped(unit, code, other, np.array([cycle.phase for cycle in pair]),
                                   np.array([cycle.charge for cycle in pair])))
    return unit, hold_leak, mapped_pumps


def pump_from(currents, curves, leakage, code):
    """The model's Pump from the pump tools' currents, charge curves and hold leakage at one code."""
    if currents.code != code or curves.code != code or leakage.code != code:
        raise BlockError(f"pump figures are for codes {currents.code}, {curves.code}, {leakage.code}, not {code}")
    unit = Pump(np.asarray(currents.vctrl_v), np.asarray(currents.up_a) / code, np.asarray(currents.dn_a) / code,
                np.asarray(currents.offset_a) / code, curves.reset_s, code, float(curves.vctrl_v),
                np.asarray(curves.phase_s), np.asarray(curves.on_c), np.asarray(curves.off_c))
    volts = np.asarray(leakage.vctrl_v, dtype=float)
    current = np.asarray(leakage.current_a, dtype=float)
    if volts.size < 2 or volts.shape != current.shape or not np.all(np.isfinite(current)):
        raise BlockError("hold leakage needs matching voltage and current arrays")
    if np.any(np.diff(volts) <= 0):
        raise BlockError("hold leakage voltages do not rise")

    def hold_leak(vtune):
        return float(np.interp(vtune, volts, current))

    return unit, hold_leak


def mapped(pump, code, vctrl, phase, charge):
    """pump with its curves taken over to vctrl through two measured points of the curve with the offset on.

    The curve with the offset on is scaled and shifted to pass through the two points, and the one with the
    offset off keeps the static offset current's difference from it.
    """
    if phase.shape != (2,) or charge.shape != (2,) or not phase[1] > phase[0]:
        raise BlockError("two rising phases and their charges are needed to map the pump curve")
    there = pump.charge(phase, code, True)
    scale = (charge[1] - charge[0]) / (there[1] - there[0])
    if not scale > 0:
        raise BlockError(f"the pump gain at {vctrl:.3f} V is not positive")
    shift = charge[0] - scale * there[0]
    per_code = code / pump.charge_code
    on = (scale * pump.charge_on_c * per_code + shift) / per_code
    offset_here = pump.currents(vctrl, pump.charge_code)[2]
    off = on + offset_here / REFERENCE_HZ
    return Pump(pump.volts, pump.unit_up_a, pump.unit_dn_a, pump.unit_offset_a, pump.reset_s, pump.charge_code,
                float(vctrl), pump.charge_phase_s, on, off)


PROBE_START = 8


def first_edge(corner):
    """First divider edge after R1 when div_rst is released on R0, from the probe runs of tools/standby.py.

    The probes run powered from the start and are released with a start count of 8 at several tank phases.
    The middle of their latencies less the start count's divide-by-2 periods and the release delay after R0
    give the start count that the wake takes, and each probe's latency gives the first edge at its phase.
    The edge farthest from the lock offset is returned, with the start count and the runs that made them.
    The wake run, which costs twice a probe, is left to the standby bench, which judges the first edge itself.
    """
    tool = _tool("standby")
    try:
        own = tool.Corner.from_environment(os.environ)
        own = dataclasses.replace(own, folder=str(Path(corner.folder) / "standby"))
        runner = tool.Runner(own, ROOT, os.environ, log=lambda text: print(text, flush=True))
        probe = tool.probe(runner, PROBE_START, stop_s=8.8e-9)
        period, rest, delay = probe.period_s, probe.rest_s, probe.delay_s

        # release edge and nearest start count, as the wake takes them
        # The standby bench refuses a count that lands more than a period from the offset; the wake still
        # runs on the nearest one, and relock shows what that costs. The falling edge half a period before R0
        # lands each count that much earlier.
        landings = {(falling, count): delay + rest + count * period - tool.REFERENCE_PERIOD_S * (1.5 if falling else 1)
                    for falling in (False, True) for count in tool.START_COUNTS}
        falling, start = min(landings, key=lambda key: (abs(landings[key] - tool.LOCK_OFFSET_S), key[0]))
        middle = rest + PROBE_START * period
        offsets = [landings[(falling, start)] + latency - middle for latency in probe.latencies_s]
        worst, landing = tool.worst_offset(offsets)
    except tool.StandbyError as error:
        raise BlockError(f"first divider edge failed: {error}") from error
    print(f"standby: probes released {delay * 1e12:.0f} ps after R0, latency {min(probe.latencies_s) * 1e9:.3f} to "
          f"{max(probe.latencies_s) * 1e9:.3f} ns at start count {PROBE_START} with {period * 1e12:.2f} ps periods; "
          f"start count {start} on the {'falling' if falling else 'rising'} edge puts the first edge "
          f"{min(offsets) * 1e9:.3f} to {max(offsets) * 1e9:.3f} ns after R1, worst {landing * 1e9:.3f} ns "
          f"({probe.runs[worst]})", flush=True)
    return landing, start, f"{own.folder}/{probe.runs[worst]}, the worst of {len(probe.runs)} tank phases"


def plant_at(corner, band, curve, vlock, code, release=False):
    """The plant at a corner for one band: filter, preset source and pump simulated here.

    curve is the band's tuning curve (volts, hertz) as the caller measured it. The first divider edge is
    simulated only when release is asked for, since a run that starts with the divider running needs none.
    """
    runner = measure.Runner(corner, tag="model")
    held = measure.pump_load(runner, corner.taps[1], 0)
    impedance = measure.impedance(runner, band, vlock, held)
    network, _ = fit(impedance.hertz, impedance.passive_ctrl, impedance.passive_tune)
    tap_ohm = measure.tap_resistance(runner, corner.taps[1], held)
    figures, hold_leak, _ = pump(corner, code, vlock, network.vtune_load)
    edge, count, edge_run = first_edge(corner) if release else (None, None, "not simulated")
    volts, hertz = curve
    leak = -impedance.vtune_leak_a
    return Plant(corner.name, corner.vcc, corner.taps, tap_ohm, {band: [list(volts), list(hertz)]}, network,
                 figures, hold_leak(vlock), leak, leak, edge, count, source={
                     "network": impedance.run, "pump": "tools/pumpmeasure.py loop_figures",
                     "first_edge_s": edge_run})
