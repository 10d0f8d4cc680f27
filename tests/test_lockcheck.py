"""Lock check tests"""

import contextlib
import io
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools.lockcheck import (AVERAGE, DRIFT_PPM, HOLD_CYCLES, LockCheckError, check_lock, estimate_offset,  # noqa: E402
                             main, offset_from)
from tools.mash import sequence  # noqa: E402
from tools.waveform import WaveformError, read_wrdata, rising_edges  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.2
PERIOD = 3.2e-9
EDGE = 40e-12
FIRST_EDGE = 3e-9
SETTLE_TAU = 300e-9
SETTLE_STEP = 2.0e-9
SETTLE_ANALYTIC_US = SETTLE_TAU * 1e6 * np.log(SETTLE_STEP / 20e-12)
HEADER = ("time", "v(ref_pfd)", "v(div_clk)", "v(vtune)")


def mash_pattern(count):
    """Return MASH 1-1 phase at a fraction of 0.3, centred and scaled to +-0.24 ns."""
    # Repeat a 16-cycle piece so that every 16-cycle mean is zero. A full MASH
    # sequence wanders by up to 18 ps over 16 cycles, close to the settle tolerance.
    bits = 16
    modulus = 1 << bits
    step = int(0.3 * modulus)
    first = second = carry_before = 0
    outputs = []
    for _ in range(16):
        first += step
        carry_first, first = first >> bits, first & (modulus - 1)
        second += first
        carry_second, second = second >> bits, second & (modulus - 1)
        outputs.append(carry_first + carry_second - carry_before)
        carry_before = carry_second
    phase = np.cumsum(np.array(outputs) - step / modulus)
    phase -= phase.mean()
    phase *= 0.24e-9 / np.max(np.abs(phase))
    return np.resize(phase, count)


def mash_phase(count, first=0, nint=13, frac=2013266, oscillator_hz=8.2e9):
    """Return the phase of the bench's own MASH 1-1 sequence, each modulus step two oscillator periods."""
    ys = np.array(sequence(first + count, nint, frac))[first:]
    phase = np.cumsum(ys - frac / 2 ** 24) * 2 / oscillator_hz
    return phase - phase.mean()


def ref_crossings(end):
    return FIRST_EDGE + PERIOD * np.arange(int((end - FIRST_EDGE) / PERIOD) + 1)


def settling(times, step=SETTLE_STEP):
    return step * np.exp(-times / SETTLE_TAU)


def clock_corners(crossings, high_time):
    rise = np.stack([crossings - EDGE / 2, crossings + EDGE / 2], axis=1)
    fall = rise + np.asarray(high_time)[..., None]
    times = np.concatenate([rise, fall], axis=1).ravel()
    levels = np.tile([0.0, VDD, VDD, 0.0], len(crossings))
    return times, levels


def write_case(path, ref, div, end, div_high=PERIOD / 2, names=HEADER, div_corners=None, seed=1):
    """Write a wrdata-style file with uneven steps and a few samples on every 40 ps edge."""
    rng = np.random.default_rng(seed)

    # Build the clock corners
    ref_times, ref_levels = clock_corners(ref, PERIOD / 2)
    div_times, div_levels = div_corners or clock_corners(div, div_high)
    assert np.all(np.diff(div_times) > 0), "divider edges overlap"

    # Sample edges and the flat parts unevenly
    corners = np.concatenate([ref_times, div_times])
    inside = (corners[:, None] + EDGE * rng.uniform(0.1, 0.9, (len(corners), 2))).ravel()
    fill = np.cumsum(rng.uniform(100e-12, 500e-12, int(end / 100e-12)))
    times = np.sort(np.concatenate([[0.0], corners, inside, fill]))
    times = times[(times >= 0) & (times <= end)]
    times = times[np.concatenate(([True], np.diff(times) > 0.1e-12))]

    # Evaluate and write the columns
    ref_wave = np.interp(times, ref_times, ref_levels, left=0.0)
    div_wave = np.interp(times, div_times, div_levels, left=0.0)
    tune_wave = 0.9 + 0.1 * np.exp(-times / SETTLE_TAU)
    table = np.column_stack([times, ref_wave, div_wave, tune_wave])
    header = " " + "".join(f"{name:<16}" for name in names)
    np.savetxt(path, table, fmt=" %.8e", delimiter=" ", header=header, comments="")
    return path


