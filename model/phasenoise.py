"""Noise sum of the loop"""

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq
from scipy.signal import welch

from tools import mash

REFERENCE_HZ = 312.5e6
JITTER_BAND_HZ = (1e4, 1e8)
INBAND_HZ = 3e5
SEQUENCE_CYCLES = 1 << 18
SEGMENT_CYCLES = 1 << 16
NOTE = "estimate from simulated sensitivities and device noise"


class NoiseError(ValueError):
    pass


# quantisation

def divider_phase(nint, frac, cycles=SEQUENCE_CYCLES, dither_en=False):
    """Divider edge error of the bit-exact MASH 1-1, in divide-by-2 periods, mean removed.

    Edge k lags the ideal edge by the sum of the modulus excess over the average up to k, which for
    MASH 1-1 is (1 - z^-1) e2.
    """
    ys = np.array(mash.sequence(cycles, nint, frac, frac_en=True, dither_en=dither_en), dtype=float)
    excess = ys - frac / mash.MODULUS
    phase = np.cumsum(excess)
    return phase - phase.mean()


def sequence_psd(values, reference_hz=REFERENCE_HZ, segment=SEGMENT_CYCLES):
    """One-sided density of a sequence sampled once a reference cycle, in its unit squared per Hz."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < segment:
        raise NoiseError(f"a sequence of {values.size} samples is shorter than one {segment}-sample segment")
    hertz, density = welch(values, fs=reference_hz, window="hann", nperseg=segment, detrend="constant",
                           scaling="density")
    return hertz, density


def mash_density(hertz, reference_hz=REFERENCE_HZ):
    """Closed form of the divider phase density of MASH 1-1 with a white uniform e2, periods^2/Hz.

    e2 has a variance of 1/12, so (1 - z^-1) e2 has 2/12, spread one-sided over 0 to fref/2 as
    (1/12) (2/fref) |1 - exp(-j 2 pi f / fref)|^2.
    """
    hertz = np.asarray(hertz, dtype=float)
    return (2 / (3 * reference_hz)) * np.sin(np.pi * hertz / reference_hz) ** 2


# PFD and pump nonlinearity

@dataclass
class Folding:
    lock_s: float
    gain_a: float
    residual_c: np.ndarray
    up_duty: float
    dn_duty: float
    run: str = "PFD and pump charge curve"


def fold(charge, timing_s, reset_s, reference_hz=REFERENCE_HZ, span=(-1.5e-9, 2.5e-9)):
    """Charge of each cycle through the PFD and pump curve, about the phase where its mean is zero.

    charge(phase_s) gives the net charge of one cycle. The linear part of the charge against the timing
    error is the loop's own pump gain; what is left over is the folded noise, a charge sequence.
    """
    timing_s = np.asarray(timing_s, dtype=float)

    def mean_charge(lock):
        return float(np.mean(charge(lock + timing_s)))

    low, high = span
    if not mean_charge(low) < 0 < mean_charge(high):
        raise NoiseError("the mean charge does not change sign over the curve, so the loop has no lock point")
    lock = brentq(mean_charge, low, high, xtol=1e-16)
    charges = charge(lock + timing_s)
    slope, intercept = np.polyfit(timing_s, charges, 1)
    if not slope > 0:
        raise NoiseError(f"the pump gain at the lock point is {slope:.3g} A, not positive")
    residual = charges - (slope * timing_s + intercept)
    phases = lock + timing_s
    up = float(np.mean(np.maximum(phases, 0.0)) + reset_s) * reference_hz
    dn = float(np.mean(np.maximum(-phases, 0.0)) + reset_s) * reference_hz
    return Folding(float(lock), float(slope), residual, up, dn)


# folding from the charge of each cycle of a run
# At 8.2 GHz the folded density of the modulator's sequence peaks near 250 kHz and falls by about 16 dB
# to 4 MHz (model, on the charge curve), so a run of a few thousand cycles, 156 kHz bins at best, cannot
# give its level at 300 kHz, and stretches of 2000 cycles read from 10 to 30 dB under the level of the
# whole sequence. The run's cycles are therefore fitted with a cubic in the cycle's own timing error, a
# quadratic in the one before and a product of the two, which takes in the memory of vctrl's step and the
# dump node, and the fit is driven with the whole bit-exact sequence. Welch's estimate of that residual is
# the in-band term. A slow trend in the cycle count takes out the bench's open-loop vctrl walk, which the
# loop would hold, and takes no part in the fold.
# The pump's answer to one cycle's phase spreads over the cycles after it (261, 58, 12, 6.5 and 4.3 uA
# for the cycle and the four after it at typical, scratch runs under the modulator's edges), so the fit
# also carries the timing errors of FOLD_TAPS cycles before as linear terms. With the cycle before alone,
# the missing linear memory leaked into the nonlinear terms and read 6 dB more folding. Only the
# nonlinear terms fold; the linear ones are the loop's own gain, spread over a few cycles.
FOLD_MIN_CYCLES = 100
FOLD_SCALE_S = 1e-10
FOLD_TAPS = 4
NONLINEAR_TERMS = 4


@dataclass
class CycleFit:
    weights: np.ndarray
    rms_c: float
    direct_c: np.ndarray


def delayed(timing_s, cycles):
    """The timing error of the cycle that many cycles before, the first cycle's standing in before it."""
    timing = np.asarray(timing_s, dtype=float)
    return np.concatenate((np.full(cycles, timing[0]), timing[:-cycles]))


