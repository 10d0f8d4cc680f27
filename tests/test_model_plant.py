"""Plant figures of the loop model"""

import json
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.filter import Network  # noqa: E402
from model.plant import Plant, PlantError, Pump  # noqa: E402
from tools import pumpmeasure as pm  # noqa: E402

REFERENCE_HZ = 312.5e6


def standin_pump(code=30, reset_s=150e-12, up=12.5e-6, dn=12.5e-6, offset=12.5e-6 * 3 / 16):
    """Pump of ideal units whose charge curves are exactly the pulse model's."""
    volts = np.array([0.6, 1.25, 1.9])
    phase = np.linspace(-1.2e-9, 1.6e-9, 57)
    late, early = np.maximum(phase, 0), np.maximum(-phase, 0)
    pulses = code * (up * (late + reset_s) - dn * (early + reset_s))
    return Pump(volts, np.full(3, up), np.full(3, dn), np.full(3, offset), reset_s, code, 1.25, phase,
                pulses - code * offset / REFERENCE_HZ, pulses)


def standin_plant(network=None, pump=None, gain=200e6, hold_leak=-2e-12, standby_leak=-1e-9):
    """A plant of round figures for the model's own tests, never for a bench."""
    volts = [0.6, 0.95, 1.25, 1.55, 1.9]
    bands = {}
    for band in range(8):
        centre = 7.65e9 + band * 0.136e9
        bands[band] = [volts, [centre + gain * (v - 1.25) - 10e6 * (v - 1.25) ** 2 for v in volts]]
    if network is None:
        network = Network(7.3e3, 27e-12, 0.95e-12, 11.5e3, 0.36e-12, 18.6e3, 0.043e-12)
    return Plant("tt", 2.5, (0.95, 1.25, 1.55), 7.5e3, bands, network, pump or standin_pump(), hold_leak, 0.0,
                 standby_leak, 0.6e-9, 13, REFERENCE_HZ, {"all": "stand-in of round figures"})


def test_round_trip(tmp_path):
    print("writing and reading a stand-in plant")
    plant = standin_plant()
    path = tmp_path / "plant.json"
    plant.to_json(path, comment="stand-in")
    again = Plant.from_json(path)
    assert again.network == plant.network
    assert again.bands[3][1][2] == pytest.approx(plant.bands[3][1][2], rel=1e-6, abs=0)
    assert np.allclose(again.pump.charge_on_c, plant.pump.charge_on_c)


@pytest.mark.parametrize("field", ["network", "pump", "bands", "first_edge_s", "hold_leak_a"])
def test_missing_field_refused(tmp_path, field):
    print(f"plant without {field}")
    data = standin_plant().to_dict()
    del data[field]
    path = tmp_path / "plant.json"
    path.write_text(json.dumps(data))
    with pytest.raises(PlantError):
        Plant.from_json(path)


@pytest.mark.parametrize("change", [
    ("vcc", "2.5 V"), ("tap_ohm", -1.0), ("start_count", 20), ("first_edge_s", float("nan")),
])
def test_garbled_field_refused(change):
    name, value = change
    print(f"plant with {name} = {value!r}")
    data = standin_plant().to_dict()
    data[name] = value
    with pytest.raises(PlantError):
        Plant.from_dict(data)


def test_garbled_curves_refused(tmp_path):
    print("falling tuning curve, short charge curve, unreadable file")
    data = standin_plant().to_dict()
    data["bands"]["3"][1] = data["bands"]["3"][1][::-1]
    with pytest.raises(PlantError):
        Plant.from_dict(data)
    data = standin_plant().to_dict()
    data["pump"]["charge_on_c"] = data["pump"]["charge_on_c"][:-1]
    with pytest.raises(PlantError):
        Plant.from_dict(data)
    path = tmp_path / "plant.json"
    path.write_text("{ not json")
    with pytest.raises(PlantError):
        Plant.from_json(path)
    with pytest.raises(PlantError):
        Plant.from_json(tmp_path / "absent.json")


def test_lock_phase_of_the_curve():
    # The offset sink takes 3/16 of a unit for a whole cycle, so the up pulse must outlast the reset by
    # 3/16 of 3.2 ns: 0.6 ns.
    print("lock phase of a stand-in curve")
    pump = standin_pump()
    assert pump.lock_phase_s(offset_en=True) == pytest.approx(0.6e-9, rel=1e-3, abs=0)
    assert abs(pump.lock_phase_s(offset_en=False)) < 1e-12


