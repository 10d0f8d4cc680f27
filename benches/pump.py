#!/usr/bin/env python3
"""PFD and pump bench"""

import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.trim import trim_code  # noqa: E402
from tools import pumpmeasure  # noqa: E402
from tools.pumpmeasure import MeasureError, OscillatorMeasure, PumpMeasure, spur_dbc  # noqa: E402

CHANNELS_HZ = (8.0e9, 8.2e9, 8.4e9)
TOP_CODE = 63


def main():
    started = time.time()
    corner = pumpmeasure.Corner.from_environment()
    print(f"pump: corner {corner.name}, seed {corner.seed or 'none'}", flush=True)
    pump = PumpMeasure(corner)
    mismatch = pumpmeasure.mismatch_in_header(corner.header)
    if corner.seed and not mismatch:
        raise MeasureError(f"seed {corner.seed} is set, but {corner.header} loads no mismatch models")
    print(f"pump: device mismatch {'on, ' + mismatch if mismatch else 'off'}", flush=True)

    # channels: band, gain toward the lock side and trim code
    oscillator = OscillatorMeasure(pump)
    channels = []
    for hertz in CHANNELS_HZ:
        channel = oscillator.channel(hertz)
        code = trim_code(channel.gain, channel.ratio)
        channels.append((channel, code))
        print(f"pump: {hertz / 1e9:.1f} GHz in band {channel.band}, {channel.gain / 1e6:.1f} MHz/V toward "
              f"{channel.tap:.3f} V, lock at {channel.vlock:.3f} V, vtune load {channel.vtune_load.farad * 1e12:.3f} pF,"
              f" code {code}", flush=True)

    # lock offset alone in a mismatch sample
    if corner.seed:
        return sample(corner, pump, channels, started)

    # currents across the window, hold leakage
    low, high = corner.window
    volts = [low, corner.vcc / 2, high]
    currents = pump.currents_at(sorted({code for _, code in channels} | {TOP_CODE}), volts)
    leakage = pump.hold_leakage(channels[1][1], volts)
    drawn = [value for value in pump.draws.values() if value != 0]
    if bool(corner.seed) != bool(drawn):
        raise MeasureError(f"the threshold shifts drawn for {', '.join(pump.draws)} are {list(pump.draws.values())}, "
                           f"which does not fit a run {'with' if corner.seed else 'without'} mismatch")

    # lock offset and ripple at every channel
    locks = [pump.lock_offset(code, channel.vlock, channel.vtune_load, currents[code],
                              name=f"lock_{channel.hertz / 1e9:.1f}".replace(".", "p"))
             for channel, code in channels]
    spurs = [spur_dbc(channel.gain, lock.ripple) for (channel, _), lock in zip(channels, locks)]

    # PFD blind time after hold, at the middle channel
    middle, middle_code = channels[len(channels) // 2]
    blind = pump.blind_time(middle_code, middle.vlock)

    print("# threshold shifts drawn for " + ", ".join(f"{device} {value * 1e3:.3f} mV" for device, value in pump.draws.items()))
    print(f"# pump bench at {corner.name}: pfd, pump, lpf and bias schematics with estimated wire loads, driven by "
          "kit inverters; the oscillator's gain and vtune load come from short transients of its schematic")
    for (channel, code), lock, spur in zip(channels, locks, spurs):
        print(f"# {channel.hertz / 1e9:.1f} GHz: band {channel.band}, gain {channel.gain / 1e6:.1f} MHz/V, code "
              f"{code}, vctrl {lock.vctrl:.3f} V, up {lock.up * 1e6:.1f} uA, dn {lock.dn * 1e6:.1f} uA, offset "
              f"{lock.offset_current * 1e6:.1f} uA, reset pulse {lock.reset * 1e12:.0f} ps, "
              f"slope {lock.slope * 1e6:.0f} uA, vtune ripple {lock.ripple * 1e3:.2f} mV")
        print(f"lock_offset_ns = {lock.offset * 1e9:.4f}")
        print(f"offset_term_ns = {lock.ratio_period * 1e9:.4f}")
        print(f"overlap_term_ns = {lock.reset_overlap * 1e9:.4f}")
        print(f"mismatch_term_ns = {lock.mismatch * 1e9:.4f}")
        print(f"injection_term_ns = {lock.injection * 1e9:.4f}")
        print(f"ref_spur_dbc = {spur:.2f}")
    missed = [delay for delay, registered in blind.events if not registered]
    print(f"# PFD blind time after hold at {middle.hertz / 1e9:.1f} GHz, code {middle_code}: divider edges "
          f"{blind.events[0][0] * 1e9:.3f} to {blind.events[-1][0] * 1e9:.3f} ns after the release, the latest missed "
          f"{'none' if not missed else f'{missed[-1] * 1e9:.3f} ns'} (run {blind.run})")
    print(f"pfd_blind_ns = {blind.seconds * 1e9:.4f}")
    print("# static currents, vctrl held: up into vctrl, dn and offset out of it")
    for code, found in currents.items():
        for index, volt in enumerate(found.volts):
            print(f"# code {code} at {volt:.3f} V: up {found.up[index] * 1e6:.2f} uA, dn {found.dn[index] * 1e6:.2f} uA, "
                  f"offset {found.offset[index] * 1e6:.2f} uA")
    top = currents[TOP_CODE]
    print(f"top_up_shortfall_pct = {(top.dn[-1] - top.up[-1]) / top.dn[-1] * 100:.2f}")
    print(f"top_dn_shortfall_pct = {(top.up[0] - top.dn[0]) / top.up[0] * 100:.2f}")
    print(f"# hold leakage into vctrl, code {leakage.code}, mean from 10 to 100 us after hold: "
          + ", ".join(f"{current * 1e12:.1f} pA at {volt:.3f} V" for volt, current in zip(leakage.volts, leakage.current)))
    print(f"hold_leak_na = {leakage.worst * 1e9:.5f}")
    for group, stress in pump.stresses.items():
        print(f"# worst thin-oxide stress in the {group}: {stress.device} {stress.pair} in run {stress.run}")
        print(f"{group}_stress_v = {stress.volts:.4f}")
    switch = pump.switch_stress
    print(f"# thin-oxide dn switches: worst {switch.volts:.4f} V, {switch.device} {switch.pair} in run {switch.run}")
    print(f"dn_switch_stress_v = {switch.volts:.4f}")
    report_cpu(pump, started)
    return 0


def sample(corner, pump, channels, started):
    """Lock offset at every channel of a mismatch sample, the only figure that its row judges.

    The channels share one run with the middle channel's vtune load, which moves the ripple and not the
    charge per cycle.
    """
    middle = channels[len(channels) // 2][0]
    locks = pump.lock_offsets([dict(code=code, vctrl=channel.vlock) for channel, code in channels],
                              middle.vtune_load, name="lock_channels")
    if not any(pump.draws.values()):
        raise MeasureError(f"no threshold shift was drawn for {', '.join(pump.draws)}, which does not fit a run "
                           "with mismatch")
    print("# threshold shifts drawn for " + ", ".join(f"{device} {value * 1e3:.3f} mV"
                                                     for device, value in pump.draws.items()))
    print(f"# pump bench at {corner.name}, mismatch sample {corner.seed}: lock offset alone, at the trim code for "
          f"the sample's own oscillator gain, vtune loaded as at {middle.hertz / 1e9:.1f} GHz "
          f"({middle.vtune_load.farad * 1e12:.3f} pF)")
    for (channel, code), lock in zip(channels, locks):
        print(f"# {channel.hertz / 1e9:.1f} GHz: band {channel.band}, gain {channel.gain / 1e6:.1f} MHz/V, code "
              f"{code}, vctrl {lock.vctrl:.3f} V, slope {lock.slope * 1e6:.0f} uA")
        print(f"lock_offset_ns = {lock.offset * 1e9:.4f}")
    report_cpu(pump, started)
    return 0


def report_cpu(pump, started):
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"pump: {pump.runs} runs, {pump.cpu_s:.0f} s of simulator CPU and {own.ru_utime + own.ru_stime:.0f} s of "
          f"its own, {time.time() - started:.0f} s in all", flush=True)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, ValueError) as error:
        print(f"pump: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
