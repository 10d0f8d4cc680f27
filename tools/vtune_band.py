"""Band of oscillator vtune load that the loop filter allows"""

import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.filter import Network  # noqa: E402
from model.linear import LinearLoop, Transimpedance, pump_for_crossover, reference_spur_dbc  # noqa: E402

R1_OHM = 7.3e3
C1_F = 27e-12
C2_F = 0.8e-12
R3_OHM = 12e3
CROSSOVER_HZ = (2.5e6, 3.5e6)
RATIOS = (25.6, 26.88)
LOCK_OFFSET_S = (0.45e-9, 0.75e-9)
OFFSET_SHARE = 3 / 16
MARGIN_DEG = 56.5
SPUR_DBC = -40.0

# The oscillator gain drops out: the pump is set for the crossover, so the spur scales with N fc alone.
GAIN_HZ_PER_V = 225e6


class BandError(ValueError):
    pass


def transimpedance(load_f, r3_ohm=R3_OHM):
    if not (isinstance(load_f, (int, float)) and math.isfinite(load_f) and load_f > 0):
        raise BandError(f"vtune load {load_f!r} is not a positive capacitance")
    return Transimpedance.of_network(Network(R1_OHM, C1_F, C2_F, r3_ohm, float(load_f)))


def least_margin_deg(load_f, r3_ohm=R3_OHM, points=11):
    """Smallest phase margin with the crossover anywhere in the window."""
    loop = LinearLoop(transimpedance(load_f, r3_ohm), 1.0, GAIN_HZ_PER_V, RATIOS[0])
    return min(loop.phase_margin_deg(hertz) for hertz in np.linspace(*CROSSOVER_HZ, points))


def worst_spur_dbc(load_f):
    """Largest reference spur of the offset sink and its up pulse over crossover, ratio and lock offset."""
    impedance = transimpedance(load_f)
    worst = -math.inf
    for hertz in CROSSOVER_HZ:
        for ratio in RATIOS:
            pump_a = pump_for_crossover(impedance, GAIN_HZ_PER_V, ratio, hertz)
            for pulse_s in LOCK_OFFSET_S:
                worst = max(worst, reference_spur_dbc(impedance, GAIN_HZ_PER_V, OFFSET_SHARE * pump_a, pulse_s))
    return worst


def load_band():
    """Smallest load that keeps the spur under its limit and largest that keeps the margin, in farads."""
    low, high = 0.02e-12, 2.0e-12
    if not (worst_spur_dbc(low) > SPUR_DBC > worst_spur_dbc(high)):
        raise BandError("the reference spur does not cross its limit between 0.02 and 2 pF")
    if not (least_margin_deg(low) > MARGIN_DEG > least_margin_deg(high)):
        raise BandError("the phase margin does not cross its limit between 0.02 and 2 pF")
    smallest = brentq(lambda load: worst_spur_dbc(load) - SPUR_DBC, low, high, xtol=1e-16)
    largest = brentq(lambda load: least_margin_deg(load) - MARGIN_DEG, low, high, xtol=1e-16)
    if not smallest < largest:
        raise BandError(f"no vtune load keeps both the spur and the margin ({smallest:.3g} against {largest:.3g} F)")
    return smallest, largest


if __name__ == "__main__":
    print("computing the vtune load band from the filter model", flush=True)
    smallest, largest = load_band()
    print(f"# model: R1 {R1_OHM / 1e3:g} kohm, C1 {C1_F * 1e12:g} pF, C2 {C2_F * 1e12:g} pF, R3 {R3_OHM / 1e3:g} kohm")
    print(f"vtune_load_min_pf = {smallest * 1e12:.4f}")
    print(f"vtune_load_max_pf = {largest * 1e12:.4f}")
