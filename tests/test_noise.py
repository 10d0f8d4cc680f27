"""Device noise estimate tests"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import noise  # noqa: E402
from tools.noise import NoiseError, Source  # noqa: E402

CASES = ROOT / "tests" / "cases"
REFERENCE_HZ = 312.5e6


def resistor_run(folder, temp_c):
    """Run the resistor case through ngspice at one temperature and return its spectra."""
    deck = folder / f"resistors_{temp_c}.sp"
    text = (CASES / "noise_resistors.sp").read_text()
    control = f"""
.temp {temp_c}
.control
noise v(open) vdrive dec 10 1e4 1e8 1
setplot noise1
set filetype=ascii
write open_{temp_c}.raw all
noise v(probe) vdrive dec 10 1e4 1e8 1
setplot noise3
set filetype=ascii
write held_{temp_c}.raw all
.endc
.end
"""
    deck.write_text(text + control)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / f"open_{temp_c}.raw", folder / f"held_{temp_c}.raw"


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("resistors")
    print("test_noise: running the resistor case at 27 and 125 C")
    return {temp: resistor_run(folder, temp) for temp in (27, 125)}


# resistor thermal noise against 4kTR

@pytest.mark.parametrize("temp_c", [27, 125])
def test_open_resistor_is_4ktr(runs, temp_c):
    spectrum = noise.read_noise(runs[temp_c][0])
    expected = noise.thermal_density(10e3, temp_c)
    assert np.allclose(spectrum.output, expected, rtol=0.005)
    assert np.allclose(spectrum.generators["r1"], expected, rtol=0.005)


@pytest.mark.parametrize("temp_c", [27, 125])
def test_held_resistor_is_4kt_over_r(runs, temp_c):
    spectrum = noise.read_noise(runs[temp_c][1])
    expected = noise.thermal_density(2e3, temp_c) / 2e3 ** 2
    assert np.allclose(spectrum.output, expected, rtol=0.005)
    assert spectrum.share("r2")[0] == pytest.approx(1.0)
    assert spectrum.share("r1")[0] == pytest.approx(0.0, abs=1e-9)


def test_temperatures_are_not_swapped(runs):
    cold, hot = (noise.read_noise(runs[temp][0]).output[0] for temp in (27, 125))
    assert hot / cold == pytest.approx(398.15 / 300.15, rel=0.005)


# refused runs

def test_missing_run_is_refused(tmp_path):
    with pytest.raises(NoiseError, match="cannot read"):
        noise.read_noise(tmp_path / "none.raw")


def test_truncated_run_is_refused(runs, tmp_path):
    text = runs[27][0].read_text()
    broken = tmp_path / "short.raw"
    broken.write_text(text[: int(len(text) * 0.8)])
    with pytest.raises(NoiseError, match="values where"):
        noise.read_noise(broken)


def test_garbled_value_is_refused(runs, tmp_path):
    text = runs[27][0].read_text()
    head, body = text.split("Values:\n", 1)
    broken = tmp_path / "garbled.raw"
    broken.write_text(head + "Values:\n" + body.replace("e-", "x-", 1))
    with pytest.raises(NoiseError, match="not a number"):
        noise.read_noise(broken)


def test_nan_generator_is_refused(runs, tmp_path):
    """A fully-on switch with negative thermal noise shows as nan in the summary."""
    text = runs[27][0].read_text()
    head, body = text.split("Values:\n", 1)
    lines = body.splitlines()
    lines[2] = "\tnan"
    broken = tmp_path / "nan.raw"
    broken.write_text(head + "Values:\n" + "\n".join(lines) + "\n")
    with pytest.raises(NoiseError, match="negative"):
        noise.read_noise(broken)


def test_generators_that_do_not_add_up_are_refused(runs, tmp_path):
    text = runs[27][0].read_text()
    head, body = text.split("Values:\n", 1)
    names = [line.split("\t")[2] for line in head.split("Variables:\n")[1].splitlines() if line.strip()]
    column = names.index("onoise_r1") + 1
    width = len(names) + 1
    tokens = body.split()
    for point in range(len(tokens) // width):
        value = float(tokens[point * width + column])
        tokens[point * width + column] = f"{value * math.sqrt(2):.10e}"
    broken = tmp_path / "doubled.raw"
    rows = [" ".join(tokens[k:k + width]) for k in range(0, len(tokens), width)]
    broken.write_text(head + "Values:\n" + "\n".join(rows) + "\n")
    with pytest.raises(NoiseError, match="do not add up"):
        noise.read_noise(broken)


def test_other_plot_is_refused(runs, tmp_path):
    broken = tmp_path / "ac.raw"
    broken.write_text(runs[27][0].read_text().replace("Noise Spectral Density Curves", "AC Analysis"))
    with pytest.raises(NoiseError, match="not a noise"):
        noise.read_noise(broken)


# jitter of an edge

def flat(level, top_hz, points=400):
    frequency = np.logspace(3, 12, points)
    return frequency, level / (1 + (frequency / top_hz) ** 8)


def test_threshold_jitter_of_a_known_edge():
    """1 mV rms of noise voltage at a 2 V/ns crossing is 0.5 ps."""
    level, top = 1e-3 ** 2 / 1e9, 1e9
    frequency, density = flat(level, top)
    bandwidth = np.trapezoid(density, frequency)
    jitter, edge = noise.threshold_jitter(frequency, density, 2e9)
    assert jitter == pytest.approx(math.sqrt(bandwidth) / 2e9, rel=1e-6)
    assert jitter == pytest.approx(0.5e-12, rel=0.01)
    aliased = 2 / REFERENCE_HZ * level * (top - REFERENCE_HZ / 2) / 4e18
    assert edge[20] == pytest.approx(level / 4e18 + aliased, rel=0.02)


def test_threshold_jitter_does_not_depend_on_the_slew_sign():
    frequency, density = flat(1e-15, 1e9)
    assert noise.threshold_jitter(frequency, density, -3e9)[0] == noise.threshold_jitter(frequency, density, 3e9)[0]


def test_averaging_window_sets_the_bandwidth():
    """White noise averaged over a 50 ps transition has the boxcar's 10 GHz noise bandwidth."""
    frequency, density = flat(1e-18, 1e13, 600)
    jitter, _ = noise.threshold_jitter(frequency, density, 1e9, window_s=50e-12)
    assert jitter == pytest.approx(math.sqrt(1e-18 / (2 * 50e-12)) / 1e9, rel=0.02)


