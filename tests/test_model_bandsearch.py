"""Band search and trim rules"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import bandsearch, trim  # noqa: E402
from model.bandsearch import SearchError  # noqa: E402

VMID = [7.7e9 + 0.136e9 * band for band in range(8)]


@pytest.mark.parametrize("channel, expected", [
    (8.108e9, 3),            # 2 MHz above band 3, 134 below band 4
    (8.242e9, 4),            # 2 MHz above band 4
    (8.106e9 + 0.130e9, 4),  # 6 MHz below band 4: the bracket's upper band is nearer
    (7.6e9, 0),              # below every band
    (8.9e9, 7),              # above every band
])
def test_search_keeps_the_nearer_band(channel, expected):
    band = bandsearch.search(VMID, channel)
    print(f"{channel / 1e9:.4f} GHz: band {band}")
    assert band == expected


def test_nearer_band_in_both_orders():
    # 10 MHz above one band and 126 below the next keeps the lower one; the mirror case the upper one.
    print("unequal distances in both orders")
    assert bandsearch.search(VMID, VMID[3] + 10e6) == 3
    assert bandsearch.search(VMID, VMID[4] - 10e6) == 4


def sloped(band, side):
    # Gain of 220 MHz/V below vmid and 180 MHz/V above, 0.3 V to each tap.
    return VMID[band] + (0.3 * 180e6 if side > 0 else -0.3 * 220e6)


@pytest.mark.parametrize("channel, by_vmid, by_taps", [
    (VMID[3] + 66e6, 3, 4),  # 2 MHz nearer band 3 at vmid: 0.367 V above it, 0.318 V below band 4
    (VMID[3] + 61e6, 3, 3),  # 0.339 V above band 3 against 0.341 V below band 4
    (VMID[3] + 70e6, 4, 4),  # nearer band 4 in both rules
    (VMID[3] + 5e6, 3, 3),   # both taps beyond the channel: band 3 locks nearer vmid
    (VMID[4] - 5e6, 4, 4),
])
def test_tap_rule_keeps_the_band_nearer_in_voltage(channel, by_vmid, by_taps):
    vmid_rule = bandsearch.search(VMID, channel)
    tap_rule = bandsearch.search(VMID, channel, sloped)
    print(f"{channel / 1e9:.4f} GHz: band {vmid_rule} by the vmid counts, {tap_rule} by the tap counts")
    assert (vmid_rule, tap_rule) == (by_vmid, by_taps)


def test_tap_rule_asks_only_the_facing_taps():
    asked = []

    def recorded(band, side):
        asked.append((band, side))
        return sloped(band, side)

    print("the lower band at vhi and the upper band at vlo")
    bandsearch.search(VMID, VMID[5] + 60e6, recorded)
    assert sorted(asked) == [(5, 1), (6, -1)]


def test_search_refuses_bad_bands():
    print("a falling band list and a short one are refused")
    with pytest.raises(SearchError):
        bandsearch.search(VMID[::-1], 8.2e9)
    with pytest.raises(SearchError):
        bandsearch.search(VMID[:7], 8.2e9)


def test_lock_voltage_and_gain():
    volts = [0.6, 0.95, 1.25, 1.55, 1.9]
    hertz = [8.0e9 + 200e6 * (v - 1.25) for v in volts]
    vlock = bandsearch.lock_voltage(volts, hertz, 8.03e9)
    print(f"lock at {vlock:.4f} V")
    assert vlock == pytest.approx(1.4, abs=1e-6)
    assert bandsearch.gain_at(volts, hertz, vlock) == pytest.approx(200e6, rel=1e-6, abs=0)
    with pytest.raises(SearchError):
        bandsearch.lock_voltage(volts, hertz, 8.3e9)


def test_measured_gain_takes_the_lock_side():
    # Below vmid the gain is 180 MHz/V, above 220: the logic must count towards the lock point.
    volts = [0.6, 0.95, 1.25, 1.55, 1.9]
    hertz = [8.0e9 + (220e6 if v > 1.25 else 180e6) * (v - 1.25) for v in volts]
    taps = (0.95, 1.25, 1.55)
    above, tap_above = bandsearch.measured_gain(volts, hertz, 1.4, taps, 13, 312.5e6)
    below, tap_below = bandsearch.measured_gain(volts, hertz, 1.1, taps, 13, 312.5e6)
    print(f"gain above {above / 1e6:.1f} MHz/V at {tap_above} V, below {below / 1e6:.1f} MHz/V at {tap_below} V")
    assert tap_above == 1.55 and tap_below == 0.95
    assert above == pytest.approx(220e6, rel=0.01, abs=0)
    assert below == pytest.approx(180e6, rel=0.01, abs=0)


def test_trim_code_known_answer():
    print("trim codes for 200 and 400 MHz/V at ratio 26.24")
    assert trim.exact_code(200e6, 26.24) == pytest.approx(trim.TRIM_CONSTANT_HZ_PER_V * 26.24 / 200e6, rel=1e-6, abs=0)
    code = trim.trim_code(200e6, 26.24)
    half = trim.trim_code(400e6, 26.24)
    assert code == round(trim.TRIM_CONSTANT_HZ_PER_V * 26.24 / 200e6)
    assert abs(half - code / 2) <= 1


def test_trim_out_of_range_is_cal_fail():
    print("gains that need a code outside 1..63")
    with pytest.raises(trim.TrimRangeError):
        trim.trim_code(trim.TRIM_CONSTANT_HZ_PER_V * 26.24 / 70, 26.24)
    with pytest.raises(trim.TrimRangeError):
        trim.trim_code(trim.TRIM_CONSTANT_HZ_PER_V * 26.24 / 0.4, 26.24)
    for bad in (0.0, -200e6, float("nan"), "200e6"):
        with pytest.raises(ValueError):
            trim.trim_code(bad, 26.24)
