"""Reference-cycle loop in time"""

import sys
from pathlib import Path

import control
import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from model import scenarios  # noqa: E402
from model.plant import PlantError  # noqa: E402
from model.timeloop import Loop, run  # noqa: E402
from test_model_plant import standin_plant  # noqa: E402

BAND, CODE = 4, 27
INTEGER_VTUNE = 0.905


def settled_integer_loop(plant, cycles=3000):
    loop = Loop(plant, BAND, CODE, INTEGER_VTUNE, 0.6e-9, modulus=13)
    for _ in range(cycles):
        loop.step(moduli=13)
    return loop


def linear_step(plant, loop, step_s, cycles):
    """Phase error after a reference step from the rational loop with a Pade half-cycle delay."""
    network, period = plant.network, plant.period_s
    _, gain = loop._oscillator(BAND).at(loop.vtune)
    pump, _, _ = loop._pump_currents(loop.vctrl)
    s = control.tf("s")

    # time in reference periods keeps the polynomials well scaled
    c1, c2, c3, cb = (value / period for value in network.capacitances)
    load = 1 / (s * c3 + 1 / (network.rb + 1 / (s * cb)))
    branch = network.r3 + load
    z_tune = 1 / (s * c2 + 1 / (network.r1 + 1 / (s * c1)) + 1 / branch) * load / branch
    numerator, denominator = control.pade(0.5, 6)
    open_loop = pump * gain * period / 26.0 * z_tune / s * control.tf(numerator, denominator)
    error = control.minreal(control.feedback(1, open_loop), verbose=False)
    _, response = control.step_response(error, np.arange(float(cycles)))
    return -step_s * response


def test_phase_step_against_linear_loop():
    plant = standin_plant()
    loop = settled_integer_loop(plant)
    lock = loop.pairs[-1].divider_s - loop.pairs[-1].reference_s
    loop.step(moduli=13)
    start = len(loop.pairs)
    step = 20e-12
    loop.shift_reference(step)
    for _ in range(300):
        loop.step(moduli=13)
    # pair start is the last before the step; the linear response starts from the step itself
    error = np.array([p.divider_s - p.reference_s - lock for p in loop.pairs[start:start + 300]])
    linear = linear_step(plant, loop, step, 300)
    worst = np.max(np.abs(error[1:] - linear[1:]))
    print(f"20 ps reference step: largest difference from the linear loop {worst * 1e12:.3f} ps, "
          f"overshoot {error.max() * 1e12:.2f} against {linear.max() * 1e12:.2f} ps")
    assert worst < 0.05 * step
    assert error[1] == pytest.approx(-step, rel=0.01, abs=0)


def test_step_moves_vtune_the_right_way():
    # A later reference leaves the divider early, so the loop must slow the oscillator.
    print("reference 50 ps later: vtune must fall; 50 ps earlier: rise")
    plant = standin_plant()
    for sign in (1, -1):
        loop = settled_integer_loop(plant, 1500)
        before = loop.nodes()[0]
        loop.shift_reference(sign * 50e-12)
        for _ in range(40):
            loop.step(moduli=13)
        assert sign * (loop.nodes()[0] - before) < -1e-4


def test_locks_on_channel_with_the_modulator():
    plant = standin_plant()
    nint, frac = scenarios.channel_word(8.2e9, plant.reference_hz)
    moduli = scenarios.Moduli(nint, frac)
    trace = run(plant, BAND, CODE, moduli.take(2100), 2000, 1.25, 0.6e-9, release_cycle=6)
    carrier = np.mean(trace.frequency_hz[-500:])
    phase = np.nanmean(trace.phase_s[-500:])
    print(f"mean frequency {carrier / 1e9:.9f} GHz, mean phase {phase * 1e9:.4f} ns")
    assert carrier == pytest.approx(2 * plant.reference_hz * (nint + frac / 2 ** 24), rel=1e-8, abs=0)
    assert phase == pytest.approx(0.6e-9, rel=1e-3, abs=0)