def test_unsettled_spectrum_is_refused():
    frequency = np.logspace(3, 9, 61)
    with pytest.raises(NoiseError, match="rolled off"):
        noise.threshold_jitter(frequency, np.full_like(frequency, 1e-16), 1e9)


def test_charge_jitter_of_a_known_ramp():
    """10 pA/rtHz over a 50 ps ramp of 100 uA: sqrt(S T / 2) / I."""
    frequency = np.logspace(4, 9, 51)
    density = np.full_like(frequency, (10e-12) ** 2)
    jitter, edge = noise.charge_jitter(frequency, density, 100e-6, 50e-12)
    assert jitter == pytest.approx(math.sqrt(1e-22 * 50e-12 / 2) / 100e-6, rel=1e-9)
    assert edge[0] == pytest.approx(1e-22 * (50e-12 / 100e-6) ** 2 + 2 * jitter ** 2 / REFERENCE_HZ, rel=1e-9)


def test_charge_jitter_takes_flicker_at_its_offset():
    frequency = np.logspace(4, 9, 51)
    density = 1e-22 * (1 + 1e7 / frequency)
    _, edge = noise.charge_jitter(frequency, density, 100e-6, 50e-12)
    slope = edge[0] - edge[-1]
    assert slope == pytest.approx(1e-22 * (1e7 / 1e4 - 1e7 / 1e8) * (50e-12 / 100e-6) ** 2, rel=0.01)


