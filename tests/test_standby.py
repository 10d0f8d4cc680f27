"""Standby measurement tests"""

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import simulator, standby  # noqa: E402
from tools.standby import StandbyError  # noqa: E402
from tools.waveform import Waveform  # noqa: E402

VDD = 1.2
REFERENCE_S = 1 / 312.5e6
NETLIST = """* test cells
.subckt inv a y vdd vss
xmp y a vdd vdd sg13_lv_pmos w=1u l=0.13u $ pull-up
xmn y a vss vss sg13_lv_nmos w=0.5u
+ l=0.13u ; pull-down
.ends inv

.subckt pair in out vdd vcc vss
xi1 in mid vdd vss inv
xi2 mid out vdd vss inv
xq vcc out vss vss npn13G2 Nx=1
xh vcc in vss vss sg13_hv_nmos w=1u l=0.45u
.ends pair
"""


def square(time, period, delay, high=VDD, edge=20e-12):
    """A clock from 0 to high with linear edges, first rising edge at delay."""
    phase = np.mod(time - delay, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - period / 2) / edge, 0, 1)
    wave = high * (rising - falling)
    wave[time < delay] = 0.0
    return wave


def step(time, at, start, stop, edge=20e-12):
    return start + (stop - start) * np.clip((time - at) / edge, 0, 1)


# netlist and stress

def test_flattening_names_every_thin_oxide_device_with_its_nets():
    print("flattening two inverters under a pair")
    circuits = standby.read_subcircuits(NETLIST)
    devices = standby.thin_oxide_devices(circuits, "pair", {"in": "a", "out": "b", "vdd": "vdd", "vcc": "vcc",
                                                           "vss": "0"}, "x1.")
    found = {device.name: device.nodes for device in devices}
    assert found == {
        "x1.xi1.xmp": ("x1.mid", "a", "vdd", "vdd"),
        "x1.xi1.xmn": ("x1.mid", "a", "0", "0"),
        "x1.xi2.xmp": ("b", "x1.mid", "vdd", "vdd"),
        "x1.xi2.xmn": ("b", "x1.mid", "0", "0"),
    }


def test_a_deck_instance_is_flattened_from_its_own_nets():
    circuits = standby.read_subcircuits(NETLIST)
    devices = standby.instance_devices(circuits, "xdut in_net out_net vdd vcc 0 pair")
    assert {device.name for device in devices} == {"xdut.xi1.xmp", "xdut.xi1.xmn", "xdut.xi2.xmp", "xdut.xi2.xmn"}
    assert devices[0].nodes[1] == "in_net"


def test_a_broken_netlist_is_refused():
    print("refusing a netlist with no .ends, a wrong pin count and an unconnected port")
    with pytest.raises(StandbyError, match="no .ends"):
        standby.read_subcircuits(".subckt inv a y vdd vss\nxmp y a vdd vdd sg13_lv_pmos\n")
    circuits = standby.read_subcircuits(NETLIST.replace("xi2 mid out vdd vss inv", "xi2 mid out vdd inv"))
    with pytest.raises(StandbyError, match="gives 3 nets to inv"):
        standby.instance_devices(circuits, "xdut a b vdd vcc 0 pair")
    circuits = standby.read_subcircuits(NETLIST)
    with pytest.raises(StandbyError, match="unconnected"):
        standby.thin_oxide_devices(circuits, "pair", {"in": "a"})
    with pytest.raises(StandbyError, match="3 terminals"):
        bad = standby.read_subcircuits(".subckt c a b\nxm a b a sg13_lv_nmos\n.ends c\n")
        standby.thin_oxide_devices(bad, "c", {"a": "a", "b": "b"})


def test_the_worst_pair_is_found_in_either_order():
    print("worst stress of two devices given in both orders")
    low = standby.Device("x.low", "sg13_lv_nmos", ("d1", "g1", "0", "0"))
    high = standby.Device("x.high", "sg13_lv_nmos", ("d2", "g2", "s2", "0"))
    voltages = {"d1": 1.0, "g1": 1.2, "d2": 2.0, "g2": 0.1, "s2": 0.0}
    for devices in ([low, high], [high, low]):
        worst = standby.worst_stress(devices, voltages)
        assert worst.device == "x.high"
        assert worst.volts == pytest.approx(2.0)
        assert set(worst.pair) in ({"d2", "s2"}, {"d2", "0"})
    worst = standby.worst_stress([low], voltages)
    assert worst.volts == pytest.approx(1.2)
    assert set(worst.pair) == {"g1", "0"}


def test_a_missing_voltage_or_no_device_fails():
    device = standby.Device("x.m", "sg13_lv_nmos", ("d", "g", "0", "0"))
    with pytest.raises(StandbyError, match="no voltage for node g"):
        standby.worst_stress([device], {"d": 1.0})
    with pytest.raises(StandbyError, match="no thin-oxide devices"):
        standby.worst_stress([], {"d": 1.0})


def test_operating_point_voltages_are_read_and_a_bad_log_fails():
    log = "Node voltages\nxsynth.xmmd.fo1 = 1.200000e+00\nvdd = 1.2\nvvdd#branch = -1e-3\n"
    voltages = standby.operating_point(log)
    assert voltages == {"xsynth.xmmd.fo1": 1.2, "vdd": 1.2}
    with pytest.raises(StandbyError, match="no node voltages"):
        standby.operating_point("Error: the operating point could not be simulated\n")
    with pytest.raises(StandbyError, match="not finite"):
        standby.operating_point("vdd = 1.2\nxsynth.bad = nan\n")


