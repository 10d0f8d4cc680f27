"""Sampled loop in z"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from model.linear import LinearLoop, Transimpedance  # noqa: E402
from model.sampled import SampledError, SampledLoop  # noqa: E402
from model.timeloop import Loop  # noqa: E402
from test_model_plant import standin_plant  # noqa: E402

BAND, CODE = 4, 27
PUMP_A, GAIN_HZ_PER_V, RATIO = 375e-6, 200e6, 26.0


def stepped_time_loop(plant, step_s, cycles):
    """Edge-time error of the time-domain loop from the cycle that meets the stepped reference edge."""
    loop = Loop(plant, BAND, CODE, 0.905, 0.6e-9, modulus=13)
    for _ in range(3000):
        loop.step(moduli=13)
    lock = loop.pairs[-1].divider_s - loop.pairs[-1].reference_s
    _, gain = loop._oscillator(BAND).at(loop.vtune)
    pump, _, _ = loop._pump_currents(loop.vctrl)

    # the step moves every reference edge after the next one
    start = len(loop.pairs) + 1
    loop.shift_reference(step_s)
    for _ in range(cycles + 1):
        loop.step(moduli=13)
    error = np.array([pair.divider_s - pair.reference_s - lock for pair in loop.pairs[start:start + cycles]])
    return error, pump, gain


@pytest.mark.parametrize("step_s", [50e-12, -50e-12])
def test_time_loop_follows_the_sampled_step(step_s):
    plant = standin_plant()
    error, pump, gain = stepped_time_loop(plant, step_s, 300)
    sampled = SampledLoop(plant.network, pump, gain, RATIO).step(step_s, 300)
    worst = float(np.max(np.abs(error - sampled)))
    print(f"{step_s * 1e12:+.0f} ps reference step: time loop {error[1] * 1e12:.2f} ps on the second cycle "
          f"against {sampled[1] * 1e12:.2f} ps, largest difference {worst * 1e12:.3f} ps "
          f"({worst / abs(step_s) * 100:.2f}% of the step)")
    assert error[0] == pytest.approx(-step_s, rel=0.01, abs=0)
    assert worst < 0.02 * abs(step_s)


def test_half_cycle_more_misses_the_time_loop():
    # The sampling already holds the half cycle of delay that a continuous loop needs, so a sampled loop
    # that adds it again lags the time-domain loop.
    plant = standin_plant()
    error, pump, gain = stepped_time_loop(plant, 50e-12, 300)
    late = SampledLoop(plant.network, pump, gain, RATIO, delay_s=0.5 * plant.period_s).step(50e-12, 300)
    worst = float(np.max(np.abs(error - late)))
    print(f"with half a cycle more: largest difference {worst * 1e12:.3f} ps")
    assert worst > 0.025 * 50e-12


def test_open_loop_in_band_is_the_continuous_loop():
    # Well inside the band the sampled open loop is the continuous one without its half-cycle delay.
    network = standin_plant().network
    sampled = SampledLoop(network, PUMP_A, GAIN_HZ_PER_V, RATIO)
    continuous = LinearLoop(Transimpedance.of_network(network), PUMP_A, GAIN_HZ_PER_V, RATIO,
                            sampling_delay=False)
    hertz = np.array([1e5, 3e5, 1e6])
    ratio = sampled.open_loop_at(hertz) / continuous.open_loop(hertz)
    print(f"sampled over continuous at 0.1, 0.3 and 1 MHz: {np.abs(ratio)} in gain, "
          f"{np.degrees(np.angle(ratio))} deg")
    assert np.allclose(np.abs(ratio), 1, atol=2e-4)
    assert np.allclose(np.degrees(np.angle(ratio)), 0, atol=0.01)


def test_margin_against_the_delayed_continuous_loop():
    # The continuous loop's half cycle costs 180 fc / fref degrees at its crossover.
    network = standin_plant().network
    sampled = SampledLoop(network, PUMP_A, GAIN_HZ_PER_V, RATIO)
    continuous = LinearLoop(Transimpedance.of_network(network), PUMP_A, GAIN_HZ_PER_V, RATIO)
    crossover = continuous.crossover_hz()
    expected = continuous.phase_margin_deg() + 180 * crossover / continuous.reference_hz
    print(f"sampled margin {sampled.phase_margin_deg():.3f} deg at {sampled.crossover_hz() / 1e6:.3f} MHz, "
          f"continuous {continuous.phase_margin_deg():.3f} deg at {crossover / 1e6:.3f} MHz")
    assert sampled.crossover_hz() == pytest.approx(crossover, rel=1e-3)
    assert sampled.phase_margin_deg() == pytest.approx(expected, abs=0.1)


def test_factor_of_two_and_sign():
    # Twice the pump doubles the first cycle's correction; the error returns to zero, never grows.
    network = standin_plant().network
    single = SampledLoop(network, PUMP_A, GAIN_HZ_PER_V, RATIO).step(50e-12, 2000)
    double = SampledLoop(network, 2 * PUMP_A, GAIN_HZ_PER_V, RATIO).step(50e-12, 2000)
    first, twice = single[1] - single[0], double[1] - double[0]
    print(f"first correction {first * 1e15:.2f} fs, with twice the pump {twice * 1e15:.2f} fs; "
          f"last error {single[-1] * 1e15:.3f} fs")
    assert first > 0 and twice == pytest.approx(2 * first, rel=1e-6)
    assert abs(single[-1]) < 1e-3 * 50e-12


@pytest.mark.parametrize("change", [
    {"pump_a": -1e-4}, {"ratio": 0}, {"gain_hz_per_v": float("nan")}, {"delay_s": 3.2e-9}, {"delay_s": -1e-12},
])
def test_bad_inputs_refused(change):
    print(f"sampled loop with {change}")
    values = dict(pump_a=PUMP_A, gain_hz_per_v=GAIN_HZ_PER_V, ratio=RATIO)
    values.update(change)
    with pytest.raises(SampledError):
        SampledLoop(standin_plant().network, **values)


@pytest.mark.parametrize("cycles", [1, 2.5, "ten"])
def test_bad_cycle_count_refused(cycles):
    print(f"step over {cycles!r} cycles")
    with pytest.raises(SampledError):
        SampledLoop(standin_plant().network, PUMP_A, GAIN_HZ_PER_V, RATIO).step(50e-12, cycles)


def test_reading_above_half_the_reference_refused():
    print("open loop at 200 MHz")
    with pytest.raises(SampledError):
        SampledLoop(standin_plant().network, PUMP_A, GAIN_HZ_PER_V, RATIO).open_loop_at(200e6)