def test_drive_against_the_edge_is_refused():
    noise.check_drive("node", 1e-4, 2e10)
    noise.check_drive("node", -1e-4, -2e10)
    with pytest.raises(NoiseError, match="against its slew"):
        noise.check_drive("node", -1e-4, 2e10)


# pump states

def test_pump_state_currents():
    assert noise.check_state("pump_up", 375e-6, 375e-6) == 375e-6
    for current in (-375e-6, 750e-6, 150e-6):
        with pytest.raises(NoiseError, match="expected about"):
            noise.check_state("pump_up", current, 375e-6)


# Banerjee figures against the allocations

def test_banerjee_of_the_edge_allocation():
    """0.9 ps rms of white edge jitter at 312.5 MHz is the -225 dB allocation."""
    source = Source("refrx", "edge", np.full_like(noise.FREQUENCY_HZ, 2 * 0.9e-12 ** 2 / REFERENCE_HZ), "case")
    assert noise.banerjee_db(source) == pytest.approx(-225.0, abs=0.05)
    doubled = Source("refrx", "edge", 2 * source.density, "case")
    assert noise.banerjee_db(doubled) == pytest.approx(-225.0 + 10 * math.log10(2), abs=0.05)


def test_banerjee_of_the_pulsed_pump_allocation():
    """28 pA/rtHz on for 0.6 ns of each cycle at 370 uA is the -222 dB allocation."""
    source = Source("pump_up", "current", np.full_like(noise.FREQUENCY_HZ, (28e-12) ** 2), "case")
    assert noise.banerjee_db(source, 370e-6, 0.6e-9) == pytest.approx(-221.7, abs=0.1)
    assert noise.banerjee_db(source, 370e-6) == pytest.approx(-221.7 + 10 * math.log10(1 / 0.1875), abs=0.1)
    with pytest.raises(NoiseError, match="pump current"):
        noise.banerjee_db(source)


def test_banerjee_takes_the_worst_in_the_band():
    density = np.full_like(noise.FREQUENCY_HZ, 1e-30)
    low = Source("refrx", "edge", np.where(noise.FREQUENCY_HZ < 2e4, 4e-30, 1e-30), "case")
    high = Source("refrx", "edge", np.where(noise.FREQUENCY_HZ > 2e6, 4e-30, 1e-30), "case")
    outside = Source("refrx", "edge", np.where(noise.FREQUENCY_HZ > 5e6, 4e-30, density), "case")
    assert noise.banerjee_db(low) == pytest.approx(noise.banerjee_db(high))
    assert noise.banerjee_db(low) - noise.banerjee_db(outside) == pytest.approx(10 * math.log10(4), abs=0.01)


# impulse sensitivity

def kicked_oscillation(hertz, kicks, shift, cycles):
    """Zero crossings of a sine whose phase jumps by shift(phase) at each kick."""
    crossings, direction, offset, pending = [], [], 0.0, list(kicks)
    for n in range(2 * cycles):
        time = (n * math.pi - offset) / (2 * math.pi * hertz)
        while pending and pending[0] < time:
            offset += shift((2 * math.pi * hertz * pending.pop(0) + offset) % (2 * math.pi))
            time = (n * math.pi - offset) / (2 * math.pi * hertz)
        crossings.append(time)
        direction.append(1 if n % 2 == 0 else -1)
    return np.array(crossings), np.array(direction)


def test_isf_of_a_known_oscillation():
    hertz, charge = 8.2e9, 5e-15
    kicks = list(noise.kick_times(hertz))
    crossings, direction = kicked_oscillation(hertz, kicks, lambda x: 0.004 * math.cos(x) + 0.001, 160)
    phase, per_coulomb, residual = noise.isf_from_crossings(crossings, direction, np.array(kicks), charge)
    assert len(phase) == noise.KICKS
    assert np.allclose(per_coulomb * charge, 0.004 * np.cos(phase) + 0.001, atol=2e-6)
    assert residual < 1e-16
    grid, fitted = noise.fourier_fit(phase, per_coulomb)
    assert np.mean(fitted) * charge == pytest.approx(0.001, rel=0.01)


