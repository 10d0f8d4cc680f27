"""vtune load band tests"""

import math
import tomllib
from pathlib import Path

import pytest

from model.linear import LinearLoop
from tools import vtune_band

ROOT = Path(__file__).resolve().parents[1]


def test_plan_case_of_a_large_load():
    # The plan's case: 1.2 pF on vtune with R3 at 4 kohm gives 54.2 deg at 2.95 MHz.
    print("checking the plan's 1.2 pF and 4 kohm case", flush=True)
    loop = LinearLoop(vtune_band.transimpedance(1.2e-12, 4e3), 1.0, 1.0, 26.0)
    assert loop.phase_margin_deg(2.95e6) == pytest.approx(54.2, abs=0.05)


@pytest.mark.parametrize("load, end", [(0.05e-12, 2.5e6), (0.9e-12, 3.5e6)])
def test_least_margin_picks_either_end(load, end):
    # A small load loses margin at the low end of the window, a large one at the high end.
    loop = LinearLoop(vtune_band.transimpedance(load), 1.0, 1.0, 26.0)
    other = 6e6 - end
    assert loop.phase_margin_deg(end) < loop.phase_margin_deg(other)
    assert vtune_band.least_margin_deg(load) == pytest.approx(loop.phase_margin_deg(end), abs=1e-9)


def test_margin_falls_and_spur_rises_as_the_load_moves_away():
    assert vtune_band.least_margin_deg(0.2e-12) > vtune_band.least_margin_deg(0.4e-12)
    # Twice the load takes about 5.7 dB off the spur, the third pole's share at 312.5 MHz.
    assert vtune_band.worst_spur_dbc(0.2e-12) - vtune_band.worst_spur_dbc(0.4e-12) == pytest.approx(5.66, abs=0.1)


def test_band_and_its_limits():
    print("computing the vtune load band", flush=True)
    smallest, largest = vtune_band.load_band()
    assert smallest == pytest.approx(0.1188e-12, rel=0.01)
    assert largest == pytest.approx(0.5008e-12, rel=0.01)
    assert vtune_band.least_margin_deg(largest) == pytest.approx(vtune_band.MARGIN_DEG, abs=1e-3)
    assert vtune_band.worst_spur_dbc(smallest) == pytest.approx(vtune_band.SPUR_DBC, abs=1e-3)


def test_row_holds_the_band():
    smallest, largest = vtune_band.load_band()
    config = tomllib.loads((ROOT / "signoff" / "begsynth.toml").read_text())
    rows = [row for row in config["spec"] if row["name"] == "vco_vtune_load"]
    assert len(rows) == 1
    assert rows[0]["min"] == pytest.approx(smallest * 1e12, abs=0.005)
    assert rows[0]["max"] == pytest.approx(largest * 1e12, abs=0.005)


@pytest.mark.parametrize("load", [0.0, -0.3e-12, math.nan, "0.3p", None])
def test_a_bad_load_is_refused(load):
    with pytest.raises(vtune_band.BandError):
        vtune_band.transimpedance(load)