def exact_plant():
    """Stand-in whose band 4 runs at exactly 26 reference periods at 1.25 V."""
    plant = standin_plant()
    volts = plant.bands[BAND][0]
    plant.bands[BAND] = [volts, [26 * plant.reference_hz + 200e6 * (v - 1.25) for v in volts]]
    return plant


def filter_charge(plant, before, after):
    return float(np.dot(plant.network.capacitances, np.asarray(after) - np.asarray(before)))


@pytest.mark.parametrize("phase", [-1.0e-9, -0.2e-9, 0.2e-9, 2.0e-9])
def test_start_phase_pairs_with_its_own_reference_edge(phase):
    # A divider edge that leads the first reference edge pairs with it. Every cycle then carries the
    # charge curve's charge, and the first also the dn charge of the lead, which the start puts on at once.
    print(f"start phase {phase * 1e9:+.1f} ns with the oscillator pinned on 26 reference periods")
    plant = exact_plant()
    code = 3
    loop = Loop(plant, BAND, code, 1.25, phase, modulus=13)
    loop.pin(26 * plant.reference_hz)
    charges = []
    for _ in range(4):
        before = loop.nodes()
        loop.step(moduli=13)
        charges.append(filter_charge(plant, before, loop.nodes()))
    expected = float(plant.pump.charge(phase, code))
    lead = -plant.pump.currents(1.25, code)[1] * max(-phase, 0.0)
    print(f"pairs {[round((p.divider_s - p.reference_s) * 1e9, 4) for p in loop.pairs]} ns, charge per cycle "
          f"{[round(q * 1e15, 2) for q in charges]} fC against {expected * 1e15:.2f} fC and "
          f"{lead * 1e15:.2f} fC of lead")
    assert loop.pairs[0].reference_s == 0.0
    assert len(loop.pairs) >= 3
    for pair in loop.pairs:
        assert pair.divider_s - pair.reference_s == pytest.approx(phase, abs=1e-15)
    assert charges[0] == pytest.approx(expected + lead, rel=1e-6, abs=0)
    for charge in charges[1:3]:
        assert charge == pytest.approx(expected, rel=1e-6, abs=0)


@pytest.mark.parametrize("release, lagging", [(None, False), (3.1e-9, True)])
def test_release_before_a_leading_edge(release, lagging):
    # Released on the falling edge, the PFD sees the divider edge 0.2 ns ahead of reference edge 3 and
    # pairs the two; released after that divider edge, it pairs reference edge 3 with the next one.
    print(f"hold released {'on the falling edge' if release is None else f'{release * 1e9:.1f} ns'} "
          "after reference edge 2, divider 0.2 ns ahead")
    plant = exact_plant()
    trace = run(plant, BAND, CODE, [13] * 12, 8, 1.25, -0.2e-9, release_cycle=3, release_at_s=release)
    print(f"phase per cycle {np.round(trace.phase_s * 1e9, 4).tolist()} ns")
    assert np.all(np.isnan(trace.phase_s[:3]))
    if lagging:
        assert trace.phase_s[3] == pytest.approx(plant.period_s - 0.2e-9, abs=20e-12)
    else:
        assert trace.phase_s[3] == pytest.approx(-0.2e-9, abs=1e-12)
        assert trace.phase_s[4] == pytest.approx(-0.2e-9, abs=10e-12)


def test_release_outside_the_cycle_refused():
    print("a release 4 ns after a reference edge")
    with pytest.raises(PlantError):
        run(exact_plant(), BAND, CODE, [13] * 12, 8, 1.25, 0.6e-9, release_cycle=3, release_at_s=4e-9)


def test_hold_droop_against_charge():
    plant = standin_plant(hold_leak=-4e-9, standby_leak=-1e-9)
    loop = Loop(plant, BAND, CODE, 1.25, 0.6e-9)
    before = loop.nodes()
    loop.hold(31250)
    droop = np.mean(loop.nodes()[:3] - before[:3])
    expected = -5e-9 * 100e-6 / plant.network.capacitance
    print(f"100 us of 5 nA: {droop * 1e3:.3f} mV against {expected * 1e3:.3f} mV")
    assert droop == pytest.approx(expected, rel=0.01, abs=0)