def locked_case(path, offset=0.6e-9, step=SETTLE_STEP, end=3.0e-6, div_high=PERIOD / 2, names=HEADER):
    ref = ref_crossings(end - PERIOD)
    div = ref + offset + mash_pattern(len(ref)) + settling(ref, step)
    return write_case(path, ref, div, end, div_high=div_high, names=names)


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "tools.lockcheck", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def run_main(*args):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = main([str(arg) for arg in args])
    return code, out.getvalue(), err.getvalue()


def assert_refused(path, error, match, label):
    """Both the library and the command refuse the file, and the command prints no verdict."""
    with pytest.raises(error, match=match) as caught:
        check_lock(path, 0.6)
    code, out, err = run_main(path, "--threshold", "0.6")
    print(f"{label}: exit {code}, {err.strip().splitlines()[-1]}")
    assert code != 0
    assert "locked" not in out
    return caught.value


def figures(stdout):
    out = {}
    for line in stdout.splitlines():
        name, value = (part.strip() for part in line.split("="))
        out[name] = float(value)
    return out


# Edge finder

def test_edge_interpolated_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9
    values = np.array([0.0, 0.0, 0.4, 1.0, 1.2])
    edges = rising_edges(time, values, 0.6)
    print(f"edge at {edges[0] * 1e9:.4f} ns")
    assert len(edges) == 1
    assert edges[0] == pytest.approx(2.0e-9 + 1e-9 / 3, abs=1e-15)


def test_noisy_edge_counts_once():
    time = np.arange(9) * 1e-11
    values = np.array([0.0, 0.55, 0.62, 0.58, 0.65, 1.2, 1.2, 0.0, 0.7])
    edges = rising_edges(time, values, 0.6, hysteresis=0.1)
    bare = rising_edges(time, values, 0.6, hysteresis=0.0)
    print(f"noisy edge: {len(edges)} edges with hysteresis, {len(bare)} without")
    assert len(edges) == 2
    assert edges[0] == pytest.approx(1e-11 + 5e-11 / 7, abs=1e-16)
    assert len(bare) == 3


def test_falling_edges_and_high_start_ignored():
    time = np.arange(6) * 1e-10
    values = np.array([1.2, 1.2, 0.0, 0.0, 1.2, 0.0])
    edges = rising_edges(time, values, 0.6)
    print(f"high start: edges {edges * 1e9} ns")
    assert edges == pytest.approx([3.5e-10], abs=1e-18)


# Locked loops

@pytest.mark.parametrize("offset, step", [(0.6e-9, SETTLE_STEP), (-0.6e-9, SETTLE_STEP), (0.6e-9, -SETTLE_STEP)])
def test_locked_offset_and_settle(tmp_path, offset, step):
    path = locked_case(tmp_path / "lock.dat", offset=offset, step=step)
    result = check_lock(path, 0.6)
    print(f"locked case {offset * 1e9:+.1f} ns, settling {step * 1e9:+.1f} ns: locked {int(result.locked)}, "
          f"offset {result.offset_ns:.4f} ns, settle {result.settle_us:.4f} us "
          f"(analytic {SETTLE_ANALYTIC_US:.4f}), slips {result.slips}, drift {result.drift_ps:.2f} ps")
    assert result.locked
    assert result.offset_ns == pytest.approx(offset * 1e9, abs=0.005)
    assert result.settle_us == pytest.approx(SETTLE_ANALYTIC_US, rel=0.05)
    assert result.hold_cycles == 256


def test_swapped_columns_flip_sign(tmp_path):
    names = ("time", "v(div_clk)", "v(ref_pfd)", "v(vtune)")
    path = locked_case(tmp_path / "swapped.dat", names=names)
    result = check_lock(path, 0.6)
    print(f"swapped columns: locked {int(result.locked)}, offset {result.offset_ns:.4f} ns")
    assert result.locked
    assert result.offset_ns == pytest.approx(-0.600, abs=0.005)


def test_rising_edges_not_falling(tmp_path):
    # Keep the divider high for 30% of the cycle. Falling edges would give 0.6 + 0.96 - 1.6 = -0.04 ns.
    path = locked_case(tmp_path / "duty.dat", div_high=0.3 * PERIOD)
    result = check_lock(path, 0.6)
    print(f"30% duty divider: locked {int(result.locked)}, offset {result.offset_ns:.4f} ns")
    assert result.locked
    assert result.offset_ns == pytest.approx(0.600, abs=0.005)


