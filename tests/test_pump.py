"""Pump measurement tests"""

import math
import re
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import pumpmeasure as pm  # noqa: E402
from tools.waveform import Waveform, WaveformError  # noqa: E402

PERIOD = pm.PERIOD
VDD = 1.2


def wave(time, **columns):
    names = ["time"] + list(columns)
    data = np.column_stack([time] + [columns[name] for name in columns])
    return Waveform(Path("synthetic.dat"), names, data)


def pulse(time, start, width, edge=20e-12, high=VDD):
    """A trapezoid pulse that starts rising at start and starts falling at start + width."""
    rise = np.clip((time - start) / edge, 0, 1)
    fall = np.clip((time - start - width) / edge, 0, 1)
    return high * (rise - fall)


def one_cycle(phase, up_width, dn_width, up_current=300e-6, offset_current=60e-6, edge_at=2e-9):
    """A reference cycle with its PFD pulses and a pump current: up while up is high, the offset always."""
    time = np.linspace(0, 6e-9, 6001)
    ref_edge, div_edge = edge_at, edge_at + phase
    up_start = ref_edge
    dn_start = div_edge
    ref = pulse(time, ref_edge, PERIOD / 2)
    div = pulse(time, div_edge, PERIOD / 2)
    up = pulse(time, up_start, up_width)
    dn = pulse(time, dn_start, dn_width)
    current = np.where((time >= up_start) & (time < up_start + up_width), up_current, 0.0) - offset_current
    return wave(time, ref=ref, div=div, up=up, dn=dn, charge_current=current)


class FakeCorner:
    vdd = VDD


def measure():
    session = pm.PumpMeasure.__new__(pm.PumpMeasure)
    session.corner = FakeCorner()
    session.stresses = {group: pm.Stress() for group in pm.STRESS_GROUPS.values()}
    return session


# net charge, phase and pulse widths of a cycle
def test_cycle_known_charge_and_phase():
    print("cycle: 0.6 ns phase, 0.87 ns up pulse, 300 uA up and 60 uA offset")
    found = measure()._cycle(one_cycle(0.6e-9, 0.87e-9, 0.27e-9), (0.85e-9, 0.85e-9 + PERIOD), 0.6e-9)
    assert found.phase == pytest.approx(0.6e-9, abs=1e-13)
    assert found.charge == pytest.approx(300e-6 * 0.87e-9 - 60e-6 * PERIOD, rel=2e-3)
    assert found.up_width == pytest.approx(0.87e-9, abs=2e-12)
    assert found.dn_width == pytest.approx(0.27e-9, abs=2e-12)


def test_cycle_catches_doubled_current_and_swapped_edges():
    print("cycle: a doubled up current and a divider ahead of the reference")
    single = measure()._cycle(one_cycle(0.6e-9, 0.87e-9, 0.27e-9), (0.85e-9, 0.85e-9 + PERIOD), 0)
    double = measure()._cycle(one_cycle(0.6e-9, 0.87e-9, 0.27e-9, up_current=600e-6),
                              (0.85e-9, 0.85e-9 + PERIOD), 0)
    assert double.charge - single.charge == pytest.approx(300e-6 * 0.87e-9, rel=2e-3)
    early = measure()._cycle(one_cycle(-0.5e-9, 0.27e-9, 0.77e-9), (0.85e-9, 0.85e-9 + PERIOD), 0)
    assert early.phase == pytest.approx(-0.5e-9, abs=1e-13)


def test_cycle_refuses_a_missing_pulse_and_a_missing_column():
    print("cycle: no up pulse, then no charge column")
    cycle = one_cycle(0.6e-9, 0.87e-9, 0.27e-9)
    flat = wave(cycle.time, ref=cycle.column("ref"), div=cycle.column("div"), up=0 * cycle.time,
                dn=cycle.column("dn"), charge_current=cycle.column("charge_current"))
    with pytest.raises(pm.MeasureError, match="up has 0 rising"):
        measure()._cycle(flat, (0.85e-9, 0.85e-9 + PERIOD), 0)
    bare = wave(cycle.time, ref=cycle.column("ref"), div=cycle.column("div"), up=cycle.column("up"),
                dn=cycle.column("dn"))
    with pytest.raises(WaveformError):
        measure()._cycle(bare, (0.85e-9, 0.85e-9 + PERIOD), 0)


