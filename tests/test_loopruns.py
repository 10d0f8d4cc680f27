"""Loop run measurement tests"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import loopruns  # noqa: E402
from tools.loopruns import (MASH_RESET_S, RunError, frequency, gain_near, judge_cycles,  # noqa: E402
                            phase_errors, values)
from tools.lockcheck import LockResult  # noqa: E402
from tools.mash import modulus, program_bits, sequence  # noqa: E402
from tools.waveform import WaveformError  # noqa: E402

VDD = 1.2
PERIOD = 1 / 312.5e6
OSCILLATOR_HZ = 8.2e9
NINT = 13
FRAC = 2013266
FAILURES = (RunError, WaveformError)
CYCLES_NAMES = ("time", "v(div_clk)", "v(strobe)", "v(p0)", "v(p1)", "v(p2)", "v(xsynth.ref_pfd)", "osc", "v(vtune)",
                "supply")
STROBE_DELAY = 1.5e-9
CLOCK_TO_WORD = 0.2e-9
SETTLE_NAMES = ("time", "v(ref_pfd)", "v(div_clk)", "v(vtune)", "v(vctrl)")


def uneven_times(end, step, seed):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5 * step, 1.5 * step, int(end / (0.5 * step)) + 2)
    times = np.concatenate(([0.0], np.cumsum(steps)))
    return times[times <= end]


def write_wrdata(path, names, columns):
    """Write columns as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    header = " " + " ".join(f"{name:<15}" for name in names)
    np.savetxt(path, np.column_stack(columns), fmt=" %.8e", header=header, comments="")
    return path


def clock(times, rises, high, seed):
    """Return a 0 to 1.2 V clock with raised-cosine edges of 30 to 50 ps, through vdd/2 at each rise."""
    rng = np.random.default_rng(seed)
    wave = np.zeros_like(times)
    for rise in rises:
        for centre, sign in ((rise, 1.0), (rise + high, -1.0)):
            width = rng.uniform(30e-12, 50e-12)
            x = np.clip((times - centre) / width + 0.5, 0.0, 1.0)
            wave += sign * VDD * (0.5 - 0.5 * np.cos(np.pi * x))
    return wave


# values

NGSPICE_LOG = """\
Circuit: * settle

Note: No compatibility mode selected!
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
vctrl_end           =  1.249822e+00 from=  1.800000e-06 to=  2.000000e-06
settle.vctrl = 1.249822e+00
settle.vtune = -3.5e-01
settle.vfilter = .75
Total analysis time (seconds) = 41.3
lock.count_errors = 2
lock.count_errors = 0
settle.broken = 1.2.3
settle.unset = $&vfilter_end
settle.word = nan
"""


def test_values_in_order():
    found = values(NGSPICE_LOG)
    print(f"values: {found}")
    assert found == [("settle.vctrl", 1.249822), ("settle.vtune", -0.35), ("settle.vfilter", 0.75),
                     ("lock.count_errors", 2.0), ("lock.count_errors", 0.0)]


def test_values_skip_garbled_lines():
    # Garbled figures must be left out, because the caller then finds them missing and fails the run.
    found = dict(values(NGSPICE_LOG))
    print(f"values: names {sorted(found)}")
    assert not {"settle.broken", "settle.unset", "settle.word", "vctrl_end", "Total"} & set(found)
    assert values("") == []


@pytest.mark.parametrize("log", [None, b"settle.vctrl = 1.2\n"])
def test_values_refuse_non_text(log):
    with pytest.raises(TypeError):
        values(log)


# frequency

def write_oscillator(path, hertz, end=4e-9, seed=3):
    """Write a differential sine that starts up over 0.5 ns, about 50 uneven points a cycle."""
    times = uneven_times(end, 1 / (50 * hertz), seed)
    amplitude = 0.5 * np.minimum(1.0, 0.05 + times / 0.5e-9)
    phase = 2 * np.pi * hertz * times + 0.7
    positive = 1.8 + amplitude * np.sin(phase)
    negative = 1.8 - amplitude * np.sin(phase)
    names = ("time", "v(osc_p)", "v(osc_n)", "osc")
    return write_wrdata(path, names, [times, positive, negative, positive - negative])


@pytest.mark.parametrize("hertz", [8.2e9, 4.1e9])
def test_frequency_known_answer(tmp_path, hertz):
    path = write_oscillator(tmp_path / "osc.dat", hertz)
    measured = frequency(path, "osc", 2.5e-9)
    print(f"frequency: {hertz / 1e9:.3f} GHz written, {measured / 1e9:.6f} GHz measured")
    assert measured == pytest.approx(hertz, rel=1e-4)


def test_frequency_too_few_cycles(tmp_path):
    path = write_oscillator(tmp_path / "osc.dat", 8.2e9)
    with pytest.raises(RunError):
        frequency(path, "osc", 3.6e-9)


def test_frequency_missing_input(tmp_path):
    path = write_oscillator(tmp_path / "osc.dat", 8.2e9)
    with pytest.raises(FAILURES):
        frequency(tmp_path / "absent.dat", "osc", 2.5e-9)
    with pytest.raises(FAILURES):
        frequency(path, "vco_out", 2.5e-9)


# gain_near

# Steps in volts and in hertz are unequal, to give each segment a different slope.
CURVE = (np.array([0.6, 0.9, 1.25, 1.55, 1.9]), np.array([7.95e9, 8.05e9, 8.13e9, 8.30e9, 8.36e9]))
FLIPPED = (CURVE[0], 7.95e9 + 8.36e9 - CURVE[1][::-1])


@pytest.mark.parametrize("curve, target, segment", [
    (CURVE, 8.00e9, 0), (CURVE, 8.10e9, 1), (CURVE, 8.20e9, 2), (CURVE, 8.33e9, 3),
    (FLIPPED, 7.98e9, 0), (FLIPPED, 8.10e9, 1), (FLIPPED, 8.25e9, 2), (FLIPPED, 8.33e9, 3),
])
def test_gain_of_segment_holding_target(curve, target, segment):
    volts, hertz = curve
    slope = (hertz[segment + 1] - hertz[segment]) / (volts[segment + 1] - volts[segment])
    gain = gain_near(curve, target)
    print(f"gain near {target / 1e9:.3f} GHz: {gain / 1e6:.2f} MHz/V, segment {segment} is {slope / 1e6:.2f} MHz/V")
    assert gain == pytest.approx(slope, rel=1e-9)


@pytest.mark.parametrize("target", [7.90e9, 8.40e9])
def test_gain_outside_curve_raises(target):
    with pytest.raises(RunError):
        gain_near(CURVE, target)


# judge_cycles

def cycles_run(path, pipeline=1, changed_period=None, change=0, vtune_step=0.040, counted=10, lead=0.2e-9,
               first=6, names=CYCLES_NAMES):
    """Write a counting pass in which every divider period holds exactly 2 M oscillator cycles.

    Strobe k comes STROBE_DELAY after divider edge k, clocks the modulator, and loads the word then on
    p0..p2 for the period that starts at the next edge; the word of clock k sits pipeline strobes before
    it is loaded. The reference leads divider edge `first` after the reset by lead.
    """
    cycle = 1 / OSCILLATOR_HZ
    first_crossing = 0.05e-9

    # Place the divider rises a quarter cycle after oscillator crossings
    ys = sequence(40, NINT, FRAC)
    rise = first_crossing + (math.ceil(1.3e-9 / cycle) + 0.25) * cycle
    rises, moduli, counts = [rise], [], []
    for index in range(30):
        clock_index = index - 1 - pipeline
        value = modulus(NINT, ys[clock_index]) if clock_index >= 0 else 8
        count = 2 * value + (change if index == changed_period else 0)
        moduli.append(value)
        counts.append(count)
        rise += count * cycle
        rises.append(rise)
    rises = np.array(rises)
    start = rises[first] - lead
    stop = start + counted * PERIOD + PERIOD / 4
    assert rises[0] > MASH_RESET_S and np.min(abs(rises - stop)) > 0.1e-9

    # Sample at about 50 points a cycle, with one divider edge before the reset
    # Put the reference edges 1 ps after start, because an edge exactly at start can fall either side of it.
    times = uneven_times(stop, cycle / 50, seed=5)
    divider = clock(times, np.concatenate(([0.35e-9], rises[rises < stop])), 1.0e-9, seed=7)
    references = start + 1e-12 + PERIOD * np.arange(-5, counted + 1)
    reference = clock(times, references[references > 0.1e-9], PERIOD / 2, seed=9)
    oscillator = 0.8 * np.sin(2 * np.pi * OSCILLATOR_HZ * (times - first_crossing))

    # Raise the strobe within each period and move the word a flop's delay after it
    strobes = rises[rises < stop] + STROBE_DELAY
    strobe = clock(times, strobes, 0.5e-9, seed=13)
    words = [program_bits(NINT, y) for y in ys[:len(strobes)]]
    word_bits = []
    for bit in range(3):
        levels = np.array([0] + [(word >> bit) & 1 for word in words], dtype=float)
        step = np.searchsorted(strobes + CLOCK_TO_WORD, times)
        word_bits.append(VDD * levels[step])

    # Hold vtune outside the counting window and ramp it inside, with a little ripple
    ramp = np.clip((times - start - 2 * PERIOD) / (stop - start - 4 * PERIOD), 0.0, 1.0)
    vtune = 1.25 + vtune_step * ramp + 1e-3 * np.sin(2 * np.pi * (times - start) / PERIOD)
    supply = np.full_like(times, 0.0123)

    columns = dict(zip(CYCLES_NAMES, [times, divider, strobe, *word_bits, reference, oscillator, vtune, supply]))
    write_wrdata(path, names, [columns[name] for name in names])

    # Work out the counts and phases the judge should find
    taken = [index for index in range(len(counts)) if index >= first and rises[index + 1] < stop]
    drift = np.cumsum([0.0] + [counts[index] * cycle - PERIOD for index in range(first, first + counted)])
    phases = [(lead - 1e-12 + drift[k]) * 1e9 for k in range(counted + 1)]

    # The word changes CLOCK_TO_WORD after a strobe whenever a bit flips, and the next strobe comes a period later.
    window = [k for k in range(len(strobes) - 1) if start <= strobes[k] and strobes[k + 1] <= stop]
    margins = [strobes[k + 1] - strobes[k] - CLOCK_TO_WORD for k in window if words[k] != (words[k - 1] if k else 0)]
    return {"path": path, "start": start, "stop": stop, "counts": [counts[i] for i in taken],
            "moduli": [moduli[i] for i in taken], "phases": phases, "margin_ns": min(margins) * 1e9,
            "rises": rises, "all_moduli": moduli}