def test_curve_with_the_offset_off_keeps_its_own_phases(tmp_path):
    # The curve with the offset off, on a grid of its own, is read on that grid and survives the JSON file.
    base = standin_pump()
    off_phase = np.array([-0.5e-9, -0.2e-9, 0.0, 0.2e-9, 0.5e-9])
    off = base.charge(off_phase, base.charge_code, False) + 1e-15
    pump = Pump(base.volts, base.unit_up_a, base.unit_dn_a, base.unit_offset_a, base.reset_s, base.charge_code,
                base.charge_vctrl, base.charge_phase_s, base.charge_on_c, off, off_phase)
    print(f"offset off on {off_phase.size} phases, lock {pump.lock_phase_s(offset_en=False) * 1e12:.2f} ps")
    assert np.allclose(pump.charge(off_phase, base.charge_code, False), off, rtol=0, atol=1e-20)
    assert pump.lock_phase_s(offset_en=False) < 0
    assert np.allclose(pump.charge(base.charge_phase_s, base.charge_code, True), base.charge_on_c, rtol=0, atol=1e-20)
    data = vars(pump).copy()
    data = {key: (value.tolist() if isinstance(value, np.ndarray) else value) for key, value in data.items()
            if not key.startswith("_")}
    again = Pump(**json.loads(json.dumps(data)))
    assert np.array_equal(again.charge_off_phase_s, off_phase)
    with pytest.raises(PlantError):
        Pump(base.volts, base.unit_up_a, base.unit_dn_a, base.unit_offset_a, base.reset_s, base.charge_code,
             base.charge_vctrl, base.charge_phase_s, base.charge_on_c, off[:-1], off_phase)


def fake_figures(code=24, reset_s=150e-12, leak_code=None):
    """Pump figures in the shape tools/pumpmeasure.py returns them."""
    from types import SimpleNamespace
    pump = standin_pump(code=code, reset_s=reset_s)
    volts = np.array([0.6, 1.25, 1.9])
    currents = SimpleNamespace(code=code, vctrl_v=volts, up_a=np.full(3, 12.5e-6 * code),
                               dn_a=np.full(3, 12.5e-6 * code), offset_a=np.full(3, 12.5e-6 * 3 / 16 * code), run="")
    curves = SimpleNamespace(code=code, phase_s=pump.charge_phase_s, on_c=pump.charge_on_c, off_c=pump.charge_off_c,
                             vctrl_v=1.25, reset_s=reset_s, run="")
    leakage = SimpleNamespace(code=code if leak_code is None else leak_code, vctrl_v=volts,
                              current_a=np.array([-3e-12, -1e-12, 2e-12]), worst_a=-3e-12, run="")
    return currents, curves, leakage


def test_pump_figures_from_the_pump_tools():
    from tools.plantmeasure import pump_from
    print("pump figures taken over from the pump tools' objects")
    pump, leak = pump_from(*fake_figures(), 24)
    assert pump.unit_up_a[1] == pytest.approx(12.5e-6, rel=1e-6, abs=0)
    assert pump.reset_s == pytest.approx(150e-12, rel=1e-6, abs=0)
    assert pump.lock_phase_s() == pytest.approx(0.6e-9, rel=1e-3, abs=0)
    assert leak(1.25) == pytest.approx(-1e-12, rel=1e-6, abs=0) and leak(1.575) == pytest.approx(0.5e-12, rel=1e-6, abs=0)


def test_pump_figures_refused_when_garbled():
    from tools.plantmeasure import BlockError, pump_from
    print("figures of another code, a negative reset pulse, a shuffled curve")
    with pytest.raises(BlockError):
        pump_from(*fake_figures(code=24), 30)
    with pytest.raises(BlockError):
        pump_from(*fake_figures(leak_code=26), 24)
    with pytest.raises(PlantError):
        pump_from(*fake_figures(reset_s=-1e-12), 24)
    currents, curves, leakage = fake_figures()
    curves.phase_s = curves.phase_s[::-1]
    with pytest.raises(PlantError):
        pump_from(currents, curves, leakage, 24)


