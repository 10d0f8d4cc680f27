#!/usr/bin/env python3
"""Closed loop at one corner"""

import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import timeloop  # noqa: E402
from tools import blockmeasure, plantmeasure  # noqa: E402
from model.plant import PlantError  # noqa: E402
from model.trim import trim_code  # noqa: E402
from tools import loopruns  # noqa: E402
from tools.lockcheck import check_lock, offset_from  # noqa: E402

REFERENCE_HZ = 312.5e6
CHANNEL_HZ = 8.2e9
NINT = 13
FRAC = round((CHANNEL_HZ / (2 * REFERENCE_HZ) - NINT) * 2 ** 24)
SETTLE_NS = 4000
ESTIMATE_NS = (1000, 1200, 1400, 1600)
LOCK_BY_NS = 2400
LOCK_FIRST_NS = 400
LOCK_EVERY_NS = 200
BEFORE_RELEASE_NS = 12
RELEASE_NS = 20
START_ERROR_NS = 0.3
COUNTED_CYCLES = 10
STEPS_NS = (0.15, -0.15)
STEP_WINDOW_NS = 600


def cycles_run(run, warm, offset_ns):
    """Ten reference cycles on transistors, started START_ERROR_NS late against offset_ns."""
    return run.cycles(warm, offset_ns * 1e-9, START_ERROR_NS * 1e-9, NINT, FRAC, COUNTED_CYCLES / REFERENCE_HZ * 1e9)


def cpu_minutes():
    """CPU time of this script and every simulator it has run, in minutes."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def model_plant(run, band, curve, vlock, code):
    """The model's plant at this corner, or the reason it could not be measured."""
    with run.slot():
        try:
            return plantmeasure.plant_at(blockmeasure.Corner.from_environment(), band, curve, vlock, code), None
        except (plantmeasure.BlockError, PlantError, blockmeasure.MeasureError) as failure:
            return None, failure


def held_lock(run, corner, settling):
    """Lock decision of the settling run at its pauses, from the estimate's pause until it holds or LOCK_BY_NS."""
    # Pause as seldom as the decision allows, because each pause restarts the step control.
    wait_ns = LOCK_FIRST_NS
    while True:
        result = check_lock(settling.head, threshold=corner.vdd / 2, start_ns=settling.release_ns)
        if result.locked or settling.pause_ns >= LOCK_BY_NS:
            return result
        print(f"lock: settling run not yet locked at {settling.pause_ns:.2f} ns, {result.reasons}", flush=True)
        run.settle_on(settling, min(settling.pause_ns + wait_ns, LOCK_BY_NS))
        wait_ns = LOCK_EVERY_NS


def main():
    corner = loopruns.Corner.from_environment()
    run = loopruns.Runner(corner, ROOT / "benches" / "lock", ROOT / "build" / "rtl")
    started = time.time()
    print(f"lock: corner {corner.name}, channel {CHANNEL_HZ / 1e9:.3f} GHz, nint {NINT}, frac {FRAC}", flush=True)
    with ThreadPoolExecutor(max_workers=loopruns.SLOTS + 2) as pool:
        return measure(run, corner, pool, started)