# zero crossing and the terms of the lock offset
def test_zero_crossing_and_terms():
    print("lock offset: -30 fC at 0.60 ns and +15 fC at 0.72 ns put the zero at 0.68 ns")
    first = pm.Cycle(0.60e-9, -30e-15, 0.87e-9, 0.27e-9)
    second = pm.Cycle(0.72e-9, 15e-15, 0.99e-9, 0.27e-9)
    zero, share = pm.zero_crossing(first, second)
    assert zero == pytest.approx(0.68e-9, rel=1e-9)
    assert share == pytest.approx(2 / 3)
    terms = pm.lock_terms(zero, 320e-6, 310e-6, 60e-6, 0.95e-9, 0.27e-9)
    assert terms["ratio_period"] == pytest.approx(60 / 320 * PERIOD)
    assert terms["reset_overlap"] == pytest.approx(0.0, abs=1e-15)
    assert terms["mismatch"] == pytest.approx(-10 / 320 * 0.27e-9)
    assert sum(terms.values()) == pytest.approx(zero)
    doubled = pm.lock_terms(zero, 320e-6, 310e-6, 120e-6, 0.95e-9, 0.27e-9)
    assert doubled["ratio_period"] == pytest.approx(2 * terms["ratio_period"])
    swapped = pm.lock_terms(zero, 310e-6, 320e-6, 60e-6, 0.95e-9, 0.27e-9)
    assert swapped["mismatch"] > 0 > terms["mismatch"]


def test_zero_crossing_refuses_a_falling_charge():
    print("lock offset: a net charge that falls with phase is refused")
    with pytest.raises(pm.MeasureError, match="does not rise"):
        pm.zero_crossing(pm.Cycle(0.6e-9, 15e-15, 0.9e-9, 0.3e-9), pm.Cycle(0.72e-9, -30e-15, 1.0e-9, 0.3e-9))
    with pytest.raises(pm.MeasureError):
        pm.lock_terms(0.68e-9, 320e-6, 310e-6, 0.0, 0.95e-9, 0.27e-9)


# ripple and reference spur
def test_ripple_of_a_known_tone_under_drift():
    print("ripple: 2 mV at 312.5 MHz, 1 mV at twice that, on a 20 mV/ns ramp")
    time = np.linspace(0, 8e-9, 8001)
    tone = 2e-3 * np.cos(2 * np.pi * pm.REFERENCE_HZ * time + 0.4)
    value = 1.2 + 20e6 * time + tone + 1e-3 * np.sin(4 * np.pi * pm.REFERENCE_HZ * time)
    found = pm.ripple(wave(time, vtune=value), "vtune", 1e-9, 1e-9 + 2 * PERIOD)
    assert found == pytest.approx(2e-3, rel=0.02)
    doubled = pm.ripple(wave(time, vtune=1.2 + 2 * tone), "vtune", 1e-9, 1e-9 + 2 * PERIOD)
    assert doubled == pytest.approx(4e-3, rel=0.02)


def test_ripple_over_a_single_cycle():
    print("ripple: the same tone and ramp over one cycle, as the lock run reads its last cycle")
    time = np.linspace(0, 8e-9, 8001)
    tone = 2e-3 * np.cos(2 * np.pi * pm.REFERENCE_HZ * time + 0.4)
    value = 1.2 + 20e6 * time + tone + 1e-3 * np.sin(4 * np.pi * pm.REFERENCE_HZ * time)
    assert pm.ripple(wave(time, vtune=value), "vtune", 4e-9, 4e-9 + PERIOD) == pytest.approx(2e-3, rel=0.02)
    halved = pm.ripple(wave(time, vtune=1.2 + 0.5 * tone), "vtune", 4e-9, 4e-9 + PERIOD)
    assert halved == pytest.approx(1e-3, rel=0.02)


def test_ripple_refuses_a_window_of_part_cycles():
    print("ripple: a window of 1.5 cycles is refused")
    time = np.linspace(0, 8e-9, 801)
    with pytest.raises(pm.MeasureError, match="whole number"):
        pm.ripple(wave(time, vtune=0 * time), "vtune", 0, 1.5 * PERIOD)
    with pytest.raises(pm.MeasureError, match="outside"):
        pm.ripple(wave(time, vtune=0 * time), "vtune", 6e-9, 6e-9 + PERIOD)


def test_spur_from_gain_and_ripple():
    print("spur: 200 MHz/V and 1 mV give a 200 kHz deviation, 20 log10(200 kHz / 625 MHz) dBc")
    assert pm.spur_dbc(200e6, 1e-3) == pytest.approx(20 * math.log10(200e3 / 625e6))
    assert pm.spur_dbc(200e6, 2e-3) - pm.spur_dbc(200e6, 1e-3) == pytest.approx(20 * math.log10(2))
    with pytest.raises(pm.MeasureError):
        pm.spur_dbc(-200e6, 1e-3)
    with pytest.raises(pm.MeasureError):
        pm.spur_dbc(200e6, 0.0)


# oscillator frequency
def test_frequency_of_a_known_tone():
    print("frequency: 8.2 GHz over a 0.6 ns window, and half of it")
    time = np.arange(0, 3e-9, 2.4e-12)
    assert pm.frequency(time, np.sin(2 * np.pi * 8.2e9 * time), 2.0e-9, 2.6e-9) == pytest.approx(8.2e9, rel=1e-4)
    assert pm.frequency(time, np.sin(2 * np.pi * 4.1e9 * time), 1.0e-9, 2.6e-9) == pytest.approx(4.1e9, rel=1e-4)


