#!/usr/bin/env python3
"""Loop model at one corner"""

import math
import resource
import sys
import time
import traceback
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import bandsearch, phasenoise, scenarios, trim  # noqa: E402
from tools import blockmeasure, plantmeasure  # noqa: E402
from model.filter import fit  # noqa: E402
from model.linear import LinearLoop, Transimpedance, pump_for_crossover, reference_spur_dbc  # noqa: E402
from model.plant import Plant  # noqa: E402
from model.sampled import SampledError, SampledLoop  # noqa: E402

REFERENCE_HZ = 312.5e6
CHANNELS_HZ = (8.0e9, 8.2e9, 8.4e9)
SPUR_CHANNEL_HZ = 8.126e9
BOUNDARY_HZ = 8.125e9
SWEEP_HZ = np.arange(8.0e9, 8.4e9 + 1.0, 2e6)
TARGET_BANDWIDTH_HZ = 2.95e6
STANDBY_S = (100e-6, 10e-3)
JITTER_CORNER = "tt"
# A 240-cycle run costs about 200 s of CPU at typical, and its fit's folded term moves by under 1.5 dB
# from its first 120 cycles (see the bench's own print); 2000 cycles would take about 28 minutes a run.
FOLD_CYCLES = 240
MAX_EDGE_SKEW_S = 5e-12
LOCK_SEARCH_INSET_S = 0.25e-9


class BenchError(RuntimeError):
    pass


@dataclass
class Channel:
    hertz: float
    nint: int
    frac: int
    band: int
    vlock: float
    gain: float
    chord_gain: float
    code: int
    network: object = None
    impedance: object = None
    transimpedance: object = None
    pump: object = None

    @property
    def ratio(self):
        return 2 * (self.nint + self.frac / 2 ** 24)


def log(text):
    print(f"loop: {text}", flush=True)


def curve_for(tuning, band, taps, window, hertz):
    """The band's curve through the taps, with the window end on the channel's side when it lies beyond them."""
    volts, freqs = tuning.curve(band, taps)
    if hertz < freqs[0]:
        volts, freqs = tuning.curve(band, list(taps) + [window[0]])
    elif hertz > freqs[-1]:
        volts, freqs = tuning.curve(band, list(taps) + [window[1]])
    return volts, freqs


def facing_tap(tuning, taps):
    """A band's frequency at vhi (side +1) or vlo (side -1), as the band search asks for it."""
    vlo, _, vhi = taps
    return lambda band, side: tuning(band, vhi if side > 0 else vlo)


def channel(tuning, taps, window, hertz):
    """Band search, lock voltage, gains and trim code, as the logic would find them."""
    vmid = taps[1]
    nint, frac = scenarios.channel_word(hertz, REFERENCE_HZ)
    band = bandsearch.search(lambda b: tuning(b, vmid), hertz, facing_tap(tuning, taps))
    volts, freqs = curve_for(tuning, band, taps, window, hertz)
    vlock = bandsearch.lock_voltage(volts, freqs, hertz)
    gain = bandsearch.gain_at(volts, freqs, vlock)
    ratio = 2 * (nint + frac / 2 ** 24)
    try:
        code, chord, _ = bandsearch.trim_for(volts, freqs, vlock, taps, ratio, nint, REFERENCE_HZ)
    except trim.TrimRangeError as error:
        raise BenchError(f"{hertz / 1e9:.3f} GHz: the logic would set cal_fail ({error})") from error
    return Channel(hertz, nint, frac, band, vlock, gain, chord, code)


def lock_point_sweep(tuning, taps, window=None, passes=3):
    """Worst distance of the lock point from vmid over the range, with the channel where it falls.

    A lock point beyond the taps is first found on the curve's end slope. With the window given, the worst
    one's band is then measured at the window end on its side and the sweep taken again, until the worst
    lies on measured points or the passes run out.
    """
    vmid = taps[1]
    extended = {}
    for _ in range(passes):
        worst = (-1.0, None)
        for hertz in SWEEP_HZ:
            band = bandsearch.search(lambda b: tuning(b, vmid), hertz, facing_tap(tuning, taps))
            volts, freqs = tuning.curve(band, list(taps) + extended.get(band, []))
            vlock = extrapolated_lock(volts, freqs, hertz)
            distance = abs(vlock - vmid)
            if distance > worst[0]:
                worst = (distance, (hertz, band, vlock))
        distance, (hertz, band, vlock) = worst
        if window is None or distance <= abs(taps[2] - vmid):
            break
        end = window[0] if vlock < vmid else window[1]
        if end in extended.get(band, []):
            break
        extended.setdefault(band, []).append(end)
    return worst