def test_preset_settles_to_its_tap():
    plant = standin_plant()
    loop = Loop(plant, BAND, CODE, 1.25, 0.6e-9)
    network = plant.network
    elmore = plant.tap_ohm * network.capacitance + network.r1 * network.c1
    cycles = 100
    for _ in range(cycles):
        loop.step(preset=3, hold=True, running=False)
    reached = (loop.nodes()[0] - 1.25) / (1.55 - 1.25)
    expected = 1 - np.exp(-cycles * plant.period_s / elmore)
    print(f"320 ns of preset to vhi reaches {reached:.3f} of the step, {expected:.3f} from the Elmore delay")
    assert reached == pytest.approx(expected, abs=0.02)


def test_release_places_the_first_edge():
    plant = standin_plant()
    loop = Loop(plant, BAND, CODE, 1.25, 0.6e-9)
    loop.hold(100)
    loop.step(hold=True, running=False)
    release = loop.reference_edge
    loop.step(hold=True, running=True)
    edges = loop.step()
    print(f"first edge {((edges[0] - release) - plant.period_s) * 1e9:.4f} ns after R1")
    assert edges[0] - release - plant.period_s == pytest.approx(plant.first_edge_s, abs=1e-13)
    later = Loop(plant, BAND, CODE, 1.25, 0.6e-9)
    later.hold(100)
    later.step(hold=True, running=False)
    release = later.reference_edge
    later.step(hold=True, running=True, start_count=14)
    edges = later.step()
    assert edges[0] - release - plant.period_s == pytest.approx(plant.first_edge_s + 2 / 8.194e9, rel=1e-3, abs=0)


def test_a_release_on_the_falling_edge_brings_the_first_edge_earlier():
    plant = standin_plant()
    half = plant.period_s / 2
    print("released half a period before the reference edge of the first running cycle, start count 15")
    loop = Loop(plant, BAND, CODE, 1.25, 0.6e-9)
    loop.hold(100)
    loop.step(hold=True, running=False)
    edge = loop.reference_edge
    edges = loop.step(hold=True, running=True, start_count=15, released_s=half)
    late = plant.first_edge_s + 2 * (15 - plant.start_count) / 8.194e9
    print(f"first edge {(edges[0] - edge - plant.period_s) * 1e9:.4f} ns after R1, {(late - half) * 1e9:.4f} expected")
    assert edges[0] - edge - plant.period_s == pytest.approx(late - half, rel=2e-3, abs=0)

    print("a release that would put the first edge before the reference edge, or a negative one, fails")
    for released in (plant.period_s + late + 1e-12, -1e-12, float("nan")):
        loop = Loop(plant, BAND, CODE, 1.25, 0.6e-9)
        loop.hold(100)
        loop.step(hold=True, running=False)
        with pytest.raises(PlantError, match="release"):
            loop.step(hold=True, running=True, start_count=15, released_s=released)


def test_pinned_oscillator_ignores_vtune():
    plant = standin_plant()
    loop = Loop(plant, BAND, CODE, 1.25, 0.6e-9)
    loop.pin(8.18e9)
    for _ in range(200):
        loop.step(moduli=13)
    print(f"pinned: {loop.frequency_hz / 1e9:.6f} GHz with vtune at {loop.vtune:.3f} V")
    assert loop.frequency_hz == pytest.approx(8.18e9, rel=1e-12, abs=0)
    loop.pin(None)
    loop.step(moduli=13)
    assert abs(loop.frequency_hz - 8.18e9) > 1e6


def test_relock_of_the_standin():
    plant = standin_plant(hold_leak=-4e-9)
    nint, frac = scenarios.channel_word(8.2e9, plant.reference_hz)
    moduli = scenarios.Moduli(nint, frac)
    lock = scenarios.locked_loop(plant, BAND, CODE, 1.2874, moduli)
    result = scenarios.relock(lock, moduli, 100e-6, 8.2e9)
    print(f"relock {result.relock_s * 1e6:.3f} us after {result.droop_v * 1e3:.2f} mV of droop")
    assert 0.2e-6 < result.relock_s < 1.5e-6
    assert np.max(np.abs(result.frequency_error_ppm[-400:])) < 0.01