# wake

def wake_waves(tau_bias, tau_tank, on=1e-9, start=3e-9, stop=30e-9, frequency=8.2e9):
    time = np.arange(0, stop, 2e-12)
    bias = np.where(time > on, 0.95 * (1 - np.exp(-(time - on) / tau_bias)), 0.0)
    amplitude = np.where(time > start, 0.4 * (1 - np.exp(-(time - start) / tau_tank)), 0.0)
    tank = amplitude * np.sin(2 * np.pi * frequency * time)
    return time, tank, bias


def test_startup_is_the_later_of_bias_and_tank():
    print("start-up of a bias with a 1 ns and a tank with a 2 ns time constant")
    time, tank, bias = wake_waves(1e-9, 2e-9)
    ready = standby.startup(time, tank, bias, 1e-9, 29e-9)
    assert ready.bias_s == pytest.approx(1e-9 * np.log(100), abs=0.05e-9)
    assert ready.oscillator_s == pytest.approx(2e-9 + 2e-9 * np.log(20), abs=0.2e-9)
    assert ready.seconds == pytest.approx(ready.oscillator_s)
    assert ready.amplitude == pytest.approx(0.8, rel=0.02)

    print("the same with the bias the slower")
    time, tank, bias = wake_waves(4e-9, 0.5e-9, stop=80e-9)
    ready = standby.startup(time, tank, bias, 1e-9, 79e-9)
    assert ready.seconds == pytest.approx(4e-9 * np.log(100), abs=0.1e-9)
    assert ready.seconds == pytest.approx(ready.bias_s)


def test_startup_tells_a_factor_of_two():
    time, tank, bias = wake_waves(1e-9, 2e-9)
    slow_tank = standby.startup(time, *wake_waves(1e-9, 4e-9)[1:], 1e-9, 29e-9)
    fast_tank = standby.startup(time, tank, bias, 1e-9, 29e-9)
    assert slow_tank.oscillator_s - 2e-9 == pytest.approx(2 * (fast_tank.oscillator_s - 2e-9), rel=0.1)


def test_startup_refuses_a_dead_or_unsettled_oscillator():
    time, tank, bias = wake_waves(1e-9, 2e-9)
    with pytest.raises(StandbyError):
        standby.startup(time, tank * 0.0, bias, 1e-9, 29e-9)
    with pytest.raises(StandbyError, match="not settled"):
        standby.startup(time, *wake_waves(1e-9, 40e-9)[1:], 1e-9, 29e-9)
    with pytest.raises(StandbyError, match="not inside the run"):
        standby.startup(time, tank, bias, 29e-9, 31e-9)


def release_waves(release_at, first_edge, period=3.2e-9, stop=20e-9, early_edge=None):
    time = np.arange(0, stop, 2e-12)
    ref = square(time, period, 0.5e-9)
    div_rst = step(time, release_at, VDD, 0.0)
    div = step(time, first_edge, 0.0, VDD) - step(time, first_edge + 0.8e-9, 0.0, VDD)
    if early_edge is not None:
        div = div + step(time, early_edge, 0.0, VDD) - step(time, early_edge + 0.2e-9, 0.0, VDD)
    return time, ref, div, div_rst


def test_release_finds_r0_r1_and_the_first_edge():
    print("release 0.25 ns after the reference edge at 6.9 ns, first edge 0.6 ns after the next")
    time, ref, div, div_rst = release_waves(7.15e-9, 10.7e-9)
    found = standby.release(time, ref, div, div_rst, VDD / 2)
    assert found.r0_s == pytest.approx(6.91e-9, abs=5e-12)
    assert found.r1_s == pytest.approx(10.11e-9, abs=5e-12)
    assert found.offset_s == pytest.approx(0.60e-9, abs=5e-12)
    assert found.delay_s == pytest.approx(3.80e-9, abs=5e-12)
    assert found.latency_s == pytest.approx(3.55e-9, abs=5e-12)

    print("a first edge before R1 gives a negative offset")
    time, ref, div, div_rst = release_waves(7.15e-9, 9.9e-9)
    assert standby.release(time, ref, div, div_rst, VDD / 2).offset_s == pytest.approx(-0.20e-9, abs=5e-12)


def test_release_refuses_an_edge_during_reset_or_a_missing_edge():
    time, ref, div, div_rst = release_waves(7.15e-9, 10.7e-9, early_edge=5e-9)
    with pytest.raises(StandbyError, match="while div_rst was high"):
        standby.release(time, ref, div, div_rst, VDD / 2)
    time, ref, div, div_rst = release_waves(7.15e-9, 30e-9)
    with pytest.raises(StandbyError, match="no divider edge"):
        standby.release(time, ref, div, div_rst, VDD / 2)
    time, ref, div, div_rst = release_waves(7.15e-9, 10.7e-9)
    with pytest.raises(StandbyError, match="falls 0 times"):
        standby.release(time, ref, div, np.full_like(time, VDD), VDD / 2)


def test_release_on_the_falling_edge_pairs_with_the_rising_edge_after_hold():
    print("release 0.25 ns after the falling edge at 8.5 ns, hold on the falling edge at 11.7 ns, R1 at 13.3 ns")
    time, ref, div, div_rst = release_waves(8.75e-9, 13.9e-9)
    found = standby.release(time, ref, div, div_rst, VDD / 2, falling=True)
    assert found.r0_s == pytest.approx(8.51e-9, abs=5e-12)
    assert found.r1_s == pytest.approx(13.31e-9, abs=5e-12)
    assert found.offset_s == pytest.approx(0.60e-9, abs=5e-12)
    assert found.delay_s == pytest.approx(5.40e-9, abs=5e-12)

    print("the same rising-edge release read as falling keeps R1 and moves R0 back half a period")
    time, ref, div, div_rst = release_waves(7.15e-9, 10.7e-9)
    rising = standby.release(time, ref, div, div_rst, VDD / 2)
    falling = standby.release(time, ref, div, div_rst, VDD / 2, falling=True)
    assert falling.r1_s == pytest.approx(rising.r1_s, abs=1e-12)
    assert rising.r0_s - falling.r0_s == pytest.approx(1.6e-9, abs=5e-12)