def measure(run, corner, pool, started):
    # measure the kit flop that sets the modulator's output delay, beside the band search
    flop_job = pool.submit(run.flop_delay)

    # fit the oscillator at this corner and preset band and trim code from it
    band, curve = run.vco_curve(CHANNEL_HZ)
    flop_s, flop_edges = flop_job.result()
    print(f"lock: kit flop clock to output {flop_edges['rise'] * 1e12:.0f} ps rising, "
          f"{flop_edges['fall'] * 1e12:.0f} ps falling", flush=True)
    gain = loopruns.gain_near(curve, CHANNEL_HZ)
    ratio = CHANNEL_HZ / REFERENCE_HZ
    code = trim_code(gain, ratio)
    vlock = loopruns.lock_voltage(curve, CHANNEL_HZ)
    print(f"lock: band {band}, tuning curve {[round(float(f) / 1e9, 4) for f in curve[1]]} GHz "
          f"at {[round(float(v), 3) for v in curve[0]]} V, gain {gain / 1e6:.1f} MHz/V, trim code {code}, "
          f"lock voltage {vlock:.3f} V", flush=True)
    if os.environ.get("LOCK_CPU_NS"):
        length = float(os.environ["LOCK_CPU_NS"])
        cpu = run.cpu_probe(band, code, vlock, NINT, FRAC, length, flop_s)
        print(f"lock: {length:.0f} ns of the whole transistor deck took {cpu:.0f} s of CPU", flush=True)
        return 0

    # measure the model's plant, the vtune load and the settling seeds beside the warm-up
    model_job = pool.submit(model_plant, run, band, curve, vlock, code)
    load_job = pool.submit(run.vtune_load_near, band, curve[0], vlock)
    seed_job = pool.submit(run.settle_seed, code, RELEASE_NS)

    # time the transistor divider and receiver with the loop held, and keep the run paused for the ten cycles
    warm_job = pool.submit(run.warm_up, band, code, vlock, NINT, FRAC, flop_s)
    settling = warm = None
    try:
        load, around, loads = load_job.result()
        print(f"lock: oscillator vtune load {loads[0] * 1e12:.3f} and {loads[1] * 1e12:.3f} pF at {around[0]:.3f} and "
              f"{around[1]:.3f} V, {load * 1e12:.3f} pF at the lock voltage", flush=True)
        seed_job.result()

        # settle from the preset start beside the warm-up
        # The run pauses before the release, which is then moved onto the receiver's falling edge (ref_pfd) before
        # the next reference edge, as the sequencer releases it.
        settling = run.settle_begin(curve, code, load, NINT, FRAC, SETTLE_NS, RELEASE_NS, flop_s, BEFORE_RELEASE_NS)
        release_s = loopruns.release_edge(settling.head, corner.vdd, RELEASE_NS * 1e-9)
        print(f"lock: settling run released on the falling ref_pfd edge at {release_s * 1e9:.3f} ns", flush=True)
        run.settle_release(settling, release_s, ESTIMATE_NS[0])

        # estimate the lock offset at the first pause it allows
        for index, near in enumerate(ESTIMATE_NS):
            if index:
                run.settle_on(settling, near)
            estimate = offset_from(settling.head, corner.vdd / 2, start_ns=settling.release_ns)
            print(f"lock: settling run at {settling.pause_ns:.2f} ns, lock offset "
                  f"{'still moving' if estimate is None else f'{estimate:.4f} ns'}", flush=True)
            if estimate is not None:
                break
        warm = warm_job.result()
        return settle_and_count(run, corner, pool, started, band, curve, code, vlock, flop_s, warm, model_job,
                                load, settling, estimate)
    finally:
        if warm is None:
            try:
                warm = warm_job.result()
            except Exception:
                # The warm-up's own failure is the one raised.
                pass
        if warm is not None:
            run.abandon(warm)
        if settling is not None:
            run.abandon(settling.paused)


