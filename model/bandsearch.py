"""Band search and gain measure rules of the logic"""

import math

import numpy as np
from scipy.interpolate import PchipInterpolator

from model import trim

BANDS = 8
GAIN_CYCLES = 16384


class SearchError(ValueError):
    pass


def search(vmid_hz, channel_hz, tap_hz=None):
    """Band the logic keeps for a channel, from each band's frequency at vmid.

    vmid_hz is a list of the eight frequencies or a function of the band, asked only for the bands that
    the search counts. A binary search over band[2:0] finds the highest band at or below the channel
    (band 0 when every band is above it), then the band above is counted too and the nearer of the two is
    kept; a tie keeps the lower band.

    With tap_hz, a function of the band and the side (+1 for vhi, -1 for vlo), the neighbour check counts
    the lower band at vhi and the upper band at vlo instead, and keeps the upper band when the two counts
    sum to less than twice the channel. The gain falls towards the top of every band, so the band nearer
    in frequency at vmid can be the one farther from vmid in voltage.
    """
    if callable(vmid_hz):
        measured = {}

        def at(band):
            if band not in measured:
                measured[band] = float(vmid_hz(band))
                if not (math.isfinite(measured[band]) and measured[band] > 0):
                    raise SearchError(f"band {band} frequency {measured[band]!r} is not positive")
            return measured[band]
    else:
        if len(vmid_hz) != BANDS or any(not (math.isfinite(f) and f > 0) for f in vmid_hz):
            raise SearchError(f"band search needs {BANDS} positive frequencies at vmid")
        if any(b <= a for a, b in zip(vmid_hz, vmid_hz[1:])):
            raise SearchError("band frequencies at vmid do not rise with the band code")

        def at(band):
            return vmid_hz[band]

    band = 0
    for bit in (4, 2, 1):
        trial = band | bit
        if at(trial) <= channel_hz:
            band = trial
    if band + 1 < BANDS:
        if at(band + 1) <= at(band):
            raise SearchError(f"band {band + 1} is not above band {band} at vmid")
        if tap_hz is None:
            if abs(at(band + 1) - channel_hz) < abs(at(band) - channel_hz):
                band += 1
        elif float(tap_hz(band + 1, -1)) + float(tap_hz(band, 1)) < 2 * channel_hz:
            band += 1
    return band


def curve(volts, hertz):
    volts = np.asarray(volts, dtype=float)
    hertz = np.asarray(hertz, dtype=float)
    if volts.size < 2 or np.any(np.diff(volts) <= 0) or np.any(np.diff(hertz) <= 0):
        raise SearchError("a tuning curve must rise in both voltage and frequency")
    return PchipInterpolator(volts, hertz)


def lock_voltage(volts, hertz, channel_hz):
    """Control voltage at which the band reaches the channel, within the measured curve."""
    volts = np.asarray(volts, dtype=float)
    hertz = np.asarray(hertz, dtype=float)
    if not hertz[0] <= channel_hz <= hertz[-1]:
        raise SearchError(f"{channel_hz / 1e9:.4f} GHz is outside the band's {hertz[0] / 1e9:.4f} to "
                          f"{hertz[-1] / 1e9:.4f} GHz")
    shape = curve(volts, hertz)
    low, high = float(volts[0]), float(volts[-1])
    for _ in range(80):
        middle = (low + high) / 2
        if shape(middle) < channel_hz:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def gain_at(volts, hertz, vtune):
    return float(curve(volts, hertz).derivative()(vtune))


def count(frequency_hz, modulus, reference_hz, cycles):
    """Divider edges counted over a number of reference cycles at a fixed modulus."""
    return math.floor(cycles * frequency_hz / (2 * modulus * reference_hz))


def measured_gain(volts, hertz, vlock, taps, modulus, reference_hz, cycles=GAIN_CYCLES):
    """Gain as the logic measures it: counts at vmid and at the tap on the lock side."""
    vlo, vmid, vhi = taps
    tap = vhi if vlock >= vmid else vlo
    shape = curve(volts, hertz)
    at_mid = count(float(shape(vmid)), modulus, reference_hz, cycles)
    at_tap = count(float(shape(tap)), modulus, reference_hz, cycles)
    per_count = 2 * modulus * reference_hz / cycles
    return (at_tap - at_mid) * per_count / (tap - vmid), tap


def trim_for(volts, hertz, vlock, taps, ratio, modulus, reference_hz, constant=trim.TRIM_CONSTANT_HZ_PER_V):
    """Trim code from the measured gain; TrimRangeError when the logic would set cal_fail."""
    gain, tap = measured_gain(volts, hertz, vlock, taps, modulus, reference_hz)
    return trim.trim_code(gain, ratio, constant), gain, tap