def test_release_choice_takes_the_falling_edge_only_where_the_rising_one_cannot_reach():
    print("slow: 509 ps to div_rst, 1.697 ns of latency, 259.1 ps periods, falling edge 1.5 ns before R0")
    falling, count, landing = standby.release_choice(0.509e-9, 1.697e-9, 259.1e-12, 1.5e-9)
    assert (falling, count) == (True, 12)
    assert landing == pytest.approx(0.509e-9 + 1.697e-9 + 12 * 259.1e-12 - 3.2e-9 - 1.5e-9)
    print("typical: the rising edge with count 8 lands nearer than any falling count")
    assert standby.release_choice(0.358e-9, 1.432e-9, 247.0e-12, 1.54e-9)[:2] == (False, 8)
    print("fast: the falling edge cannot reach the offset even with count 15")
    assert standby.release_choice(0.250e-9, 0.846e-9, 237.2e-12, 1.55e-9)[:2] == (False, 11)


def test_release_choice_refuses_a_latency_out_of_reach_or_a_bad_lead():
    with pytest.raises(StandbyError, match="on either edge"):
        standby.release_choice(0.2e-9, 5.0e-9, 0.244e-9, 1.5e-9)
    falling, count, landing = standby.release_choice(0.2e-9, 5.0e-9, 0.244e-9, 1.5e-9, reach=False)
    assert (falling, count) == (True, 8)
    assert landing == pytest.approx(0.2e-9 + 5.0e-9 + 8 * 0.244e-9 - 4.7e-9)
    for lead in (0.0, -1e-9, 3.3e-9, float("nan")):
        with pytest.raises(StandbyError, match="lead"):
            standby.release_choice(0.2e-9, 1.4e-9, 0.244e-9, lead)


def test_start_count_puts_the_edge_nearest_the_offset():
    print("start count for 0.2 ns to div_rst, 1.4 ns of latency and 244 ps periods")
    count, landing = standby.start_count(0.2e-9, 1.4e-9, 0.244e-9)
    assert count == 9
    assert landing == pytest.approx(0.2e-9 + 1.4e-9 + 9 * 0.244e-9 - 3.2e-9)
    later, _ = standby.start_count(0.2e-9, 1.7e-9, 0.244e-9)
    earlier, _ = standby.start_count(0.2e-9, 0.9e-9, 0.244e-9)
    assert (earlier, later) == (11, 8)


def test_start_count_refuses_a_latency_out_of_reach():
    with pytest.raises(StandbyError, match="no start count"):
        standby.start_count(0.2e-9, 3.5e-9, 0.244e-9)
    count, landing = standby.start_count(0.2e-9, 3.5e-9, 0.244e-9, reach=False)
    assert count == 8
    assert landing == pytest.approx(0.2e-9 + 3.5e-9 + 8 * 0.244e-9 - 3.2e-9)
    with pytest.raises(StandbyError, match="not a usable time"):
        standby.start_count(-0.2e-9, 1.4e-9, 0.244e-9, reach=False)
    with pytest.raises(StandbyError, match="not a usable time"):
        standby.start_count(0.2e-9, float("nan"), 0.244e-9)
    with pytest.raises(StandbyError, match="not a usable time"):
        standby.start_count(0.2e-9, 1.4e-9, 0.0)


def test_a_short_first_divide_by_2_cycle_is_a_marginal_start():
    print("divide-by-2 edges every 259 ps, then the same after a 127 ps first cycle")
    clean = 4.82e-9 + 259e-12 * np.arange(12)
    assert not standby.marginal_start(clean)
    short = np.concatenate(([4.826e-9], 4.953e-9 + 259e-12 * np.arange(11)))
    assert standby.marginal_start(short)
    print("a long first cycle is not a short one")
    assert not standby.marginal_start(np.concatenate(([4.6e-9], clean[1:])))


TANK_S = 125e-12


def probe_run(latency_s, marginal, release_delay_s=0.4e-9, kick_s=20e-12):
    """Probe waveform: ref_pfd from 0.2 ns, div_rst after the second reference edge, divide-by-2 at 4 GHz.

    The tank runs at 8 GHz from kick_s with its rising zero crossings at kick_s plus whole cycles.
    """
    time = np.arange(0, 9.6e-9, 1e-12)
    released = 0.2e-9 + REFERENCE_S + release_delay_s
    half = -0.3 * np.ones_like(time)
    start = released + 0.2e-9
    for edge in start + 250e-12 * np.arange(40):
        half[(time >= edge) & (time < edge + 125e-12)] = 0.3
    if marginal:
        half[(time >= start - 130e-12) & (time < start - 120e-12)] = 0.05
    tank = 0.4 * np.sin(2 * np.pi * (time - kick_s) / TANK_S)
    columns = {"v(ref_pfd)": square(time, REFERENCE_S, 0.2e-9),
               "v(div_rst)": step(time, released, VDD, 0.0),
               "v(div_clk)": step(time, released + latency_s, 0.0, VDD),
               "half": half, "tank": tank}
    return SimpleNamespace(time=time, column=lambda name: columns[name])