@pytest.mark.parametrize("inputs", [
    {"band": 9}, {"code": 64}, {"moduli": 16}, {"preset": 5}, {"code": 2.5},
])
def test_bad_inputs_refused(inputs):
    print(f"step with {inputs}")
    loop = Loop(standin_plant(), BAND, CODE, 1.25, 0.6e-9)
    with pytest.raises(PlantError):
        loop.step(**inputs)


def test_bad_start_refused():
    print("a start phase longer than a divider period, and a band with no curve")
    plant = standin_plant()
    with pytest.raises(Exception):
        Loop(plant, BAND, CODE, 1.25, 5e-9)
    del plant.bands[7]
    with pytest.raises(PlantError):
        Loop(plant, 7, CODE, 1.25, 0.6e-9)


def test_run_takes_a_step_from_given_nodes():
    # Start from the nodes of a settled loop, so the step response is the only movement.
    plant = standin_plant()
    loop = settled_integer_loop(plant)
    lock = loop.pairs[-1].divider_s - loop.pairs[-1].reference_s
    c1, vctrl, vtune = (float(v) for v in loop.nodes()[:3])
    moduli = [13] * 310
    plain = run(plant, BAND, CODE, moduli, 300, vtune, lock, nodes=(c1, vctrl, vtune))
    stepped = run(plant, BAND, CODE, moduli, 300, vtune, lock, nodes=(c1, vctrl, vtune), steps={20: 20e-12})
    error = stepped.phase_s[20:] - plain.phase_s[20:]
    # The linear response's first sample is the cycle before the step.
    linear = linear_step(plant, loop, 20e-12, len(error) + 1)[1:]
    worst = float(np.max(np.abs(error - linear)))
    print(f"run with a 20 ps step at cycle 20: first {error[0] * 1e12:.2f} ps, largest difference from the "
          f"linear loop {worst * 1e12:.3f} ps, drift before the step {np.ptp(plain.phase_s[:20]) * 1e12:.3f} ps")
    assert np.max(np.abs(stepped.phase_s[:20] - plain.phase_s[:20])) == 0
    assert error[0] == pytest.approx(-20e-12, rel=0.01, abs=0)
    assert worst < 0.05 * 20e-12
    assert stepped.reference_s[21] - stepped.reference_s[20] == pytest.approx(plant.period_s, abs=1e-15)
    assert stepped.reference_s[20] - stepped.reference_s[19] == pytest.approx(plant.period_s + 20e-12, abs=1e-15)


def test_run_nodes_of_one_voltage_match_a_plain_start():
    plant = standin_plant()
    moduli = [13] * 60
    plain = run(plant, BAND, CODE, moduli, 50, 0.9, 0.6e-9, release_cycle=0)
    noded = run(plant, BAND, CODE, moduli, 50, 0.9, 0.6e-9, release_cycle=0, nodes=(0.9, 0.9, 0.9))
    print(f"vtune after 50 cycles {plain.vtune[-1]:.6f} and {noded.vtune[-1]:.6f} V")
    assert noded.vtune == pytest.approx(plain.vtune, abs=1e-12)


@pytest.mark.parametrize("options", [
    {"nodes": (0.9, 0.9)}, {"nodes": (0.9, float("nan"), 0.9)}, {"steps": {0: 20e-12}}, {"steps": {50: 20e-12}},
    {"steps": {True: 20e-12}}, {"steps": {10: 2e-9}},
])
def test_run_refuses_bad_nodes_and_steps(options):
    print(f"run with {options}")
    with pytest.raises(PlantError):
        run(standin_plant(), BAND, CODE, [13] * 60, 50, 0.9, 0.6e-9, release_cycle=0, **options)