def test_ngspice_file_locks():
    # Read ngspice-45 wrdata of two 40 ps pulse sources, the divider 0.6 ns late at 30% duty
    path = CASES / "lock_ngspice.dat"
    result = check_lock(path, 0.6, hold_cycles=6, average=2)
    print(f"ngspice file: locked {int(result.locked)}, offset {result.offset_ns:.4f} ns, cycles {result.cycles}")
    assert result.locked
    assert result.offset_ns == pytest.approx(0.600, abs=0.001)
    assert result.slips == 0


def test_cli_prints_figures(tmp_path):
    path = locked_case(tmp_path / "lock.dat")
    whole = check_lock(path, 0.6, hold_cycles=200)
    done = run_cli(path, "--threshold", "0.6", "--hold-cycles", "200", "--start-ns", "500", "--prefix", "loop")
    print(done.stdout, end="")
    assert done.returncode == 0
    values = figures(done.stdout)
    assert values["loop.locked"] == 1
    assert values["loop.offset_ns"] == pytest.approx(0.600, abs=0.005)
    assert values["loop.settle_us"] == pytest.approx(whole.settle_us - 0.5, abs=1e-4)
    assert values["loop.hold_cycles"] == 200
    assert whole.slips > 0 and values["loop.slips"] == 0


def test_settle_not_found(tmp_path):
    # Turn the phase round inside the hold window, so the moving mean ends 30 ps from the window mean with
    # no net drift and no excursion past the lock tolerance.
    end = 1.2e-6
    ref = ref_crossings(end - PERIOD)
    cycles = np.arange(len(ref)) - (len(ref) - HOLD_CYCLES / 2 - 0.5)
    div = ref + 0.6e-9 + mash_pattern(len(ref)) + 120e-12 * (cycles / (HOLD_CYCLES / 2)) ** 2
    result = check_lock(write_case(tmp_path / "turn.dat", ref, div, end), 0.6)
    print(f"phase turning in the hold window: locked {int(result.locked)}, settle {result.settle_us}, "
          f"drift {result.drift_ppm:+.2f} ppm")
    assert result.locked
    assert result.settle_us is None
    assert not any("settle_us" in line for line in result.lines())


def test_late_step_not_locked(tmp_path):
    # Step the phase 30 ps in the last 40 cycles, which the drift bound refuses at the bench's settings.
    end = 1.2e-6
    ref = ref_crossings(end - PERIOD)
    div = ref + 0.6e-9 + mash_pattern(len(ref)) + 30e-12 * (ref > ref[-40])
    result = check_lock(write_case(tmp_path / "tail.dat", ref, div, end), 0.6)
    print(f"late 30 ps step: locked {int(result.locked)}, drift {result.drift_ps:.1f} ps, "
          f"{'; '.join(result.reasons)}")
    assert not result.locked
    assert any("drifts" in reason for reason in result.reasons)
    assert result.drift_ps > 10


def test_ringing_edge_counts_once(tmp_path):
    end = 1.0e-6
    ref = ref_crossings(end - PERIOD)
    crossings = ref + 0.6e-9 + mash_pattern(len(ref))
    start = crossings - 20e-12 * 0.6 / 0.65
    shape_times = np.array([0.0, 20e-12, 30e-12, 50e-12, PERIOD / 2 - 20e-12, PERIOD / 2 + 20e-12])
    shape_levels = np.array([0.0, 0.65, 0.57, VDD, VDD, 0.0])
    corners = ((start[:, None] + shape_times).ravel(), np.tile(shape_levels, len(start)))
    result = check_lock(write_case(tmp_path / "ringing.dat", ref, None, end, div_corners=corners), 0.6)
    print(f"ringing divider edge: locked {int(result.locked)}, offset {result.offset_ns:.4f} ns, slips {result.slips}")
    assert result.locked
    assert result.slips == 0
    assert result.offset_ns == pytest.approx(0.600, abs=0.001)


def test_record_ends_mid_cycle(tmp_path):
    # End the record before the last divider edge, which must not count as a slip
    end = FIRST_EDGE + 300 * PERIOD + 0.3e-9
    ref = ref_crossings(end - 0.3e-9)
    div = ref + 0.6e-9 + mash_pattern(len(ref))
    div = div[div < end - EDGE]
    result = check_lock(write_case(tmp_path / "cut.dat", ref, div, end), 0.6)
    print(f"record cut 0.3 ns after a reference edge: locked {int(result.locked)}, slips {result.slips}, "
          f"cycles {result.cycles} of {len(ref)} edges")
    assert result.locked
    assert result.slips == 0
    assert result.cycles == len(ref) - 1


