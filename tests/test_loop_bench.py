"""Measurements of the loop bench"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop as bench  # noqa: E402
from tools import blockmeasure  # noqa: E402
from tools.blockmeasure import MeasureError  # noqa: E402


def write_wave(path, hertz, stop_s=3e-9, step_s=1e-12):
    time = np.arange(0, stop_s, step_s)
    value = np.sin(2 * math.pi * hertz * time + 0.3)
    lines = ["time osc"] + [f"{t:.15e} {v:.9e}" for t, v in zip(time, value)]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("hertz", [7.9e9, 8.2e9, 8.5e9])
def test_frequency_of_a_sine(tmp_path, hertz):
    path = tmp_path / "osc.dat"
    write_wave(path, hertz)
    measured = blockmeasure.frequency(path)
    print(f"{hertz / 1e9:.3f} GHz sine reads {measured / 1e9:.6f} GHz")
    assert measured == pytest.approx(hertz, rel=2e-5, abs=0)
    assert abs(measured - hertz / 2) > 0.4 * hertz


def test_frequency_refuses_short_or_garbled(tmp_path):
    print("a run too short to measure, a garbled row and a missing file")
    path = tmp_path / "osc.dat"
    write_wave(path, 8.2e9, stop_s=1.3e-9)
    with pytest.raises(MeasureError):
        blockmeasure.frequency(path)
    text = (tmp_path / "osc.dat").read_text().splitlines()
    text[100] = "0.1 garbage"
    path.write_text("\n".join(text))
    with pytest.raises(MeasureError):
        blockmeasure.frequency(path)
    with pytest.raises(MeasureError):
        blockmeasure.frequency(tmp_path / "absent.dat")


def test_read_ac(tmp_path):
    print("ac table read back, then refused with a short row and with nan")
    path = tmp_path / "ac.dat"
    rows = ["frequency real imag real imag"] + [f"{f:.6e} {f:.3e} -1 2 -2" for f in (1e3, 1e4, 1e5)]
    path.write_text("\n".join(rows) + "\n")
    hertz, z_ctrl, z_tune = blockmeasure.read_ac(path)
    assert hertz[1] == 1e4 and z_ctrl[1] == complex(1e4, -1) and z_tune[2] == complex(2, -2)
    path.write_text("\n".join(rows[:-1] + ["1e5 1 2 3"]) + "\n")
    with pytest.raises(MeasureError):
        blockmeasure.read_ac(path)
    path.write_text("\n".join(rows[:-1] + ["1e5 nan 2 3 4"]) + "\n")
    with pytest.raises(MeasureError):
        blockmeasure.read_ac(path)


def test_printed_values():
    log = "filter.vtune_leak = -1.5e-10\nnoise = text\nx = 3\n  indented = 4\nother line\n"
    print("printed pairs of a log")
    assert blockmeasure.printed(log) == {"filter.vtune_leak": -1.5e-10, "x": 3.0}


class Curves:
    """Tuning points of made-up bands: vmid frequency and gain per band."""

    def __init__(self, centres, gain=200e6):
        self.centres = centres
        self.gain = gain

    def __call__(self, band, vtune):
        return self.centres[band] + self.gain * (vtune - 1.25)

    def curve(self, band, volts):
        volts = np.array(sorted(volts))
        return volts, np.array([self(band, v) for v in volts])


def test_lock_point_sweep_worst_in_both_orders():
    # Band 4 40 MHz low leaves the widest gap above it, band 4 40 MHz high the widest gap below it, so the
    # worst channel moves from one side of band 4 to the other.
    print("worst lock point of two made-up band plans")
    taps = (0.95, 1.25, 1.55)
    even = [7.6e9 + 0.136e9 * band for band in range(8)]
    low = list(even)
    low[4] -= 40e6
    high = list(even)
    high[4] += 40e6
    distance_low, (hertz_low, band_low, _) = bench.lock_point_sweep(Curves(low), taps)
    distance_high, (hertz_high, band_high, _) = bench.lock_point_sweep(Curves(high), taps)
    distance_even, _ = bench.lock_point_sweep(Curves(even), taps)
    print(f"even {distance_even:.3f} V, band 4 low {distance_low:.3f} V at {hertz_low / 1e9:.3f} GHz in band "
          f"{band_low}, band 3 high {distance_high:.3f} V at {hertz_high / 1e9:.3f} GHz in band {band_high}")
    assert distance_even == pytest.approx(0.136e9 / 2 / 200e6, abs=0.011)
    assert distance_low == pytest.approx((0.136e9 + 40e6) / 2 / 200e6, abs=0.011)
    assert distance_high == pytest.approx((0.136e9 + 40e6) / 2 / 200e6, abs=0.011)
    assert hertz_low == pytest.approx(even[4] - 40e6 + 88e6, abs=2.1e6)
    assert hertz_high == pytest.approx(even[4] + 40e6 - 88e6, abs=2.1e6)
    assert band_low in (4, 5) and band_high in (3, 4)


def test_extrapolated_lock_beyond_the_taps():
    print("lock voltage past the vhi point follows the end slope")
    volts = np.array([0.95, 1.25, 1.55])
    freqs = 8.0e9 + 200e6 * (volts - 1.25)
    assert bench.extrapolated_lock(volts, freqs, 8.0e9 + 200e6 * 0.4) == pytest.approx(1.65, abs=1e-9)
    assert bench.extrapolated_lock(volts, freqs, 8.0e9 - 200e6 * 0.4) == pytest.approx(0.85, abs=1e-9)


def test_charge_of_takes_the_channel_pump_and_code():
    # Each channel's curve is its own pump's at its own code: half the code, half the charge.
    sys.path.insert(0, str(ROOT / "tests"))
    from test_model_plant import standin_pump
    item = bench.Channel(8.2e9, 13, 2013266, 4, 1.9, 200e6, 200e6, 30)
    item.pump = standin_pump(code=30)
    full = bench.charge_of(item, True)(1.0e-9)
    item.code = 15
    half = bench.charge_of(item, True)(1.0e-9)
    expected = 30 * 12.5e-6 * 1.0e-9 - 30 * 12.5e-6 * 3 / 16 / 312.5e6
    print(f"charge at 1 ns {full * 1e15:.3f} fC at code 30, {half * 1e15:.3f} fC at code 15")
    assert full == pytest.approx(expected, rel=1e-6, abs=0)
    assert half == pytest.approx(expected / 2, rel=1e-6, abs=0)
    off = bench.charge_of(item, False)(1.0e-9)
    assert off == pytest.approx(15 * 12.5e-6 * 1.0e-9, rel=1e-6, abs=0)


def test_lock_point_sweep_measures_the_window_end():
    # A band that bends flat beyond vhi puts its lock point farther out than the end slope at the taps says.
    print("worst lock point found again on a measured window end")

    class Bent(Curves):
        def __call__(self, band, vtune):
            excess = max(vtune - 1.55, 0.0)
            return self.centres[band] + self.gain * (vtune - 1.25) - 0.5 * self.gain * excess

    taps = (0.95, 1.25, 1.55)
    centres = [7.6e9 + 0.136e9 * band for band in range(8)]
    centres[4] -= 60e6
    straight, _ = bench.lock_point_sweep(Bent(centres), taps)
    bent, (hertz, band, vlock) = bench.lock_point_sweep(Bent(centres), taps, (0.6, 1.9))
    print(f"end slope {straight:.3f} V, window end measured {bent:.3f} V at {vlock:.3f} V in band {band}")
    # 98 MHz above band 4: 0.49 V on the end slope, 0.3 V and then 38 MHz at half the gain on the bend
    assert straight == pytest.approx(0.49, abs=0.011)
    assert bent == pytest.approx(0.68, abs=0.011)


def test_pump_taken_as_its_capacitance_at_one_megahertz():
    print("held pump load as a capacitance in parallel with the filter")
    hertz = np.logspace(3, 9, 61)
    omega = 2 * np.pi * hertz
    z_ctrl = 1 / (1j * omega * 1e-12) + 1e3
    active = 1j * omega * 180e-15 - 4.6e-5 * (hertz / 1e8) ** 2
    passive = blockmeasure.with_capacitance(hertz, z_ctrl, active)
    exact = 1 / (1 / z_ctrl + 1j * omega * 180e-15)
    assert np.allclose(passive, exact, rtol=1e-3)
    doubled = blockmeasure.with_capacitance(hertz, z_ctrl, 2 * active)
    assert not np.allclose(doubled, exact, rtol=0.05)
    with pytest.raises(MeasureError):
        blockmeasure.with_capacitance(hertz, z_ctrl, -active)
    with pytest.raises(MeasureError):
        blockmeasure.with_capacitance(hertz[:-1], z_ctrl, active)
    with pytest.raises(MeasureError):
        blockmeasure.with_capacitance(hertz[40:], z_ctrl[40:], active[40:])


class ResistorRunner:
    """Stands in for the corner's runner with a filter of one resistor and one capacitor."""

    def __init__(self, folder, leak_ohm):
        self.folder, self.leak_ohm, self.tag = folder, leak_ohm, "test"

    def run(self, name, params, circuit, control):
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join([
            f"* {name}", "vset vset 0 1.0", "lset vset vctrl 1e9", "iac 0 vctrl dc 0 ac 1",
            "rfilter vctrl vtune 1k", "cfilter vtune 0 1n", "vleak vtune vtune_osc 0",
            f"rleak vtune_osc 0 {self.leak_ohm}", ".control", control.strip(), ".endc", ".end", ""]))
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True,
                              timeout=60)
        if done.returncode != 0:
            raise MeasureError(done.stdout + done.stderr)
        return done.stdout + done.stderr