def extrapolated_lock(volts, freqs, hertz):
    """Lock voltage on the curve through vlo, vmid and vhi, straight beyond the taps."""
    if freqs[0] <= hertz <= freqs[-1]:
        return bandsearch.lock_voltage(volts, freqs, hertz)
    end = 0 if hertz < freqs[0] else -1
    slope = (freqs[1] - freqs[0]) / (volts[1] - volts[0]) if end == 0 else \
        (freqs[-1] - freqs[-2]) / (volts[-1] - volts[-2])
    return float(volts[end] + (hertz - freqs[end]) / slope)


def filter_of(runner, item, pump_load):
    impedance = blockmeasure.impedance(runner, item.band, item.vlock, pump_load)
    network, misfit = fit(impedance.hertz, impedance.passive_ctrl, impedance.passive_tune)
    item.impedance = impedance
    item.network = network
    item.transimpedance = Transimpedance(impedance.hertz, impedance.z_tune)
    log(f"{item.hertz / 1e9:.3f} GHz filter from {impedance.run}: R1 {network.r1:.0f} ohm, C1 {network.c1 * 1e12:.2f} pF, "
        f"C2 {network.c2 * 1e12:.3f} pF, R3 {network.r3:.0f} ohm, vtune load {network.vtune_load * 1e12:.3f} pF, "
        f"network within {misfit * 100:.2f}% with the pump as its 1 MHz capacitance (its conductance at 100 MHz "
        f"{impedance.pump_conductance_s * 1e6:.1f} uS)")


