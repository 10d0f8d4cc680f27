"""Oscillator bench tests"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "vco.sp"
STUBS = ROOT / "tests" / "cases" / "vco_bench"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def run_bench(folder, swap=0, dead=-1, drop=None, edit=None, enabled_leak=0):
    """Run the bench deck on the stand-ins and return its figures, each a list of values, and its log."""
    folder.mkdir(parents=True, exist_ok=True)
    init = ["set num_threads=1"] + [f"osdi '{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}'" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    for stub in STUBS.glob("*.spice"):
        text = stub.read_text()
        if drop and stub.name == "vco.spice":
            text = "\n".join(line for line in text.splitlines() if not line.startswith(drop))
        (folder / stub.name).write_text(text)
    deck = BENCH.read_text()
    if edit:
        assert edit[0] in deck, f"the bench has no line {edit[0]!r} to edit"
        deck = deck.replace(*edit)
    deck = re.sub(r"^\.include \.\./blocks/(\w+\.spice)$", r".include \1", deck, flags=re.M)
    deck = deck.replace(".param vcc=2.5 vdd=1.2",
                        f".param vcc=2.5 vdd=1.2\n.param swap={swap} dead={dead} enabled_leak={enabled_leak}")
    (folder / "vco.sp").write_text(deck)
    print(f"running the oscillator bench on the stand-ins in {folder}", flush=True)
    result = subprocess.run(["ngspice", "-b", "vco.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=600, env=dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2"))
    log = result.stdout + result.stderr
    figures = {}
    for name, value in re.findall(rf"^(\w+) = ({NUMBER})$", log, re.M):
        figures.setdefault(name, []).append(float(value))
    return figures, log


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("nominal"))


@pytest.fixture(scope="module")
def swapped(tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("swapped"), swap=1)


def single(figures, name):
    assert len(figures[name]) == 1, f"{name} printed {len(figures[name])} times"
    return figures[name][0]


def test_tuning_figures(nominal):
    figures, log = nominal
    assert "Error" not in log
    assert single(figures, "f_low_ghz") == pytest.approx(7.7411, abs=2e-3)
    assert single(figures, "f_high_ghz") == pytest.approx(9.0511, abs=2e-3)
    assert figures["overlap_pct"] == pytest.approx([42.31] * 7, abs=0.5)
    assert figures["f_b3_lo_ghz"] == pytest.approx([8.1911], abs=2e-3)
    assert figures["f_b3_hi_ghz"] == pytest.approx([8.4511], abs=2e-3)
    assert figures["kvco_mhz_per_v"] == pytest.approx([200, 200], abs=2)
    assert single(figures, "kvco_spread_pct") == pytest.approx(30, abs=1.5)


def test_swing_and_currents(nominal):
    figures, _ = nominal
    assert single(figures, "swing_v") == pytest.approx(0.725, abs=5e-3)
    assert single(figures, "icore_ma") == pytest.approx(4.0, abs=0.02)
    assert single(figures, "ibuf_ma") == pytest.approx(6.0, abs=0.02)
    expected = [0.64 - 0.02 * code for code in range(8) for _ in range(2)]
    assert figures["out_vppd"] == pytest.approx(expected, abs=4e-3)


def test_vtune_figures(nominal):
    figures, _ = nominal
    assert single(figures, "vtune_leak_na") == pytest.approx(0.95, abs=0.01)
    assert figures["vtune_pf"] == pytest.approx([0.3] * 5, rel=0.03)


def test_tank_swing_of_every_band_and_end(nominal):
    # The stand-in swings 0.4 - 0.0125 code V a side, the same at both ends of the window.
    figures, _ = nominal
    expected = [0.4 - 0.0125 * code for code in range(8) for _ in range(2)]
    assert figures["tank_swing_v"] == pytest.approx(expected, abs=2e-3)


def test_breakdown_and_margin(nominal):
    # The probe is the kit's device at typical, so its breakdown does not move with the stand-ins;
    # the stand-in core peaks at 2.0 V VCE.
    figures, _ = nominal
    breakdown = single(figures, "bv_core_v")
    assert breakdown == pytest.approx(1.792, abs=0.01)
    assert single(figures, "vce_margin_v") == pytest.approx(breakdown - 2.0, abs=1e-4)


def test_a_probe_short_of_its_criterion_prints_nothing(tmp_path):
    figures, log = run_bench(tmp_path, edit=("dc vprobe 0.8 2.4 10m", "dc vprobe 0.8 1.2 10m"))
    assert "did not reach its criterion" in log
    assert figures == {}


def test_stress_picks_the_worst_pair_and_run(nominal, swapped):
    # The nominal case peaks on bank 2 in the last band run, the swapped case on bank 0 in the first.
    assert single(nominal[0], "oxide_stress_v") == pytest.approx(1.3, abs=5e-3)
    assert single(swapped[0], "oxide_stress_v") == pytest.approx(1.44, abs=5e-3)
    assert single(nominal[0], "standby_stress_v") == pytest.approx(1.3, abs=5e-3)
    assert single(swapped[0], "standby_stress_v") == pytest.approx(1.3, abs=5e-3)


def test_reverse_picks_either_base(nominal, swapped):
    assert single(nominal[0], "vbe_reverse_v") == pytest.approx(0.2, abs=5e-3)
    assert single(swapped[0], "vbe_reverse_v") == pytest.approx(0.3, abs=5e-3)
    assert single(nominal[0], "vce_core_v") == pytest.approx(2.0, abs=5e-3)


def test_forward_bias_picks_either_base(nominal, swapped):
    # Band 7 swings least, 0.3125 V a side, so the base nearest its collector is there.
    assert single(nominal[0], "vbc_forward_v") == pytest.approx(-0.3125, abs=5e-3)
    assert single(swapped[0], "vbc_forward_v") == pytest.approx(-0.2125, abs=5e-3)


def test_leak_picks_either_end(swapped):
    # With swap the stand-in leaks to vcc, so the largest current is at the bottom of the window.
    assert single(swapped[0], "vtune_leak_na") == pytest.approx(1.9 / 1.5, abs=0.01)


def test_leak_with_rf_en_high_comes_from_the_oscillator_runs(tmp_path):
    # rf_en high adds 1.9 nA at the top of the window to the 0.95 nA that leaks with rf_en low.
    figures, log = run_bench(tmp_path, enabled_leak=1)
    assert "Error" not in log
    assert single(figures, "vtune_leak_na") == pytest.approx(2.85, abs=0.01)


def test_a_leak_that_cannot_be_read_prints_nothing(tmp_path):
    figures, log = run_bench(tmp_path, edit=("i(vbuf) i(vtune_drive) ", "i(vbuf) "))
    assert "no vtune current" in log
    assert figures == {}


def test_a_band_that_does_not_start_prints_nothing(tmp_path):
    figures, log = run_bench(tmp_path, dead=5)
    assert "did not oscillate steadily" in log
    assert figures == {}


def test_a_node_that_cannot_be_read_prints_nothing(tmp_path):
    figures, log = run_bench(tmp_path, drop="btail ")
    assert "cannot be read" in log
    assert figures == {}


def test_probe_copies_the_core_base_feed():
    def size(text, name):
        found = re.findall(rf"^{name} \S+ \S+ \S+ rppd (w=\S+ l=\S+)", text, re.M)
        assert len(found) == 1, f"{name} appears {len(found)} times"
        return found[0]

    block = (ROOT / "blocks" / "vco.spice").read_text()
    assert size(BENCH.read_text(), "xr_probe") == size(block, "xr_base_p") == size(block, "xr_base_n")