def probe_runner(monkeypatch, latency, marginal=lambda name: False):
    runs = []

    def wake_run(runner, name, *args, kick_s=None, **kwargs):
        runs.append((name, kick_s))
        return probe_run(latency(name), marginal(name), kick_s=kick_s)

    monkeypatch.setattr(standby, "wake_run", wake_run)
    monkeypatch.setattr(standby, "wake_seed", lambda runner, rf_on, count: [])
    monkeypatch.setattr(standby, "bias_seed", lambda runner, rf_on: [])
    return SimpleNamespace(corner=SimpleNamespace(vdd=VDD), log=print), runs


def test_the_probes_release_at_four_tank_phases(monkeypatch):
    latencies = {"probe": 3.0e-9, "probe_phase1": 3.1e-9, "probe_phase2": 2.95e-9, "probe_phase3": 3.05e-9}
    runner, runs = probe_runner(monkeypatch, latencies.get)
    print("four probes, each kicked a quarter tank cycle after the one before")
    found = standby.probe(runner)
    assert [name for name, _ in runs] == list(latencies)
    kicks = np.array([kick for _, kick in runs])
    assert np.diff(kicks) == pytest.approx([TANK_S / 4] * 3, abs=1e-12)
    assert found.latencies_s == pytest.approx(list(latencies.values()), abs=5e-12)
    assert found.runs == tuple(latencies)
    assert found.period_s == pytest.approx(250e-12, abs=1e-12)
    print("the middle of the latencies sets rest_s")
    assert found.rest_s == pytest.approx(3.025e-9 - 8 * 250e-12, abs=5e-12)
    assert found.release.latency_s == pytest.approx(3.0e-9, abs=5e-12)
    print(f"tank phases {found.phases}")
    released = 0.2e-9 + REFERENCE_S + 0.4e-9 + 10e-12
    expected = [((released - kick) / TANK_S) % 1 for kick in kicks]
    assert found.phases == pytest.approx(expected, abs=0.02)


def test_a_short_first_cycle_fails_the_probe_without_a_rerun(monkeypatch):
    print("the third probe starts the divide-by-2 with a short cycle")
    runner, runs = probe_runner(monkeypatch, lambda name: 3.0e-9, lambda name: name == "probe_phase2")
    with pytest.raises(StandbyError, match="probe_phase2 starts the divide-by-2 with a"):
        standby.probe(runner)
    assert [name for name, _ in runs] == ["probe", "probe_phase1", "probe_phase2"]


def test_probes_that_miss_part_of_the_tank_cycle_are_refused(monkeypatch):
    print("four probes kicked at the same time")
    runner, runs = probe_runner(monkeypatch, lambda name: 3.0e-9)
    monkeypatch.setattr(standby, "wake_run", lambda runner, name, *args, kick_s=None, **kwargs:
                        probe_run(3.0e-9, False, kick_s=20e-12))
    with pytest.raises(StandbyError, match="leave a gap"):
        standby.probe(runner)


def test_tank_phase_of_a_known_sine():
    time = np.arange(0, 2e-9, 0.5e-12)
    tank = 0.3 * np.sin(2 * np.pi * (time - 30e-12) / TANK_S)
    print("release 0.25 and 0.9 of a cycle after a rising zero crossing")
    assert standby.tank_phase(time, tank, 30e-12 + 5 * TANK_S + TANK_S / 4) == pytest.approx(0.25, abs=0.01)
    assert standby.tank_phase(time, tank, 30e-12 + 7 * TANK_S + 0.9 * TANK_S) == pytest.approx(0.9, abs=0.01)
    print("a sign swap moves the phase by half a cycle")
    assert standby.tank_phase(time, -tank, 30e-12 + 5 * TANK_S + TANK_S / 4) == pytest.approx(0.75, abs=0.01)
    with pytest.raises(StandbyError, match="fewer than two tank cycles"):
        standby.tank_phase(time, tank, 100e-12)
    with pytest.raises(StandbyError):
        standby.tank_phase(time, np.zeros_like(time), 1e-9)


def test_phase_gap_around_the_cycle():
    assert standby.phase_gap([0.1, 0.35, 0.6, 0.85]) == pytest.approx(0.25)
    assert standby.phase_gap([0.85, 0.1, 0.6, 0.35]) == pytest.approx(0.25)
    assert standby.phase_gap([0.0, 0.1, 0.2, 0.3]) == pytest.approx(0.7)
    with pytest.raises(StandbyError):
        standby.phase_gap([0.2])
    with pytest.raises(StandbyError):
        standby.phase_gap([0.2, float("nan")])
    with pytest.raises(StandbyError):
        standby.phase_gap([0.2, 1.3])


def test_phase_offsets_put_each_latency_on_the_wake_release():
    wake = standby.Release(release_s=20.0e-9, r0_s=19.6e-9, r1_s=22.8e-9, first_edge_s=23.4e-9)
    print("latencies 3.2 and 3.3 ns at count 8, the wake at count 10 with 250 ps periods")
    offsets = standby.phase_offsets(wake, (3.2e-9, 3.3e-9), 2 * 250e-12)
    assert offsets == pytest.approx((0.9e-9, 1.0e-9), abs=1e-15)
    print("a later R1 moves every edge earlier")
    later = standby.Release(20.0e-9, 19.6e-9, 23.0e-9, 23.4e-9)
    assert standby.phase_offsets(later, (3.2e-9,), 0.0) == pytest.approx((0.2e-9,), abs=1e-15)
    with pytest.raises(StandbyError, match="no probe latencies"):
        standby.phase_offsets(wake, (), 0.0)
    with pytest.raises(StandbyError, match="not finite"):
        standby.phase_offsets(wake, (3.2e-9, float("nan")), 0.0)
    with pytest.raises(StandbyError, match="not all after"):
        standby.phase_offsets(wake, (3.2e-9, -1e-9), 0.0)