def test_frequency_refuses_too_few_cycles():
    print("frequency: a dead oscillator is refused")
    time = np.arange(0, 3e-9, 2.4e-12)
    with pytest.raises(pm.MeasureError, match="oscillator cycles"):
        pm.frequency(time, 1e-3 * np.ones_like(time), 2.0e-9, 2.6e-9)


# thin-oxide devices and their stress
NETLIST = """
* test cells
.subckt inner a y vdd vss
xmp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
xmh y a vss vss sg13_hv_nmos w=1u l=0.45u
.ends inner
.subckt pump in out hi vdd vss
xi1 in mid vdd vss inner
xms out mid hi vss sg13_lv_nmos w=2u l=0.13u
.ends pump
"""


def test_thin_oxide_devices_through_the_hierarchy():
    print("stress: thin-oxide devices found through a nested cell, thick-oxide ones left out")
    devices = pm.thin_oxide_devices(NETLIST, [("xpump", "pump", ["a", "b", "c", "vdd", "0"])])
    assert devices == {"xpump.xi1.xmp": ["xpump.mid", "a", "vdd", "vdd"],
                       "xpump.xi1.xmn": ["xpump.mid", "a", "0", "0"],
                       "xpump.xms": ["b", "xpump.mid", "c", "0"]}
    with pytest.raises(pm.MeasureError, match="no subcircuit"):
        pm.thin_oxide_devices(NETLIST, [("xpfd", "pfd", ["a", "0"])])


def test_stress_picks_the_worst_in_either_order():
    print("stress: the larger of two devices' stresses, listed both ways round")
    time = np.linspace(0, 1e-9, 11)
    columns = {"d1": np.full(11, 1.25), "g1": np.zeros(11), "d2": np.full(11, 1.1), "g2": np.zeros(11)}
    columns["d2"][5] = 1.4
    for order in (["xpump.a", "xpump.b"], ["xpump.b", "xpump.a"]):
        nets = {"xpump.a": ["d1", "g1", "0", "0"], "xpump.b": ["d2", "g2", "0", "0"]}
        session = measure()
        session._record_stress(wave(time, **columns), {name: nets[name] for name in order}, "run")
        assert session.stresses["pump"].volts == pytest.approx(1.4)
        assert session.stresses["pump"].device == "xpump.b"
        assert session.stresses["pfd"].volts == 0.0


def test_stress_refuses_a_missing_node():
    print("stress: a device node that the run did not save is refused")
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(WaveformError):
        measure()._record_stress(wave(time, d1=np.ones(11)), {"xpump.a": ["d1", "g9", "0", "0"]}, "run")


# inputs of the runs
def test_pwl_and_code_inputs_are_checked():
    print("inputs: falling PWL times and codes outside 0..63 are refused")
    assert pm.steps(0.0, [(1e-9, 1.2), (2e-9, 1.2), (3e-9, 0.0)], 1e-11) == [
        (0.0, 0.0), (1e-9, 0.0), (1e-9 + 1e-11, 1.2), (3e-9, 1.2), (3e-9 + 1e-11, 0.0)]
    with pytest.raises(pm.MeasureError):
        pm.pwl([(0, 0), (2e-9, 1), (1e-9, 0)])
    assert pm.bits(26) == [0, 1, 0, 1, 1, 0]
    with pytest.raises(pm.MeasureError):
        pm.bits(64)


def test_mismatch_header_and_missing_environment(tmp_path, monkeypatch):
    print("header: mismatch sections and seed are read, and a run outside signoff is refused")
    plain = tmp_path / "plain.spice"
    plain.write_text(".lib /kit/cornerMOSlv.lib mos_tt\n.option seed=1\n")
    drawn = tmp_path / "drawn.spice"
    drawn.write_text(".lib /kit/cornerMOSlv.lib mos_tt_mismatch\n.lib /kit/cornerRES.lib res_typ_mismatch\n"
                     ".option seed=20003\n")
    assert pm.mismatch_in_header(plain) == ""
    assert pm.mismatch_in_header(drawn) == "mos_tt_mismatch, res_typ_mismatch with seed 20003"
    with pytest.raises(OSError):
        pm.mismatch_in_header(tmp_path / "absent.spice")
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(pm.MeasureError, match="not run under signoff"):
        pm.Corner.from_environment()


def test_time_mean_refuses_a_window_outside_the_run():
    print("mean: a window past the end of the run is refused")
    time = np.linspace(0, 1e-6, 11)
    assert pm._time_mean(time, 2 * np.ones(11), 0.1e-6, 0.5e-6) == pytest.approx(2.0)
    with pytest.raises(pm.MeasureError, match="outside"):
        pm._time_mean(time, np.ones(11), 0.9e-6, 1.1e-6)