def test_charge_curve_between_and_beyond_the_points():
    # A straight curve stays straight between its points and beyond them, and scales with the code.
    print("charge of a straight curve at and off its points, at two codes")
    pump = standin_pump(code=30)
    late = np.array([0.3e-9, 0.63e-9, 2.5e-9])
    # equal up and dn, so the reset pulse nets out
    expected = 30 * 12.5e-6 * late - 30 * 12.5e-6 * 3 / 16 / REFERENCE_HZ
    assert np.allclose(pump.charge(late, 30), expected, rtol=1e-9, atol=1e-20)
    assert np.allclose(pump.charge(late, 15), expected / 2, rtol=1e-9, atol=1e-20)
    early = np.array([-2e-9])
    assert pump.charge(early, 30, offset_en=False)[0] == pytest.approx(-30 * 12.5e-6 * 2e-9, rel=1e-6, abs=0)


def test_pump_mapped_to_another_control_voltage():
    # At the other voltage the up pulse delivers 80% of its charge and the offset sink 10% more: two points
    # about the lock are enough to carry the whole curve over.
    from tools.plantmeasure import BlockError, mapped
    print("charge curve carried to another vctrl through two points")
    base = standin_pump(code=30)
    base.unit_offset_a = np.array([12.5e-6, 12.5e-6, 1.1 * 12.5e-6]) * 3 / 16
    phase = base.charge_phase_s
    late, early = np.maximum(phase, 0), np.maximum(-phase, 0)
    pulses = 30 * 12.5e-6 * (late + 150e-12) - 30 * 12.5e-6 * (early + 150e-12)
    offset = 1.1 * 30 * 12.5e-6 * 3 / 16 / REFERENCE_HZ
    target = 0.8 * pulses - offset
    points = np.array([0.45e-9, 0.85e-9])
    there = mapped(base, 30, 1.9, points, np.interp(points, phase, target))
    inside = (phase > -0.05e-9)
    assert np.allclose(there.charge(phase[inside], 30, True), target[inside], rtol=0, atol=1e-18)
    assert np.allclose(there.charge(phase[inside], 30, False), target[inside] + offset, rtol=0, atol=1e-18)
    assert there.lock_phase_s() == pytest.approx(1.1 * 0.6e-9 / 0.8, rel=1e-3, abs=0)
    with pytest.raises(BlockError):
        mapped(base, 30, 1.9, points[::-1], np.interp(points, phase, target))


def fake_pump_tool(gain_at):
    """A stand-in of tools/pumpmeasure.py whose pulsed run gives the pulse model scaled by gain_at(vctrl)."""
    from types import SimpleNamespace

    class MeasureError(RuntimeError):
        pass

    code = 24
    reset_s = 150e-12
    currents, _, leakage = fake_figures(code=code, reset_s=reset_s)
    unit = 12.5e-6 * code

    def charge(phase, vctrl, offset):
        late, early = max(phase, 0.0), max(-phase, 0.0)
        pulses = gain_at(vctrl) * unit * (late + reset_s) - unit * (early + reset_s)
        return pulses - (unit * 3 / 16 / REFERENCE_HZ if offset else 0.0)

    class Session:
        folder = "fake"
        asked = []

        def steady(self, name, points, load):
            # The early count reads 5 fC high, so the early curve and the settled one differ.
            Session.asked.append(points)
            found = []
            for point in points:
                each = []
                for phase in point["phases"]:
                    settled = charge(phase, point["vctrl"], point["offset"])
                    each.append(dict(charge={6: settled + 5e-15, 10: settled}, walk=0.01, reset=reset_s,
                                     phase=phase))
                found.append(each)
            return found

    return SimpleNamespace(
        MeasureError=MeasureError, ChargeCurves=lambda *args: SimpleNamespace(
            code=args[0], phase_s=args[1], on_c=args[2], off_c=args[3], vctrl_v=args[4], reset_s=args[5], run=args[6],
            off_phase_s=args[7]),
        VtuneLoad=lambda farad, density: (farad, density), TYPICAL_CMIM_F_PER_UM2=1.5e-15, SETTLED_COUNTS=(6, 10),
        session_class=Session,
        _session=lambda corner, folder: Session(), currents=lambda corner, code, folder: currents,
        hold_leakage=lambda corner, code, folder: leakage), code