# Unlocked loops

@pytest.mark.parametrize("ppm", [100, -100])
def test_frequency_error_not_locked(tmp_path, ppm):
    end = 1.5e-6
    ref = ref_crossings(end - PERIOD)
    count = np.arange(len(ref))
    div = FIRST_EDGE + 0.6e-9 + count * PERIOD / (1 + ppm * 1e-6) + mash_pattern(len(ref))
    result = check_lock(write_case(tmp_path / "ppm.dat", ref, div, end), 0.6)
    expected = -ppm * 1e-6 * PERIOD * 255 * 1e12
    print(f"divider {ppm:+d} ppm: locked {int(result.locked)}, drift {result.drift_ps:.1f} ps "
          f"(expected {expected:.1f}), {'; '.join(result.reasons)}")
    assert not result.locked
    assert result.offset_ns is None and result.settle_us is None
    assert result.drift_ps == pytest.approx(expected, rel=0.1)


def test_cycle_slips_not_locked(tmp_path):
    end = 1.6e-6
    ref = ref_crossings(end - PERIOD)
    slide = sum(np.clip((ref - start) / 50e-9, 0.0, 1.0) for start in (1.0e-6, 1.3e-6))
    div = ref + 0.6e-9 - PERIOD * slide + mash_pattern(len(ref))
    result = check_lock(write_case(tmp_path / "slips.dat", ref, div, end), 0.6)
    print(f"slipping loop: locked {int(result.locked)}, slips {result.slips}, {'; '.join(result.reasons)}")
    assert not result.locked
    assert result.slips > 0
    assert any("slips in the hold window" in reason for reason in result.reasons)


def test_pinned_away_not_locked(tmp_path):
    end = 1.5e-6
    ref = ref_crossings(end - PERIOD)
    div_period = 1 / (312.5e6 - 1e6)
    div = FIRST_EDGE + 0.6e-9 + div_period * np.arange(len(ref)) + mash_pattern(len(ref))
    result = check_lock(write_case(tmp_path / "pinned.dat", ref, div, end), 0.6)
    print(f"divider 1 MHz low: locked {int(result.locked)}, slips {result.slips}")
    assert not result.locked
    assert result.slips > 0


@pytest.mark.parametrize("fault", ["extra", "missing"])
def test_single_divider_fault(tmp_path, fault):
    end = 1.0e-6
    ref = ref_crossings(end - PERIOD)
    div = ref + 0.6e-9 + mash_pattern(len(ref))
    high = np.full(len(div), PERIOD / 2)
    if fault == "extra":
        div = np.insert(div, 200, ref[199] + 2.6e-9)
        high = np.insert(high, 200, 0.2e-9)
    else:
        div, high = np.delete(div, 200), np.delete(high, 200)
    result = check_lock(write_case(tmp_path / "fault.dat", ref, div, end, div_high=high), 0.6)
    print(f"{fault} divider edge: locked {int(result.locked)}, slips {result.slips}")
    assert not result.locked
    assert result.slips == 1


def test_dead_divider(tmp_path):
    end = 1.0e-6
    ref = ref_crossings(end - PERIOD)
    flat = (np.array([0.0, end]), np.array([0.0, 0.0]))
    result = check_lock(write_case(tmp_path / "dead.dat", ref, None, end, div_corners=flat), 0.6)
    print(f"dead divider: locked {int(result.locked)}, slips {result.slips} of {result.cycles} cycles")
    assert not result.locked
    assert result.slips == result.cycles


@pytest.mark.parametrize("offset, locked", [(0.9e-9, False), (-0.9e-9, False), (0.7e-9, True), (-0.7e-9, True)])
def test_quarter_period_limit(tmp_path, offset, locked):
    path = locked_case(tmp_path / "quarter.dat", offset=offset, step=0.0, end=1.2e-6)
    result = check_lock(path, 0.6)
    print(f"steady offset {offset * 1e9:+.1f} ns: locked {int(result.locked)}")
    assert result.locked == locked