def test_isf_sign_follows_the_phase():
    """A kick that moves the crossings earlier advances the phase."""
    hertz = 8.2e9
    kicks = list(noise.kick_times(hertz))
    crossings, direction = kicked_oscillation(hertz, kicks, lambda x: 0.003, 160)
    _, per_coulomb, _ = noise.isf_from_crossings(crossings, direction, np.array(kicks), 1e-15)
    assert np.all(per_coulomb > 0)
    late, _ = kicked_oscillation(hertz, kicks, lambda x: -0.003, 160)
    _, per_coulomb, _ = noise.isf_from_crossings(late, direction, np.array(kicks), 1e-15)
    assert np.all(per_coulomb < 0)


def test_isf_refuses_a_run_cut_short():
    hertz = 8.2e9
    kicks = list(noise.kick_times(hertz))
    cycles = int(kicks[-1] * hertz) + 2
    crossings, direction = kicked_oscillation(hertz, kicks, lambda x: 0.003, cycles)
    with pytest.raises(NoiseError):
        noise.isf_from_crossings(crossings, direction, np.array(kicks), 1e-15)


def test_phase_noise_of_a_known_isf():
    """h = h0 cos(phase) in a white 1e-22 A^2/Hz gives S = h0^2 / 2 S_i / (2 pi f)^2."""
    phase = np.linspace(0, 2 * math.pi, 20, endpoint=False)
    h0 = 3e12
    frozen = np.linspace(0, 2 * math.pi, 8, endpoint=False)
    white = np.full(8, 1e-22)
    slow = np.full((8, len(noise.FREQUENCY_HZ)), 1e-22)
    density = noise.vco_phase_density(phase, h0 * np.cos(phase), frozen, white, slow, noise.FREQUENCY_HZ)
    expected = h0 ** 2 / 2 * 1e-22 / (2 * math.pi * noise.FREQUENCY_HZ) ** 2
    assert np.allclose(density, expected, rtol=0.01)


def test_phase_noise_weighs_noise_where_the_isf_is():
    """Noise only where the ISF is zero adds nothing; noise where it peaks adds the most."""
    phase = np.linspace(0, 2 * math.pi, 20, endpoint=False)
    frozen = np.linspace(0, 2 * math.pi, 8, endpoint=False)
    slow = np.full((8, len(noise.FREQUENCY_HZ)), 1e-30)
    at_peak = np.where(np.isin(np.arange(8), (0, 4)), 1e-22, 1e-30)
    at_zero = np.where(np.isin(np.arange(8), (2, 6)), 1e-22, 1e-30)
    peak = noise.vco_phase_density(phase, np.cos(phase), frozen, at_peak, slow, noise.FREQUENCY_HZ)
    zero = noise.vco_phase_density(phase, np.cos(phase), frozen, at_zero, slow, noise.FREQUENCY_HZ)
    assert np.all(peak > 5 * zero)


def test_unequal_halves_of_the_cycle_are_refused():
    noise.check_mirror([6.8e-22, 1.5e-22, 1.5e-22, 1.5e-22, 6.7e-22, 1.5e-22, 1.5e-22, 1.5e-22])
    for first, second in ((3e-22, 1.5e-22), (1.5e-22, 3e-22)):
        white = [6.8e-22, 1.5e-22, first, 1.5e-22, 6.8e-22, 1.5e-22, second, 1.5e-22]
        with pytest.raises(NoiseError, match="half a cycle apart"):
            noise.check_mirror(white)


# varactor slices