def main():
    started = time.time()
    corner = blockmeasure.Corner.from_environment()
    runner = blockmeasure.Runner(corner)
    tuning = blockmeasure.Tuning(runner)
    taps = corner.taps
    log(f"corner {corner.name}, vcc {corner.vcc} V, vdd {corner.vdd} V, {corner.temp} C")

    # standby probe for the relock's first edge, which needs no channel, beside every run below
    background = ThreadPoolExecutor(max_workers=2)
    edge_job = background.submit(plantmeasure.first_edge, corner)

    # band search, lock voltage and trim at 8.2 GHz
    window = corner.window
    middle = channel(tuning, taps, window, CHANNELS_HZ[1])

    # device noise at 8.2 GHz alongside the tuning and block runs below, which it shares nothing with
    # The oscillator's noise reaches only the jitter, which is judged at typical alone, so the other corners
    # skip its kick transient and frozen points.
    noise_run = background.submit(plantmeasure.noise, corner, middle, corner.name == JITTER_CORNER)
    background.shutdown(wait=False)

    # the other channels
    others = [hertz for hertz in CHANNELS_HZ if hertz != middle.hertz] + [SPUR_CHANNEL_HZ]
    with ThreadPoolExecutor(max_workers=len(others)) as pool:
        found = dict(zip(others, pool.map(lambda hertz: channel(tuning, taps, window, hertz), others)))
    channels = [middle if hertz == middle.hertz else found[hertz] for hertz in CHANNELS_HZ]
    spur = found[SPUR_CHANNEL_HZ]
    for item in channels + [spur]:
        log(f"{item.hertz / 1e9:.3f} GHz: nint {item.nint} frac {item.frac}, band {item.band}, lock at "
            f"{item.vlock:.3f} V, gain {item.gain / 1e6:.1f} MHz/V there and {item.chord_gain / 1e6:.1f} "
            f"towards the tap, code {item.code}")

    distance, (worst_hz, worst_band, worst_v) = lock_point_sweep(tuning, taps, window)
    log(f"band search over 8.0 to 8.4 GHz in 2 MHz steps: worst lock point {worst_v:.3f} V "
        f"({distance:.3f} V from vmid) at {worst_hz / 1e9:.3f} GHz in band {worst_band}")

    # filter impedance at each lock point, with the oscillator's own vtune load
    pump_load = blockmeasure.pump_load(runner, taps[1], 0)
    for item in channels + [spur]:
        filter_of(runner, item, pump_load)
    tap_ohm = blockmeasure.tap_resistance(runner, taps[1], pump_load)
    tap_run = "pump_load runs, preset off and on"
    log(f"preset source {tap_ohm / 1e3:.2f} kohm ({tap_run}), oscillator vtune current in standby "
        + ", ".join(f"{item.impedance.vtune_leak_a * 1e9:.3f} nA at {item.vlock:.3f} V" for item in channels))

    # other blocks through their owners' measurements
    # The other lock points share the pulsed run and the 8.2 GHz channel's vtune load, because the load
    # moves the charge into vctrl far less than vctrl itself does.
    others = [item for item in channels + [spur] if item is not middle]
    figures = plantmeasure.pump(corner, middle.code, middle.vlock, middle.network.vtune_load,
                                [item.vlock for item in others])
    pump, hold_leak, mapped = figures.pump, figures.hold_leak, figures.mapped
    pump_run = leak_run = "tools/pumpmeasure.py currents, one steady-state run of charge points, hold_leakage"
    middle.pump = pump
    for item, there in zip(others, mapped):
        item.pump = there
    log(f"charge curves in steady state ({figures.run}), each point the mean of its cycles among 7 to 10, vctrl "
        f"within {figures.walk_v * 1e3:.1f} mV of its level over cycles 3 to 10 at the points within "
        f"{plantmeasure.SPREAD_S * 1e9:.2f} ns of the curve's centre")
    log("lock phase of the charge curve at the code of 8.2 GHz: " + ", ".join(
        f"{item.pump.lock_phase_s() * 1e9:.3f} ns at {item.vlock:.3f} V" for item in channels + [spur]))

    # the PFD, pump and filter driven with the modulator's own edges about each lock offset, beside the rest
    sequence = (2 / middle.hertz) * phasenoise.divider_phase(middle.nint, middle.frac)
    run_timing = sequence[:FOLD_CYCLES] - np.mean(sequence[:FOLD_CYCLES])
    curve_folds = {offset_en: phasenoise.fold(charge_of(middle, offset_en), sequence, pump.reset_s,
                                              span=lock_span(pump, offset_en))
                   for offset_en in (True, False)}
    fold_pool = ThreadPoolExecutor(max_workers=1)
    fold_job = fold_pool.submit(plantmeasure.fold_runs, corner, middle.code, middle.vlock, middle.network.vtune_load,
                                {key: value.lock_s for key, value in curve_folds.items()}, run_timing,
                                {key: value.gain_a for key, value in curve_folds.items()})
    fold_pool.shutdown(wait=False)
    first_edge, start_count, edge_run = edge_job.result()
    noise = noise_run.result()

    # plant per channel, with every band measured at all three taps and any window end measured too
    curves = {}
    for band in range(8):
        if all((band, round(v, 4)) in tuning.points for v in taps):
            measured = [v for (b, v) in tuning.points if b == band]
            volts, freqs = tuning.curve(band, measured)
            curves[band] = [volts.tolist(), freqs.tolist()]

    def plant_for(item):
        # The running leakage is taken as the standby one: at a few nA it moves the lock point by well
        # under a picosecond.
        leak = -item.impedance.vtune_leak_a
        return Plant(corner.name, corner.vcc, taps, tap_ohm, curves, item.network, item.pump, hold_leak(item.vlock),
                     leak, leak, first_edge, start_count, REFERENCE_HZ,
                     {"tuning": "loop bench tuning runs", "network": item.impedance.run, "pump": pump_run,
                      "hold_leak_a": leak_run, "first_edge_s": edge_run, "tap_ohm": tap_run})

    plant_for(middle).to_json(Path(corner.folder) / f"plant_{corner.name}.json",
                              comment="written by benches/loop.py from the block runs of this corner")

    # linear loop after trim, the pump gain from the charge curve at the lock point
    print("# model: linear loop from the simulated filter impedance, with the half-cycle sampling delay, after trim")
    loops = {}
    constants = []
    for item in channels:
        timing = (2 / item.hertz) * phasenoise.divider_phase(item.nint, item.frac)
        folding = phasenoise.fold(charge_of(item, True), timing, pump.reset_s, span=lock_span(item.pump, True))
        loop = LinearLoop(item.transimpedance, folding.gain_a, item.gain, item.ratio)
        loops[item.hertz] = (loop, folding, timing)
        window = [loop.scaled(factor).phase_margin_deg(hertz) for factor, hertz in window_points(loop)]
        print(f"# {item.hertz / 1e9:.1f} GHz: band {item.band}, code {item.code}, pump gain "
              f"{folding.gain_a * 1e6:.1f} uA, lock offset {folding.lock_s * 1e9:.3f} ns, least margin with the "
              f"crossover anywhere from 2.5 to 3.5 MHz {min(window):.2f} deg")
        print(f"bandwidth_mhz = {loop.crossover_hz() / 1e6:.4g}")
        print(f"phase_margin_deg = {loop.phase_margin_deg():.4g}")
        try:
            sampled = SampledLoop(item.network, folding.gain_a, item.gain, item.ratio)
            print(f"# {item.hertz / 1e9:.1f} GHz sampled loop on the fitted network: {sampled.phase_margin_deg():.2f} "
                  f"deg at {sampled.crossover_hz() / 1e6:.3f} MHz")
        except SampledError as error:
            print(f"# {item.hertz / 1e9:.1f} GHz sampled loop on the fitted network failed: {error}")
        offset = item.pump.currents(item.vlock, item.code)[2]
        ripple = reference_spur_dbc(item.transimpedance, item.gain, offset, folding.lock_s + pump.reset_s)
        print(f"# {item.hertz / 1e9:.1f} GHz reference spur from the offset through the whole impedance "
              f"{ripple:.1f} dBc (the pump bench's ref_spur is the transistor figure)")
        needed = pump_for_crossover(item.transimpedance, item.gain, item.ratio, TARGET_BANDWIDTH_HZ)
        constants.append(needed / (folding.gain_a / item.code) * item.chord_gain / item.ratio)
    print(f"lock_point_v = {distance:.4g}")
    constant = math.exp(np.mean(np.log(constants)))
    log(f"trim constant that centres the bandwidth on {TARGET_BANDWIDTH_HZ / 1e6:.2f} MHz at this corner: "
        f"{constant:.4g} Hz/V (model/trim.py holds {trim.TRIM_CONSTANT_HZ_PER_V:.4g})")

    # noise sum, fractional mode
    print(f"# model {phasenoise.NOTE}: device sources from tools/noise.py in {corner.folder}/noise, the "
          "jitter's folded term from the steady-state charge curve on each channel")
    if corner.name == JITTER_CORNER:
        for item in channels:
            loop, folding, timing = loops[item.hertz]
            total = phasenoise.loop_noise(loop, noise, folding, timing, item.hertz, True)
            parts = total.integral()
            split = ", ".join(f"{name} {math.sqrt(value) / (2 * math.pi * item.hertz) * 1e15:.0f} fs"
                              for name, value in sorted(parts.items(), key=lambda kv: -kv[1]))
            print(f"# {item.hertz / 1e9:.1f} GHz jitter from 10 kHz to 100 MHz by source (rms): {split}")
            print(f"jitter_ps = {total.jitter_s() * 1e12:.4g}")
    # in-band floor at 8.2 GHz with the folded term from the charge of each cycle of the run
    runs = fold_job.result()
    floors, device, folded, sources = {}, {}, {}, {}
    for offset_en in (True, False):
        state = "on" if offset_en else "off"
        found = runs[offset_en]
        phases, charges, run, lock = found["phase"], found["charge"], found["run"], found["lock"]
        skew = np.max(np.abs((phases - np.mean(phases)) - run_timing))
        if skew > MAX_EDGE_SKEW_S:
            raise BenchError(f"{run}: the PFD's edges depart from the driven sequence by {skew * 1e12:.1f} ps")
        # The folded charge enters the loop as any charge does, so the curve's gain, the loop's own, turns it
        # into a timing error. The run's straight line reads less, because under the modulator's edges part
        # of each cycle's answer comes in the cycles after it.
        curve = curve_folds[offset_en]
        run_gain = float(np.polyfit(run_timing, charges, 1)[0])
        folding, fitted = phasenoise.fold_cycles(charges, run_timing, lock, pump.reset_s, sequence, curve.gain_a)
        half, _ = phasenoise.fold_cycles(charges[:FOLD_CYCLES // 2], run_timing[:FOLD_CYCLES // 2], lock,
                                         pump.reset_s, sequence, curve.gain_a)
        folding.run = run

        # device sources and the folded charge through the loop of the curve's gain, as the jitter takes them
        loop = LinearLoop(middle.transimpedance, curve.gain_a, middle.gain, middle.ratio)
        total = phasenoise.loop_noise(loop, noise, folding, sequence, middle.hertz, offset_en)
        floors[offset_en] = phasenoise.inband_floor_dbc(total, loop)
        device[offset_en] = phasenoise.inband_floor_dbc(total, loop, without=("folding",))
        folded[offset_en] = phasenoise.inband_floor_dbc(total, loop, names=("folding",))
        half_total = phasenoise.loop_noise(loop, noise, half, sequence, middle.hertz, offset_en)
        first_half = phasenoise.inband_floor_dbc(half_total, loop, names=("folding",))
        from_curve = phasenoise.inband_floor_dbc(
            phasenoise.loop_noise(loop, noise, curve, sequence, middle.hertz, offset_en), loop, names=("folding",))
        sources[offset_en] = run
        log(f"offset {state}: {FOLD_CYCLES} cycles about {lock * 1e9:.3f} ns in {run} (the curve's lock "
            f"{curve.lock_s * 1e9:.3f} ns gave {found['probe_c'] * 1e15:.2f} fC a cycle in the probe), "
            f"{found['cpu']:.1f} s of CPU with the probe, vctrl walk {found['walk'] * 1e3:.1f} mV, edges within "
            f"{skew * 1e12:.2f} ps of the sequence")
        print(f"# offset {state}: pump gain {run_gain * 1e6:.1f} uA from the run's straight line "
              f"({curve.gain_a * 1e6:.1f} from the curve), cycles fitted within {fitted.rms_c * 1e15:.2f} fC rms (straight line "
              f"{np.std(fitted.direct_c) * 1e15:.2f} fC), folded term {folded[offset_en]:.2f} dBc/Hz from "
              f"the run, {first_half:.2f} from its first {FOLD_CYCLES // 2} cycles, {from_curve:.2f} from the "
              f"steady-state curve; in-band floor at {phasenoise.INBAND_HZ / 1e3:.0f} kHz "
              f"{floors[offset_en]:.2f} dBc/Hz")
    for offset_en in (True, False):
        state = "on" if offset_en else "off"
        print(f"# model {phasenoise.NOTE}: in-band device floor at {phasenoise.INBAND_HZ / 1e3:.0f} kHz, "
              f"8.2 GHz, offset {state}, every in-band device source of {corner.folder}/noise, no folding")
        print(f"device_floor_{state}_dbc = {device[offset_en]:.4g}")
    for offset_en in (True, False):
        state = "on" if offset_en else "off"
        print(f"# model {phasenoise.NOTE}: folded term at {phasenoise.INBAND_HZ / 1e3:.0f} kHz, 8.2 GHz, offset "
              f"{state}, from the charge of each of {FOLD_CYCLES} cycles of the transistor PFD, pump and filter "
              f"driven with the MASH 1-1 edges ({sources[offset_en]})")
        print(f"fold_{state}_dbc = {folded[offset_en]:.4g}")
    print(f"# model {phasenoise.NOTE}: device floor less folded term, offset on, 8.2 GHz ({sources[True]})")
    print(f"fold_margin_db = {device[True] - folded[True]:.4g}")

    # folded term from the curves of six and ten cycles a point
    settle = {}
    for count, source in ((6, figures.early), (10, pump)):
        curve = phasenoise.fold(lambda phase, source=source: source.charge(phase, middle.code, True), sequence,
                                source.reset_s, span=lock_span(source, True))
        curve_loop = LinearLoop(middle.transimpedance, curve.gain_a, middle.gain, middle.ratio)
        settle[count] = phasenoise.inband_floor_dbc(
            phasenoise.loop_noise(curve_loop, noise, curve, sequence, middle.hertz, True), curve_loop,
            names=("folding",))
    print(f"# model {phasenoise.NOTE}: folded term, offset on, 8.2 GHz, from the steady-state curve of "
          f"{figures.run} with 6 cycles a point ({settle[6]:.2f} dBc/Hz) and with 10 ({settle[10]:.2f} dBc/Hz)")
    print(f"fold_settle_db = {abs(settle[6] - settle[10]):.4g}")
    print(f"# model {phasenoise.NOTE}: in-band floors and Banerjee figures with the folded term from the runs "
          f"of {sources[True]} and {sources[False]}")
    print(f"inband_on_dbc = {floors[True]:.4g}")
    print(f"inband_off_dbc = {floors[False]:.4g}")
    print(f"bfm_on_db = {phasenoise.banerjee_db(floors[True], middle.ratio):.4g}")
    print(f"bfm_off_db = {phasenoise.banerjee_db(floors[False], middle.ratio):.4g}")

    # relock from standby and the boundary spur, in the time-domain loop
    print("# model: reference-cycle loop with the bit-exact MASH 1-1, the measured charge curve and hold leakage")
    for item in channels:
        plant = plant_for(item)
        moduli = scenarios.Moduli(item.nint, item.frac)
        lock = scenarios.locked_loop(plant, item.band, item.code, item.vlock, moduli)
        for standby in STANDBY_S:
            result = scenarios.relock(lock, moduli, standby, item.hertz)
            print(f"# {item.hertz / 1e9:.1f} GHz after {standby * 1e6:.0f} us of standby: droop "
                  f"{result.droop_v * 1e3:.2f} mV, wake phase error {result.wake_error_s * 1e9:.3f} ns")
            print(f"relock_us = {result.relock_s * 1e6:.4g}")
    plant = plant_for(spur)
    moduli = scenarios.Moduli(spur.nint, spur.frac)
    lock = scenarios.locked_loop(plant, spur.band, spur.code, spur.vlock, moduli, scenarios.SPUR_SETTLE_CYCLES)
    carrier = 2 * REFERENCE_HZ * (spur.nint + spur.frac / 2 ** 24)
    print(f"# {SPUR_CHANNEL_HZ / 1e9:.3f} GHz channel, {abs(carrier - BOUNDARY_HZ) / 1e6:.4f} MHz from the boundary")
    print(f"boundary_spur_dbc = {scenarios.boundary_spur(lock, moduli, carrier, BOUNDARY_HZ):.4g}")

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime
    log(f"{time.time() - started:.0f} s, {cpu / 60:.1f} CPU minutes in all, {runner.cpu_s / 60:.1f} of them in "
        "this bench's own ngspice runs")
    return 0


def charge_of(item, offset_en):
    """Charge per cycle against phase at the channel's code and lock voltage."""

    def charge(phase_s):
        return item.pump.charge(phase_s, item.code, offset_en)

    return charge


def lock_span(pump, offset_en):
    """Phases that the lock search may take, inside the measured curve by the modulator's spread.

    The end points of the curve are far from the lock offset, where ten cycles walk vctrl by hundreds of mV,
    and their end slopes are no guide beyond them.
    """
    phases = pump.charge_phase_s if offset_en else pump.charge_off_phase_s
    return phases[0] + LOCK_SEARCH_INSET_S, phases[-1] - LOCK_SEARCH_INSET_S


def window_points(loop):
    """Pump scalings that put the crossover at the ends and middle of 2.5 to 3.5 MHz."""
    points = []
    for target in (2.5e6, 3.0e6, 3.5e6):
        factor = pump_for_crossover(loop.transimpedance, loop.gain_hz_per_v, loop.ratio, target) / loop.pump_a
        points.append((factor, target))
    return points


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception:
        traceback.print_exc()
        sys.exit(1)
