"""Filter margin bench tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import filter as bench  # noqa: E402
from model.linear import LinearLoop, LoopError, Transimpedance  # noqa: E402

HERTZ = np.geomspace(1e3, 1e10, 400)
REFERENCE_HZ = 312.5e6


def series(resistance, capacitance):
    return Transimpedance(HERTZ, resistance + 1 / (2j * math.pi * HERTZ * capacitance))


def test_margin_of_a_zero_has_its_closed_form():
    print("margin of R + 1/(jwC) over 2.5 to 3.5 MHz against atan(f/fz) - 180 f/fref")
    resistance, capacitance = 7.3e3, 30e-12
    zero = 1 / (2 * math.pi * resistance * capacitance)
    margin, where = bench.window_margin(series(resistance, capacitance))
    grid = np.geomspace(2.5e6, 3.5e6, 2001)
    closed = np.degrees(np.arctan(grid / zero)) - 180 * grid / REFERENCE_HZ
    assert margin == pytest.approx(closed.min(), abs=0.05)
    assert where == pytest.approx(grid[np.argmin(closed)], rel=0.02)


def test_margin_matches_the_linear_loop_at_its_crossover():
    print("window margin against LinearLoop.phase_margin_deg at 3 MHz")
    transimpedance = series(7.3e3, 30e-12)
    margin, _ = bench.window_margin(transimpedance, window=(3e6, 3e6 * (1 + 1e-9)), points=2)
    loop = LinearLoop(transimpedance, 400e-6, 200e6, 26.2)
    assert margin == pytest.approx(loop.phase_margin_deg(3e6), abs=1e-6)


def test_a_smaller_c1_loses_margin():
    print("C1 at three tenths of its value moves the zero into the window")
    whole, _ = bench.window_margin(series(7.3e3, 30e-12))
    cut, _ = bench.window_margin(series(7.3e3, 9e-12))
    assert whole > 55 and cut < 45


def test_worst_is_the_least_in_both_orders():
    print("a rising and a falling margin across the window each give their own least end")
    rising, at_rising = bench.window_margin(series(7.3e3, 2e-12))
    falling, at_falling = bench.window_margin(series(7.3e3, 300e-12))
    assert at_rising == pytest.approx(2.5e6) and at_falling == pytest.approx(3.5e6)
    assert rising < falling


def test_window_outside_half_the_reference_is_refused():
    with pytest.raises(LoopError):
        bench.window_margin(series(7.3e3, 30e-12), window=(3.5e6, 2.5e6))
    with pytest.raises(LoopError):
        bench.window_margin(series(7.3e3, 30e-12), window=(1e6, 200e6))