@pytest.mark.parametrize("order", [(0.95, 1.55), (1.55, 0.95)])
def test_one_pulsed_run_gives_every_lock_point(monkeypatch, order):
    # The up pulse delivers 70% of its charge at 0.95 V and 90% at 1.55 V. Each other lock point must get
    # its own curve back through its two points, whichever order they come in.
    from types import SimpleNamespace

    from tools import plantmeasure
    print(f"main curve at 1.25 V, others at {order} V")
    shares = {1.25: 0.8, 0.95: 0.7, 1.55: 0.9}
    tool, code = fake_pump_tool(lambda vctrl: shares[round(vctrl, 2)])
    monkeypatch.setattr(plantmeasure, "_tool", lambda name: tool)
    corner = SimpleNamespace(folder="unused")
    figures = plantmeasure.pump(corner, code, 1.25, 0.3e-12, list(order))
    unit, leak, others = figures.pump, figures.hold_leak, figures.mapped
    phase = np.array([0.3e-9, 0.6e-9, 0.9e-9])
    full = 12.5e-6 * code
    for vctrl, there in zip(order, others):
        expected = shares[vctrl] * full * (phase + 150e-12) - full * 150e-12 - full * 3 / 16 / REFERENCE_HZ
        assert np.allclose(there.charge(phase, code, True), expected, rtol=0, atol=1e-17)
    main = 0.8 * full * (phase + 150e-12) - full * 150e-12
    assert np.allclose(unit.charge(phase, code, False), main, rtol=0, atol=1e-17)
    assert np.allclose(figures.early.charge(phase, code, False), main + 5e-15, rtol=0, atol=1e-17)
    assert leak(1.25) == pytest.approx(-1e-12, rel=1e-6, abs=0)
    assert figures.walk_v == pytest.approx(0.01)


def test_curve_points_alternate_about_their_centres(monkeypatch):
    # Each curve's points cross its centre from one point to the next wherever both sides have points left.
    from types import SimpleNamespace

    from tools import plantmeasure
    tool, code = fake_pump_tool(lambda vctrl: 0.8)
    monkeypatch.setattr(plantmeasure, "_tool", lambda name: tool)
    tool.session_class.asked.clear()
    figures = plantmeasure.pump(SimpleNamespace(folder="unused"), code, 1.25, 0.3e-12, [0.95])
    points = tool.session_class.asked[0]
    for curve, grid in ((True, plantmeasure.CHARGE_PHASES_S), (False, plantmeasure.CHARGE_OFF_PHASES_S)):
        phases = np.array([point["phases"][0] for point in points if point["curve"] is curve])
        sides = phases >= plantmeasure.CURVE_CENTRES_S[curve]
        print(f"offset {'on' if curve else 'off'}: {np.round(phases * 1e9, 3)}")
        assert sorted(phases) == sorted(grid)
        assert np.count_nonzero(sides[1:] == sides[:-1]) <= abs(2 * int(np.count_nonzero(sides)) - sides.size)
        assert phases[0] == max(grid) and phases[1] == min(grid)
    assert [point["vctrl"] for point in points[-2:]] == [0.95, 0.95]
    assert np.array_equal(figures.pump.charge_off_phase_s, np.array(plantmeasure.CHARGE_OFF_PHASES_S))


def test_alternating_order_in_either_order():
    from tools import plantmeasure
    phases = [0.3e-9, 0.5e-9, 0.6e-9, 0.7e-9, 0.8e-9, 1.1e-9]
    print(f"order {plantmeasure.alternating(phases, 0.65e-9)}")
    assert plantmeasure.alternating(phases, 0.65e-9) == [1.1e-9, 0.3e-9, 0.8e-9, 0.5e-9, 0.7e-9, 0.6e-9]
    assert plantmeasure.alternating(phases[::-1], 0.65e-9) == plantmeasure.alternating(phases, 0.65e-9)


def test_one_pulsed_run_needs_a_late_phase(monkeypatch):
    from types import SimpleNamespace

    from tools import plantmeasure
    print("a charge curve with no phase above zero")
    tool, code = fake_pump_tool(lambda vctrl: 0.8)
    monkeypatch.setattr(plantmeasure, "_tool", lambda name: tool)
    monkeypatch.setattr(plantmeasure, "CHARGE_PHASES_S", [-1.0e-9, -0.5e-9, -0.2e-9])
    print("on curve phases all below zero")
    with pytest.raises(plantmeasure.BlockError):
        plantmeasure.pump(SimpleNamespace(folder="unused"), code, 1.25, 0.3e-12)