def test_varactor_slices_are_found(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("""* cells
.subckt vco vtune osc_p vss
xc_a osc_p gate_a cap_cmim w=8u l=8u
xm_a vtune gate_a vtune vtune sg13_lv_nmos w=6u l=0.25u ng=1 rfmode=1
xm_b vtune gate_b
+ vtune vtune sg13_hv_nmos w=6u l=0.45u
xm_switch osc_p band vss vss sg13_lv_nmos w=50u l=0.13u
xm_well vtune gate_c vtune vss sg13_hv_nmos w=6u l=0.45u rfmode=1
xm_gate gate_d vtune gate_d gate_d sg13_hv_nmos w=6u l=0.45u
xm_tail tail vbn vss vss sg13_lv_nmos w=10u l=0.5u
.ends vco
""")
    assert noise.varactor_nodes(netlist) == ["gate_a", "gate_b", "gate_c", "gate_d"]


def test_no_varactor_is_refused(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vco vtune osc_p vss\nxm_switch osc_p band vss vss sg13_lv_nmos w=5u l=0.13u\n.ends\n")
    with pytest.raises(NoiseError, match="no varactor"):
        noise.varactor_nodes(netlist)
    with pytest.raises(NoiseError, match="cannot read"):
        noise.varactor_nodes(tmp_path / "none.spice")


# runner start-up choices

class FakeCorner:
    def __init__(self, folder):
        self.name, self.vcc, self.vdd, self.folder = "tt", 2.5, 1.2, str(folder)
        self.header = folder / "header.spice"
        self.netlist = folder / "cells.spice"
        self.header.write_text("* no models\n")
        self.netlist.write_text("* no cells\n")


@pytest.fixture
def runner(tmp_path, monkeypatch):
    decks = tmp_path / "decks"
    decks.mkdir()
    divider = (CASES / "noise_resistors.sp").read_text() + "rtop vcc drive 1k\nvvcc vcc 0 2.5\n"
    (decks / "divider.sp").write_text(divider)
    (decks / "noise_seed.sp").write_text(".subckt bias top\nrtop top mid 1k\nrbottom mid 0 1k\n.ends\n"
                                         "vvcc vcc 0 2.5\nxbias vcc bias\n")
    monkeypatch.setattr(noise, "DECKS", decks)
    print("test_noise: running the resistor case through the noise runner")
    return noise.Runner(FakeCorner(tmp_path), tmp_path / "noise")


def test_unseeded_noise_gives_the_spectrum_and_operating_point(runner):
    spectrum, log = runner.noise("cold", "divider.sp", {}, "v(open)", "vdrive", "dec 10 1e4 1e8")
    seeded = spectrum.output.copy()
    spectrum, log = runner.noise("cold", "divider.sp", {}, "v(open)", "vdrive", "dec 10 1e4 1e8", seeded=False)
    deck = (runner.folder / "cold.sp").read_text()
    assert ".nodeset" not in deck and "op\nprint all\n" in deck
    assert np.allclose(spectrum.output, noise.thermal_density(10e3, 27), rtol=0.005)
    assert np.allclose(spectrum.output, seeded, rtol=1e-6)
    assert runner.operating_point["vvcc#branch"] == pytest.approx(-2.5e-3, rel=1e-3)
    assert runner.operating_point["held"] == pytest.approx(0.0, abs=1e-9)


def test_unseeded_run_falls_back_to_its_seed(runner, monkeypatch):
    real, calls = runner._run, []

    def failing_once(name, *args, **kwargs):
        calls.append(name)
        if len(calls) == 1:
            raise noise.OperatingPointError("the operating point failed")
        return real(name, *args, **kwargs)
    monkeypatch.setattr(runner, "_run", failing_once)
    spectrum, _ = runner.noise("cold", "divider.sp", {}, "v(open)", "vdrive", "dec 10 1e4 1e8", seeded=False)
    assert calls[0] == "cold" and "cold_seed" in calls and calls[-1] == "cold"
    assert ".nodeset" in (runner.folder / "cold.sp").read_text()
    assert np.allclose(spectrum.output, noise.thermal_density(10e3, 27), rtol=0.005)


def test_frozen_run_skips_the_plain_newton_solve(runner):
    runner.frozen("held_point", "divider.sp", {}, "op\nprint v(drive)", [".nodeset v(drive)=2.4"])
    runner.attempts("plain_point", "divider.sp", {}, "op\nprint v(drive)", [".nodeset v(drive)=2.4"])
    assert "optran 0 1 1 " in (runner.folder / "held_point.sp").read_text()
    assert "optran 1 1 1 " in (runner.folder / "plain_point.sp").read_text()
    assert "v(drive) = 0" in (runner.folder / "held_point.log").read_text()


def test_frozen_run_whose_operating_point_fails_is_run_again(runner, monkeypatch):
    print("a held point whose operating point fails, then the same point run the usual way")
    real, calls = runner._run, []

    def failing_once(name, *args, **kwargs):
        calls.append(kwargs.get("newton", True))
        if len(calls) == 1:
            raise noise.OperatingPointError("the operating point failed")
        return real(name, *args, **kwargs)
    monkeypatch.setattr(runner, "_run", failing_once)
    log = runner.frozen("held_point", "divider.sp", {}, "op\nprint v(drive)", [".nodeset v(drive)=2.4"])
    assert calls == [False, True] and "v(drive) = 0" in log
    assert "optran 1 1 1 " in (runner.folder / "held_point.sp").read_text()


def test_unseeded_run_with_no_circuit_fails(runner):
    with pytest.raises(NoiseError):
        runner.noise("none", "divider.sp", {}, "v(nowhere)", "vmissing", "dec 10 1e4 1e8", seeded=False)


def test_unseeded_run_that_needs_the_transient_fallback_goes_to_its_seed(runner):
    print("a cold start with no dc solution, then the same run from a seed")
    (noise.DECKS / "floating.sp").write_text("vvcc vcc 0 2.5\nvdrive drive 0 dc 0 ac 1\nifeed 0 float 1u\n"
                                             "cfloat float 0 1p\ncdrive drive float 1p\n"
                                             "rseries float mid 1k\ncseries mid 0 1p\n")
    runner.noise("floating", "floating.sp", {}, "v(float)", "vdrive", "dec 10 1e4 1e8", seeded=False)
    assert (runner.folder / "floating_seed.sp").exists()
    assert ".nodeset" in (runner.folder / "floating.sp").read_text()


def test_cold_solve_takes_its_fragment_fallback_first(runner, monkeypatch):
    print("a cold seed of a fragment with a known fallback, which converges on it")
    monkeypatch.setattr(noise, "COLD_FIRST", {"divider.sp": ".option gmin=1e-11"})
    log = runner.attempts("first_seed", "divider.sp", {}, "op\nprint v(drive)", [], cold=True)
    deck = (runner.folder / "first_seed.sp").read_text()
    assert ".option gmin=1e-11" in deck and ".option noopiter" in deck
    assert "v(drive) = " in log


def test_cold_solve_whose_first_fallback_fails_runs_the_ladder_once(runner, monkeypatch):
    print("the fragment's fallback fails, then every other path is tried, none twice")
    monkeypatch.setattr(noise, "COLD_FIRST", {"divider.sp": ".option rshunt=1e9"})
    calls = []

    def failing(name, fragment, params, control, extra, stepped, warm, **kwargs):
        calls.append(tuple(line for line in extra if line.startswith(".option")))
        raise noise.OperatingPointError("the operating point failed")
    monkeypatch.setattr(runner, "_run", failing)
    with pytest.raises(noise.OperatingPointError):
        runner.attempts("ladder_seed", "divider.sp", {}, "op", [], cold=True)
    options = [call[0] if call else "" for call in calls]
    assert options[0] == ".option rshunt=1e9" and options[1:3] == ["", ""]
    assert options.count(".option rshunt=1e9") == 1
    assert len(options) == 3 + len(noise.simulator.OP_FALLBACKS) - 1


def test_warm_run_never_takes_the_cold_fallback(runner, monkeypatch):
    monkeypatch.setattr(noise, "COLD_FIRST", {"divider.sp": ".option gmin=1e-11"})
    runner.attempts("warm_point", "divider.sp", {}, "op\nprint v(drive)", [])
    assert "gmin=1e-11" not in (runner.folder / "warm_point.sp").read_text()