# spill of a lone cycle into the quiet periods after it
def spilled_cycle(tail_current=200e-6, offset_current=60e-6):
    """A cycle whose current runs on 1.0 ns after its up pulse, 0.6 ns past its window, then two quiet periods."""
    time = np.linspace(0, 4 * PERIOD, 12801)
    up_start, up_width = 1.2e-9, 1.6e-9
    current = np.where((time >= up_start) & (time < up_start + up_width + 1.0e-9), tail_current, 0.0)
    current = current - offset_current
    edge = 1.0e-9
    ref = pulse(time, edge, PERIOD / 2)
    div = pulse(time, edge + 0.2e-9, PERIOD / 2)
    up = pulse(time, up_start, up_width)
    dn = pulse(time, edge + 0.2e-9, 0.3e-9)
    return wave(time, ref=ref, div=div, up=up, dn=dn, charge_current=current)


def test_spill_adds_the_tail_of_a_lone_cycle():
    print("spill: 200 uA for 2.6 ns from 1.2 ns, 60 uA of offset, window ending at 3.2 ns")
    cycle_wave = spilled_cycle()
    window = (0.0, PERIOD)
    found = measure()._cycle(cycle_wave, window, 0.2e-9)
    assert found.charge == pytest.approx(200e-6 * 2.0e-9 - 60e-6 * PERIOD, rel=2e-3)
    fixed = pm.with_spill(cycle_wave, found, [(PERIOD, 2 * PERIOD), (2 * PERIOD, 3 * PERIOD)])
    assert fixed.charge == pytest.approx(200e-6 * 2.6e-9 - 60e-6 * PERIOD, rel=2e-3)
    doubled = pm.with_spill(spilled_cycle(tail_current=400e-6), found,
                            [(PERIOD, 2 * PERIOD), (2 * PERIOD, 3 * PERIOD)])
    assert doubled.charge - found.charge == pytest.approx(2 * (fixed.charge - found.charge), rel=2e-3)


def test_spill_refuses_wrong_quiet_periods():
    print("spill: one quiet period, a short one and one past the run are refused")
    cycle_wave = spilled_cycle()
    found = measure()._cycle(cycle_wave, (0.0, PERIOD), 0.2e-9)
    with pytest.raises(pm.MeasureError, match="two quiet periods"):
        pm.with_spill(cycle_wave, found, [(PERIOD, 2 * PERIOD)])
    with pytest.raises(pm.MeasureError, match="not one reference period"):
        pm.with_spill(cycle_wave, found, [(PERIOD, 1.5 * PERIOD), (2 * PERIOD, 3 * PERIOD)])
    with pytest.raises(pm.MeasureError, match="outside the run"):
        pm.with_spill(cycle_wave, found, [(3 * PERIOD, 4 * PERIOD), (4 * PERIOD, 5 * PERIOD)])


# forced time points of the static runs
def test_marks_follow_each_input_change():
    print("marks: every mark after a change at 250 ns, 5 ps apart at first, and two changes 1 us apart")
    points = pm.marks([250e-9])
    times = np.array([point[0] for point in points[1:]])
    assert len(times) == len(pm.MARKS_S)
    assert times[0] == pytest.approx(250e-9)
    assert times[1] - times[0] == pytest.approx(5e-12, rel=1e-3)
    assert times[-1] < 250e-9 + 0.6e-9
    assert {point[1] for point in points[1:]} == {0.0, 1e-3}
    both = pm.marks([1250e-9, 250e-9])
    assert len(both) == 2 * len(pm.MARKS_S) + 1
    assert all(later[0] > earlier[0] for earlier, later in zip(both, both[1:]))
    pm.pwl(both)


def test_marks_merge_changes_closer_than_the_marks():
    print("marks: a second change 0.1 ns after the first adds no point that goes back in time")
    points = pm.marks([250e-9, 250.1e-9])
    assert all(later[0] > earlier[0] for earlier, later in zip(points, points[1:]))
    assert len(points) < 2 * len(pm.MARKS_S) + 1
    assert pm.marks([]) == [(0.0, 0.0)]


# window of a cycle against its divider delays
def test_window_lead_follows_late_edges():
    print("window: 1.15 ns ahead for early and lock delays, 0.45 ns less for a 1.2 ns delay, either order")
    assert pm.window_lead([-1.0e-9]) == pytest.approx(1.15e-9)
    assert pm.window_lead([0.54e-9, 0.66e-9]) == pytest.approx(1.15e-9)
    assert pm.window_lead([1.2e-9, 1.0e-9]) == pytest.approx(0.70e-9)
    assert pm.window_lead([1.0e-9, 1.2e-9]) == pytest.approx(0.70e-9)
    assert pm.window_lead([1.6e-9]) == pytest.approx(0.30e-9)


def test_window_lead_refuses_delays_that_do_not_fit():
    print("window: -1.0 and +1.2 ns in one block are refused")
    with pytest.raises(pm.MeasureError, match="do not fit"):
        pm.window_lead([-1.0e-9, 1.2e-9])