def test_worst_offset_is_the_one_farthest_from_the_lock_offset():
    print("0.55, 0.85 and 0.4 ns: 0.85 is 0.25 ns out, 0.4 only 0.2")
    assert standby.worst_offset([0.55e-9, 0.85e-9, 0.4e-9]) == (1, 0.85e-9)
    assert standby.worst_offset([0.4e-9, 0.55e-9, 0.85e-9]) == (2, 0.85e-9)
    print("an early edge farther out than a late one")
    assert standby.worst_offset([0.7e-9, 0.3e-9]) == (1, 0.3e-9)
    assert standby.worst_offset([0.3e-9, 0.7e-9]) == (0, 0.3e-9)
    with pytest.raises(StandbyError):
        standby.worst_offset([])
    with pytest.raises(StandbyError):
        standby.worst_offset([0.5e-9, float("nan")])


def test_program_bits():
    assert standby.program_bits(8) == [0, 0, 0]
    assert standby.program_bits(13) == [1, 0, 1]
    assert standby.program_bits(15) == [1, 1, 1]
    with pytest.raises(StandbyError):
        standby.program_bits(16)


def test_up_pulse_width():
    time = np.arange(0, 10e-9, 2e-12)
    up = step(time, 4e-9, 0.0, VDD) - step(time, 4.75e-9, 0.0, VDD)
    assert standby.up_pulse(time, up, 3.9e-9, VDD / 2) == pytest.approx(0.75e-9, abs=5e-12)
    with pytest.raises(StandbyError, match="no UP pulse"):
        standby.up_pulse(time, up, 5e-9, VDD / 2)


def test_every_instance_of_a_deck_is_searched():
    circuits = standby.read_subcircuits(NETLIST)
    deck = "* two pairs\nvdd vdd 0 1.2\nxa in mid vdd vcc 0 pair\nxb mid out vdd vcc 0 pair\nrload out 0 1k\n"
    devices = standby.deck_devices(circuits, deck)
    assert len(devices) == 8
    assert {device.name.split(".")[0] for device in devices} == {"xa", "xb"}


def test_the_bias_ripple_is_averaged_before_it_is_judged():
    print("a bias with 2% ripple at 16 GHz, settled with a 1 ns time constant")
    time, tank, bias = wake_waves(1e-9, 2e-9)
    rippled = bias * (1 + 0.02 * np.sin(2 * np.pi * 16.4e9 * time))
    ready = standby.startup(time, tank, rippled, 1e-9, 29e-9)
    assert ready.bias_s == pytest.approx(1e-9 * np.log(100), abs=0.1e-9)
    with pytest.raises(StandbyError):
        standby.startup(time, tank, rippled, 1e-9, 29e-9, smoothing_s=0)


# seeds and sweeps

def test_seed_cards_hold_every_node_but_the_skipped_ones():
    print("seeding 8 nodes, 2 of them under a skipped prefix")
    voltages = {f"xbias.n{index}": 0.1 * index for index in range(6)}
    voltages.update({"vtune": 0.6, "xvco.xiso_var.x": 0.3})
    cards = standby.seed_lines(voltages, ("vtune", "xvco.xiso_var."))
    assert len(cards) == 1
    assert cards[0].startswith(".nodeset v(xbias.n0)=0 ")
    assert "v(xbias.n5)=0.5" in cards[0]
    assert "vtune" not in cards[0] and "xiso_var" not in cards[0]
    assert len(standby.seed_lines({f"n{index}": 1.0 for index in range(7)})) == 2
    with pytest.raises(StandbyError, match="no node voltages"):
        standby.seed_lines({"vtune": 0.6}, ("vtune",))


class SeedRunner:
    """solve() of a runner whose parked divider fails from the default start at the counts in failing."""

    def __init__(self, failing):
        self.failing = failing
        self.solved = {}
        self.calls = []
        self.logged = []

    def log(self, line):
        self.logged.append(line)

    def solve(self, name, params, circuit, lines=()):
        self.calls.append((name, tuple(lines)))
        if name in self.solved:
            return self.solved[name]
        count = 8 + params["s0"] + 2 * params["s1"] + 4 * params["s2"]
        if count in self.failing and not lines:
            raise StandbyError(f"ngspice failed on {name}")
        self.solved[name] = {"xmmd.q0": 0.01 * count, "div_clk": 1.1, "p0": params["s0"] * VDD, "vcc": 2.5}
        return self.solved[name]


def test_a_parked_divider_that_fails_is_solved_again_from_the_count_8_divider():
    print("count 11 fails from the default start, then converges from the count-8 divider")
    runner = SeedRunner({11})
    params = {"rf_level": "0", "s0": 1, "s1": 1, "s2": 0}
    voltages = standby.parked_divider(runner, params, 11)
    names = [name for name, _ in runner.calls]
    assert names == ["mmd_seed0_11", "mmd_seed0_8", "mmd_seed0_11_from8"]
    seed = runner.calls[-1][1]
    assert seed and all(card.startswith(".nodeset") for card in seed)
    assert "v(xmmd.q0)=0.08" in seed[0] and "v(div_clk)=1.1" in seed[0]
    assert "p0" not in " ".join(seed) and "vcc" not in " ".join(seed)
    assert voltages["xmmd.q0"] == pytest.approx(0.11)
    assert runner.solved["mmd_seed0_11"] is voltages

    print("a count that converges runs once, from the default start")
    runner = SeedRunner({11})
    standby.parked_divider(runner, {"rf_level": "0", "s0": 0, "s1": 0, "s2": 1}, 12)
    assert runner.calls == [("mmd_seed0_12", ())]


