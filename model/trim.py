"""Pump trim rule"""

import math

UNIT_CURRENT_A = 12.5e-6
CODE_RANGE = (1, 63)

# code per ratio, times the oscillator gain between vmid and the lock-side tap
# With the pump's charge slope taken in periodic steady state, the loop bench centres the crossover on
# 2.95 MHz with 1.924e8 at tt and 2.219e8 at slow (clean-clone run of the pump on its own input rail), so
# the constant sits at their geometric mean, which keeps 2.5 to 3.5 MHz at both.
TRIM_CONSTANT_HZ_PER_V = 2.07e8


class TrimRangeError(ValueError):
    """The code falls outside the 6-bit range, which the logic flags as cal_fail."""


def exact_code(gain_hz_per_v, ratio, constant=TRIM_CONSTANT_HZ_PER_V):
    if not (isinstance(gain_hz_per_v, (int, float)) and math.isfinite(gain_hz_per_v) and gain_hz_per_v > 0):
        raise ValueError(f"oscillator gain {gain_hz_per_v!r} is not a positive number")
    if not (isinstance(ratio, (int, float)) and math.isfinite(ratio) and ratio > 0):
        raise ValueError(f"ratio {ratio!r} is not a positive number")
    return constant * ratio / gain_hz_per_v


def trim_code(gain_hz_per_v, ratio, constant=TRIM_CONSTANT_HZ_PER_V):
    """Pump code proportional to N over the oscillator gain, rounded to the nearest unit."""
    code = math.floor(exact_code(gain_hz_per_v, ratio, constant) + 0.5)
    if not CODE_RANGE[0] <= code <= CODE_RANGE[1]:
        raise TrimRangeError(f"trim code {code} for {gain_hz_per_v / 1e6:.1f} MHz/V and ratio {ratio:.3f} "
                             f"is outside {CODE_RANGE[0]}..{CODE_RANGE[1]}")
    return code