# hold before each block of a pulsed run
def test_hold_is_long_wherever_the_level_moves():
    print("hold: full preset for the first block and each new vctrl, short hold at the same level")
    blocks = [dict(vctrl=0.963), dict(vctrl=0.963), dict(vctrl=1.368), dict(vctrl=1.368), dict(vctrl=0.963)]
    short = pm.CURVE_PRESET_S
    assert pm.hold_times(blocks, short) == [pm.PRESET_S, short, pm.PRESET_S, short, pm.PRESET_S]
    assert pm.hold_times(list(reversed(blocks)), short) == [pm.PRESET_S, pm.PRESET_S, short, pm.PRESET_S, short]
    assert pm.hold_times([dict(vctrl=1.25), dict(vctrl=1.2505)], short) == [pm.PRESET_S, short]
    assert pm.hold_times([dict(vctrl=1.25), dict(vctrl=1.252)], short) == [pm.PRESET_S, pm.PRESET_S]


def test_hold_refuses_a_block_without_a_level():
    print("hold: a block with no vctrl is refused")
    with pytest.raises(pm.MeasureError, match="no vctrl"):
        pm.hold_times([dict(vctrl=1.25), dict(code=33)], pm.CURVE_PRESET_S)


# simulator runs and their own CPU
BUSY = "import time\nend = time.process_time() + {seconds}\nwhile time.process_time() < end:\n    pass\n"


def test_run_counts_its_own_child_alone(tmp_path):
    print("run: a child busy 0.3 s after a 1 s sleep, while another busy 0.5 s ends beside it in a thread")
    script = "import time\ntime.sleep(1.0)\n" + BUSY.format(seconds=0.3) + "print('done')\nraise SystemExit(3)\n"
    beside = threading.Thread(target=subprocess.run, args=([sys.executable, "-c", BUSY.format(seconds=0.5)],))
    beside.start()
    code, cpu, log = pm.run_counted([sys.executable, "-c", script], tmp_path, tmp_path / "run.log")
    beside.join()
    assert code == 3
    assert 0.25 < cpu < 0.6
    assert "done" in log and (tmp_path / "run.log").read_text() == log


def test_run_refuses_a_child_past_its_time(tmp_path):
    print("run: a child that sleeps past its time-out is stopped and refused")
    with pytest.raises(pm.MeasureError, match="ran past"):
        pm.run_counted(["sleep", "5"], tmp_path, tmp_path / "run.log", timeout=0.3)


# oscillator runs
class FakeSupplies:
    vdd, vcc = VDD, 2.5


def tune_steps(lines):
    body = next(line for line in lines if line.startswith("vtune_src"))
    numbers = [float(value) for value in re.findall(pm.NUMBER, body.split("pwl(")[1])]
    points = list(zip(numbers[::2], numbers[1::2]))
    return [(earlier[0], later[1]) for earlier, later in zip(points, points[1:]) if later[1] != earlier[1]]


def test_oscillator_steps_at_start_when_its_first_level_is_not_counted():
    print("oscillator: vmid to 0.9375 V, stepping after the count or at the start")
    oscillator = pm.OscillatorMeasure.__new__(pm.OscillatorMeasure)
    oscillator.corner = FakeSupplies()
    counted, stop = oscillator._circuit(4, [1.25, 0.9375], 1.6e-9)
    assert tune_steps(counted) == [(pytest.approx(2.2e-9), 0.9375)]
    assert stop == pytest.approx(2.2e-9 + pm.OSCILLATOR_SETTLE_S + pm.OSCILLATOR_COUNT_S)
    skipped, stop = oscillator._circuit(4, [1.25, 0.9375], 1.6e-9, first_counted=False)
    assert tune_steps(skipped) == [(pytest.approx(1.6e-9), 0.9375)]
    assert stop == pytest.approx(1.6e-9 + pm.OSCILLATOR_SETTLE_S + pm.OSCILLATOR_COUNT_S)


def test_oscillator_refuses_a_lone_uncounted_level():
    print("oscillator: one level that is not counted is refused")
    oscillator = pm.OscillatorMeasure.__new__(pm.OscillatorMeasure)
    oscillator.corner = FakeSupplies()
    oscillator.cache = {}
    with pytest.raises(pm.MeasureError, match="second one"):
        oscillator.frequencies(4, [1.25], first_counted=False)


class SlopedOscillator:
    """Bands 136 MHz apart at vmid, 260 MHz/V below vmid and 140 MHz/V above, with every run recorded."""

    def __init__(self):
        self.runs = []

    @staticmethod
    def hertz(band, volt):
        vmid = 1.25
        return 8.06e9 + (band - 3) * 136e6 + (volt - vmid) * (260e6 if volt < vmid else 140e6)

    def __call__(self, band, volts, start=pm.OSCILLATOR_START_S, first_counted=True):
        self.runs.append((band, tuple(volts), first_counted))
        counted = volts if first_counted else volts[1:]
        return [self.hertz(band, volt) for volt in counted], [pm.VtuneLoad(0.3e-12, 1.5e-3)] * (len(volts) - 1)


