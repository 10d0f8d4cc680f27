"""Block measurements that the loop bench takes from the other benches' tools"""

import dataclasses
import importlib
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from tools import blockmeasure
from model.filter import fit
from model.plant import REFERENCE_HZ, Plant, Pump

ROOT = Path(__file__).resolve().parent.parent


# charge curve points with the offset on, dense over the modulator's spread about the lock offset, and
# with it off, dense about zero
# The curves stop at 1.2 ns because at slow an up pulse of 1.5 ns and the reset run out of the pump tool's
# cycle window, and start at -0.5 ns because at slow the PFD misses a divider edge 0.6 ns after its hold
# is released. Beyond the end points the model goes on at the end slopes.
CHARGE_PHASES_S = [-0.5e-9, -0.2e-9, 0.1e-9, 0.3e-9, 0.4e-9, 0.5e-9, 0.575e-9, 0.65e-9, 0.725e-9, 0.8e-9,
                   0.875e-9, 0.95e-9, 1.05e-9, 1.2e-9]
CHARGE_OFF_PHASES_S = [-0.5e-9, -0.35e-9, -0.25e-9, -0.15e-9, -0.075e-9, 0.0, 0.075e-9, 0.15e-9, 0.25e-9,
                       0.35e-9, 0.5e-9]
CURVE_CENTRES_S = {True: 0.65e-9, False: 0.0}
SPREAD_S = 0.35e-9


# points about the lock offset that map the curve to another control voltage
MAP_PHASES_S = (0.45e-9, 0.85e-9)


def alternating(phases, centre):
    """Order of the points that takes them alternately above and below centre, farthest first.

    A point away from the lock offset walks vctrl, and the zero node keeps part of that walk through the
    next hold, so the next point is taken on the other side, where it walks back.
    """
    above = sorted((phase for phase in phases if phase >= centre), key=lambda phase: centre - phase)
    below = sorted((phase for phase in phases if phase < centre), key=lambda phase: phase - centre)
    order = []
    while above or below:
        for side in (above, below):
            if side:
                order.append(side.pop(0))
    return order


class BlockError(RuntimeError):
    pass


@dataclasses.dataclass
class PumpFigures:
    """The pump at the lock voltage from its settled curves, the hold leakage, the pumps mapped to the
    other voltages, the pump from the curves of the first count, the largest vctrl walk of the points
    within SPREAD_S of their curve's centre, and the run."""
    pump: Pump
    hold_leak: object
    mapped: list
    early: Pump
    walk_v: float
    run: str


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
    """Pump units across the window, PFD and pump charge curves in periodic steady state and hold leakage.

    The charge curves are taken at the lock voltage with vtune loaded as the oscillator loads it there.
    Each voltage in others gets two points about the lock offset in the same run, and mapped() carries
    the curve over to it through them. Every point runs ten cycles at its phase from the bench switch at
    its voltage (tools/pumpmeasure.py steady), and its charge is the mean of cycles 7 to 10, or of 3 to 6
    for the early pump. The up pulse loses part of its charge to the up sources' drain, which follows
    vctrl, so the slope and the level of the curve both move with vctrl. Returns PumpFigures, whose hold
    leakage is a function of vctrl (signed, positive charges the filter).
    """
    tool = _tool("pumpmeasure")
    folder = str(Path(corner.folder) / "pump")
    if not any(phase > 0 for phase in CHARGE_PHASES_S):
        raise BlockError("no phase above zero to read the reset pulse from")
    try:
        currents = tool.currents(corner, code, folder=folder)
        session = tool._session(corner, folder)
        load = tool.VtuneLoad(float(vtune_load), tool.TYPICAL_CMIM_F_PER_UM2)

        # points of each curve alternately above and below its centre, then the map points
        # Ten cycles at one phase put the same charge on C2 each cycle, so vctrl walks from its level by
        # up to 441 mV within 0.35 ns of the lock offset at typical (build/sim/loop_tt), more at the ends,
        # where the up sources' output follows vctrl. Two phases taken in turn would cancel that charge,
        # but the pump's current tails after a late pulse then land in the other phase's window (the lock
        # offset read 0.405 ns at slow), while a block at one phase gets back in each window what it
        # loses. Each point therefore runs at one phase from the bench switch at the lock voltage after a
        # 400 ns hold, and the order turns the walk back from point to point.
        points = [dict(code=code, vctrl=float(vctrl), offset=offset, phases=(phase,), curve=offset)
                  for offset, phases in ((True, CHARGE_PHASES_S), (False, CHARGE_OFF_PHASES_S))
                  for phase in alternating(phases, CURVE_CENTRES_S[offset])]
        points += [dict(code=code, vctrl=float(other), offset=True, phases=(phase,), curve=None)
                   for other in others for phase in MAP_PHASES_S]
        found = session.steady(f"charge_{code}", points, load)
        leakage = tool.hold_leakage(corner, code, folder=folder)
    except tool.MeasureError as error:
        raise BlockError(f"pump measurement failed: {error}") from error

    # curves of each count, in phase order
    first, last = tool.SETTLED_COUNTS
    by_curve = {True: [], False: []}
    for point, each in zip(points, found):
        if point["curve"] is not None:
            by_curve[point["curve"]] += each
    for key in by_curve:
        by_curve[key].sort(key=lambda result: result["phase"])
    late = [result["reset"] for result in by_curve[True] if result["phase"] > 0]
    run = f"{session.folder}/charge_{code}"

    def curves_of(count):
        return tool.ChargeCurves(int(code), np.array([result["phase"] for result in by_curve[True]]),
                                 np.array([result["charge"][count] for result in by_curve[True]]),
                                 np.array([result["charge"][count] for result in by_curve[False]]), float(vctrl),
                                 float(np.median(late)), run,
                                 np.array([result["phase"] for result in by_curve[False]]))

    unit, hold_leak = pump_from(currents, curves_of(last), leakage, code)
    early, _ = pump_from(currents, curves_of(first), leakage, code)
    mapped_pumps = []
    extra = found[len(found) - len(MAP_PHASES_S) * len(others):] if others else []
    for index, other in enumerate(others):
        pair = [each[0] for each in extra[len(MAP_PHASES_S) * index:len(MAP_PHASES_S) * (index + 1)]]
        mapped_pumps.append(mapped(unit, code, other, np.array([result["phase"] for result in pair]),
                                   np.array([result["charge"][last] for result in pair])))
    walk = max(each[0]["walk"] for point, each in zip(points, found) if point["curve"] is not None
               and all(abs(phase - CURVE_CENTRES_S[point["curve"]]) <= SPREAD_S for phase in point["phases"]))
    return PumpFigures(unit, hold_leak, mapped_pumps, early, walk, run)