def test_a_failing_count_8_divider_or_a_failing_second_start_fails():
    print("the count-8 divider has no other start to fall back on")
    with pytest.raises(StandbyError, match="mmd_seed0_8"):
        standby.parked_divider(SeedRunner({8}), {"rf_level": "0", "s0": 0, "s1": 0, "s2": 0}, 8)
    print("count 11 fails when the count-8 divider fails too")
    with pytest.raises(StandbyError, match="mmd_seed0_8"):
        standby.parked_divider(SeedRunner({8, 11}), {"rf_level": "0", "s0": 1, "s1": 1, "s2": 0}, 11)


def write_sweep(path, rows, names=("v-sweep", "vtune", "xmmd.fo1", "vvdd#branch")):
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{value:.6e}" for value in row) + "\n"
                                                    for row in rows))


def test_sweep_points_are_read_row_by_row(tmp_path):
    print("reading a 3-point sweep of vtune")
    path = tmp_path / "sweep.dat"
    write_sweep(path, [(0.6, 0.6, 1.2, -1e-3), (1.25, 1.25, 0.0, -2e-3), (1.9, 1.9, 1.1, -3e-3)])
    points = standby.sweep_points(path, 3)
    assert [point["vtune"] for point in points] == [0.6, 1.25, 1.9]
    assert points[1]["xmmd.fo1"] == 0.0
    assert all("vvdd#branch" not in point for point in points)


def test_a_short_garbled_or_missing_sweep_fails(tmp_path):
    path = tmp_path / "sweep.dat"
    write_sweep(path, [(0.6, 0.6, 1.2, -1e-3), (1.9, 1.9, 1.1, -3e-3)])
    with pytest.raises(StandbyError, match="expected 3 rows"):
        standby.sweep_points(path, 3)
    path.write_text("v-sweep vtune xmmd.fo1\n0.6 0.6\n1.9 1.9 1.1\n")
    with pytest.raises(StandbyError, match="expected 2 rows"):
        standby.sweep_points(path, 2)
    write_sweep(path, [(0.6, 0.6, float("nan"), -1e-3), (1.9, 1.9, 1.1, -3e-3)])
    with pytest.raises(StandbyError, match="not finite"):
        standby.sweep_points(path, 2)
    with pytest.raises(StandbyError, match="cannot read"):
        standby.sweep_points(tmp_path / "none.dat", 2)


def test_a_sweep_must_rise_in_even_steps(tmp_path, monkeypatch):
    print("refusing sweeps that fall or step unevenly before any simulation")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\n")
    corner = standby.Corner("tt", 1.2, 2.5, "header.spice", "cells.spice", str(tmp_path / "run"))
    runner = standby.Runner(corner, ROOT, {"SPICE_USERINIT_DIR": str(tmp_path)}, log=lambda line: None)
    with pytest.raises(StandbyError, match="not rising"):
        runner.sweep("s", {}, "standby_rf.sp", "vtune_hold", [1.9, 0.6])
    with pytest.raises(StandbyError, match="not evenly spaced"):
        runner.sweep("s", {}, "standby_rf.sp", "vtune_hold", [0.6, 0.7, 1.9])


def test_initial_conditions_use_the_ic_card_and_refuse_another():
    assert standby.seed_lines({"a": 1.0, "tune_src": 0.6}, ("tune_src",), ".ic") == [".ic v(a)=1"]
    with pytest.raises(StandbyError, match="neither"):
        standby.seed_lines({"a": 1.0}, (), ".option")


def test_a_start_that_moves_before_rf_en_fails():
    print("a standby start that drifts 20 mV before rf_en, and one that holds within 1 mV")
    time = np.arange(0, 2e-9, 5e-12)
    drifting = 0.02 * np.clip(time / 0.5e-9, 0, 1)
    assert standby.quiet_until(time, 1e-3 * np.sin(time * 1e10), 0.5e-9, 0.01) <= 1e-3
    with pytest.raises(StandbyError, match="20.0 mV"):
        standby.quiet_until(time, drifting, 0.6e-9, 0.01)
    assert standby.quiet_until(time, drifting, 0.2e-9, 0.01) == pytest.approx(0.008, abs=1e-4)
    with pytest.raises(StandbyError, match="fewer than 2"):
        standby.quiet_until(time, drifting, 0.0, 0.01)


def test_a_run_is_charged_its_own_cpu_only(tmp_path):
    print("a run that spins 0.3 s and one that sleeps 0.3 s, each charged its own CPU")
    spin = [sys.executable, "-c", "import time\nend = time.process_time() + 0.3\nwhile time.process_time() < end: pass"]
    status, cpu = standby.run_counted(spin, tmp_path, tmp_path / "spin.log", 60)
    assert status == 0 and 0.25 < cpu < 1.0
    status, cpu = standby.run_counted([sys.executable, "-c", "import time; time.sleep(0.3); print('slept')"],
                                      tmp_path, tmp_path / "sleep.log", 60)
    assert status == 0 and cpu < 0.15
    assert (tmp_path / "sleep.log").read_text() == "slept\n"
    status, _ = standby.run_counted([sys.executable, "-c", "raise SystemExit(3)"], tmp_path, tmp_path / "exit.log", 60)
    assert status == 3


