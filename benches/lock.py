#!/usr/bin/env python3
"""Closed loop at one corner"""

import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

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
SETTLE_NS = 2000
ESTIMATE_NS = (1000, 1200, 1400, 1600)
RELEASE_NS = 20
START_ERROR_NS = 0.3
COUNTED_CYCLES = 10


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

        # settle from the preset start beside the warm-up, and estimate its lock offset at the first pause it allows
        settling = run.settle_begin(curve, code, load, NINT, FRAC, SETTLE_NS, RELEASE_NS, flop_s, ESTIMATE_NS[0])
        for index, near in enumerate(ESTIMATE_NS):
            if index:
                run.settle_on(settling, near)
            estimate = offset_from(settling.head, corner.vdd / 2, start_ns=RELEASE_NS)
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

    # run the ten cycles on the estimate beside the rest of the settling run, or wait for its end
    settle_job = pool.submit(run.settle_end, settling)
    cycles = cycles_run(run, warm, estimate) if estimate is not None else None
    plant, failure = model_job.result()
    settled = settle_job.result()
    result = check_lock(settled.waveform, threshold=corner.vdd / 2, start_ns=RELEASE_NS)
    print(f"lock: settling run locked {int(result.locked)}, slips {result.slips}, "
          f"drift {result.drift_ppm} ppm, reasons {result.reasons}", flush=True)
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

    # run the model from both runs' own starts
    try:
        if plant is None:
            raise failure
        settle_start = loopruns.settle_start(settled.waveform, corner.vdd, RELEASE_NS * 1e-9)
        model_settle = timeloop.run(plant, band, code, settle_start.moduli, settle_start.cycles, corner.vcc / 2,
                                    settle_start.phase_s, release_cycle=settle_start.release_cycle,
                                    release_at_s=settle_start.release_at_s)
        cycles_start = loopruns.cycles_start(cycles, NINT, FRAC)
        model_cycles = timeloop.run(plant, band, code, cycles_start.moduli, cycles_start.cycles, vlock,
                                    cycles_start.phase_s)
    except (plantmeasure.BlockError, PlantError, timeloop.LoopError, blockmeasure.MeasureError) as failure:
        # The rows that need the model then stand without a figure, so they fail.
        print(f"lock: the model did not run ({failure}), so model_agreement and locked are not printed", flush=True)
        print(f"lock: {time.time() - started:.0f} s in all, {cpu_minutes():.1f} CPU minutes", flush=True)
        return 0
    # pair the transistor edges as the model's PFD pairs its own
    settle_phase = loopruns.pfd_phases(settle_start.reference_s, settle_start.divider_s, RELEASE_NS * 1e-9,
                                       plant.pump.reset_s)
    settle_error = loopruns.settle_step_error(settle_phase, model_settle.phase_s, result.offset_ns * 1e-9)
    cycles_error = loopruns.cycles_step_error(cycles.vtune_v[:cycles_start.cycles], model_cycles.vtune)
    model_mv = (model_cycles.vtune[-1] - model_cycles.vtune[0]) * 1e3
    correction = loopruns.correction_check(transistor_mv, model_mv)
    locked, reasons = loopruns.decide(result, cycles.count_errors, correction)
    print(f"lock: vtune over the ten cycles {transistor_mv:+.1f} mV on transistors, {model_mv:+.1f} mV in the "
          f"model; reasons {reasons}", flush=True)

    print("# model against each run: settling run phase error, transistor run vtune change, share of the step")
    figure("step_error_pct", settle_error)
    figure("step_error_pct", cycles_error)
    figure("model_correction_mv", model_mv)
    print("# both runs: the settling run holds lock, and the transistor run counts right and corrects as the model")
    print(f"locked = {int(locked)}")

    loopruns.plot(settled, result, cycles, corner, plot_path,
                  model_settle=(model_settle.reference_s - model_settle.reference_s[0] + settle_start.time_origin_s,
                                model_settle.phase_s),
                  model_cycles=(model_cycles.reference_s - model_cycles.reference_s[0] + cycles_start.time_origin_s,
                                model_cycles.vtune))
    print(f"lock: {time.time() - started:.0f} s in all, {cpu_minutes():.1f} CPU minutes", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