def fold_runs(corner, code, vctrl, vtune_load, locks, timing, gains, probe_cycles=48):
    """Phase and charge of each cycle of the PFD, pump and filter driven at each lock offset plus timing.

    locks and gains map offset_en to the lock offset and pump gain of the charge curve. The curve's lock
    is only a start, because the charge of a cycle under the modulator's edges also depends on the
    cycles before it, so a short run of probe_cycles first moves each lock to where the mean charge is
    zero, and the run then goes on from there. The runs of the two offsets go side by side. Returns, for
    each offset, a dict with the phases, the charges, the largest vctrl walk, the lock used, the probe's
    mean charge, the run's folder and the CPU seconds of both runs.
    """
    tool = _tool("pumpmeasure")
    folder = str(Path(corner.folder) / "pump")
    load = tool.VtuneLoad(float(vtune_load), tool.TYPICAL_CMIM_F_PER_UM2)
    timing = np.asarray(timing, dtype=float)
    if timing.size <= probe_cycles:
        raise BlockError(f"a run of {timing.size} cycles leaves nothing after a {probe_cycles}-cycle probe")

    def one(offset):
        session = tool._session(corner, folder)
        state = "on" if offset else "off"
        probe = timing[:probe_cycles] - np.mean(timing[:probe_cycles])
        _, charges, _ = session.sequence(f"fold_probe_{state}_{code}", code, float(vctrl), offset,
                                         locks[offset] + probe, load)
        lock = locks[offset] - float(np.mean(charges)) / gains[offset]
        name = f"fold_{state}_{code}"
        phase, charge, walk = session.sequence(name, code, float(vctrl), offset, lock + timing, load)
        return dict(phase=phase, charge=charge, walk=walk, lock=lock, probe_c=float(np.mean(charges)),
                    run=f"{session.folder}/{name}", cpu=session.cpu_s)

    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = {offset: pool.submit(one, offset) for offset in (True, False)}
            return {offset: job.result() for offset, job in jobs.items()}
    except tool.MeasureError as error:
        raise BlockError(f"pump sequence run failed: {error}") from error


def pump_from(currents, curves, leakage, code):
    """The model's Pump from the pump tools' currents, charge curves and hold leakage at one code."""
    if currents.code != code or curves.code != code or leakage.code != code:
        raise BlockError(f"pump figures are for codes {currents.code}, {curves.code}, {leakage.code}, not {code}")
    unit = Pump(np.asarray(currents.vctrl_v), np.asarray(currents.up_a) / code, np.asarray(currents.dn_a) / code,
                np.asarray(currents.offset_a) / code, curves.reset_s, code, float(curves.vctrl_v),
                np.asarray(curves.phase_s), np.asarray(curves.on_c), np.asarray(curves.off_c),
                None if getattr(curves, "off_phase_s", None) is None else np.asarray(curves.off_phase_s))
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
        probe = tool.probe(runner, PROBE_START)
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
    runner = blockmeasure.Runner(corner, tag="model")
    held = blockmeasure.pump_load(runner, corner.taps[1], 0)
    impedance = blockmeasure.impedance(runner, band, vlock, held)
    network, _ = fit(impedance.hertz, impedance.passive_ctrl, impedance.passive_tune)
    tap_ohm = blockmeasure.tap_resistance(runner, corner.taps[1], held)
    figures = pump(corner, code, vlock, network.vtune_load)
    figures, hold_leak = figures.pump, figures.hold_leak
    edge, count, edge_run = first_edge(corner) if release else (None, None, "not simulated")
    volts, hertz = curve
    leak = -impedance.vtune_leak_a
    return Plant(corner.name, corner.vcc, corner.taps, tap_ohm, {band: [list(volts), list(hertz)]}, network,
                 figures, hold_leak(vlock), leak, leak, edge, count, source={
                     "network": impedance.run, "pump": "tools/pumpmeasure.py loop_figures",
                     "first_edge_s": edge_run})