def test_a_stop_chain_pauses_on_each_condition_and_resumes_only_short_of_the_end():
    print("a three-step stop chain, a single stop and a garbled condition")
    lines = standby.stop_chain([("v(dn)", ">", 0.9), ("v(up)", ">", 0.9), ("v(up)", "<", 0.3)], 25e-9)
    assert lines[0] == "stop when v(dn) > 0.9"
    assert lines[1:] == ["if time[length(time) - 1] < 24.9750n", "delete all", "stop when v(up) > 0.9", "resume",
                         "end", "if time[length(time) - 1] < 24.9750n", "delete all", "stop when v(up) < 0.3",
                         "resume", "end"]
    assert standby.stop_chain([("v(div_clk)", ">", 0.81)], 8.8e-9) == ["stop when v(div_clk) > 0.81"]
    assert standby.stop_chain([], 8.8e-9) == []
    with pytest.raises(StandbyError, match="not \\(vector"):
        standby.stop_chain([("v(up)", "=", 0.3)], 8.8e-9)
    with pytest.raises(StandbyError, match="not \\(vector"):
        standby.stop_chain([("v(up)", "<")], 8.8e-9)


def test_ngspice_stops_on_the_chain_and_keeps_the_waveform(tmp_path):
    print("an RC step in ngspice that stops after rising past 0.5 V and falling below 0.3 V")
    chain = standby.stop_chain([("v(out)", ">", 0.5), ("v(out)", "<", 0.3)], 20e-9)
    deck = ["* rc", "v1 in 0 pulse(0 1 1n 0.1n 0.1n 2n 5n)", "r1 in out 1k", "c1 out 0 1p", ".control",
            chain[0], "tran 10p 20n", *chain[1:], "wrdata rc.dat v(out)", ".endc", ".end", ""]
    (tmp_path / "rc.sp").write_text("\n".join(deck))
    status, _ = standby.run_counted(["ngspice", "-b", "rc.sp"], tmp_path, tmp_path / "rc.log", 60)
    assert status == 0
    time, out = np.loadtxt(tmp_path / "rc.dat", unpack=True)
    assert out.max() == pytest.approx(1 - np.exp(-2.05), abs=0.01)
    assert 0.29 < out[-1] < 0.3
    assert time[-1] == pytest.approx(3.15e-9 + 1e-9 * np.log(out.max() / 0.3), abs=20e-12)


def test_ic_cards_become_holds_and_other_lines_pass():
    print("two held nodes beside a nodeset card, then garbled and empty cards")
    lines = standby.hold_lines([".ic v(a)=1.25 v(x.b)=-2.5e-08", ".nodeset v(c)=1"])
    assert lines == ["bhold1 a 0 i=(v(a)-(1.25))*1000*u(1e-18-time)",
                     "bhold2 x.b 0 i=(v(x.b)-(-2.5e-08))*1000*u(1e-18-time)", ".nodeset v(c)=1"]
    for garbled in (".ic v(a)=1 b=2", ".ic v(a)=", ".ic "):
        with pytest.raises(StandbyError, match="not an .ic card"):
            standby.hold_lines([garbled])


def test_a_hold_sets_the_start_and_lets_go_after_time_zero(tmp_path):
    print("an RC held at 1 V against a 0.2 V source, which must start at 1 V and decay with 1 ns")
    deck = ["* hold", "v1 in 0 0.2", "r1 in out 1k", "c1 out 0 1p", *standby.hold_lines([".ic v(out)=1"]),
            ".control", "tran 10p 3n", "wrdata hold.dat v(out)", ".endc", ".end", ""]
    (tmp_path / "hold.sp").write_text("\n".join(deck))
    status, _ = standby.run_counted(["ngspice", "-b", "hold.sp"], tmp_path, tmp_path / "hold.log", 60)
    assert status == 0
    time, out = np.loadtxt(tmp_path / "hold.dat", unpack=True)
    assert out[0] == pytest.approx(1.0, abs=1e-3)
    expected = 0.2 + 0.8 * np.exp(-time / 1e-9)
    assert np.max(np.abs(out - expected)) < 0.01
    assert np.interp(1e-9, time, out) == pytest.approx(0.2 + 0.8 / np.e, abs=0.01)


def test_a_probe_stops_on_the_first_divider_edge_and_then_on_ref_pfd_high():
    print("probe stops at 1.2 V and 1.08 V, divider edge first")
    stops = standby.probe_stops(1.2)
    assert stops == [("v(div_clk)", ">", pytest.approx(0.9)), ("v(ref_pfd)", ">", pytest.approx(0.9))]
    assert standby.probe_stops(1.08)[1][2] == pytest.approx(0.81)
    assert standby.stop_chain(standby.probe_stops(1.2), 9.6e-9)[0] == "stop when v(div_clk) > 0.9"


# stress through the rf_en edges

CASES = ROOT / "tests" / "cases"
AMPLIFIER = standby.Device("x.amplifier", "sg13_lv_nmos", ("x.drain", "x.gate", "0", "0"))
PULL_UP = standby.Device("x.pull_up", "sg13_lv_pmos", ("x.out", "x.drain", "vdd", "vdd"))