@pytest.mark.parametrize("leak_ohm", [1e6, 4e6])
def test_filter_leakage_from_the_ac_operating_point(tmp_path, leak_ohm):
    print(f"vtune leakage through {leak_ohm:.0e} ohm from the ac run's own operating point")
    # The pump load takes its grid from an ac run, as pump_load does.
    runner = ResistorRunner(tmp_path, leak_ohm)
    runner.run("grid", {}, [], "ac dec 40 1k 10g\nset wr_singlescale\nset wr_vecnames\n"
               "wrdata grid.dat real(v(vctrl)) imag(v(vctrl)) real(v(vtune)) imag(v(vtune))")
    hertz, _, _ = blockmeasure.read_ac(tmp_path / "grid.dat")
    pump = (hertz, 2j * np.pi * hertz * 1e-13)
    result = blockmeasure.impedance(runner, 3, 1.0, pump)
    current = 1.0 / (1e3 + leak_ohm)
    assert result.vtune_leak_a == pytest.approx(current - current * leak_ohm / blockmeasure.SHUNT_OHM, rel=1e-4)
    low = np.argmin(np.abs(hertz - 1e4))
    assert abs(result.z_ctrl[low]) == pytest.approx(abs(1e3 + 1 / (2j * np.pi * 1e4 * (1e-9 + 1e-13))), rel=0.01)


