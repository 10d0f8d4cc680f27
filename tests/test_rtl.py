"""Synthesizer control logic RTL"""

import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
for path in (ROOT, ROOT / "benches" / "logic"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

import harness  # noqa: E402
from model import trim  # noqa: E402

CHECKS = ["reset_outputs_known", "band_search_keeps_nearer_side", "band_search_compares_the_facing_taps",
          "band_search_first_edges_of_range", "trim_code_follows_gain", "trim_out_of_range_fails",
          "lock_on_exact_channel", "no_lock_twenty_megahertz_short", "lost_when_pinned_short",
          "channel_commits_on_last_word", "refused_words", "standby_order_and_wake", "wake_on_the_falling_edge",
          "overrides_skip_search_and_trim"]


def test_yosys_synthesises_the_logic(tmp_path):
    print("yosys read_slang and synth of synth_logic")
    sources = " ".join(str(path) for path in harness.RTL)
    result = subprocess.run(["yosys", "-q", "-l", str(tmp_path / "yosys.log"), "-p",
                             f"read_slang {sources}; synth -top synth_logic; stat"],
                            capture_output=True, text=True, cwd=tmp_path)
    log = (tmp_path / "yosys.log").read_text()
    print(result.stdout[-2000:] + result.stderr[-2000:])
    assert result.returncode == 0
    assert "Build succeeded: 0 errors, 0 warnings" in log
    assert "$_DFF" in log


@pytest.fixture(scope="module")
def rtl_results(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rtl_checks")
    constant = trim.TRIM_CONSTANT_HZ_PER_V
    print(f"building the logic with the trim constant {constant / 1e6:.2f} MHz/V")
    runner = harness.build(folder, harness.trim_parameters(constant))
    print("running benches/logic/rtl_checks.py in Icarus")
    xml = harness.run(runner, folder, "rtl_checks", environment={"TRIM_HZ_PER_V": repr(constant),
                                                                 "COCOTB_TRUST_INERTIAL_WRITES": "1"})
    results = {}
    for case in ElementTree.parse(xml).getroot().iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        results[case.get("name")] = not failed
    print(results)
    return results


@pytest.mark.parametrize("name", CHECKS)
def test_rtl_check(rtl_results, name):
    print(f"cocotb check {name}")
    assert rtl_results.get(name) is True


def test_trim_default_follows_the_model():
    print("TRIM_HZ_PER_V defaults against model/trim.py")
    for name in ("sequencer.sv", "synth_logic.sv"):
        text = (ROOT / "rtl" / name).read_text()
        found = re.findall(r"parameter\s+real\s+TRIM_HZ_PER_V\s*=\s*([0-9.eE+-]+)", text)
        assert len(found) == 1, name
        assert float(found[0]) == pytest.approx(trim.TRIM_CONSTANT_HZ_PER_V, rel=1e-6), name
