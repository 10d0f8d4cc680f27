"""Quantisation noise, folding and the noise sum"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import phasenoise  # noqa: E402
from model.phasenoise import NoiseError, NoiseSum  # noqa: E402

REFERENCE_HZ = 312.5e6


@pytest.fixture(scope="module")
def dithered():
    print("bit-exact MASH 1-1 with LSB dither, 2^18 cycles")
    phase = phasenoise.divider_phase(13, 0x123456, dither_en=True)
    return phase, *phasenoise.sequence_psd(phase)


def band_power(hertz, density, low, high):
    inside = (hertz >= low) & (hertz <= high)
    return np.trapezoid(density[inside], hertz[inside])


def test_mash_variance_against_closed_form(dithered):
    # (1 - z^-1) e2 with a uniform e2 has a variance of 2/12 squared periods.
    phase, hertz, density = dithered
    print(f"variance {phase.var():.5f}, integral {np.trapezoid(density, hertz):.5f}, closed form {1 / 6:.5f}")
    assert phase.var() == pytest.approx(1 / 6, rel=0.02, abs=0)
    assert np.trapezoid(density, hertz) == pytest.approx(1 / 6, rel=0.02, abs=0)


@pytest.mark.parametrize("band", [(1e6, 5e6), (5e6, 30e6), (30e6, 150e6)])
def test_mash_density_against_closed_form(dithered, band):
    _, hertz, density = dithered
    simulated = band_power(hertz, density, *band)
    closed = band_power(hertz, phasenoise.mash_density(hertz), *band)
    print(f"{band[0] / 1e6:.0f} to {band[1] / 1e6:.0f} MHz: {simulated:.4g} against {closed:.4g} periods^2")
    assert simulated == pytest.approx(closed, rel=0.05, abs=0)


def test_mash_factor_and_shape_caught(dithered):
    print("twice the closed form, and a (1 + z^-1) shape, must both miss")
    _, hertz, density = dithered
    low = band_power(hertz, density, 1e6, 5e6)
    twice = 2 * band_power(hertz, phasenoise.mash_density(hertz), 1e6, 5e6)
    assert abs(low / twice - 1) > 0.3
    flipped = (2 / (3 * REFERENCE_HZ)) * np.cos(np.pi * hertz / REFERENCE_HZ) ** 2
    assert band_power(hertz, flipped, 1e6, 5e6) > 100 * low


def test_jitter_of_a_flat_density():
    carrier = 8.2e9
    level = 1e-12
    hertz = np.logspace(3, 9, 601)
    total = NoiseSum(carrier, 26.24, REFERENCE_HZ)
    total.add("flat", hertz, np.full(hertz.size, level), True, "known answer")
    expected = math.sqrt(level * (1e8 - 1e4)) / (2 * math.pi * carrier)
    print(f"jitter {total.jitter_s() * 1e12:.4f} against {expected * 1e12:.4f} ps")
    assert total.jitter_s() == pytest.approx(expected, rel=1e-3, abs=0)
    total.add("twice", hertz, np.full(hertz.size, level), True, "known answer")
    assert total.jitter_s() == pytest.approx(math.sqrt(2) * expected, rel=1e-3, abs=0)


def test_garbled_density_refused():
    print("negative, nan and short densities are refused")
    total = NoiseSum(8.2e9, 26.24, REFERENCE_HZ)
    hertz = np.logspace(4, 8, 41)
    with pytest.raises(NoiseError):
        total.add("negative", hertz, -np.ones(41), True, "")
    with pytest.raises(NoiseError):
        total.add("nan", hertz, np.full(41, np.nan), True, "")
    with pytest.raises(NoiseError):
        total.add("short", hertz, np.ones(40), True, "")
    total.add("narrow", np.logspace(5, 8, 31), np.ones(31), True, "")
    with pytest.raises(NoiseError):
        total.jitter_s()


def pulse_curve(up, dn, offset, reset_s=150e-12):
    def charge(phase):
        phase = np.asarray(phase, dtype=float)
        return up * (np.maximum(phase, 0) + reset_s) - dn * (np.maximum(-phase, 0) + reset_s) - offset / REFERENCE_HZ
    return charge


def test_folding_of_a_straight_curve_is_nothing():
    timing = 244e-12 * phasenoise.divider_phase(13, 2013266, cycles=1 << 14)
    folding = phasenoise.fold(pulse_curve(375e-6, 375e-6, 375e-6 * 3 / 16), timing, 150e-12)
    print(f"offset on: lock {folding.lock_s * 1e9:.4f} ns, gain {folding.gain_a * 1e6:.1f} uA, "
          f"residual {np.std(folding.residual_c) * 1e15:.3g} fC")
    assert folding.lock_s == pytest.approx(0.6e-9, rel=1e-3, abs=0)
    assert folding.gain_a == pytest.approx(375e-6, rel=1e-6, abs=0)
    assert np.std(folding.residual_c) < 1e-20
    assert folding.up_duty == pytest.approx(0.75e-9 * REFERENCE_HZ, rel=1e-3, abs=0)


def test_folding_with_offset_off_and_mismatch():
    # With the offset off the spread straddles zero, where up and dn of unequal strength meet.
    timing = 244e-12 * phasenoise.divider_phase(13, 2013266, cycles=1 << 14)
    straight = phasenoise.fold(pulse_curve(375e-6, 375e-6, 0.0), timing, 150e-12)
    kinked = phasenoise.fold(pulse_curve(375e-6, 300e-6, 0.0), timing, 150e-12)
    print(f"residual {np.std(straight.residual_c) * 1e15:.3g} and {np.std(kinked.residual_c) * 1e15:.3g} fC")
    assert np.std(straight.residual_c) < 1e-20
    assert np.std(kinked.residual_c) > 1e-16
    assert 300e-6 < kinked.gain_a < 375e-6


def test_folding_without_lock_point_refused():
    print("a curve that never crosses zero is refused")
    timing = np.linspace(-1e-10, 1e-10, 100)
    with pytest.raises(NoiseError):
        phasenoise.fold(lambda phase: np.full(np.shape(phase), 1e-15), timing, 150e-12)


def test_banerjee_of_the_plan():
    # -100 dBc/Hz at 8.2 GHz from 312.5 MHz is a figure of -213.3 dB.
    print("Banerjee figure of the plan's in-band target")
    assert phasenoise.banerjee_db(-100, 26.24) == pytest.approx(-213.33, abs=0.01)


# folding of a run's cycle charges

WHITE_HALF_WIDTH_S = 0.2e-9
GAIN_A = 350e-6
CURVATURE_C_PER_S2 = 2e-15 / (1e-10) ** 2


def white_timing(count, seed):
    return np.random.default_rng(seed).uniform(-WHITE_HALF_WIDTH_S, WHITE_HALF_WIDTH_S, count)


def inband_density(folding):
    hertz, density = phasenoise.sequence_psd(folding.residual_c / folding.gain_a)
    inside = (hertz >= 1e5) & (hertz <= 1e6)
    return float(np.mean(density[inside]))


def quadratic_closed_form(curvature, gain):
    # For t uniform on -a to a, t^2 is uncorrelated with t, so the residual is c (t^2 - a^2 / 3), white
    # with a variance of c^2 (a^4 / 5 - a^4 / 9) = 4 c^2 a^4 / 45, one-sided over 0 to fref / 2.
    variance = 4 * curvature ** 2 * WHITE_HALF_WIDTH_S ** 4 / 45
    return 2 * variance / (gain ** 2 * REFERENCE_HZ)


@pytest.fixture(scope="module")
def white_sequence():
    print("white uniform timing, 2^18 cycles, plus or minus 0.2 ns")
    return white_timing(1 << 18, 7)


def test_folding_of_a_linear_run_is_nothing(white_sequence):
    timing = white_timing(240, 1)
    folding, fitted = phasenoise.fold_cycles(GAIN_A * timing - 20e-15, timing, 0.6e-9, 0.4e-9, white_sequence)
    worst = float(np.max(np.abs(folding.residual_c)))
    print(f"linear run: gain {folding.gain_a * 1e6:.3f} uA, largest residual {worst:.3g} C, fit {fitted.rms_c:.3g} C")
    assert folding.gain_a == pytest.approx(GAIN_A, rel=1e-9, abs=0)
    assert worst < 1e-27
    assert fitted.rms_c < 1e-27


def test_folding_of_a_quadratic_run_against_closed_form(white_sequence):
    timing = white_timing(240, 2)
    expected = quadratic_closed_form(CURVATURE_C_PER_S2, GAIN_A)
    folding, _ = phasenoise.fold_cycles(GAIN_A * timing + CURVATURE_C_PER_S2 * timing ** 2, timing, 0.6e-9,
                                        0.4e-9, white_sequence)
    found = inband_density(folding)
    print(f"quadratic run: in-band {10 * math.log10(found):.2f} dB(s^2/Hz), closed form "
          f"{10 * math.log10(expected):.2f}")
    assert found == pytest.approx(expected, rel=0.1, abs=0)


@pytest.mark.parametrize("curvature, gain", [(2 * CURVATURE_C_PER_S2, GAIN_A), (CURVATURE_C_PER_S2, 2 * GAIN_A)])
def test_folding_catches_a_factor_of_two(white_sequence, curvature, gain):
    timing = white_timing(240, 3)
    expected = quadratic_closed_form(CURVATURE_C_PER_S2, GAIN_A)
    folding, _ = phasenoise.fold_cycles(gain * timing + curvature * timing ** 2, timing, 0.6e-9, 0.4e-9,
                                        white_sequence)
    ratio = inband_density(folding) / expected
    print(f"curvature {curvature:.3g}, gain {gain * 1e6:.0f} uA: {10 * math.log10(ratio):+.2f} dB from the closed form")
    assert not 0.5 < ratio < 2


def test_folding_refuses_a_swapped_sign(white_sequence):
    timing = white_timing(240, 4)
    charge = GAIN_A * timing + CURVATURE_C_PER_S2 * timing ** 2
    print("charge against a reversed timing error")
    with pytest.raises(NoiseError):
        phasenoise.fold_cycles(charge, -timing, 0.6e-9, 0.4e-9, white_sequence)


def test_folding_of_the_mash_sequence_matches_the_curve():
    # A static curve folded from a run of its own cycles gives what the curve gives over the sequence.
    timing = (2 / 8.2e9) * phasenoise.divider_phase(13, 2013266)
    run = timing[:240] - np.mean(timing[:240])

    def charge(phase):
        return GAIN_A * phase + CURVATURE_C_PER_S2 * phase ** 2 - 0.3 * CURVATURE_C_PER_S2 / 1e-9 * phase ** 3

    from_run, _ = phasenoise.fold_cycles(charge(run), run, 0.6e-9, 0.4e-9, timing)
    curve = phasenoise.fold(lambda phase: charge(phase - 0.6e-9), timing, 0.4e-9, span=(0.0, 1.2e-9))
    print(f"run {10 * math.log10(inband_density(from_run)):.2f}, curve {10 * math.log10(inband_density(curve)):.2f}")
    assert inband_density(from_run) == pytest.approx(inband_density(curve), rel=0.05, abs=0)


@pytest.mark.parametrize("case", ["missing", "short", "nan", "shapes", "constant", "sequence"])
def test_folding_refuses_a_missing_short_or_garbled_run(white_sequence, case):
    timing = white_timing(240, 5)
    charge = GAIN_A * timing
    sequence = white_sequence
    if case == "missing":
        charge = None
    elif case == "short":
        timing, charge = timing[:50], charge[:50]
    elif case == "nan":
        charge = charge.copy()
        charge[17] = np.nan
    elif case == "shapes":
        charge = charge[:-1]
    elif case == "constant":
        timing = np.zeros_like(timing)
    else:
        sequence = white_sequence[:1000]
    print(f"run with a {case} input")
    with pytest.raises(NoiseError):
        phasenoise.fold_cycles(charge, timing, 0.6e-9, 0.4e-9, sequence)


def test_floor_splits_device_sources_from_folding():
    from types import SimpleNamespace
    grid = phasenoise.log_grid()
    loop = SimpleNamespace(closed_loop=lambda hertz: np.ones_like(np.asarray(hertz, dtype=float)))
    total = NoiseSum(8.2e9, 26.24, REFERENCE_HZ)
    total.add("pump_up", grid, np.full(grid.shape, 2e-10), True, "device")
    total.add("folding", grid, np.full(grid.shape, 6e-10), True, "run")
    total.add("vco", grid, np.full(grid.shape, 1e-6), False, "device")
    every = phasenoise.inband_floor_dbc(total, loop)
    device = phasenoise.inband_floor_dbc(total, loop, without=("folding",))
    folded = phasenoise.inband_floor_dbc(total, loop, names=("folding",))
    print(f"every {every:.2f}, device {device:.2f}, folded {folded:.2f} dBc/Hz")
    assert device == pytest.approx(10 * math.log10(1e-10), abs=1e-9)
    assert folded == pytest.approx(10 * math.log10(3e-10), abs=1e-9)
    assert every == pytest.approx(10 * math.log10(4e-10), abs=1e-9)


def test_linear_memory_folds_nothing(white_sequence):
    timing = white_timing(240, 8)
    gains = (261e-6, 58e-6, 12e-6, 6.5e-6, 4.3e-6)
    charge = sum(gain * phasenoise.delayed(timing, cycles) if cycles else gain * timing
                 for cycles, gain in enumerate(gains))
    folding, fitted = phasenoise.fold_cycles(charge, timing, 0.6e-9, 0.4e-9, white_sequence)
    print(f"memory of four cycles: largest residual {np.max(np.abs(folding.residual_c)):.3g} C")
    assert np.max(np.abs(folding.residual_c)) < 1e-24
    assert fitted.rms_c < 1e-24


def test_loop_gain_sets_the_timing_of_the_folded_charge(white_sequence):
    timing = white_timing(240, 9)
    charge = GAIN_A * timing + CURVATURE_C_PER_S2 * timing ** 2
    own, _ = phasenoise.fold_cycles(charge, timing, 0.6e-9, 0.4e-9, white_sequence)
    doubled, _ = phasenoise.fold_cycles(charge, timing, 0.6e-9, 0.4e-9, white_sequence, 2 * GAIN_A)
    ratio = inband_density(doubled) / inband_density(own)
    print(f"twice the loop gain: {10 * math.log10(ratio):+.2f} dB")
    assert ratio == pytest.approx(0.25, rel=1e-6)
    assert np.allclose(doubled.residual_c, own.residual_c)
    with pytest.raises(NoiseError):
        phasenoise.fold_cycles(charge, timing, 0.6e-9, 0.4e-9, white_sequence, -GAIN_A)
