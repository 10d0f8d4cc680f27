"""One-bench run tests"""

import os
import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import simrun  # noqa: E402

MET = "row lock_tt, met on the schematic: 1 (at least 1) at tt"
MISSED = "row model_agreement, missed on the schematic: 116.8 % (at most 20) at tt"
UNLISTED = "row power, missed on the schematic: 61.2 mW (at most 50) at tt"
STRETCH = "row boundary_spur, missed: -38.6 dBc (no limit) at tt"
UNMEASURED = "row lock_corners, not measured: 1 of 1 runs gave no value: the bench exited with 1"
PENDING = "begsynth:spec:model_agreement   the settling run differs from the model\nci_time   too long\n"


def fake_signoff(folder, rows, status, plot=True):
    """A stand-in for signoff that prints rows, writes the lock plot if asked and exits with status."""
    script = folder / "signoff"
    lines = "\n".join(rows)
    script.write_text(textwrap.dedent(f"""\
        #!{sys.executable}
        import sys
        from pathlib import Path
        args = sys.argv[1:]
        out = Path(args[args.index("--out") + 1])
        corner = args[args.index("--corner") + 1]
        if {plot!r}:
            plot = out / "spec" / args[2] / corner / "lock_transient.png"
            plot.parent.mkdir(parents=True, exist_ok=True)
            plot.write_bytes(b"png")
        print({lines!r})
        sys.exit({status})
        """))
    script.chmod(0o755)
    return script


def run_make(tmp_path, rows, status, plot=True, pending=PENDING):
    print(f"make lock with a stand-in signoff that exits {status}")
    (tmp_path / "pending").write_text(pending)
    script = fake_signoff(tmp_path, rows, status, plot)
    environment = dict(os.environ, SIGNOFF=str(script))
    result = subprocess.run(["make", "-s", "-o", "deps", "-o", "rtl", "lock", f"SIM_DIR={tmp_path}/sim",
                             f"PLOT_DIR={tmp_path}/plots", f"PENDING={tmp_path}/pending"],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
    return result, tmp_path / "plots" / "lock_transient_tt.png"


def test_pending_miss_still_writes_the_plot_and_passes(tmp_path):
    result, plot = run_make(tmp_path, [MET, MISSED], 2)
    assert plot.read_bytes() == b"png"
    assert result.returncode == 0, result.stdout + result.stderr
    assert "missed model_agreement: the settling run differs from the model" in result.stdout


def test_unlisted_miss_writes_the_plot_and_fails(tmp_path):
    result, plot = run_make(tmp_path, [MET, MISSED, UNLISTED], 2)
    assert plot.read_bytes() == b"png"
    assert result.returncode != 0
    assert "missed power: NOT IN" in result.stdout


def test_missing_plot_fails(tmp_path):
    result, plot = run_make(tmp_path, [MET], 0, plot=False)
    assert not plot.exists()
    assert result.returncode != 0


def test_every_row_met_passes(tmp_path):
    result, plot = run_make(tmp_path, [MET], 0)
    assert result.returncode == 0 and plot.exists()


def test_failed_status_without_a_miss_fails(tmp_path):
    result, _ = run_make(tmp_path, [MET], 2)
    assert result.returncode != 0


def test_no_row_printed_fails(tmp_path):
    result, _ = run_make(tmp_path, ["SIGNOFF ERROR: the configuration cannot be read"], 2)
    assert result.returncode != 0


def test_rows_read_and_judged():
    rows = simrun.read_rows("\n".join(["lock tt: locked=1", MET, MISSED, STRETCH, UNMEASURED]))
    assert [name for name, _, _ in rows] == ["lock_tt", "model_agreement", "boundary_spur", "lock_corners"]
    pending = {"begsynth:spec:model_agreement": "slow", "begsynth:spec:lock_c*": "unbuilt", "ci_time": "long"}
    missed, covered = simrun.verdict(rows, {"boundary_spur"}, pending, "begsynth")
    assert missed == [("model_agreement", "slow"), ("lock_corners", "unbuilt")] and covered
    missed, covered = simrun.verdict(rows, set(), pending, "begsynth")
    assert ("boundary_spur", None) in missed and not covered
    missed, covered = simrun.verdict(rows, {"boundary_spur"}, pending, "otherdesign")
    assert not covered


def test_pending_key_without_spec_does_not_cover_a_row():
    assert simrun.pending_reason({"model_agreement": "x"}, "begsynth", "model_agreement") is None
    assert simrun.pending_reason({"begsynth:spec:model_agreement": "x"}, "begsynth", "model_agreement") == "x"


def test_garbled_pending_list_refused(tmp_path):
    path = tmp_path / "pending"
    path.write_text("begsynth:spec:model_agreement\n")
    with pytest.raises(simrun.RunError):
        simrun.read_pending(path)
    with pytest.raises(simrun.RunError):
        simrun.read_pending(tmp_path / "absent")


def test_stretch_rows_from_the_configuration():
    names = simrun.stretch_rows(ROOT / "signoff" / "begsynth.toml")
    assert "boundary_spur" in names and "divider_release" in names
    assert "lock_offset" not in names