def fold_basis(timing_s, trend):
    present = np.asarray(timing_s) / FOLD_SCALE_S
    before = delayed(timing_s, 1) / FOLD_SCALE_S
    linear = [delayed(timing_s, cycles) / FOLD_SCALE_S for cycles in range(1, FOLD_TAPS + 1)]
    nonlinear = [present ** 2, present ** 3, before ** 2, present * before]
    return np.column_stack([np.ones_like(present), present] + linear + nonlinear + [trend, trend ** 2])


def fit_cycles(charge_c, timing_s):
    """Fit of the charges of a run against the timing error of each cycle and of the cycles before.

    The cycles before the first are taken at the first cycle's timing error, as the run drives it.
    """
    if charge_c is None or timing_s is None:
        raise NoiseError("the run's charges and timing errors are both needed")
    try:
        charge = np.asarray(charge_c, dtype=float)
        timing = np.asarray(timing_s, dtype=float)
    except (TypeError, ValueError) as error:
        raise NoiseError("charges and timing errors must be lists of numbers") from error
    if charge.ndim != 1 or charge.shape != timing.shape:
        raise NoiseError(f"{charge.size} charges against {timing.size} timing errors")
    if charge.size < FOLD_MIN_CYCLES:
        raise NoiseError(f"a run of {charge.size} cycles is shorter than {FOLD_MIN_CYCLES}")
    if not (np.all(np.isfinite(charge)) and np.all(np.isfinite(timing))):
        raise NoiseError("a charge or timing error is not finite")
    if np.unique(timing).size < 4:
        raise NoiseError("the timing errors take fewer than four values")
    slope, intercept = np.polyfit(timing, charge, 1)
    if not slope > 0:
        raise NoiseError(f"the charge falls with the timing error ({slope:.3g} A), a swapped edge or sign")
    trend = np.linspace(-1.0, 1.0, charge.size)
    basis = fold_basis(timing, trend)
    weights, *_ = np.linalg.lstsq(basis, charge, rcond=None)
    rms = float(np.std(charge - basis @ weights))
    return CycleFit(weights, rms, charge - (slope * timing + intercept))