@pytest.mark.parametrize("offset, band, tap, gain", [
    (62e6, 5, 0.9375, 260e6),  # nearer band 4 at vmid, but band 5 needs 0.28 V against 0.44 V
    (40e6, 4, 1.5625, 140e6),
])
def test_channel_keeps_the_band_nearer_in_voltage(offset, band, tap, gain):
    print(f"oscillator: {offset / 1e6:.0f} MHz above band 4 keeps band {band}, gain toward {tap} V")
    oscillator = pm.OscillatorMeasure.__new__(pm.OscillatorMeasure)
    oscillator.corner = pm.Corner("tt", VDD, 2.5, 27.0, "", "", "")
    oscillator.frequencies = SlopedOscillator()
    channel = oscillator.channel(SlopedOscillator.hertz(4, 1.25) + offset)
    assert (channel.band, channel.tap) == (band, pytest.approx(tap))
    assert channel.gain == pytest.approx(gain, rel=1e-9)

    # the search asks for the lower band at vhi and the upper band at vlo, and the gain run is one of them
    taps = {run for run in oscillator.frequencies.runs if not run[2]}
    assert taps == {(4, (1.25, 1.5625), False), (5, (1.25, 0.9375), False)}


# lock offset from a pulsed run
def fake_lock_runs(session, zeros, slope=0.33e-3):
    """Give session a pulsed run whose cycles carry slope times the phase less the block's zero (keyed by
    code), and log the delays of each run's blocks."""
    asked = []

    def pulsed(name, blocks, vtune_load, preset=pm.PRESET_S):
        asked.append([list(block["delays"]) for block in blocks])
        results, windows, begin = [], [], 1e-9
        for block in blocks:
            zero = zeros[block["code"]]
            results.append([pm.Cycle(delay, slope * (delay - zero), delay + 0.4e-9, 0.4e-9)
                            for delay in block["delays"]])
            windows.append([(begin + index * PERIOD, begin + (index + 1) * PERIOD)
                            for index in range(len(block["delays"]))])
            begin = windows[-1][-1][1] + 5e-9
        time = np.linspace(0, begin, 40001)
        vtune = 1.0 + 3e-3 * np.cos(2 * np.pi * pm.REFERENCE_HZ * time)
        return results, wave(time, vtune=vtune), windows

    session.pulsed = pulsed
    return asked


def test_lock_offset_without_currents_guesses_the_nominal_ratio():
    print("lock: a zero at 0.64 ns found from the 3/16 guess, with no terms")
    session = measure()
    asked = fake_lock_runs(session, {36: 0.64e-9})
    found = session.lock_offset(36, 0.95, None)
    centre = 3 / 16 * PERIOD + pm.INJECTION_GUESS_S
    assert asked == [[[centre - pm.SPAN_S] * pm.LOCK_CYCLES_BELOW + [centre + pm.SPAN_S] * pm.LOCK_CYCLES_ABOVE]]
    assert found.offset == pytest.approx(0.64e-9, abs=1e-14)
    assert found.slope == pytest.approx(0.33e-3)
    assert found.ripple == pytest.approx(3e-3, rel=0.02)
    assert found.ratio_period is None and found.up is None


def test_lock_offset_takes_a_far_zero_again_and_refuses_one_that_stays_far():
    print("lock: a zero at 1.0 ns is taken again around its estimate; a falling charge is refused")
    session = measure()
    asked = fake_lock_runs(session, {36: 1.0e-9})
    found = session.lock_offset(36, 0.95, None)
    assert len(asked) == 2 and asked[1][0][0] == pytest.approx(1.0e-9 - pm.SPAN_S)
    assert found.offset == pytest.approx(1.0e-9, abs=1e-14)
    fake_lock_runs(session, {36: 0.64e-9}, slope=-0.33e-3)
    with pytest.raises(pm.MeasureError, match="does not rise"):
        session.lock_offset(36, 0.95, None)


def test_lock_offsets_share_a_run_and_take_again_only_the_far_one():
    print("lock: three points in one run, zeros 0.60, 0.95 and 0.66 ns; only the second is run again")
    session = measure()
    asked = fake_lock_runs(session, {35: 0.60e-9, 36: 0.95e-9, 37: 0.66e-9})
    points = [dict(code=35, vctrl=1.37), dict(code=36, vctrl=0.95), dict(code=37, vctrl=1.19)]
    found = session.lock_offsets(points, None)
    assert [len(run) for run in asked] == [3, 1]
    assert [lock.offset for lock in found] == [pytest.approx(zero, abs=1e-14) for zero in (0.60e-9, 0.95e-9, 0.66e-9)]
    assert [lock.code for lock in found] == [35, 36, 37] and found[2].vctrl == 1.19
    with pytest.raises(pm.MeasureError, match="at least one point"):
        session.lock_offsets([], None)