class SlowRunner:
    """Writes a sine for each tuning deck after a pause, and counts the runs of each name."""

    def __init__(self, folder, fail=()):
        self.folder = folder
        self.runs = {}
        self.fail = fail

    def run(self, name, params, circuit, control):
        import time
        self.runs[name] = self.runs.get(name, 0) + 1
        time.sleep(0.2)
        if name in self.fail:
            raise MeasureError(f"ngspice failed on {name}")
        band = sum(int(params[f"band{index}"]) << index for index in range(3))
        write_wave(self.folder / f"{name}.dat", 7.6e9 + 0.136e9 * band + 200e6 * (float(params["vtune"]) - 1.25))


def test_tuning_runs_a_point_once_across_threads(tmp_path):
    from concurrent.futures import ThreadPoolExecutor
    runner = SlowRunner(tmp_path)
    tuning = blockmeasure.Tuning(runner)
    with ThreadPoolExecutor(max_workers=4) as pool:
        found = list(pool.map(lambda v: tuning(3, v), [1.25, 1.25, 0.95, 1.25]))
    volts, freqs = tuning.curve(3, [1.55, 0.95, 1.25])
    print(f"runs {runner.runs}, curve {freqs / 1e9} GHz")
    assert runner.runs == {"tuning_b3_1p250": 1, "tuning_b3_0p950": 1, "tuning_b3_1p550": 1}
    assert found[0] == found[1] == found[3] == pytest.approx(8.008e9, rel=1e-4)
    assert list(volts) == [0.95, 1.25, 1.55]
    assert np.all(np.diff(freqs) > 0) and freqs[2] - freqs[0] == pytest.approx(120e6, rel=1e-3)


def test_tuning_failure_reaches_every_waiting_thread(tmp_path):
    from concurrent.futures import ThreadPoolExecutor
    runner = SlowRunner(tmp_path, fail=("tuning_b2_1p250",))
    tuning = blockmeasure.Tuning(runner)
    with ThreadPoolExecutor(max_workers=3) as pool:
        jobs = [pool.submit(tuning, 2, 1.25) for _ in range(3)]
        for job in jobs:
            with pytest.raises(MeasureError):
                job.result()
    assert runner.runs == {"tuning_b2_1p250": 1}
    assert (2, 1.25) not in tuning.points
