#!/usr/bin/env python3
"""Logic bench"""

import json
import os
import resource
import shutil
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
for path in (ROOT, ROOT / "benches" / "logic"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

import harness  # noqa: E402
from model import trim  # noqa: E402

BENCH_TOP = ROOT / "benches" / "logic" / "logic_tb.sv"
RESET = "reset_outputs"
CASES = [
    "fractional_lock",
    "integer_lock",
    "calibration_fails",
    "standby_and_wake",
    "wake_on_the_falling_edge",
    "long_standby",
    "channel_in_standby",
    "loss_of_lock",
    "frac_change",
    "integer_boundary",
    "refused_nint",
]

# Cases that fail today, each with its reason. They run and print, and their
# failed checks are left out of failures.
KNOWN_MISSES = {}


class BenchError(RuntimeError):
    pass


def child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def read_result(path, name):
    """A case's result file, refused when missing, garbled or cut short."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{name}: the simulation wrote no result {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BenchError(f"{name}: garbled result {path} ({error})") from error
    if not isinstance(data, dict):
        raise BenchError(f"{name}: garbled result {path}")
    if name == RESET:
        if isinstance(data.get("unknown_outputs"), bool) or not isinstance(data.get("unknown_outputs"), int):
            raise BenchError(f"{name}: result has no count of unknown outputs")
        return data
    checks = data.get("checks")
    if not isinstance(checks, list) or not checks:
        raise BenchError(f"{name}: no checks recorded")
    for check in checks:
        if not (isinstance(check, dict) and isinstance(check.get("check"), str) and isinstance(check.get("ok"), bool)):
            raise BenchError(f"{name}: garbled check {check!r}")
    if data.get("completed") is not True:
        raise BenchError(f"{name}: the case stopped before its end")
    return data


def tally(results, known_misses):
    """Failed checks outside the known misses, and each known miss with its count."""
    failures = 0
    misses = []
    for name, data in results.items():
        failed = sum(1 for check in data["checks"] if not check["ok"])
        if name in known_misses:
            misses.append((name, failed))
        else:
            failures += failed
    return failures, misses


def simulate(runner, folder, name, environment):
    """Run one cocotb test in its own Icarus process and return its result."""
    result = Path(environment["LOGIC_RESULTS"]) / ("reset.json" if name == RESET else f"{name}.json")
    before = child_cpu_s()
    started = time.monotonic()
    harness.run(runner, folder, "cases", testcase=name, environment=environment, log_name=f"{name}.log",
                toplevel="logic_tb")
    cpu = child_cpu_s() - before
    try:
        data = read_result(result, name)
    except BenchError as error:
        raise BenchError(f"{error}, see {folder / (name + '.log')}") from error
    print(f"logic: {name} done in {time.monotonic() - started:.0f} s, {cpu:.0f} s of CPU", flush=True)
    return data


def main(arguments):
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench")).resolve() / "logic"
    if folder.exists():
        shutil.rmtree(folder)
    results = folder / "results"
    results.mkdir(parents=True)
    constant = trim.TRIM_CONSTANT_HZ_PER_V

    # Writes go straight to Icarus, which keeps the plant's edge kicks in order
    # and saves a ReadWrite callback a cycle.
    environment = {"LOGIC_RESULTS": str(results), "TRIM_HZ_PER_V": repr(constant),
                   "COCOTB_TRUST_INERTIAL_WRITES": "1"}
    reset_only = "--reset-only" in arguments
    named = [argument for argument in arguments if argument != "--reset-only"]
    unknown_names = [name for name in named if name not in CASES]
    if unknown_names:
        raise BenchError(f"no case {', '.join(unknown_names)}; the cases are {', '.join(CASES)}")
    cases = [] if reset_only else [name for name in CASES if name in named] if named else CASES

    print(f"logic: building the RTL and bench top, trim constant {constant / 1e6:.2f} MHz/V from model/trim.py",
          flush=True)
    runner = harness.build(folder, harness.trim_parameters(constant), toplevel="logic_tb", extra=[BENCH_TOP])

    # reset test
    print("logic: reset test in Icarus", flush=True)
    reset = simulate(runner, folder, RESET, environment)
    unknown = reset["unknown_outputs"]
    for name, count in reset.get("bits", {}).items():
        print(f"logic: unknown after reset: {name}, {count} bits", flush=True)

    # cases around the model
    results = {}
    for name in cases:
        print(f"logic: case {name}", flush=True)
        results[name] = simulate(runner, folder, name, environment)
        for check in results[name]["checks"]:
            mark = "pass" if check["ok"] else "FAIL"
            print(f"logic:   {mark} {check['check']}  {check['detail']}", flush=True)

    failures, misses = tally(results, KNOWN_MISSES)
    for name, count in misses:
        print(f"logic: known miss {name} ({count} failed checks): {KNOWN_MISSES[name]}", flush=True)
    if not reset_only:
        print("logic: every case runs the model's loop (model/timeloop.py) on tests/cases/plant_*.json", flush=True)
        print(f"failures = {failures}")
        print(f"cases = {len(cases)}")
    print(f"unknown_outputs = {unknown}")
    print(f"logic: {child_cpu_s():.0f} s of simulator CPU in all", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except BenchError as error:
        print(f"logic: ERROR {error}", file=sys.stderr, flush=True)
        sys.exit(1)