# charge curve in periodic steady state
def settling(count, settled, first, rate=0.5):
    """Charges of a block that start first away from settled and close the gap by rate each cycle."""
    return settled + first * rate ** np.arange(count)


def test_settled_mean_of_a_settling_block():
    charges = settling(pm.CURVE_CYCLES, 100e-15, 40e-15)
    six, ten = pm.settled(charges, 6), pm.settled(charges, 10)
    print(f"settling block: cycles 3 to 6 {six * 1e15:.3f} fC, 7 to 10 {ten * 1e15:.3f} fC")
    assert six == pytest.approx(100e-15 + 40e-15 * (2 ** -2 + 2 ** -3 + 2 ** -4 + 2 ** -5) / 4, rel=1e-12)
    assert ten == pytest.approx(100e-15 + 40e-15 * (2 ** -6 + 2 ** -7 + 2 ** -8 + 2 ** -9) / 4, rel=1e-12)
    assert abs(ten - 100e-15) < 0.5e-15 < abs(six - 100e-15)


def test_settled_takes_each_phase_of_a_pair():
    # Odd cycles settle to 100 fC and even ones to -80 fC.
    charges = np.where(np.arange(pm.CURVE_CYCLES) % 2 == 0, settling(pm.CURVE_CYCLES, 100e-15, 40e-15),
                       settling(pm.CURVE_CYCLES, -80e-15, -20e-15))
    first, second = pm.settled(charges, 10, period=2, phase=0), pm.settled(charges, 10, period=2, phase=1)
    print(f"pair: first phase {first * 1e15:.3f} fC, second {second * 1e15:.3f} fC")
    assert first == pytest.approx(100e-15 + 40e-15 * (2 ** -6 + 2 ** -8) / 2, rel=1e-12)
    assert second == pytest.approx(-80e-15 - 20e-15 * (2 ** -7 + 2 ** -9) / 2, rel=1e-12)
    with pytest.raises(pm.MeasureError):
        pm.settled(charges, 10, span=3, period=2)


def test_settled_takes_the_last_cycles_in_either_order():
    charges = settling(pm.CURVE_CYCLES, 100e-15, 40e-15)
    forward, backward = pm.settled(charges, 10), pm.settled(charges[::-1], 10)
    print(f"settling block forward {forward * 1e15:.3f} fC, reversed {backward * 1e15:.3f} fC")
    assert forward == pytest.approx(100e-15, abs=0.5e-15)
    assert backward == pytest.approx(100e-15 + 40e-15 * (1 + 0.5 + 0.25 + 0.125) / 4, rel=1e-12)


@pytest.mark.parametrize("charges, count", [(np.zeros(8), 10), (np.zeros(10), 2), ([1e-15, np.nan] * 5, 10),
                                            (np.zeros((2, 5)), 10), ("garbled", 10)])
def test_settled_refuses_too_few_or_garbled_cycles(charges, count):
    print(f"settled mean up to cycle {count} of {charges!r}")
    with pytest.raises((pm.MeasureError, ValueError)):
        pm.settled(charges, count)


def fake_steady_run(session, settled, first=40e-15, walk=0.02):
    """Give session a pulsed run whose cycles settle to settled(phase) and whose vctrl walks by walk."""
    asked = []

    def pulsed(name, blocks, vtune_load, preset=pm.PRESET_S, stress=True):
        asked.append((blocks, preset))
        results, windows, begin = [], [], 1e-9
        for block in blocks:
            count = len(block["delays"])
            charges = [settled(delay) + first * 0.5 ** index for index, delay in enumerate(block["delays"])]
            results.append([pm.Cycle(delay, charge, delay + 0.4e-9, 0.4e-9)
                            for delay, charge in zip(block["delays"], charges)])
            windows.append([(begin + index * PERIOD, begin + (index + 1) * PERIOD) for index in range(count)])
            begin = windows[-1][-1][1] + 5e-9
        time = np.linspace(0, begin, 20001)
        vctrl = 1.0 + walk * np.sin(2 * np.pi * time / begin)
        return results, wave(time, vctrl=vctrl), windows

    session.pulsed = pulsed
    return asked