def fold_cycles(charge_c, timing_s, lock_s, reset_s, sequence_s, gain_a=None, reference_hz=REFERENCE_HZ):
    """Folding of a run's cycle charges, with the divider edges at lock_s plus timing_s, over sequence_s.

    The nonlinear terms of the fit, driven with sequence_s, less their straight line in the cycle's own
    timing error, are the folded charge. gain_a is the loop's pump gain that turns it into a timing error;
    without it the run's own straight line of charge against timing error is taken. Returns the Folding and
    the fit.
    """
    found = fit_cycles(charge_c, timing_s)
    sequence = np.asarray(sequence_s, dtype=float)
    if sequence.ndim != 1 or sequence.size < SEGMENT_CYCLES or not np.all(np.isfinite(sequence)):
        raise NoiseError(f"the sequence to fold needs {SEGMENT_CYCLES} finite timing errors or more")
    basis = fold_basis(sequence, np.zeros_like(sequence))
    weights = found.weights.copy()
    weights[-2:] = 0.0
    slope, _ = np.polyfit(sequence, basis @ weights, 1)
    if not slope > 0:
        raise NoiseError(f"the fitted charge falls with the timing error ({slope:.3g} A)")
    first = 2 + FOLD_TAPS
    folded = basis[:, first:first + NONLINEAR_TERMS] @ weights[first:first + NONLINEAR_TERMS]
    line, offset = np.polyfit(sequence, folded, 1)
    residual = folded - (line * sequence + offset)
    if gain_a is not None and not (math.isfinite(gain_a) and gain_a > 0):
        raise NoiseError(f"the loop's pump gain {gain_a!r} is not a positive number")
    phases = lock_s + sequence
    up = float(np.mean(np.maximum(phases, 0.0)) + reset_s) * reference_hz
    dn = float(np.mean(np.maximum(-phases, 0.0)) + reset_s) * reference_hz
    return Folding(float(lock_s), float(slope if gain_a is None else gain_a), residual, up, dn), found


# the sum

@dataclass
class Term:
    name: str
    hertz: np.ndarray
    density: np.ndarray
    inband: bool
    run: str


@dataclass
class NoiseSum:
    """Output phase densities of the closed loop by source, one-sided rad^2/Hz."""

    carrier_hz: float
    ratio: float
    reference_hz: float
    terms: list = field(default_factory=list)

    def add(self, name, hertz, density, inband, run):
        hertz = np.asarray(hertz, dtype=float)
        density = np.asarray(density, dtype=float)
        if hertz.shape != density.shape or hertz.ndim != 1:
            raise NoiseError(f"{name}: frequency and density differ in shape")
        if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
            raise NoiseError(f"{name}: density is negative or not finite")
        self.terms.append(Term(name, hertz, density, inband, run))

    def integral(self, band=JITTER_BAND_HZ, names=None):
        """Phase variance over the band, rad^2, by source."""
        result = {}
        for term in self.terms:
            if names is not None and term.name not in names:
                continue
            inside = (term.hertz > band[0]) & (term.hertz < band[1])
            if np.count_nonzero(inside) < 2:
                raise NoiseError(f"{term.name}: fewer than two points inside the band")
            if term.hertz[0] > band[0] * 1.001 or term.hertz[-1] < band[1] * 0.999:
                raise NoiseError(f"{term.name} does not cover {band[0]:.3g} to {band[1]:.3g} Hz")
            edges = np.interp(band, term.hertz, term.density)
            hertz = np.concatenate([[band[0]], term.hertz[inside], [band[1]]])
            density = np.concatenate([[edges[0]], term.density[inside], [edges[1]]])
            result[term.name] = float(np.trapezoid(density, hertz))
        return result

    def jitter_s(self, band=JITTER_BAND_HZ):
        variance = sum(self.integral(band).values())
        return math.sqrt(variance) / (2 * math.pi * self.carrier_hz)

    def density_at(self, hertz, inband_only=False):
        total = 0.0
        for term in self.terms:
            if inband_only and not term.inband:
                continue
            total += float(np.exp(np.interp(math.log(hertz), np.log(term.hertz), np.log(term.density + 1e-300))))
        return total


def log_grid(low=JITTER_BAND_HZ[0], high=JITTER_BAND_HZ[1], per_decade=200):
    return np.logspace(math.log10(low), math.log10(high), int(per_decade * math.log10(high / low)) + 1)


def resample(hertz, source_hertz, density):
    """Log-log interpolation of a smooth density onto another grid."""
    source_hertz = np.asarray(source_hertz, dtype=float)
    density = np.asarray(density, dtype=float)
    if np.any(density <= 0):
        raise NoiseError("a density to resample holds a value that is not positive")
    if hertz[0] < source_hertz[0] * 0.999 or hertz[-1] > source_hertz[-1] * 1.001:
        raise NoiseError(f"density covers {source_hertz[0]:.3g} to {source_hertz[-1]:.3g} Hz only")
    return np.exp(np.interp(np.log(hertz), np.log(source_hertz), np.log(density)))