def judge(run, pipeline=1, power=0.0123):
    return judge_cycles(run["path"], run["start"], run["stop"], NINT, FRAC, pipeline, power, VDD)


@pytest.fixture(scope="module")
def pipelines(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cycles")
    return {pipeline: cycles_run(folder / f"pipeline{pipeline}.dat", pipeline=pipeline) for pipeline in (0, 1)}


@pytest.fixture(scope="module")
def locked_run(pipelines):
    return pipelines[1]


def test_judge_counts_locked_run(locked_run):
    result = judge(locked_run)
    print(f"judge: counts {result.counts}, moduli {result.moduli}, errors {result.count_errors}")
    assert result.counts == locked_run["counts"]
    assert result.moduli == locked_run["moduli"]
    assert len(result.counts) >= 8
    assert len(set(result.moduli)) > 1
    assert result.count_errors == 0


def test_judge_correction_power_and_phase(locked_run):
    result = judge(locked_run, power=0.0123)
    print(f"judge: correction {result.correction_mv:.2f} mV, power {result.power_mw:.3f} mW, "
          f"phase {[round(p, 4) for p in result.phase_ns]} ns, word margin {result.margin_ns:.4f} ns "
          f"(written {locked_run['margin_ns']:.4f})")
    assert result.correction_mv == pytest.approx(40.0, rel=0.1)
    assert result.power_mw == pytest.approx(12.3, rel=1e-12)
    assert result.phase_ns == pytest.approx(locked_run["phases"], abs=1e-3)
    assert result.margin_ns == pytest.approx(locked_run["margin_ns"], abs=2e-3)
    assert len(result.reference_s) == len(result.vtune_v) >= 10


def test_judge_reset_value(tmp_path):
    run = cycles_run(tmp_path / "cycles.dat", first=1)
    result = judge(run)
    print(f"judge from the reset: counts {result.counts}, moduli {result.moduli}, errors {result.count_errors}")
    assert result.moduli[0] == 8 and result.counts[0] == 16
    assert result.moduli[1] == modulus(NINT, sequence(1, NINT, FRAC)[0])
    assert result.counts == run["counts"]
    assert result.count_errors == 0


def test_judge_refuses_a_period_with_no_strobe(tmp_path):
    run = cycles_run(tmp_path / "cycles.dat", first=0, lead=0.3e-9)
    with pytest.raises(RunError, match="no strobe"):
        judge(run)


@pytest.mark.parametrize("change", [-2, 2])
def test_judge_finds_one_wrong_period(tmp_path, change):
    run = cycles_run(tmp_path / "cycles.dat", changed_period=9, change=change)
    result = judge(run)
    print(f"judge: period 9 {change:+d} cycles: counts {result.counts}, errors {result.count_errors}")
    assert result.count_errors == 1
    assert result.counts[3] == 2 * result.moduli[3] + change


@pytest.mark.parametrize("built, judged", [(1, 0), (1, 2), (0, 1), (0, 0)])
def test_judge_pipeline(pipelines, built, judged):
    result = judge(pipelines[built], pipeline=judged)
    print(f"judge: waveform pipeline {built}, judged with {judged}: errors {result.count_errors}")
    if built == judged:
        assert result.count_errors == 0
    else:
        assert result.count_errors > 0


def test_judge_correction_sign(tmp_path):
    run = cycles_run(tmp_path / "cycles.dat", vtune_step=-0.040)
    result = judge(run)
    print(f"judge: falling vtune gives {result.correction_mv:.2f} mV")
    assert result.correction_mv == pytest.approx(-40.0, rel=0.1)


def test_judge_phase_at_end_of_run(tmp_path):
    # Lead the divider by 0.95 ns, as the lock bench does, so the last divider edge falls after stop.
    run = cycles_run(tmp_path / "cycles.dat", lead=0.95e-9)
    result = judge(run)
    print(f"judge: phase with a 0.95 ns lead {[round(p, 4) for p in result.phase_ns]} ns")
    assert result.count_errors == 0
    assert max(abs(p) for p in result.phase_ns) < PERIOD / 2 * 1e9


def test_judge_too_few_periods(tmp_path):
    run = cycles_run(tmp_path / "cycles.dat", counted=6)
    with pytest.raises(RunError):
        judge(run)


@pytest.mark.parametrize("dropped", ["v(div_clk)", "v(xsynth.ref_pfd)", "osc", "v(vtune)", "v(strobe)", "v(p1)"])
def test_judge_missing_column(tmp_path, dropped):
    names = tuple(name for name in CYCLES_NAMES if name != dropped)
    run = cycles_run(tmp_path / "cycles.dat", names=names)
    with pytest.raises(FAILURES):
        judge(run)


def test_judge_missing_file(tmp_path, locked_run):
    run = dict(locked_run, path=tmp_path / "absent.dat")
    with pytest.raises(FAILURES):
        judge(run)


# phase_errors

def settle_run(path, offsets, seed=11):
    """Write a settling waveform whose divider rises offsets[k] after reference edge k."""
    references = 1e-9 + PERIOD * np.arange(len(offsets))
    end = references[-1] + PERIOD
    times = uneven_times(end, 5e-12, seed)
    reference = clock(times, references, PERIOD / 2, seed)
    divider = clock(times, references + offsets, 0.6e-9, seed + 1)
    vtune = np.full_like(times, 1.25)
    write_wrdata(path, SETTLE_NAMES, [times, reference, divider, vtune, vtune])
    return references


@pytest.mark.parametrize("offset", [0.6e-9, -0.6e-9])
def test_phase_errors_constant(tmp_path, offset):
    path = tmp_path / "settle.dat"
    references = settle_run(path, np.full(20, offset))
    found, errors, _ = phase_errors(path, VDD / 2)
    print(f"phase errors, divider {offset * 1e9:+.1f} ns: {errors.min():.4f} to {errors.max():.4f} ns")
    assert found == pytest.approx(references, abs=1e-12)
    assert errors == pytest.approx(np.full(20, offset * 1e9), abs=1e-3)


def test_phase_errors_follow_each_edge(tmp_path):
    path = tmp_path / "settle.dat"
    offsets = np.array([0.6, -0.6, 1.4, -0.8, 0.2, 1.5, -0.7, 0.0, -1.5, 0.9, -0.3]) * 1e-9
    settle_run(path, offsets)
    _, errors, _ = phase_errors(path, VDD / 2)
    print(f"phase errors: {np.round(errors, 4)} ns")
    assert errors == pytest.approx(offsets * 1e9, abs=1e-3)


def test_phase_errors_bad_input(tmp_path):
    path = tmp_path / "settle.dat"
    settle_run(path, np.full(20, 0.6e-9))
    with pytest.raises(FAILURES):
        phase_errors(path, 2 * VDD)
    with pytest.raises(FAILURES):
        phase_errors(tmp_path / "absent.dat", VDD / 2)
    settle_run(path, np.full(1, 0.6e-9))
    with pytest.raises(RunError):
        phase_errors(path, VDD / 2)
    write_wrdata(path, ("time", "v(ref_pfd)", "v(vtune)"), [np.arange(4) * 1e-9, np.zeros(4), np.zeros(4)])
    with pytest.raises(FAILURES):
        phase_errors(path, VDD / 2)


# start-up file

def signoff_init(folder, lines):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return {"SPICE_USERINIT_DIR": str(folder)}


def test_spiceinit_appends_to_signoff(tmp_path):
    lines = ["set num_threads=1", "set ng_nomodcheck", "osdi /kit/psp103.osdi",
             "setcs sourcepath = ( $sourcepath '/p' )"]
    environment = signoff_init(tmp_path / "spice", lines)
    (tmp_path / "run").mkdir()
    written = loopruns.spiceinit(tmp_path / "run", environment)
    text = written.read_text().splitlines()
    print(f"spiceinit: {text}")
    assert text[:len(lines)] == lines
    assert text[len(lines):] == loopruns.BENCH_INIT


@pytest.mark.parametrize("case", ["unset", "absent", "not signoff's"])
def test_spiceinit_refuses(tmp_path, case):
    (tmp_path / "run").mkdir()
    environment = {"unset": {}, "absent": {"SPICE_USERINIT_DIR": str(tmp_path / "none")},
                   "not signoff's": signoff_init(tmp_path / "spice", ["set num_threads=1"])}[case]
    with pytest.raises(RunError) as caught:
        loopruns.spiceinit(tmp_path / "run", environment)
    print(f"spiceinit {case}: {caught.value}")
    assert not (tmp_path / "run" / ".spiceinit").exists()


# lock_voltage

@pytest.mark.parametrize("target, volts", [(8.00e9, 0.9 - 0.3 * 0.05 / 0.10), (8.20e9, 1.25 + 0.3 * 0.07 / 0.17),
                                           (7.95e9, 0.6), (8.36e9, 1.9)])
def test_lock_voltage_known_answer(target, volts):
    found = loopruns.lock_voltage(CURVE, target)
    print(f"lock voltage for {target / 1e9:.3f} GHz: {found:.5f} V, expected {volts:.5f} V")
    assert found == pytest.approx(volts, abs=1e-9)


@pytest.mark.parametrize("curve", [
    (CURVE[0], CURVE[1][::-1]),
    (CURVE[0][::-1], CURVE[1]),
    (CURVE[0], np.where(np.arange(5) == 2, np.nan, CURVE[1])),
    (np.array([]), np.array([])),
    (CURVE[0], CURVE[1][:4]),
    None,
])
def test_lock_voltage_refuses_bad_curve(curve):
    with pytest.raises(RunError) as caught:
        loopruns.lock_voltage(curve, 8.2e9)
    print(f"lock voltage refused: {caught.value}")


@pytest.mark.parametrize("target", [7.90e9, 8.40e9, math.nan])
def test_lock_voltage_outside_curve(target):
    with pytest.raises(RunError):
        loopruns.lock_voltage(CURVE, target)


# band pick

BANDS_HZ = [7.70e9, 7.84e9, 7.98e9, 8.12e9, 8.26e9, 8.40e9, 8.54e9, 8.68e9]


@pytest.mark.parametrize("channel, band", [(8.20e9, 4), (8.15e9, 3), (8.34e9, 5), (8.32e9, 4), (7.60e9, 0),
                                           (8.90e9, 7)])
def test_pick_band_keeps_the_nearer(channel, band):
    asked = []

    def measure(b):
        asked.append(b)
        return BANDS_HZ[b]

    found, measured = loopruns.pick_band(measure, channel)
    print(f"band for {channel / 1e9:.3f} GHz: {found} after counting bands {asked}")
    assert found == band
    assert len(set(asked)) <= 4
    assert all(measured[b] == BANDS_HZ[b] for b in measured)


def sloped_tap(band, side):
    # 220 MHz/V below vmid and 180 above, 0.3 V to each tap, on a 136 MHz band plan
    return 7.7e9 + 0.136e9 * band + (0.3 * 180e6 if side > 0 else -0.3 * 220e6)


@pytest.mark.parametrize("channel, by_vmid, by_taps", [(8.174e9, 3, 4), (8.169e9, 3, 3), (8.250e9, 4, 4)])
def test_pick_band_compares_the_facing_taps(channel, by_vmid, by_taps):
    plan = [7.7e9 + 0.136e9 * b for b in range(8)]
    asked = []

    def tap(band, side):
        asked.append((band, side))
        return sloped_tap(band, side)

    assert loopruns.pick_band(lambda b: plan[b], channel)[0] == by_vmid
    found, _ = loopruns.pick_band(lambda b: plan[b], channel, tap)
    print(f"{channel / 1e9:.3f} GHz: band {by_vmid} at vmid, {found} by the taps {asked}")
    assert found == by_taps
    assert sorted(asked) == [(3, 1), (4, -1)] if channel < 8.25e9 else sorted(asked) == [(4, 1), (5, -1)]


@pytest.mark.parametrize("value", [math.nan, 0.0, -8.2e9])
def test_pick_band_refuses_a_bad_tap(value):
    plan = [7.7e9 + 0.136e9 * b for b in range(8)]
    with pytest.raises(RunError, match="tap"):
        loopruns.pick_band(lambda b: plan[b], 8.174e9, lambda b, side: value)


def test_pick_band_refuses_falling_bands():
    with pytest.raises(RunError, match="do not rise") as caught:
        loopruns.pick_band(lambda b: BANDS_HZ[::-1][b], 8.2e9)
    print(f"falling bands: {caught.value}")


@pytest.mark.parametrize("value", [math.nan, 0.0, -8.2e9])
def test_pick_band_refuses_bad_count(value):
    with pytest.raises(RunError):
        loopruns.pick_band(lambda b: value if b == 3 else BANDS_HZ[b], 8.2e9)


def test_pick_band_passes_a_failed_run_on():
    def measure(band):
        raise RunError(f"ngspice failed on band {band}")

    with pytest.raises(RunError, match="ngspice failed"):
        loopruns.pick_band(measure, 8.2e9)


# edge placement

def test_place_reference_known_answer():
    placed = loopruns.place_reference(9.6e-9, 0.69e-9, 0.3e-9, 0.45e-9)
    print(f"placement: source {placed.source_s * 1e9:.4f} ns, delay {placed.ref_delay_s * 1e9:.4f} ns, "
          f"release {placed.release_s * 1e9:.4f} ns")
    assert placed.source_s == pytest.approx(8.16e-9, abs=1e-15)
    assert placed.ref_delay_s == pytest.approx(1.76e-9, abs=1e-15)
    assert placed.release_s == pytest.approx(6.56e-9, abs=1e-15)


def test_place_reference_first_edge_after_zero():
    placed = loopruns.place_reference(7.84e-9, 0.69e-9, 0.3e-9, 0.45e-9)
    periods = (placed.source_s - placed.ref_delay_s) / PERIOD
    print(f"source on a period boundary: delay {placed.ref_delay_s * 1e9:.4f} ns, {periods:.6f} periods before")
    assert placed.ref_delay_s == pytest.approx(PERIOD, abs=1e-15)
    assert periods == pytest.approx(round(periods), abs=1e-6)


def test_place_reference_after_the_previous_edge():
    placed = loopruns.place_reference(9.6e-9, 0.69e-9, 0.3e-9, 0.45e-9, previous_edge_s=6.4e-9)
    print(f"release {placed.release_s * 1e9:.3f} ns after the previous divider edge at 6.4 ns")
    assert placed.release_s > 6.4e-9
    with pytest.raises(RunError, match="before the divider edge"):
        loopruns.place_reference(5.913e-9, 0.68e-9, 0.3e-9, 0.44e-9, previous_edge_s=3.96e-9)


def test_place_reference_error_sign():
    late = loopruns.place_reference(9.6e-9, 0.69e-9, 0.3e-9, 0.45e-9)
    early = loopruns.place_reference(9.6e-9, 0.69e-9, -0.3e-9, 0.45e-9)
    print(f"late start source {late.source_s * 1e9:.3f} ns, early start {early.source_s * 1e9:.3f} ns")
    assert early.source_s - late.source_s == pytest.approx(0.6e-9, abs=1e-15)
    assert 9.6e-9 - (late.source_s + 0.45e-9) == pytest.approx(0.99e-9, abs=1e-15)


@pytest.mark.parametrize("arguments", [(math.nan, 0.69e-9, 0.3e-9, 0.45e-9), (9.6e-9, None, 0.3e-9, 0.45e-9),
                                       (9.6e-9, 0.69e-9, 0.3e-9, 0.0), (2.0e-9, 0.69e-9, 0.3e-9, 0.45e-9)])
def test_place_reference_refuses(arguments):
    with pytest.raises(RunError) as caught:
        loopruns.place_reference(*arguments)
    print(f"placement refused: {caught.value}")


def test_receiver_and_strobe_delays():
    source = 1e-9 + PERIOD * np.arange(6)
    received = source + np.array([0.44, 0.45, 0.45, 0.46, 0.45, 0.45]) * 1e-9
    divider = 2e-9 + PERIOD * np.arange(6) * 1.01
    strobe = divider + np.array([80, 80, 81, 79, 80, 80]) * 1e-12
    delay = loopruns.receiver_delay(source, received)
    strobe_delay = loopruns.strobe_delay(divider, strobe)
    print(f"receiver delay {delay * 1e12:.2f} ps, strobe delay {strobe_delay * 1e12:.2f} ps")
    assert delay == pytest.approx(0.45e-9, abs=1e-15)
    assert strobe_delay == pytest.approx(80e-12, abs=1e-16)
    with pytest.raises(RunError):
        loopruns.receiver_delay(source, [])
    with pytest.raises(RunError):
        loopruns.strobe_delay([], strobe)
    with pytest.raises(RunError):
        loopruns.receiver_delay([1e-9], [5e-9])


# program word margin

def test_word_margin_known_answer():
    strobes = np.array([0.0, 3.0, 6.0, 9.0]) * 1e-9
    changes = np.array([0.2, 3.5, 3.6, 6.1, 9.2]) * 1e-9
    margin = loopruns.word_margin(strobes, changes, 0.0, 9e-9)
    print(f"word margin {margin * 1e9:.3f} ns")
    assert margin == pytest.approx(2.4e-9, abs=1e-15)


def test_word_margin_refuses():
    strobes = np.array([0.0, 3.0, 6.0, 9.0]) * 1e-9
    with pytest.raises(RunError, match="never changed"):
        loopruns.word_margin(strobes, [], 0.0, 9e-9)
    with pytest.raises(RunError, match="too few"):
        loopruns.word_margin(strobes[:2], [1e-9], 0.0, 9e-9)


# comparison with the model

def settling(count=400, offset=0.65e-9, step=1.2e-9, tau=60):
    cycles = np.arange(count)
    return offset + step * np.exp(-cycles / tau) * np.cos(cycles / 40)


def test_settle_step_error_known_answer():
    transistor = settling()
    model = transistor + 0.06e-9 * (np.arange(400) == 150)
    error = loopruns.settle_step_error(transistor, model, 0.65e-9)
    print(f"settle step error with a 60 ps miss on a 1.2 ns step: {error:.3f} %")
    assert error == pytest.approx(5.0, abs=1e-6)


def test_settle_step_error_catches_sign_and_factor():
    transistor = settling()
    mirrored = 0.65e-9 - (transistor - 0.65e-9)
    halved = 0.65e-9 + (transistor - 0.65e-9) / 2
    swapped = loopruns.settle_step_error(transistor, mirrored, 0.65e-9)
    factor = loopruns.settle_step_error(transistor, halved, 0.65e-9)
    print(f"settle step error: mirrored model {swapped:.1f} %, halved model {factor:.1f} %")
    assert swapped == pytest.approx(200.0, rel=1e-9)
    assert factor == pytest.approx(50.0, rel=1e-9)


@pytest.mark.parametrize("model, offset", [(settling(300), 0.65e-9), (settling() * np.nan, 0.65e-9),
                                           (settling(), math.nan), (settling(), None)])
def test_settle_step_error_refuses(model, offset):
    with pytest.raises(RunError) as caught:
        loopruns.settle_step_error(settling(), model, offset)
    print(f"settle step error refused: {caught.value}")


def test_cycles_step_error_known_answer_and_order():
    ramp = np.linspace(0.0, 1.0, 11)
    transistor = 1.25 + 0.040 * ramp
    model = 1.20 + 0.050 * ramp
    error = loopruns.cycles_step_error(transistor, model)
    reverse = loopruns.cycles_step_error(model, transistor)
    swapped = loopruns.cycles_step_error(transistor, 1.20 - 0.040 * ramp)
    doubled = loopruns.cycles_step_error(transistor, 1.20 + 0.080 * ramp)
    print(f"cycles step error: {error:.2f} %, reversed {reverse:.2f} %, swapped sign {swapped:.1f} %, "
          f"model doubled {doubled:.1f} %")
    assert error == pytest.approx(20.0, rel=1e-9)
    assert reverse == pytest.approx(25.0, rel=1e-9)
    assert swapped == pytest.approx(200.0, rel=1e-9)
    assert doubled == pytest.approx(50.0, rel=1e-9)


@pytest.mark.parametrize("transistor, model", [
    (np.linspace(1.25, 1.29, 11), np.linspace(1.2, 1.25, 10)),
    (np.linspace(1.25, 1.29, 11), np.full(11, 1.2)),
    (np.where(np.arange(11) == 4, np.nan, np.linspace(1.25, 1.29, 11)), np.linspace(1.2, 1.25, 11)),
    ([], []),
])
def test_cycles_step_error_refuses(transistor, model):
    with pytest.raises(RunError):
        loopruns.cycles_step_error(transistor, model)


@pytest.mark.parametrize("transistor, model, passes", [
    (40.0, 40.0, True), (30.0, 45.0, True), (45.0, 30.0, True),
    (20.0, 45.0, False), (90.0, 45.0, False), (120.0, 40.0, False), (-40.0, 40.0, False),
])
def test_correction_check(transistor, model, passes):
    reasons = loopruns.correction_check(transistor, model)
    print(f"correction {transistor:+.0f} mV against the model's {model:+.0f} mV: {reasons or 'passes'}")
    assert (not reasons) == passes


@pytest.mark.parametrize("transistor, model", [(40.0, -40.0), (40.0, 0.0), (math.nan, 40.0), (40.0, None)])
def test_correction_check_refuses(transistor, model):
    with pytest.raises(RunError):
        loopruns.correction_check(transistor, model)


def lock_result(locked, reasons=()):
    return LockResult(locked, 0.65 if locked else None, 0.8 if locked else None, 0, 256, 1.0, 1.2, 3.2, 600,
                      list(reasons))


@pytest.mark.parametrize("settled, errors, correction, locked", [
    (lock_result(True), 0, [], True),
    (lock_result(False, ["3 slips in the hold window"]), 0, [], False),
    (lock_result(True), 1, [], False),
    (lock_result(True), 0, ["vtune moves -20 mV, the wrong way for a late divider"], False),
])
def test_decide(settled, errors, correction, locked):
    found, reasons = loopruns.decide(settled, errors, correction)
    print(f"decision: locked {int(found)}, {reasons}")
    assert found == locked
    assert bool(reasons) != locked


@pytest.mark.parametrize("settled, errors, correction", [(None, 0, []), (lock_result(True), None, []),
                                                         (lock_result(True), 0, None)])
def test_decide_refuses_missing_input(settled, errors, correction):
    with pytest.raises(RunError):
        loopruns.decide(settled, errors, correction)


# model starts

def settle_wave(path, phases, moduli, release_s):
    """Write a settling waveform with the word of each period on m2..m0 and the divider phases given."""
    references = 1e-9 + PERIOD * np.arange(len(phases))
    dividers = references + np.asarray(phases)
    end = references[-1] + PERIOD
    times = uneven_times(end, 10e-12, 17)
    words = []
    for bit in (2, 1, 0):
        levels = np.array([((m - 8) >> bit) & 1 for m in moduli], dtype=float)
        words.append(VDD * levels[np.clip(np.searchsorted(dividers, times), 0, len(levels) - 1)])
    reference = clock(times, references, PERIOD / 2, 19)
    divider = clock(times, dividers, 0.6e-9, 21)
    names = ("time", "v(ref_pfd)", "v(div_clk)", "v(vtune)", "v(vctrl)", "v(m2)", "v(m1)", "v(m0)")
    write_wrdata(path, names, [times, reference, divider, np.full_like(times, 1.2), np.full_like(times, 1.2),
                               *words])
    return references


def test_settle_start_known_answer(tmp_path):
    phases = 0.6e-9 + 0.1e-9 * np.sin(np.arange(30))
    moduli = [12, 13, 14, 12, 11, 15, 13, 13, 12, 14] * 3
    references = settle_wave(tmp_path / "settle.dat", phases, moduli, 20e-9)
    start = loopruns.settle_start(tmp_path / "settle.dat", VDD, references[8] - 1e-10)
    print(f"settle start: phase {start.phase_s * 1e9:.4f} ns, moduli {start.moduli[:6]}, cycles {start.cycles}, "
          f"release cycle {start.release_cycle}, origin {start.time_origin_s * 1e9:.3f} ns")
    assert start.time_origin_s == pytest.approx(references[6], abs=1e-12)
    assert start.phase_s == pytest.approx(phases[6], abs=1e-12)
    assert start.moduli[:10] == moduli[6:16]
    assert start.release_cycle == 2
    assert start.release_at_s == pytest.approx(references[8] - 1e-10 - references[7], abs=1e-12)
    assert start.phase_s_trace[:5] == pytest.approx(phases[6:11], abs=1e-12)


def test_settle_start_refuses(tmp_path):
    phases = np.full(12, 0.6e-9)
    references = settle_wave(tmp_path / "settle.dat", phases, [12] * 12, 0.0)
    with pytest.raises(RunError):
        loopruns.settle_start(tmp_path / "settle.dat", VDD, references[0] - 1e-9)
    with pytest.raises(FAILURES):
        loopruns.settle_start(tmp_path / "absent.dat", VDD, 10e-9)


def test_cycles_start_follows_the_judge(locked_run):
    result = judge(locked_run)
    start = loopruns.cycles_start(result, NINT, FRAC)
    rises = locked_run["rises"]
    paired = rises[np.argmin(abs(rises - result.reference_s[0]))]
    print(f"cycles start: phase {start.phase_s * 1e9:.4f} ns, moduli {start.moduli[:5]}, judge {result.moduli[:5]}")
    assert start.phase_s == pytest.approx(paired - result.reference_s[0], abs=1e-12)
    assert start.moduli[1:5] == result.moduli[:4]
    assert start.cycles == len(result.reference_s)
    assert len(start.moduli) >= start.cycles + 2


# operating point seeds

PRINT_ALL = """\
Doing analysis at TEMP = 125.000000 and TNOM = 27.000000
No. of Data Rows : 1
iref = 1.5131791697e+00
n.xbias.xnbotin.nsg13_hv_nmos#bi = 2.79e-10
q.xbias.xqout.qnpn13g2#collcx = 1.6
vbg = 1.0468852540e+00
vvcc#branch = -1.2e-02
xbias.drive = 1.6837457559e+00
xbias.broken = 1.2.3
"""


def test_node_voltages_known_answer():
    found = loopruns.node_voltages(PRINT_ALL)
    print(f"node voltages: {found}")
    assert found == {"iref": pytest.approx(1.5131791697), "vbg": pytest.approx(1.046885254),
                     "xbias.drive": pytest.approx(1.6837457559)}


def test_nodeset_lines():
    lines = loopruns.nodeset_lines({"vbg": 1.0468852540, "xbias.drive": 1.68, "a": 0.5}, per_line=2)
    print(f"nodesets: {lines}")
    assert lines == [".nodeset v(a)=0.5 v(vbg)=1.046885", ".nodeset v(xbias.drive)=1.68"]
    with pytest.raises(RunError):
        loopruns.nodeset_lines({})


def test_nodeset_lines_as_initial_conditions():
    lines = loopruns.nodeset_lines({"vtune": 0.943, "xsynth.vbg": 1.044}, card=".ic")
    assert lines == [".ic v(vtune)=0.943 v(xsynth.vbg)=1.044"]
    with pytest.raises(RunError):
        loopruns.nodeset_lines({"vtune": 0.943}, card=".ics")


# whole-deck nodesets

BIAS_SEED_LOG = """vbg = 1.0420000000e+00
xbias.drive = 1.6800000000e+00
ref_pfd = 1.0000000000e-03
n.xbias.xqout.nr1 = 9.9
"""
PUMP_SEED_LOG = """vctrl = 1.2500000000e+00
vtune = 1.2500000000e+00
xpump.nbias = 1.0500000000e+00
stray = 3.0000000000e+00
"""
LOOP_SEED_LOG = """vbg = 1.0430000000e+00
vbn_rf = 9.5000000000e-01
ref_pfd = 2.0000000000e-03
ref_clk = 2.0000000000e-03
logic_clk = 2.0000000000e-03
xlogic_clock.xroot.net1 = 1.2000000000e+00
hold = 1.2000000000e+00
vctrl = 1.2500000000e+00
vtune = 1.2500000000e+00
xpump.nbias = 1.0600000000e+00
xlpf.zero = 1.2500000000e+00
xpfd.reset = 1.0000000000e-02
up = 1.0000000000e-06
"""
RF_SEED_LOG = """vbg = 1.0440000000e+00
vbn_rf = 1.0000000000e-03
osc_p = 2.5000000000e+00
xvco.tail = 1.0000000000e-02
div_clk = 0.0000000000e+00
strobe = 1.2000000000e+00
p0 = 0.0000000000e+00
vtune = 1.0000000000e+00
xbias.off_rf = 2.3750000000e+00
vbn = 9.0000000000e-01
iref = 1.4700000000e+00
"""
HELD_PUMP_SEED_LOG = """vctrl = 9.4300000000e-01
vtune = 9.4300000000e-01
iref = 1.5130000000e+00
xpump.nbias = 1.0700000000e+00
xpump.mid = 0.0000000000e+00
stray = 3.0000000000e+00
"""
SEED_LOGS = {"cycles_bias_seed": BIAS_SEED_LOG, "cycles_pump_seed": PUMP_SEED_LOG,
             "cycles_loop_seed": LOOP_SEED_LOG, "cycles_rf_seed_f1": RF_SEED_LOG,
             "cycles_held_pump_seed": HELD_PUMP_SEED_LOG}
NODESET_SEEDS = ["cycles_bias_seed", "cycles_pump_seed", "cycles_loop_seed", "cycles_rf_seed_f1"]


def seeded_runner(tmp_path, logs):
    corner = loopruns.Corner("tt", VDD, 2.5, 27.0, "header.spice", "cells.spice", str(tmp_path / "run"))
    runner = loopruns.Runner(corner, ROOT / "benches" / "lock", tmp_path / "rtl",
                             signoff_init(tmp_path / "spice", ["osdi /kit/psp103.osdi"]))
    calls = []

    def ngspice(name, params, circuit, control, **options):
        calls.append((name, dict(params)))
        return logs[name], 1.0

    runner.ngspice = ngspice
    return runner, calls


def nodesets(lines, card=".nodeset"):
    found = {}
    for line in lines:
        assert line.startswith(card + " ")
        found.update({name: float(value) for name, value in re.findall(r"v\(([^)]+)\)=(\S+)", line)})
    return found


def test_transistor_seed_known_answer(tmp_path):
    runner, calls = seeded_runner(tmp_path, SEED_LOGS)
    found = nodesets(runner.transistor_seed(4, 33, 0.943, "loop"))
    print(f"whole-deck nodesets: {found}")
    assert found == {"xsynth.vbg": pytest.approx(1.043), "xsynth.ref_pfd": pytest.approx(2e-3),
                     "xsynth.xpump.nbias": pytest.approx(1.06), "xsynth.vbn_rf": pytest.approx(1e-3),
                     "xsynth.xpfd.reset": pytest.approx(0.01), "xsynth.up": pytest.approx(1e-6),
                     "xsynth.osc_p": pytest.approx(2.5), "xsynth.xvco.tail": pytest.approx(0.01),
                     "div_clk": pytest.approx(0.0), "strobe": pytest.approx(1.2),
                     "xsynth.xlpf.zero": pytest.approx(0.943), "xsynth.vctrl": pytest.approx(0.943),
                     "vtune": pytest.approx(0.943)}
    assert [name for name, _ in calls] == NODESET_SEEDS
    assert calls[2][1]["code0"] == 1 and calls[2][1]["code5"] == 1 and calls[2][1]["code1"] == 0
    assert calls[3][1]["band2"] == 1 and calls[3][1]["band0"] == 0

    # a second run at another lock voltage reuses the seeds and moves only the filter
    again = nodesets(runner.transistor_seed(4, 33, 1.4, "loop"))
    assert len(calls) == 4
    assert again["vtune"] == pytest.approx(1.4) and again["xsynth.xlpf.zero"] == pytest.approx(1.4)
    assert again["xsynth.vbg"] == pytest.approx(1.043)


@pytest.mark.parametrize("broken, choice", [(name, "loop") for name in NODESET_SEEDS]
                         + [(name, "held") for name in ("cycles_loop_seed", "cycles_rf_seed_f1", "cycles_held_pump_seed")])
def test_transistor_seed_refuses_a_seed_without_operating_point(tmp_path, broken, choice):
    logs = dict(SEED_LOGS)
    logs[broken] = "doAnalyses: OP:  Timestep too small\n"
    runner, _ = seeded_runner(tmp_path, logs)
    with pytest.raises(RunError):
        runner.transistor_seed(4, 33, 0.943, choice)


def test_transistor_seed_parts_and_unknown_choice(tmp_path):
    runner, calls = seeded_runner(tmp_path, SEED_LOGS)
    found = nodesets(runner.transistor_seed(4, 33, 0.943, "parts"))
    assert found == {"xsynth.vbg": pytest.approx(1.042), "xsynth.xbias.drive": pytest.approx(1.68),
                     "xsynth.ref_pfd": pytest.approx(1e-3), "xsynth.xpump.nbias": pytest.approx(1.05),
                     "xsynth.xlpf.zero": pytest.approx(0.943), "xsynth.vctrl": pytest.approx(0.943),
                     "vtune": pytest.approx(0.943)}
    assert [name for name, _ in calls] == ["cycles_bias_seed", "cycles_pump_seed"]
    with pytest.raises(RunError):
        runner.transistor_seed(4, 33, 0.943, "guess")


def test_transistor_seed_held_known_answer(tmp_path):
    runner, calls = seeded_runner(tmp_path, SEED_LOGS)
    lines = runner.transistor_seed(4, 33, 0.943, "held")
    found = nodesets(lines, ".ic")
    print(f"whole-deck initial conditions: {found}")

    # receiver and PFD from the settling deck, bias with the RF group, pump with preset off
    assert found == {"xsynth.ref_pfd": pytest.approx(2e-3),
                     "xsynth.xpfd.reset": pytest.approx(0.01), "xsynth.up": pytest.approx(1e-6),
                     "xsynth.vbg": pytest.approx(1.044), "xsynth.vbn": pytest.approx(0.9),
                     "xsynth.xbias.off_rf": pytest.approx(2.375), "xsynth.vbn_rf": pytest.approx(1e-3),
                     "xsynth.osc_p": pytest.approx(2.5), "xsynth.xvco.tail": pytest.approx(0.01),
                     "div_clk": pytest.approx(0.0), "strobe": pytest.approx(1.2),
                     "xsynth.iref": pytest.approx(1.513), "xsynth.xpump.nbias": pytest.approx(1.07),
                     "xsynth.xpump.mid": pytest.approx(0.0),
                     "xsynth.xlpf.zero": pytest.approx(0.943), "xsynth.vctrl": pytest.approx(0.943),
                     "vtune": pytest.approx(0.943)}
    assert [name for name, _ in calls] == NODESET_SEEDS + ["cycles_held_pump_seed"]
    assert calls[1][1]["preset"] == 1 and calls[4][1]["preset"] == 0

    # the other choices after it reuse the part runs
    runner.transistor_seed(4, 33, 0.943, "loop")
    runner.transistor_seed(4, 33, 0.943, "parts")
    assert len(calls) == 5


@pytest.mark.parametrize("broken, node", [("cycles_rf_seed_f1", "vbn_rf"), ("cycles_held_pump_seed", "iref"),
                                          ("cycles_loop_seed", "ref_pfd")])
def test_transistor_seed_held_refuses_a_missing_part(tmp_path, broken, node):
    logs = dict(SEED_LOGS)
    logs[broken] = re.sub(rf"^{node} = .*\n", "", logs[broken], flags=re.M)
    assert logs[broken] != SEED_LOGS[broken]
    runner, _ = seeded_runner(tmp_path, logs)
    with pytest.raises(RunError, match=node):
        runner.transistor_seed(4, 33, 0.943, "held")


def test_transistor_seed_held_refuses_garbled_part(tmp_path):
    logs = dict(SEED_LOGS)
    logs["cycles_held_pump_seed"] = HELD_PUMP_SEED_LOG.replace("iref = 1.5130000000e+00", "iref = 1.51.3")
    runner, _ = seeded_runner(tmp_path, logs)
    with pytest.raises(RunError, match="iref"):
        runner.transistor_seed(4, 33, 0.943, "held")


def deck_runner(tmp_path, outcomes):
    """A runner whose whole-deck runs fail or pass in turn, writing each failure's log."""
    runner, calls = seeded_runner(tmp_path, SEED_LOGS)
    seed_ngspice = runner.ngspice

    def ngspice(name, params, circuit, control, **options):
        if name in SEED_LOGS:
            return seed_ngspice(name, params, circuit, control)
        calls.append((name, [line for line in circuit if line.startswith((".nodeset", ".ic"))]))
        outcome = outcomes.pop(0)
        if outcome != "pass":
            (Path(runner.corner.folder) / f"{name}.log").write_text(outcome)
            raise RunError(f"ngspice failed on {name}")
        return "", 1.0

    runner.ngspice = ngspice
    return runner, calls


def test_whole_deck_falls_back_at_the_operating_point(tmp_path):
    runner, calls = deck_runner(tmp_path, ["Transient solution failed -\n", "pass", "pass"])
    runner.whole_deck("cycles_warm", {}, ["deck"], "tran", 4, 33, 0.943)
    assert runner.seeded == "parts"
    decks = [name for name, _ in calls if not name.startswith("cycles_") or name in ("cycles_warm", "cycles")]
    print(f"whole-deck calls: {[name for name, _ in calls]}")
    assert decks.count("cycles_warm") == 2

    # the next run goes straight to the choice that worked
    runner.whole_deck("cycles", {}, ["deck"], "tran", 4, 33, 0.943)
    assert [name for name, _ in calls].count("cycles") == 1
    assert runner.seeded == "parts"


def test_whole_deck_holds_the_parts_first(tmp_path):
    failed = "Error: Transient op failed, timestep too small\n"
    runner, calls = deck_runner(tmp_path, [failed, failed, "pass", "pass"])
    runner.whole_deck("cycles_warm", {}, ["deck"], "tran", 4, 33, 0.943)
    decks = [(name, lines) for name, lines in calls if name == "cycles_warm"]
    print(f"whole-deck calls: {[name for name, _ in calls]}")
    assert runner.seeded == "loop" and len(decks) == 3
    assert decks[0][1] and all(line.startswith(".ic") for line in decks[0][1])
    assert all(line.startswith(".nodeset") for _, lines in decks[1:] for line in lines)
    runner.whole_deck("cycles", {}, ["deck"], "tran", 4, 33, 0.943)
    assert [name for name, _ in calls].count("cycles") == 1


@pytest.mark.parametrize("outcomes", [
    ["doAnalyses: TRAN:  Timestep too small; time = 2e-08\n"],
    ["Transient solution failed -\n", "Transient solution failed -\n", "Transient solution failed -\n"],
])
def test_whole_deck_refuses(tmp_path, outcomes):
    runner, _ = deck_runner(tmp_path, list(outcomes))
    with pytest.raises(RunError):
        runner.whole_deck("cycles_warm", {}, ["deck"], "tran", 4, 33, 0.943)


# PFD pairing of the settling run

RESET = 0.4e-9


def test_pfd_phases_known_answer():
    reference = 1e-9 + PERIOD * np.arange(6)
    late = loopruns.pfd_phases(reference, reference + 0.6e-9, 0.0, RESET)
    early = loopruns.pfd_phases(reference, reference - 0.5e-9, 0.0, RESET)
    print(f"pfd phases: late {late * 1e9} ns, early {early * 1e9} ns")
    assert late == pytest.approx(np.full(6, 0.6e-9), abs=1e-15)
    assert early == pytest.approx(np.full(6, -0.5e-9), abs=1e-15)


def test_pfd_phases_lose_the_edge_before_release():
    # The divider edge 67 ps before the release starts nothing, so the first reference edge after the release
    # pairs with the next divider edge, 2.54 ns on, where the nearest edge would read -0.66 ns.
    reference = 1e-9 + PERIOD * np.arange(6)
    divider = reference[2] - 0.661e-9 + PERIOD * np.arange(-2, 4)
    release = divider[2] + 67e-12
    phases = loopruns.pfd_phases(reference, divider, release, RESET)
    nearest, _ = loopruns.pair(reference, divider)
    print(f"pfd phases {phases * 1e9} ns, nearest {nearest * 1e9} ns")
    assert np.isnan(phases[:2]).all()
    assert phases[2] == pytest.approx(PERIOD - 0.661e-9, abs=1e-15)
    assert nearest[2] == pytest.approx(-0.661e-9, abs=1e-15)


def test_pfd_phases_lose_an_edge_in_reset():
    reference = 1e-9 + PERIOD * np.arange(3)
    divider = np.array([reference[0] + 0.2e-9, reference[0] + 0.5e-9, reference[1] + 0.3e-9, reference[2] + 0.3e-9])
    phases = loopruns.pfd_phases(reference, divider, 0.0, RESET)
    assert phases == pytest.approx([0.2e-9, 0.3e-9, 0.3e-9], abs=1e-15)
    # the same edges in the other order of arrival pair the other way
    swapped = loopruns.pfd_phases(divider[[0, 2, 3]], reference, 0.0, RESET)
    assert swapped == pytest.approx([-0.2e-9, -0.3e-9, -0.3e-9], abs=1e-15)


@pytest.mark.parametrize("reference, divider, release, reset", [
    ([1e-9, np.nan], [1.5e-9], 0.0, RESET),
    ([2e-9, 1e-9], [1.5e-9], 0.0, RESET),
    ([1e-9, 4e-9], [], 0.0, RESET),
    ([1e-9, 4e-9], [1.5e-9], None, RESET),
    ([1e-9, 4e-9], [1.5e-9], 0.0, 0.0),
    ([1e-9, 4e-9], [1.5e-9], 0.0, 5e-9),
])
def test_pfd_phases_refuse(reference, divider, release, reset):
    with pytest.raises(RunError):
        loopruns.pfd_phases(reference, divider, release, reset)


# divider edges past the warm-up's pause

def test_predict_edges_known_answer(tmp_path):
    run = cycles_run(tmp_path / "cycles.dat")
    rises = run["rises"]
    for known in (5, 9):
        divider = rises[:known]
        strobe = divider + STROBE_DELAY
        predicted = loopruns.predict_edges(divider, strobe, NINT, FRAC, pipeline=1, count=4)
        print(f"predicted from {known} edges: {np.round(np.array(predicted) * 1e9, 4)} ns, "
              f"written {np.round(rises[known - 1:known + 4] * 1e9, 4)} ns")
        assert predicted == pytest.approx(rises[known - 1:known + 4], abs=0.2e-12)

    # an oscillator that speeds up is predicted at its last period's rate
    faster = rises[:9].copy()
    faster[-1] = faster[-2] + (faster[-1] - faster[-2]) / 1.002
    predicted = loopruns.predict_edges(faster, faster + STROBE_DELAY, NINT, FRAC, pipeline=1, count=1)
    assert predicted[1] - predicted[0] == pytest.approx((rises[9] - rises[8]) / 1.002, abs=0.2e-12)

    # the wrong pipeline pairs the periods with other moduli, so their rates disagree
    with pytest.raises(RunError, match="too far apart"):
        loopruns.predict_edges(rises[:9], rises[:9] + STROBE_DELAY, NINT, FRAC, pipeline=0, count=4)


def test_predict_edges_refuses(tmp_path):
    rises = cycles_run(tmp_path / "cycles.dat")["rises"]
    with pytest.raises(RunError, match="three"):
        loopruns.predict_edges(rises[:2], rises[:2] + STROBE_DELAY, NINT, FRAC)
    with pytest.raises(RunError, match="no strobe"):
        loopruns.predict_edges(rises[:4], [], NINT, FRAC)
    pulled = rises[:8].copy()
    pulled[-2] += 50e-12
    with pytest.raises(RunError, match="too far apart"):
        loopruns.predict_edges(pulled, rises[:8] + STROBE_DELAY, NINT, FRAC)


# placement of the reference and release in the counting pass

def placement_wave(path, release, source, names=("time", "v(hold)", "v(ref_src_p)")):
    times = np.arange(0.0, 20e-9, 2e-12)
    hold = np.interp(times, [0, release, release + 50e-12, 1], [VDD, VDD, 0.0, 0.0])
    edges = source + PERIOD * np.arange(-3, 3)
    reference = np.full_like(times, 0.75)
    for edge in edges:
        reference = np.where((times >= edge) & (times < edge + 1.6e-9),
                             0.75 + np.clip((times - edge) / 100e-12, 0, 1), reference)
    columns = dict(zip(("time", "v(hold)", "v(ref_src_p)"), (times, hold, reference)))
    return write_wrdata(path, names, [columns[name] for name in names])


def test_check_placement(tmp_path):
    placement = loopruns.Placement(10.0e-9, 0.4e-9, 8.4e-9)
    loopruns.check_placement(placement_wave(tmp_path / "right.dat", 8.4e-9, 10.0e-9), placement, VDD)
    for name, release, source in (("late", 8.5e-9, 10.0e-9), ("early", 8.4e-9, 9.95e-9)):
        with pytest.raises(RunError):
            loopruns.check_placement(placement_wave(tmp_path / f"{name}.dat", release, source), placement, VDD)
    with pytest.raises(FAILURES):
        loopruns.check_placement(placement_wave(tmp_path / "short.dat", 8.4e-9, 10.0e-9, ("time", "v(hold)")),
                                 placement, VDD)
    with pytest.raises(FAILURES):
        loopruns.check_placement(tmp_path / "missing.dat", placement, VDD)


# simulator processes

def test_run_counted_keeps_its_own_cpu(tmp_path):
    busy = [sys.executable, "-c", "import sys, time\nend = time.process_time() + 0.3\n"
            "while time.process_time() < end: pass\nprint('busy done')\nsys.exit(3)"]
    code, cpu = loopruns.run_counted(busy, tmp_path, tmp_path / "busy.log", timeout=60)
    print(f"busy process: exit {code}, {cpu:.2f} s of CPU")
    assert code == 3
    assert 0.25 <= cpu < 2.0
    assert "busy done" in (tmp_path / "busy.log").read_text()
    with pytest.raises(RunError, match="stopped"):
        loopruns.run_counted([sys.executable, "-c", "import time; time.sleep(30)"], tmp_path, tmp_path / "slow.log",
                             timeout=0.5)


FAKE_NGSPICE = """#!{python}
import pathlib, sys
deck = pathlib.Path(sys.argv[-1])
print("fake ngspice on " + deck.name, flush=True)
if "{mode}" in ("pause", "crash"):
    (deck.parent / (deck.stem + ".paused")).touch()
    for line in sys.stdin:
        print("got " + line.strip(), flush=True)
        if line.strip() == "quit":
            break
        if line.startswith("shell touch "):
            (deck.parent / line.split()[-1]).touch()
        if line.strip() == "resume" and "{mode}" == "crash":
            sys.exit(1)
    print("cycles.power = 2.5e-02")
"""


def fake_runner(tmp_path, monkeypatch, mode):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text(FAKE_NGSPICE.format(python=sys.executable, mode=mode))
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    corner = loopruns.Corner("tt", VDD, 2.5, 27.0, "header.spice", "cells.spice", str(tmp_path / "run"))
    environment = signoff_init(tmp_path / "spice", ["osdi /kit/psp103.osdi"])
    return loopruns.Runner(corner, tmp_path, tmp_path / "rtl", environment)


def free_slots(runner):
    taken = 0
    while runner.slots.acquire(blocking=False):
        taken += 1
    for _ in range(taken):
        runner.slots.release()
    return taken


def test_paused_run_resumes_and_frees_its_slot(tmp_path, monkeypatch):
    runner = fake_runner(tmp_path, monkeypatch, "pause")
    paused = runner.start_paused("cycles", {"band0": 1}, ["r1 a 0 1k"], "tran 1p 10n")
    assert free_slots(runner) == loopruns.SLOTS - 1
    log, _ = runner.resume(paused, ["resume", "wrdata cycles.dat"])
    print(f"fake ngspice log: {log!r}")
    assert "got resume" in log and "got wrdata cycles.dat" in log and "got quit" in log
    assert dict(loopruns.values(log))["cycles.power"] == pytest.approx(0.025)
    assert free_slots(runner) == loopruns.SLOTS
    assert ".param band0=1" in (tmp_path / "run" / "cycles.sp").read_text()

    # abandoning a finished run does nothing
    runner.abandon(paused)
    assert free_slots(runner) == loopruns.SLOTS


def test_paused_run_advances_to_its_next_pause(tmp_path, monkeypatch):
    runner = fake_runner(tmp_path, monkeypatch, "pause")
    paused = runner.start_paused("settle", {}, ["r1 a 0 1k"], "tran 1p 10n")
    runner.advance(paused, ["delete all", "stop when time > 5n", "resume"])
    assert (tmp_path / "run" / "settle.paused").exists()
    assert free_slots(runner) == loopruns.SLOTS - 1
    log, _ = runner.resume(paused, ["resume"])
    print(f"fake ngspice log: {log!r}")
    assert log.index("got stop when time > 5n") < log.index("got shell touch settle.paused") < log.index("got quit")
    assert free_slots(runner) == loopruns.SLOTS


def test_paused_run_that_ends_before_its_next_pause_fails(tmp_path, monkeypatch):
    runner = fake_runner(tmp_path, monkeypatch, "crash")
    paused = runner.start_paused("settle", {}, ["r1 a 0 1k"], "tran 1p 10n")
    with pytest.raises(RunError, match="before its pause"):
        runner.advance(paused, ["delete all", "resume"])
    assert free_slots(runner) == loopruns.SLOTS
    runner.abandon(paused)
    assert free_slots(runner) == loopruns.SLOTS


@pytest.mark.parametrize("near, quiet", [(1000e-9, 1002.85e-9), (1201.25e-9, 1201.25e-9), (1201.26e-9, 1204.45e-9),
                                         (0.0, 1.25e-9)])
def test_quiet_time_known_answer(near, quiet):
    assert loopruns.quiet_time(near, 1e-9) == pytest.approx(quiet, abs=1e-15)


def test_quiet_time_follows_the_reference_delay():
    assert loopruns.quiet_time(1000e-9, 2e-9) == pytest.approx(1000.65e-9, abs=1e-15)
    assert loopruns.quiet_time(1000e-9, 2e-9, after_s=0.5e-9) == pytest.approx(1000.9e-9, abs=1e-15)


@pytest.mark.parametrize("after", [0.0, -0.1e-9, 3.2e-9, 4e-9])
def test_quiet_time_refuses_a_pause_outside_the_period(after):
    with pytest.raises(RunError):
        loopruns.quiet_time(1000e-9, 1e-9, after_s=after)


def test_paused_run_that_ends_early_fails(tmp_path, monkeypatch):
    runner = fake_runner(tmp_path, monkeypatch, "end")
    with pytest.raises(RunError, match="before its pause"):
        runner.start_paused("cycles", {}, ["r1 a 0 1k"], "tran 1p 10n")
    assert free_slots(runner) == loopruns.SLOTS


def test_parallel_keeps_order(tmp_path, monkeypatch):
    runner = fake_runner(tmp_path, monkeypatch, "end")
    assert runner.parallel([lambda value=value: value * 2 for value in (3, 1, 2)]) == [6, 2, 4]
    with pytest.raises(RunError):
        runner.parallel([lambda: 1, lambda: (_ for _ in ()).throw(RunError("broken"))])


def test_seed_run_falls_back_on_each_option():
    from tools import simulator
    runner = object.__new__(loopruns.Runner)
    tried = []

    def ngspice(name, params, circuit, control):
        tried.append((name, circuit[-1]))
        if len(tried) < 2:
            raise loopruns.RunError(f"ngspice failed on {name}")
        return "vbg = 1.04", 0.0

    runner.ngspice = ngspice
    runner.first_option = {}
    assert runner._seed_run("seed", {}, ["seed_rf.sp"], "op") == "vbg = 1.04"
    assert tried == [("seed", "seed_rf.sp"), ("seed_f1", simulator.OP_FALLBACKS[0])]


def test_seed_run_raises_the_last_failure():
    runner = object.__new__(loopruns.Runner)

    def ngspice(name, params, circuit, control):
        raise loopruns.RunError(f"ngspice failed on {name}")

    runner.ngspice = ngspice
    runner.first_option = {}
    with pytest.raises(loopruns.RunError, match="seed_f4"):
        runner._seed_run("seed", {}, ["seed_rf.sp"], "op")


def test_seed_run_starts_from_the_option_that_converged():
    from tools import simulator
    runner = object.__new__(loopruns.Runner)
    runner.first_option = {}
    tried = []
    passes = {simulator.OP_FALLBACKS[1]}

    def ngspice(name, params, circuit, control):
        tried.append(name)
        if circuit[-1] not in passes:
            raise loopruns.RunError(f"ngspice failed on {name}")
        return "vctrl = 1.25", 0.0

    # find the option on the first deck of a seed file
    runner.ngspice = ngspice
    runner._seed_run("pump_seed", {}, ["seed_pump.sp"], "op")
    assert tried == ["pump_seed", "pump_seed_f1", "pump_seed_f2"]

    # start the next deck of that file from it
    tried.clear()
    runner._seed_run("held_seed", {}, ["seed_pump.sp", "vseed_vctrl vctrl 0 {vt}"], "op")
    assert tried == ["held_seed_f2"]

    # go back to the deck as it is when that option fails there
    tried.clear()
    passes.clear()
    passes.add("vseed_vctrl vctrl 0 {vt}")
    runner._seed_run("held_seed", {}, ["seed_pump.sp", "vseed_vctrl vctrl 0 {vt}"], "op")
    assert tried == ["held_seed_f2", "held_seed"]
    assert runner.first_option["seed_pump.sp"] == 0

    # a deck of another file still starts as it is
    tried.clear()
    with pytest.raises(loopruns.RunError, match="bias_seed_f4"):
        runner._seed_run("bias_seed", {}, ["seed_bias.sp"], "op")
    assert tried[0] == "bias_seed" and len(tried) == len(simulator.OP_FALLBACKS) + 1


def test_seed_run_starts_the_rf_seed_with_gmin(tmp_path):
    from tools import simulator
    runner, calls = seeded_runner(tmp_path, {"cycles_rf_seed_f1": RF_SEED_LOG})
    circuits = []
    ngspice = runner.ngspice

    def recorded(name, params, circuit, control, **options):
        circuits.append(circuit[-1])
        return ngspice(name, params, circuit, control)

    runner.ngspice = recorded
    runner._seed_run("cycles_rf_seed", {}, ["seed_rf.sp", ".nodeset v(vtune)=0.9"], "op")
    assert [name for name, _ in calls] == ["cycles_rf_seed_f1"]
    assert circuits == [simulator.OP_FALLBACKS[0]] and "gmin=1e-11" in circuits[0]


def test_named_params():
    text = "vhold hold 0 pwl(0 {vdd} {release} {vdd} {release + 50p} 0)\nvcode0 code0 0 {vdd * code0}\n* vt here"
    found = loopruns.named_params({"release": "20n", "code0": 1, "code1": 0, "vt": "0.9"}, text)
    assert found == {"release": "20n", "code0": 1}
    assert loopruns.named_params({"vt": "0.9"}, "") == {}


def test_seed_solves_a_deck_once_for_timing_alone(tmp_path):
    runner, calls = seeded_runner(tmp_path, {"pump_seed": PUMP_SEED_LOG, "cycles_pump_seed": PUMP_SEED_LOG})
    params = {"release": "20n", "ref_delay": "1n", "offset": 1, "preset": 1, "code0": 1}
    first = runner.seed("pump_seed", params, ["seed_pump.sp"], ("xpump", "xlpf"), ("vctrl", "vtune"))
    later = dict(params, release="1u", vt="0.9430")
    second = runner.seed("cycles_pump_seed", later, ["seed_pump.sp"], ("xpump", "xlpf"), ("vctrl",))
    print(f"seed calls: {[name for name, _ in calls]}")
    assert [name for name, _ in calls] == ["pump_seed"]
    assert first == {"vctrl": 1.25, "vtune": 1.25, "xpump.nbias": 1.05}
    assert second == {"vctrl": 1.25, "xpump.nbias": 1.05}

    # a parameter that the deck reads is solved again
    runner.seed("cycles_pump_seed", dict(later, preset=0), ["seed_pump.sp"], ("xpump", "xlpf"), ("vctrl",))
    assert [name for name, _ in calls] == ["pump_seed", "cycles_pump_seed"]


def test_shared_point_takes_a_measured_neighbour(tmp_path):
    runner, _ = seeded_runner(tmp_path, {})
    runner.measured = {(4, 0.9375): 8.198e9, (3, 1.5625): 8.31e9, (4, 1.25): 8.2676e9}
    assert runner.shared_point(4, 0.925) == 0.9375
    assert runner.shared_point(4, 1.575) == 1.575
    assert runner.shared_point(3, 1.575) == 1.5625
    assert runner.shared_point(4, 1.25) == 1.25
    assert runner.shared_point(4, 0.95, within_v=0.01) == 0.95


# reference steps in the settling run

STEP = 0.15e-9
BEFORE = loopruns.STEP_MEAN_CYCLES


def pattern(count):
    """A repeating modulator-like phase pattern of about 0.2 ns peak to peak."""
    return 0.1e-9 * ((np.arange(count) * 0.12) % 1.0 - 0.5)


def response(count, step=STEP, tau=15.0):
    """A phase step response built by hand: the divider lags the stepped reference, then rings back."""
    k = np.arange(count, dtype=float)
    return -step * np.exp(-k / tau) * np.cos(k / 10)


def step_record(offset, scale=1.0, miss=None, after=200, step=STEP):
    """Phase record with BEFORE cycles in lock, then after cycles of the response to step, scaled."""
    shape = np.concatenate((np.zeros(BEFORE), scale * response(after, step)))
    if miss is not None:
        shape[BEFORE + miss[0]] += miss[1]
    return offset + pattern(BEFORE + after) + shape


def test_step_response_error_known_answer():
    transistor = step_record(0.74e-9)
    model = step_record(0.60e-9, scale=1.1)
    error = loopruns.step_response_error(transistor, model, BEFORE, STEP)
    print(f"step response error, model 10% larger and 0.14 ns earlier in lock: {error:.4f} %")
    assert error == pytest.approx(10.0, abs=1e-6)


def test_step_response_error_catches_factor_and_sign():
    transistor = step_record(0.74e-9)
    doubled = loopruns.step_response_error(transistor, step_record(0.74e-9, scale=2.0), BEFORE, STEP)
    mirrored = loopruns.step_response_error(transistor, step_record(0.74e-9, scale=-1.0), BEFORE, STEP)
    halved_step = loopruns.step_response_error(transistor, step_record(0.74e-9), BEFORE, STEP / 2)
    print(f"step response error: doubled {doubled:.1f} %, mirrored {mirrored:.1f} %, "
          f"against half the step {halved_step:.1f} %")
    assert doubled == pytest.approx(100.0, rel=1e-9)
    assert mirrored == pytest.approx(200.0, rel=1e-9)
    assert halved_step == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("early, late", [(0.015e-9, 0.006e-9), (0.006e-9, 0.015e-9)])
def test_step_response_error_takes_the_worst_cycle(early, late):
    transistor = step_record(0.74e-9)
    model = step_record(0.74e-9, miss=(3, early))
    model[BEFORE + 150] += late
    error = loopruns.step_response_error(transistor, model, BEFORE, STEP)
    print(f"misses of {early * 1e12:.0f} ps early and {late * 1e12:.0f} ps late: {error:.3f} %")
    assert error == pytest.approx(max(early, late) / STEP * 100, abs=1e-6)


def test_step_plot_is_written_with_the_error_of_its_records(tmp_path):
    transistor = step_record(0.74e-9)
    model = step_record(0.60e-9, scale=1.1)
    path = tmp_path / "phase_step.png"
    error = loopruns.plot_step(transistor, model, BEFORE, STEP, "settling run at tt", path)
    print(f"step plot written, {path.stat().st_size} bytes, error {error:.4f} %")
    assert error == pytest.approx(10.0, abs=1e-6)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_step_plot_refuses_records_that_cannot_be_compared(tmp_path):
    transistor = step_record(0.74e-9)
    path = tmp_path / "phase_step.png"
    with pytest.raises(loopruns.RunError):
        loopruns.plot_step(transistor, transistor[:-1], BEFORE, STEP, "tt", path)
    with pytest.raises(loopruns.RunError):
        loopruns.plot_step(transistor, transistor, BEFORE, 0.0, "tt", path)
    assert not path.exists()


@pytest.mark.parametrize("first, second", [(STEP, -STEP), (-STEP, STEP)])
def test_two_steps_each_from_their_own_mean(first, second):
    # The second step's mean window lies in the first step's tail, and the model misses by 5% on the
    # first and 15% on the second, so each figure must come from its own step.
    after = 190
    transistor = np.concatenate((step_record(0.74e-9, after=after, step=first),
                                 0.74e-9 + pattern(after) + response(after, first)[-1] + response(after, second)))
    model = np.concatenate((step_record(0.60e-9, scale=1.05, after=after, step=first),
                            0.60e-9 + pattern(after) + 1.05 * response(after, first)[-1]
                            + 1.15 * response(after, second)))
    split = BEFORE + after
    errors = [loopruns.step_response_error(transistor[:split], model[:split], BEFORE, first),
              loopruns.step_response_error(transistor[split - BEFORE:], model[split - BEFORE:], BEFORE, second)]
    print(f"steps of {first * 1e9:+.2f} and {second * 1e9:+.2f} ns: {errors[0]:.3f} and {errors[1]:.3f} %")
    assert errors[0] == pytest.approx(5.0, abs=0.01)
    assert errors[1] == pytest.approx(15.0, abs=0.01)


def unpaired(record, index):
    record = record.copy()
    record[index] = np.nan
    return record


@pytest.mark.parametrize("transistor, model, cycle, shift", [
    (step_record(0.74e-9), step_record(0.6e-9)[:-1], BEFORE, STEP),
    (unpaired(step_record(0.74e-9), 10), step_record(0.6e-9), BEFORE, STEP),
    (step_record(0.74e-9), unpaired(step_record(0.6e-9), BEFORE + 5), BEFORE, STEP),
    (step_record(0.74e-9), step_record(0.6e-9), BEFORE, 0.0),
    (step_record(0.74e-9), step_record(0.6e-9), BEFORE, math.nan),
    (step_record(0.74e-9), step_record(0.6e-9), BEFORE, None),
    (step_record(0.74e-9), step_record(0.6e-9), BEFORE - 1, STEP),
    (step_record(0.74e-9), step_record(0.6e-9), True, STEP),
    (step_record(0.74e-9), step_record(0.6e-9), 2.5, STEP),
    (step_record(0.74e-9)[:BEFORE + 1], step_record(0.6e-9)[:BEFORE + 1], BEFORE, STEP),
])
def test_step_response_error_refuses(transistor, model, cycle, shift):
    with pytest.raises(RunError) as caught:
        loopruns.step_response_error(transistor, model, cycle, shift)
    print(f"step response error refused: {caught.value}")


def reference_clock(path, end_s, rises_s, high_s, extra=()):
    times = uneven_times(end_s, 10e-12, 23)
    names = ["time", "v(ref_pfd)"] + [name for name, _ in extra]
    write_wrdata(path, names, [times, clock(times, rises_s, high_s, 29)] + [make(times) for _, make in extra])
    return times


def test_release_edge_known_answer(tmp_path):
    rises = 1.534e-9 + PERIOD * np.arange(5)
    reference_clock(tmp_path / "head.dat", 14.05e-9, rises, 1.6e-9)
    release = loopruns.release_edge(tmp_path / "head.dat", VDD, 20e-9)
    print(f"release on the falling ref_pfd edge at {release * 1e9:.4f} ns")
    assert release == pytest.approx(1.534e-9 + 1.6e-9 + 5 * PERIOD, abs=1e-12)
    assert loopruns.release_edge(tmp_path / "head.dat", VDD, 19e-9) == \
        pytest.approx(1.534e-9 + 1.6e-9 + 4 * PERIOD, abs=1e-12)


def test_release_edge_refuses(tmp_path):
    uneven = 1.534e-9 + PERIOD * np.arange(5) + np.array([0, 0, 0, 50e-12, 0])
    reference_clock(tmp_path / "uneven.dat", 14.05e-9, uneven, 1.6e-9)
    reference_clock(tmp_path / "short.dat", 5.5e-9, 1.534e-9 + PERIOD * np.arange(2), 1.6e-9)
    for path, before in (("uneven.dat", 20e-9), ("short.dat", 20e-9), ("absent.dat", 20e-9)):
        with pytest.raises(FAILURES) as caught:
            loopruns.release_edge(tmp_path / path, VDD, before)
        print(f"release refused on {path}: {caught.value}")
    reference_clock(tmp_path / "head.dat", 14.05e-9, 1.534e-9 + PERIOD * np.arange(5), 1.6e-9)
    with pytest.raises(RunError):
        loopruns.release_edge(tmp_path / "head.dat", VDD, 10e-9)


def hold_wave(release_s):
    return lambda times: VDD * np.clip(1 - (times - release_s) / 50e-12, 0, 1)


def test_check_release(tmp_path):
    rises = 1.534e-9 + PERIOD * np.arange(7)
    release = 1.534e-9 + 1.6e-9 + 5 * PERIOD
    reference_clock(tmp_path / "settle.dat", 24e-9, rises, 1.6e-9, [("v(hold)", hold_wave(release))])
    loopruns.check_release(tmp_path / "settle.dat", release, VDD)
    with pytest.raises(RunError) as caught:
        loopruns.check_release(tmp_path / "settle.dat", release + 0.1e-9, VDD)
    print(f"release check refused: {caught.value}")
    twice = [("v(hold)", lambda times: hold_wave(release)(times) + VDD * ((times > 21e-9) & (times < 22e-9)))]
    reference_clock(tmp_path / "twice.dat", 24e-9, rises, 1.6e-9, twice)
    with pytest.raises(RunError):
        loopruns.check_release(tmp_path / "twice.dat", release, VDD)
    reference_clock(tmp_path / "bare.dat", 24e-9, rises, 1.6e-9)
    with pytest.raises(FAILURES):
        loopruns.check_release(tmp_path / "bare.dat", release, VDD)


def test_check_release_reads_a_fall_stepped_over_in_100_ps(tmp_path):
    # one sample 11 ps into the 50 ps fall and the next 89 ps past it, as the settling run at typical stepped
    release = 19.1264e-9
    times = np.concatenate([np.arange(0, 19.0e-9, 20e-12), release + np.array([-89e-12, 11e-12, 111e-12]),
                            np.arange(19.3e-9, 20e-9, 20e-12)])
    path = tmp_path / "stepped.dat"
    write_wrdata(path, ("time", "v(hold)"), [times, hold_wave(release)(times)])
    loopruns.check_release(path, release, VDD)
    print("a fall stepped over in 100 ps is taken")

    # the same samples of a fall 30 ps early and 90 ps late, each caught by a sample on its ramp
    for shift, sample in ((-30e-12, "19.137"), (90e-12, "19.237")):
        write_wrdata(path, ("time", "v(hold)"), [times, hold_wave(release + shift)(times)])
        with pytest.raises(RunError, match=f"V at {sample}"):
            loopruns.check_release(path, release, VDD)
        print(f"a fall {shift * 1e12:+.0f} ps off is refused")


def stepped_wave(path, count, step_index, shift_s):
    """Settling waveform whose reference edges from step_index on come shift_s late, with filter ramps."""
    references = 1e-9 + PERIOD * np.arange(count) + shift_s * (np.arange(count) >= step_index)
    phases = 0.7e-9 + 0.05e-9 * np.sin(np.arange(count))
    dividers = references + phases
    moduli = [12, 13, 14, 13, 12, 14, 13, 13] * (count // 8 + 1)
    times = uneven_times(references[-1] + PERIOD, 10e-12, 31)
    words = []
    for bit in (2, 1, 0):
        levels = np.array([((m - 8) >> bit) & 1 for m in moduli[:count]], dtype=float)
        words.append(VDD * levels[np.clip(np.searchsorted(dividers, times), 0, count - 1)])
    names = ("time", "v(ref_pfd)", "v(div_clk)", "v(xlpf.zero)", "v(vctrl)", "v(vtune)", "v(m2)", "v(m1)", "v(m0)")
    write_wrdata(path, names, [times, clock(times, references, PERIOD / 2, 37), clock(times, dividers, 0.6e-9, 41),
                               0.9 + 1e5 * times, 1.0 + 2e5 * times, 1.1 + 3e5 * times, *words])
    return references, phases, moduli


def test_step_start_known_answer(tmp_path):
    references, phases, moduli = stepped_wave(tmp_path / "settle.dat", 120, 90, STEP)
    step_s = references[89] + 0.25e-9
    start = loopruns.step_start(tmp_path / "settle.dat", VDD, step_s, STEP, references[115] + 1e-10)
    origin = references[90 - BEFORE]
    print(f"step start at {start.time_origin_s * 1e9:.3f} ns: phase {start.phase_s * 1e9:.4f} ns, nodes "
          f"{np.round(start.nodes, 5)}, step at cycle {start.step_cycle} of {start.cycles}")
    assert start.time_origin_s == pytest.approx(origin, abs=1e-12)
    assert start.phase_s == pytest.approx(phases[90 - BEFORE], abs=1e-12)
    assert start.nodes == pytest.approx((0.9 + 1e5 * origin, 1.0 + 2e5 * origin, 1.1 + 3e5 * origin), abs=1e-6)
    assert start.step_cycle == BEFORE
    assert start.cycles == 116 - (90 - BEFORE)
    assert start.moduli[:10] == moduli[90 - BEFORE:100 - BEFORE]
    assert start.phase_s_trace == pytest.approx(phases[90 - BEFORE:116], abs=1e-12)
    assert start.offset_s == pytest.approx(np.mean(phases[90 - BEFORE:90]), abs=1e-13)


def test_step_start_refuses(tmp_path):
    references, _, _ = stepped_wave(tmp_path / "settle.dat", 120, 40, STEP)
    with pytest.raises(RunError) as caught:
        loopruns.step_start(tmp_path / "settle.dat", VDD, references[39] + 0.25e-9, STEP, references[-1])
    print(f"step start refused: {caught.value}")
    with pytest.raises(RunError):
        loopruns.step_start(tmp_path / "settle.dat", VDD, references[-1] + 1e-9, STEP, references[-1] + 2e-9)
    with pytest.raises(FAILURES):
        loopruns.step_start(tmp_path / "absent.dat", VDD, 100e-9, STEP, 200e-9)


def test_check_paused(tmp_path):
    rises = 1.534e-9 + PERIOD * np.arange(4)
    reference_clock(tmp_path / "head.dat", 14.05e-9, rises, 1.6e-9)
    (tmp_path / "good.log").write_text("13: condition met: stop  when time > 1.405e-08\ndoAnalyses: pause requested\n")
    (tmp_path / "bad.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1.2e-08\nsimulation aborted\n")
    loopruns.check_paused(tmp_path / "good.log", tmp_path / "head.dat", 13.5e-9)
    for log, pause in (("bad.log", 14.0e-9), ("good.log", 16e-9), ("good.log", 12e-9)):
        with pytest.raises(RunError) as caught:
            loopruns.check_paused(tmp_path / log, tmp_path / "head.dat", pause)
        print(f"pause check refused: {caught.value}")
    with pytest.raises(FAILURES):
        loopruns.check_paused(tmp_path / "good.log", tmp_path / "absent.dat", 14.0e-9)


# co-simulation image

def test_image_is_copied_beside_the_decks_under_a_lower_case_name(tmp_path):
    print("an image under a folder with capitals, copied into the run folder")
    rtl = tmp_path / "Clone" / "rtl"
    rtl.mkdir(parents=True)
    (rtl / "mash11_cosim.vvp").write_text("#! image\n")
    corner = loopruns.Corner("tt", VDD, 2.5, 27.0, "header.spice", "cells.spice", str(tmp_path / "Run"))
    runner = loopruns.Runner(corner, tmp_path, rtl, signoff_init(tmp_path / "spice", ["osdi /kit/psp103.osdi"]))
    name = runner.image()
    assert name == "mash11_cosim.vvp"
    assert (tmp_path / "Run" / name).read_text() == "#! image\n"
    line = loopruns.cosim_model("mash", name, 13, 2013266, 303e-12)
    assert line == line.lower() and 'sim_args=["mash11_cosim.vvp"' in line


def test_image_missing_or_with_capitals_refused(tmp_path):
    print("no image in the rtl folder, then an image path with capitals")
    corner = loopruns.Corner("tt", VDD, 2.5, 27.0, "header.spice", "cells.spice", str(tmp_path / "run"))
    runner = loopruns.Runner(corner, tmp_path, tmp_path / "rtl",
                             signoff_init(tmp_path / "spice", ["osdi /kit/psp103.osdi"]))
    with pytest.raises(RunError):
        runner.image()
    with pytest.raises(RunError):
        loopruns.cosim_model("mash", "/work/Clone/build/rtl/mash11_cosim.vvp", 13, 2013266, 303e-12)


@pytest.mark.parametrize("line", [
    "/work/ci_b/build/rtl/mash11_cosim.vvp: Unable to open input file.",
    "Instance: amash   Message: Warning: mismatched XSPICE/co-simulator input counts: 4/0.",
])
def test_a_co_simulation_that_did_not_load_fails_the_run(line):
    print(f"log line: {line}")
    assert loopruns.FAILURE.search(f"Circuit: * settle\n{line}\n")