def test_steady_points_take_ten_cycles_and_both_counts():
    session = measure()
    asked = fake_steady_run(session, lambda phase: 350e-6 * (phase - 0.65e-9))
    points = [dict(code=34, vctrl=1.0, offset=True, phases=(0.65e-9,)),
              dict(code=34, vctrl=1.0, offset=True, phases=(0.4e-9, 0.9e-9))]
    found = session.steady("charge_34", points, None)
    blocks, preset = asked[0]
    print(f"{len(blocks)} blocks of {len(blocks[0]['delays'])} cycles, held {preset * 1e9:.0f} ns; "
          f"{[[each['charge'] for each in point] for point in found]}")
    assert preset == pm.CURVE_HOLD_S and all(len(block["delays"]) == pm.CURVE_CYCLES for block in blocks)
    assert all(block["tail"] for block in blocks)
    assert blocks[1]["delays"][:4] == [0.4e-9, 0.9e-9, 0.4e-9, 0.9e-9]
    assert [len(point) for point in found] == [1, 2]
    for point, results in zip(points, found):
        for phase, result in zip(point["phases"], results):
            settled = 350e-6 * (phase - 0.65e-9)
            assert result["charge"][10] == pytest.approx(settled, abs=1e-15)
            assert result["charge"][6] - settled > 1e-15
            assert result["phase"] == pytest.approx(phase)
            assert 0.0 < result["walk"] <= 0.02 + 1e-12


@pytest.mark.parametrize("points", [[], [dict(code=34, vctrl=1.0, offset=True, phases=(0.4e-9, 0.6e-9, 0.9e-9))]])
def test_steady_refuses_no_points_or_three_phases(points):
    print(f"steady-state run with {points}")
    session = measure()
    fake_steady_run(session, lambda phase: 0.0)
    with pytest.raises(pm.MeasureError):
        session.steady("charge_34", points, None)


# blind time after hold

def blind_wave(events):
    """hold, div, up and dn for release events of (delay, dn_after_div or None, up_after_div or None)."""
    time = np.arange(0, 8e-9 * len(events) + 1e-9, 2e-12)
    hold = np.full_like(time, VDD)
    div = up = dn = np.zeros_like(time)
    for index, (delay, dn_at, up_at) in enumerate(events):
        release = 1e-9 + index * 8e-9
        hold = hold - pulse(time, release - 10e-12, 4e-9)
        div = div + pulse(time, release + delay - 10e-12, 1e-9)
        if dn_at is not None:
            dn = dn + pulse(time, release + delay + dn_at, 0.5e-9)
        if up_at is not None:
            up = up + pulse(time, release + delay + up_at, 0.5e-9)
    return wave(time, pfd_hold=hold, div=div, up=up, dn=dn), [1e-9 + index * 8e-9 for index in range(len(events))]


def test_blind_time_lies_between_the_latest_miss_and_the_earliest_edge():
    print("edges at 0.2 to 0.5 ns, the first two missed: blind time 0.35 ns")
    assert pm.blind_from([0.2e-9, 0.3e-9, 0.4e-9, 0.5e-9], [False, False, True, True]) == pytest.approx(0.35e-9)
    assert pm.blind_from([0.2e-9, 0.3e-9, 0.4e-9, 0.5e-9], [False, True, True, True]) == pytest.approx(0.25e-9)


def test_no_edge_missed_gives_the_earliest_delay():
    print("every edge registered: the blind time is taken as the earliest delay")
    assert pm.blind_from([0.2e-9, 0.3e-9], [True, True]) == pytest.approx(0.2e-9)


@pytest.mark.parametrize("delays, registered", [
    ([0.2e-9, 0.3e-9, 0.4e-9], [False, False, False]),
    ([0.2e-9, 0.3e-9, 0.4e-9], [False, True, False]),
    ([0.2e-9, 0.4e-9, 0.3e-9], [False, True, True]),
    ([0.2e-9, 0.3e-9], [False]),
    ([0.2e-9], [True]),
    ([0.2e-9, float("nan")], [False, True]),
])
def test_blind_time_refuses_what_it_cannot_read(delays, registered):
    print(f"delays {delays}, registered {registered}")
    with pytest.raises(pm.MeasureError):
        pm.blind_from(delays, registered)


def test_edges_read_at_the_pins_in_both_orders():
    # dn before up registers the divider edge; up first, with dn after it, or up alone misses it
    print("three releases: dn first, up first, up alone")
    data, events = blind_wave([(0.35e-9, 40e-12, 1.0e-9), (0.25e-9, 1.1e-9, 1.0e-9), (0.3e-9, None, 1.0e-9)])
    found = pm.registered_edges(data, events, 4e-9, VDD / 2)
    print(found)
    assert [registered for _, registered in found] == [True, False, False]
    assert [delay for delay, _ in found] == pytest.approx([0.35e-9, 0.25e-9, 0.3e-9], abs=5e-12)


def test_edges_refuse_a_missing_release_or_column():
    print("a release with hold left high, then a wave without dn")
    data, events = blind_wave([(0.35e-9, 40e-12, 1.0e-9)])
    with pytest.raises(pm.MeasureError):
        pm.registered_edges(data, [event + 4.5e-9 for event in events], 3e-9, VDD / 2)
    time = data.time
    short = wave(time, pfd_hold=data.column("pfd_hold"), div=data.column("div"), up=data.column("up"))
    with pytest.raises(WaveformError):
        pm.registered_edges(short, events, 4e-9, VDD / 2)