def settle_and_count(run, corner, pool, started, band, curve, code, vlock, flop_s, warm, model_job, load, settling,
                     estimate):
    print(f"lock: strobe {warm.strobe_s * 1e12:.0f} ps after the divider edge, reference receiver "
          f"{warm.receiver_s * 1e12:.0f} ps", flush=True)

    # run the ten cycles on the estimate beside the rest of the settling run
    cycles_job = pool.submit(cycles_run, run, warm, estimate) if estimate is not None else None
    plant, failure = model_job.result()
    result = held_lock(run, corner, settling)
    print(f"lock: settling run locked {int(result.locked)} at {settling.pause_ns:.2f} ns, slips {result.slips}, "
          f"drift {result.drift_ppm} ppm, reasons {result.reasons}", flush=True)
    lock_ns = settling.pause_ns

    # step the reference once the lock holds, and back again
    # The run ends once the last step has its window.
    if result.locked:
        window_ns = STEP_WINDOW_NS + 1e9 / REFERENCE_HZ
        print(f"lock: reference stepped by {STEPS_NS[0]:+.2f} ns at {settling.pause_ns:.2f} ns", flush=True)
        run.settle_step(settling, STEPS_NS[0] * 1e-9, settling.pause_ns + window_ns)
        print(f"lock: reference stepped by {STEPS_NS[1]:+.2f} ns at {settling.pause_ns:.2f} ns", flush=True)
        settled = run.settle_end(settling, settling.pause_ns + window_ns, lock_ns, STEPS_NS[1] * 1e-9)
    else:
        settled = run.settle_end(settling, settling.pause_ns, lock_ns)
    if cycles_job is not None:
        cycles = cycles_job.result()
    if not result.locked:
        print("# settling run: behavioural oscillator and dividers fitted at this corner, transistors elsewhere")
        print("settle_locked = 0")
        print("locked = 0")
        print(f"lock: {time.time() - started:.0f} s in all, {cpu_minutes():.1f} CPU minutes", flush=True)
        return 0
    if estimate is None:
        cycles = cycles_run(run, warm, result.offset_ns)
    else:
        print(f"lock: ten cycles started on the estimate {estimate:.4f} ns, the hold window's offset is "
              f"{result.offset_ns:.4f} ns", flush=True)

    # the ten cycles on transistors in the paused warm-up run start late against this corner's own lock offset
    print(f"lock: transistor run counts {cycles.counts}, moduli {cycles.moduli}, "
          f"phase {[round(p, 3) for p in cycles.phase_ns]} ns", flush=True)

    # print what the two runs show on their own
    transistor_mv = (cycles.vtune_v[-1] - cycles.vtune_v[0]) * 1e3
    print("# settling run: behavioural oscillator and dividers fitted at this corner, transistors elsewhere")
    print("settle_locked = 1")
    figure("offset_ns", result.offset_ns)
    if result.settle_us is not None:
        figure("settle_us", result.settle_us)
    figure("drift_ppm", result.drift_ppm, 3)
    figure("vtune_v", settled.vtune)
    figure("vtune_load_pf", load * 1e12)
    print("# transistor run: ten reference cycles, every block on transistors, started in lock")
    print(f"count_errors = {cycles.count_errors}")
    figure("start_error_ns", cycles.phase_ns[0] - result.offset_ns)
    figure("correction_mv", transistor_mv)
    figure("power_mw", cycles.power_mw)
    figure("cosim_delay_ps", flop_s * 1e12)
    figure("word_margin_ns", cycles.margin_ns)
    plot_path = Path(corner.folder) / "lock_transient.png"
    loopruns.plot(settled, result, cycles, corner, plot_path)

    # run the model from the preset start, from the run's own state ahead of each step, and from its own lock
    try:
        if plant is None:
            raise failure
        first_step_s = settling.steps[0][0]
        settle_start = loopruns.settle_start(settled.waveform, corner.vdd, settling.release_ns * 1e-9,
                                             stop_s=first_step_s)
        model_settle = timeloop.run(plant, band, code, settle_start.moduli, settle_start.cycles, corner.vcc / 2,
                                    settle_start.phase_s, release_cycle=settle_start.release_cycle,
                                    release_at_s=settle_start.release_at_s)
        plant.to_json(Path(corner.folder) / f"plant_{corner.name}.json", comment="lock bench")

        # Each run starts as far from its own lock as the settling run is from its mean, because the model
        # locks elsewhere and would otherwise drift towards its own lock through the step.
        model_lock_s = plant.pump.lock_phase_s()
        stops = [step_s for step_s, _ in settling.steps[1:]] + [settling.pause_ns * 1e-9]
        step_starts, model_steps = [], []
        for (step_s, shift_s), stop_s in zip(settling.steps, stops):
            start = loopruns.step_start(settled.waveform, corner.vdd, step_s, shift_s, stop_s)
            step_starts.append(start)
            model_steps.append(timeloop.run(plant, band, code, start.moduli, start.cycles, start.nodes[2],
                                            start.phase_s - start.offset_s + model_lock_s, nodes=start.nodes,
                                            steps={start.step_cycle: shift_s}))
        cycles_start = loopruns.cycles_start(cycles, NINT, FRAC)
        start_error_s = cycles_start.phase_s - result.offset_ns * 1e-9
        model_cycles = timeloop.run(plant, band, code, cycles_start.moduli, cycles_start.cycles, vlock,
                                    model_lock_s + start_error_s)
    except (plantmeasure.BlockError, PlantError, timeloop.LoopError, blockmeasure.MeasureError) as failure:
        # The rows that need the model then stand without a figure, so they fail.
        print(f"lock: the model did not run ({failure}), so model_agreement and locked are not printed", flush=True)
        print(f"lock: {time.time() - started:.0f} s in all, {cpu_minutes():.1f} CPU minutes", flush=True)
        return 0

    # pair the transistor edges as the model's PFD pairs its own
    settle_phase = loopruns.pfd_phases(settle_start.reference_s, settle_start.divider_s, settling.release_ns * 1e-9,
                                       plant.pump.reset_s)
    start_error = loopruns.settle_step_error(settle_phase, model_settle.phase_s, result.offset_ns * 1e-9)
    step_errors = [loopruns.step_response_error(start.phase_s_trace, trace.phase_s, start.step_cycle, start.shift_s)
                   for start, trace in zip(step_starts, model_steps)]
    cycles_error = loopruns.cycles_step_error(cycles.vtune_v[:cycles_start.cycles], model_cycles.vtune)
    model_mv = (model_cycles.vtune[-1] - model_cycles.vtune[0]) * 1e3
    correction = loopruns.correction_check(transistor_mv, model_mv)
    locked, reasons = loopruns.decide(result, cycles.count_errors, correction)
    for start, trace, error in zip(step_starts, model_steps, step_errors):
        settle = start.phase_s_trace[start.step_cycle:] - np.mean(start.phase_s_trace[:start.step_cycle])
        model = trace.phase_s[start.step_cycle:] - np.mean(trace.phase_s[:start.step_cycle])
        print(f"lock: step of {start.shift_s * 1e9:+.2f} ns from a mean of {start.offset_s * 1e9:.4f} ns, "
              f"{np.mean(trace.phase_s[:start.step_cycle]) * 1e9:.4f} ns in the model, "
              f"over {start.cycles - start.step_cycle} cycles, "
              f"first cycles {np.round(settle[:6] * 1e12, 1).tolist()} ps against "
              f"{np.round(model[:6] * 1e12, 1).tolist()} ps in the model, worst at cycle "
              f"{int(np.argmax(np.abs(settle - model)))}, {error:.1f}%", flush=True)
    print(f"lock: ten cycles from each run's own lock plus {start_error_s * 1e9:.4f} ns, the model's lock "
          f"{model_lock_s * 1e9:.4f} ns", flush=True)
    print(f"lock: vtune over the ten cycles {transistor_mv:+.1f} mV on transistors, {model_mv:+.1f} mV in the "
          f"model; reasons {reasons}", flush=True)

    print("# model against the settling run's reference steps, then the ten cycles' vtune change, share of the step")
    for error in step_errors:
        figure("step_error_pct", error)
    figure("step_error_pct", cycles_error)
    print("# model against the settling run from its preset start")
    figure("start_error_pct", start_error)
    figure("model_correction_mv", model_mv)
    print("# both runs: the settling run holds lock, and the transistor run counts right and corrects as the model")
    print(f"locked = {int(locked)}")

    first, first_trace = step_starts[0], model_steps[0]
    loopruns.plot_step(first.phase_s_trace, first_trace.phase_s, first.step_cycle, first.shift_s,
                       f"settling run at {corner.name}", Path(corner.folder) / "phase_step.png")
    loopruns.plot(settled, result, cycles, corner, plot_path,
                  model_settle=(model_settle.reference_s - model_settle.reference_s[0] + settle_start.time_origin_s,
                                model_settle.phase_s),
                  model_cycles=(model_cycles.reference_s - model_cycles.reference_s[0] + cycles_start.time_origin_s,
                                model_cycles.vtune))
    print(f"lock: {time.time() - started:.0f} s in all, {cpu_minutes():.1f} CPU minutes", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