@pytest.mark.parametrize("bump, width, average", [
    (80e-12, 40, 16), (-80e-12, 40, 16), (120e-12, 64, AVERAGE), (-120e-12, 64, AVERAGE),
])
def test_moving_mean_excursion_not_locked(tmp_path, bump, width, average):
    end = 1.2e-6
    ref = ref_crossings(end - PERIOD)
    centre = ref[-1] - 128 * PERIOD
    div = ref + 0.6e-9 + mash_pattern(len(ref)) + bump * (np.abs(ref - centre) < width / 2 * PERIOD)
    result = check_lock(write_case(tmp_path / "bump.dat", ref, div, end), 0.6, average=average)
    print(f"bump {bump * 1e12:+.0f} ps for {width} cycles, average {average}: locked {int(result.locked)}, "
          f"{'; '.join(result.reasons)}")
    assert not result.locked
    assert any("moving mean" in reason for reason in result.reasons)
    assert not any("drifts" in reason for reason in result.reasons)


# Drift bound at the bench's settings

def test_bench_settings():
    print(f"bench settings: hold {HOLD_CYCLES}, average {AVERAGE}, drift bound {DRIFT_PPM} ppm")
    assert (HOLD_CYCLES, AVERAGE) == (256, 64)
    assert DRIFT_PPM <= 10


@pytest.mark.parametrize("ppm, first", [
    (7, 0), (-7, 0), (7, 5000), (-7, 5000),
    (13, 0), (-13, 0), (13, 5000), (-13, 5000),
    (40, 0), (-40, 0), (55, 0), (-55, 0),
])
def test_drift_bound(tmp_path, ppm, first):
    # Run the divider ppm fast against the reference, under the bench channel's own MASH pattern.
    end = 1.2e-6
    ref = ref_crossings(end - PERIOD)
    count = np.arange(len(ref))
    div = FIRST_EDGE + 0.6e-9 + count * PERIOD / (1 + ppm * 1e-6) + mash_phase(len(ref), first)
    result = check_lock(write_case(tmp_path / "drift.dat", ref, div, end), 0.6)
    expected = -ppm * 1e-6 * PERIOD * (HOLD_CYCLES - 1) * 1e12
    print(f"divider {ppm:+d} ppm, pattern from cycle {first}: locked {int(result.locked)}, "
          f"{result.drift_ppm:+.2f} ppm, drift {result.drift_ps:+.2f} ps (expected {expected:+.2f})")
    assert result.locked == (abs(ppm) < DRIFT_PPM)
    assert result.drift_ppm == pytest.approx(ppm, abs=2.0)
    assert result.drift_ps == pytest.approx(expected, abs=2.0)
    assert result.slips == 0


# Bad input

def test_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        check_lock(tmp_path / "absent.dat", 0.6)
    done = run_cli(tmp_path / "absent.dat", "--threshold", "0.6")
    print(f"missing file: exit {done.returncode}, {done.stderr.strip().splitlines()[-1]}")
    assert done.returncode != 0
    assert "locked" not in done.stdout


def test_missing_column(tmp_path):
    names = ("time", "v(ref_pfd)", "v(div)", "v(vtune)")
    path = locked_case(tmp_path / "column.dat", end=0.2e-6, names=names)
    assert_refused(path, WaveformError, "no column 'div_clk'", "missing column")


@pytest.mark.parametrize("damage, message", [
    (lambda fields: fields[:2] + ["abc"] + fields[3:], "not a number"),
    (lambda fields: fields[:3], "fields where the header has 4"),
    (lambda fields: fields[:1] + ["nan"] + fields[2:], "not finite"),
])
def test_garbled_line(tmp_path, damage, message):
    path = locked_case(tmp_path / "garbled.dat", end=0.2e-6)
    lines = path.read_text().splitlines()
    lines[500] = " ".join(damage(lines[500].split()))
    path.write_text("\n".join(lines) + "\n")
    refusal = assert_refused(path, WaveformError, message, "garbled line")
    print(f"garbled line: {refusal}")
    assert ":501:" in str(refusal)


def test_time_not_increasing(tmp_path):
    path = locked_case(tmp_path / "time.dat", end=0.2e-6)
    lines = path.read_text().splitlines()
    lines[300], lines[301] = lines[301], lines[300]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match="does not increase") as caught:
        read_wrdata(path)
    print(f"time order: {caught.value}")
    lines[301] = lines[300]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match="does not increase") as caught:
        read_wrdata(path)
    print(f"repeated time: {caught.value}")