def banerjee_db(floor_dbc, ratio, reference_hz=REFERENCE_HZ):
    return floor_dbc - 20 * math.log10(ratio) - 10 * math.log10(reference_hz)


# closed loop

CURRENT_DUTY = {"pump_up": "up", "pump_dn": "dn", "offset_sink": "offset", "filter": "always"}


def loop_noise(loop, noise, folding, timing_s, carrier_hz, offset_en=True):
    """Output phase density of every source through the loop, one-sided rad^2/Hz.

    noise holds the device sources at the corner (tools/noise.py): edge sources in s^2/Hz at the PFD,
    current sources in A^2/Hz into vctrl while on, and the free-running oscillator in rad^2/Hz. timing_s
    is the divider's MASH 1-1 edge error in seconds, from which the quantisation term and, through the
    PFD and pump curve of folding, the folded term follow.
    """
    grid = log_grid()
    closed = np.abs(loop.closed_loop(grid)) ** 2
    error = np.abs(loop.error(grid)) ** 2
    total = NoiseSum(carrier_hz, loop.ratio, loop.reference_hz)
    duty = {"up": folding.up_duty, "dn": folding.dn_duty, "offset": 1.0 if offset_en else 0.0, "always": 1.0}
    for name, source in sorted(noise.sources.items()):
        density = resample(grid, noise.frequency_hz, source.density)
        if source.kind == "edge":
            total.add(name, grid, (2 * math.pi * carrier_hz) ** 2 * density * closed, True, source.run)
        elif source.kind == "current":
            if name not in CURRENT_DUTY:
                raise NoiseError(f"current source {name} has no known on time")
            share = duty[CURRENT_DUTY[name]]
            if share == 0:
                continue
            scale = (2 * math.pi * loop.ratio / loop.pump_a) ** 2 * share
            total.add(name, grid, scale * density * closed, True, source.run)
        elif source.kind == "phase":
            total.add(name, grid, density * error, False, source.run)
        else:
            raise NoiseError(f"source {name} has an unknown kind {source.kind!r}")

    # quantisation: each modulus step is two oscillator periods
    hertz, timing_density = sequence_psd(timing_s, loop.reference_hz)
    step = hertz[1] - hertz[0]
    inside = (hertz >= JITTER_BAND_HZ[0] - step) & (hertz <= JITTER_BAND_HZ[1] + step)
    hertz = hertz[inside]
    closed_linear = np.abs(loop.closed_loop(hertz)) ** 2
    radians = (2 * math.pi * carrier_hz) ** 2
    total.add("quantisation", hertz, radians * timing_density[inside] * closed_linear, False, "bit-exact MASH 1-1")

    # folding: the charge's departure from a straight line, as a timing error
    _, folded = sequence_psd(folding.residual_c / folding.gain_a, loop.reference_hz)
    total.add("folding", hertz, radians * folded[inside] * closed_linear, True, folding.run)
    return total


def inband_floor_dbc(total, loop, at_hz=INBAND_HZ, band=(1e5, 1e6), names=None, without=()):
    """Single-sideband in-band floor of the sources the loop passes, with the loop's gain peaking taken out.

    names keeps only the sources named, and without leaves the named ones out.
    """
    level = 0.0
    for term in total.terms:
        if not term.inband or term.name in without or (names is not None and term.name not in names):
            continue
        shaped = np.abs(loop.closed_loop(term.hertz)) ** 2
        flat = term.density / shaped
        if term.name == "folding":
            inside = (term.hertz >= band[0]) & (term.hertz <= band[1])
            level += float(np.mean(flat[inside]))
        else:
            level += float(np.exp(np.interp(math.log(at_hz), np.log(term.hertz), np.log(flat + 1e-300))))
    if not level > 0:
        raise NoiseError("no in-band source to give a floor")
    return 10 * math.log10(level / 2)