def test_a_nanosecond_excursion_is_found_on_its_device_in_either_order():
    print("a 1.45 V gate for 1 ns against a steady 1.2 V, devices in both orders")
    wave = standby.read_transient(CASES / "standby_transient.dat")
    for devices in ([AMPLIFIER, PULL_UP], [PULL_UP, AMPLIFIER]):
        worst = standby.transient_stress(devices, wave)
        assert worst.device == "x.amplifier"
        assert worst.volts == pytest.approx(1.45, abs=1e-6)
        assert set(worst.pair) == {"x.gate", "0"}
        assert 2.0e-9 <= worst.time_s < 2.05e-9
    worst = standby.transient_stress([PULL_UP], wave)
    assert worst.volts == pytest.approx(1.2, abs=1e-6)
    assert set(worst.pair) == {"x.out", "vdd"}
    assert worst.time_s == 0.0


def test_the_transient_window_leaves_out_what_lies_outside_it():
    print("the same waveform judged from 3.1 ns and up to 1.9 ns")
    wave = standby.read_transient(CASES / "standby_transient.dat")
    late = standby.transient_stress([AMPLIFIER, PULL_UP], wave, start_s=3.1e-9)
    assert late.device == "x.pull_up" and late.volts == pytest.approx(1.2, abs=1e-6)
    assert 3.1e-9 <= late.time_s < 3.15e-9
    early = standby.transient_stress([AMPLIFIER], wave, stop_s=1.9e-9)
    assert early.volts == pytest.approx(0.6, abs=1e-6)


def test_coarse_samples_a_missing_node_or_a_garbled_file_fail():
    print("120 ps samples, a node with no column and a row with a field missing")
    wave = standby.read_transient(CASES / "standby_transient.dat")
    coarse = Waveform(wave.path, wave.names, wave.data[::10])
    with pytest.raises(StandbyError, match="apart"):
        standby.transient_stress([AMPLIFIER], coarse)
    missing = standby.Device("x.lost", "sg13_lv_nmos", ("x.drain", "x.lost_gate", "0", "0"))
    with pytest.raises(StandbyError, match="no voltage for node x.lost_gate of x.lost"):
        standby.transient_stress([AMPLIFIER, missing], wave)
    with pytest.raises(StandbyError, match="no thin-oxide devices"):
        standby.transient_stress([], wave)
    with pytest.raises(StandbyError, match="fields"):
        standby.read_transient(CASES / "standby_transient_garbled.dat")
    with pytest.raises(StandbyError, match="cannot read"):
        standby.read_transient(CASES / "standby_transient_none.dat")


def test_every_node_but_ground_is_written_once():
    print("vectors of two devices that share a drain")
    assert standby.stress_vectors([AMPLIFIER, PULL_UP]) == ["v(vdd)", "v(x.drain)", "v(x.gate)", "v(x.out)"]
    with pytest.raises(StandbyError, match="no thin-oxide devices"):
        standby.stress_vectors([])


def test_a_run_that_still_moves_at_its_end_is_seen():
    print("the largest move over the last 0.5 ns and over the last 2.5 ns, which hold the output's step")
    wave = standby.read_transient(CASES / "standby_transient.dat")
    assert standby.settled_until(wave, ["v(x.out)", "v(x.gate)"], 6e-9, 0.5e-9) == pytest.approx(0.0)
    assert standby.settled_until(wave, ["v(x.out)", "v(x.gate)"], 6e-9, 2.5e-9) == pytest.approx(1.2)
    with pytest.raises(StandbyError, match="no column"):
        standby.settled_until(wave, ["v(x.none)"], 6e-9, 0.5e-9)


def test_the_fall_run_holds_the_parts_but_not_the_driven_nets(monkeypatch):
    print("the fall run's initial conditions from the powered parts, rf_en and div_rst left out")
    parts = {"vmid": 1.25, "rf_en": 1.2, "div_rst": 1.2, "xmmd.xdown.gate_p": 0.85, "vtune": 1.0}
    monkeypatch.setattr(standby, "rf_seed", lambda runner, rf_on, count: dict(parts) if rf_on else {})
    lines = standby.fall_seed(None, 12)
    text = " ".join(lines)
    assert lines[0].startswith(".ic ")
    assert "v(xmmd.xdown.gate_p)=0.85" in text and "v(vmid)=1.25" in text
    assert "v(rf_en)" not in text and "v(div_rst)" not in text
    assert lines[-1] == ".ic v(vctrl)=1.25 v(vtune)=1.25"


def test_a_vector_is_written_once_when_a_device_shares_it():
    print("the wake's own vectors and a device's nodes that repeat two of them")
    assert standby.written(("v(rf_en)", "tank"), ["v(vdd)", "v(rf_en)", "v(x.gate)", "v(vdd)"]) == [
        "v(rf_en)", "tank", "v(vdd)", "v(x.gate)"]


def test_falling_back_tries_each_option_until_one_converges():
    runner = object.__new__(standby.Runner)
    runner.log = print
    tried = []

    def attempt(run, lines):
        tried.append((run, list(lines)))
        if len(tried) < 3:
            raise standby.StandbyError(f"{run} did not converge")
        return "solved"

    assert runner.falling_back("deck", attempt) == "solved"
    assert tried == [("deck", []), ("deck_f1", [simulator.OP_FALLBACKS[0]]), ("deck_f2", [simulator.OP_FALLBACKS[1]])]


def test_falling_back_raises_the_last_failure():
    runner = object.__new__(standby.Runner)
    runner.log = print

    def attempt(run, lines):
        raise standby.StandbyError(f"{run} did not converge")

    with pytest.raises(standby.StandbyError, match=f"deck_f{len(simulator.OP_FALLBACKS)} did not converge"):
        runner.falling_back("deck", attempt)