def test_one_row(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text(" time v(ref_pfd) v(div_clk)\n 0.0 0.0 0.0\n")
    with pytest.raises(WaveformError, match="at least 2"):
        read_wrdata(path)
    path.write_text("")
    with pytest.raises(WaveformError, match="empty"):
        read_wrdata(path)
    print("short files rejected")


def test_too_few_cycles():
    path = CASES / "lock_ngspice.dat"
    assert_refused(path, LockCheckError, "hold window needs 256", "too few cycles")


def test_bad_settings():
    path = CASES / "lock_ngspice.dat"
    with pytest.raises(LockCheckError, match="average"):
        check_lock(path, 0.6, hold_cycles=6, average=7)
    with pytest.raises(LockCheckError, match="reference edges"):
        check_lock(path, 2.0, hold_cycles=6, average=2)
    print("bad settings rejected")


# offset estimate of a running record

def estimate_case(offset, step, count, tau=SETTLE_TAU, slip_at=None):
    """Edges with the bench's MASH phase, whose 64-cycle means wander by up to about 8 ps."""
    ref = FIRST_EDGE + PERIOD * np.arange(count)
    div = ref + offset + mash_phase(count) + step * np.exp(-ref / tau)
    if slip_at is not None:
        div = np.delete(div, slip_at)
    return ref, div, (0.0, ref[-1] + PERIOD)


@pytest.mark.parametrize("offset", [0.6e-9, -0.4e-9, 1.2e-9])
def test_estimate_of_a_settled_record(offset):
    ref, div, span = estimate_case(offset, SETTLE_STEP, 800)
    estimate = estimate_offset(ref, div, span)
    print(f"offset {offset * 1e9:.3f} ns, estimate {estimate:.4f} ns")
    assert estimate == pytest.approx(offset * 1e9, abs=0.01)


def test_estimate_swapped_clocks_flip_sign():
    ref, div, span = estimate_case(0.6e-9, SETTLE_STEP, 800)
    assert estimate_offset(div, ref, span) == pytest.approx(-0.6, abs=0.01)


def test_estimate_waits_while_the_phase_moves():
    # 2 ns decaying with 300 ns: the moving means over the last 127 cycles span about 40 ps at 400 cycles
    # and 4 ps at 600
    ref, div, span = estimate_case(0.6e-9, SETTLE_STEP, 400)
    assert estimate_offset(ref, div, span) is None
    ref, div, span = estimate_case(0.6e-9, SETTLE_STEP, 600)
    assert estimate_offset(ref, div, span) == pytest.approx(0.6, abs=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_estimate_judges_the_spread_either_way(sign):
    ref, div, span = estimate_case(0.6e-9, 0.0, 400)
    early = div.copy()
    early[-2 * AVERAGE + 1:-AVERAGE] += sign * 60e-12
    late = div.copy()
    late[-AVERAGE // 2:] += sign * 60e-12
    assert estimate_offset(ref, div, span) == pytest.approx(0.6, abs=0.01)
    assert estimate_offset(ref, early, span) is None
    assert estimate_offset(ref, late, span) is None


def test_estimate_refuses_a_slip_in_its_window():
    ref, div, span = estimate_case(0.6e-9, 0.0, 400, slip_at=390)
    assert estimate_offset(ref, div, span) is None
    ref, div, span = estimate_case(0.6e-9, 0.0, 400, slip_at=100)
    assert estimate_offset(ref, div, span) == pytest.approx(0.6, abs=0.01)


def test_estimate_refuses_too_short_a_record():
    ref, div, span = estimate_case(0.6e-9, 0.0, 2 * AVERAGE)
    with pytest.raises(LockCheckError, match="needs"):
        estimate_offset(ref, div, span, start_ns=FIRST_EDGE * 1e9 + 5 * PERIOD * 1e9)
    with pytest.raises(LockCheckError):
        estimate_offset(ref[:2], div[:2], span)
    with pytest.raises(LockCheckError):
        estimate_offset(ref, div, span, average=0)


def test_estimate_from_a_file(tmp_path):
    path = locked_case(tmp_path / "head.dat", offset=0.6e-9, end=2.5e-6)
    estimate = offset_from(path, VDD / 2)
    print(f"estimate from the file {estimate:.4f} ns")
    assert estimate == pytest.approx(0.6, abs=0.01)
    with pytest.raises(WaveformError):
        offset_from(tmp_path / "missing.dat", VDD / 2)
