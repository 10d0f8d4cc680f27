#!/usr/bin/env python3
"""Filter phase margin at one corner"""

import resource
import sys
import time
import traceback
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import blockmeasure  # noqa: E402
from model.linear import LoopError, Transimpedance  # noqa: E402

REFERENCE_HZ = 312.5e6
BAND = 4
WINDOW_HZ = (2.5e6, 3.5e6)
WINDOW_POINTS = 21


def log(text):
    print(f"filter: {text}", flush=True)


def window_margin(transimpedance, window=WINDOW_HZ, points=WINDOW_POINTS, reference_hz=REFERENCE_HZ):
    """Least phase margin with the crossover anywhere in the window, and the crossover where it falls.

    The margin at a crossover f is 180 degrees plus the open loop's phase there, which the pump and
    oscillator gains do not move, so the impedance and the half-cycle sampling delay alone give it.
    """
    low, high = window
    if not 0 < low < high < reference_hz / 2:
        raise LoopError(f"the window {low:.3g} to {high:.3g} Hz is not inside half the reference")
    hertz = np.geomspace(low, high, points)
    margin = 180.0 + np.degrees(transimpedance.phase(hertz) - np.pi / 2 - np.pi * hertz / reference_hz)
    worst = int(np.argmin(margin))
    return float(margin[worst]), float(hertz[worst])


def main():
    started = time.time()
    corner = blockmeasure.Corner.from_environment()
    runner = blockmeasure.Runner(corner, tag="filter")
    vlo, vmid, vhi = corner.taps
    log(f"corner {corner.name}, vcc {corner.vcc} V, band {BAND} at vlo, vmid and vhi")

    # held pump on vctrl, then the filter with the oscillator's own vtune load at each tap
    pump_load = blockmeasure.pump_load(runner, vmid, 0)
    print("# model: linear loop on the ac run of lpf with the oscillator's vtune load and the held pump, least "
          "margin with the crossover anywhere from 2.5 to 3.5 MHz, with the half-cycle sampling delay")
    for vtune in (vlo, vmid, vhi):
        impedance = blockmeasure.impedance(runner, BAND, vtune, pump_load)
        margin, where = window_margin(Transimpedance(impedance.hertz, impedance.z_tune))
        log(f"vtune {vtune:.3f} V ({impedance.run}): least margin {margin:.2f} deg at {where / 1e6:.2f} MHz")
        print(f"margin_deg = {margin:.4g}")

    usage = resource.getrusage(resource.RUSAGE_SELF)
    log(f"{time.time() - started:.0f} s, {runner.cpu_s:.0f} s of ngspice CPU and "
        f"{usage.ru_utime + usage.ru_stime:.0f} s of its own")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception:
        traceback.print_exc()
        sys.exit(1)