def probe_wave(latency_s, release_delay_s=0.3e-9, vdd=1.2, divider=True, kick_s=20e-12):
    """Probe waveform: ref_pfd from 0.2 ns, div_rst falling after the second reference edge, divide-by-2 at 4.1 GHz.

    The tank runs at 8.2 GHz from kick_s.
    """
    from types import SimpleNamespace
    time = np.arange(0, 10e-9, 1e-12)
    period = 1 / 312.5e6

    def square(edges, width):
        level = np.zeros_like(time)
        for edge in edges:
            level += 0.5 * (np.tanh((time - edge) / 10e-12) - np.tanh((time - edge - width) / 10e-12))
        return vdd * level

    references = 0.2e-9 + period * np.arange(4)
    release = references[1] + release_delay_s
    columns = {"v(ref_pfd)": square(references, period / 2),
               "v(div_rst)": vdd * 0.5 * (1 - np.tanh((time - release) / 10e-12)),
               "v(div_clk)": square([release + latency_s] if divider else [], 1e-9),
               "half": 0.3 * np.sin(2 * np.pi * 4.1e9 * time),
               "tank": 0.4 * np.sin(2 * np.pi * 8.2e9 * (time - kick_s))}
    return SimpleNamespace(time=time, column=lambda name: columns[name])


SPREADS = {"probe": 0.0, "probe_phase1": 40e-12, "probe_phase2": -30e-12, "probe_phase3": 20e-12}


def phase_wave(latency_s, **options):
    """wake_run stand-in whose latency moves with the probe's tank phase by SPREADS."""
    return lambda runner, name, *args, kick_s=None, **kwargs: probe_wave(latency_s + SPREADS[name], kick_s=kick_s,
                                                                          **options)


@pytest.mark.parametrize("latency, falling, start", [(2.9e-9, False, 10), (3.4e-9, True, 15), (3.9e-9, True, 13),
                                                     (1.4e-9, False, 15)])
def test_first_edge_from_the_probe(monkeypatch, tmp_path, latency, falling, start):
    # The release edge and start count are the ones whose divide-by-2 periods put the first edge nearest
    # 0.6 ns after R1, even when none lands within a period of it. The falling edge lands half a reference
    # period earlier.
    from tools import plantmeasure
    from tools import standby
    print(f"probe latency {latency * 1e9:.1f} ns at start count 8")
    corner = standby.Corner("tt", 1.2, 2.5, "header", "netlist", str(tmp_path))
    monkeypatch.setattr(standby.Corner, "from_environment", classmethod(lambda cls, environment: corner))
    monkeypatch.setattr(standby, "Runner", lambda *args, **kwargs: SimpleNamespace(corner=corner, log=print))
    monkeypatch.setattr(standby, "bias_seed", lambda runner, rf_on: [])
    monkeypatch.setattr(standby, "wake_seed", lambda runner, rf_on, count: [])
    monkeypatch.setattr(standby, "wake_run", phase_wave(latency))
    landing, count, run = plantmeasure.first_edge(corner)
    half = 1 / 4.1e9
    middle = 0.3e-9 + (latency + 5e-12 - 8 * half) + start * half - 1 / 312.5e6 * (1.5 if falling else 1)
    edges = {name: middle + spread - 5e-12 for name, spread in SPREADS.items()}
    worst = max(edges, key=lambda name: abs(edges[name] - 0.6e-9))
    print(f"start count {count}, worst first edge {landing * 1e9:.4f} ns after R1 against {edges[worst] * 1e9:.4f} ns "
          f"({worst})")
    assert count == start
    assert landing == pytest.approx(edges[worst], abs=3e-12)
    assert worst in run


def test_first_edge_refuses_a_probe_without_an_edge(monkeypatch, tmp_path):
    from tools import plantmeasure
    from tools import standby
    print("probe whose divider never gives an edge")
    corner = standby.Corner("tt", 1.2, 2.5, "header", "netlist", str(tmp_path))
    monkeypatch.setattr(standby.Corner, "from_environment", classmethod(lambda cls, environment: corner))
    monkeypatch.setattr(standby, "Runner", lambda *args, **kwargs: SimpleNamespace(corner=corner, log=print))
    monkeypatch.setattr(standby, "bias_seed", lambda runner, rf_on: [])
    monkeypatch.setattr(standby, "wake_seed", lambda runner, rf_on, count: [])
    monkeypatch.setattr(standby, "wake_run", phase_wave(3e-9, divider=False))
    with pytest.raises(plantmeasure.BlockError):
        plantmeasure.first_edge(corner)
