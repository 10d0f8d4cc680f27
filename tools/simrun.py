#!/usr/bin/env python3
"""One bench at one corner"""

import argparse
import fnmatch
import os
import re
import shlex
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ROW_LINE = re.compile(r"^row (\S+), ([^:]+): (.*)$")


class RunError(RuntimeError):
    pass


def read_rows(output):
    """Rows that signoff sim printed, as (name, status, text). A row whose runs failed reads not measured."""
    return [found.groups() for found in map(ROW_LINE.match, output.splitlines()) if found]


def stretch_rows(config):
    """Names of the stretch rows of a configuration and every file it includes."""
    names, seen, queue = set(), set(), [Path(config)]
    while queue:
        path = queue.pop()
        if path in seen:
            continue
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise RunError(f"cannot read {path}: {error}") from error
        include = data.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            queue.append(ROOT / name if not Path(name).is_absolute() else Path(name))
        names.update(spec["name"] for spec in data.get("spec", []) if spec.get("stretch"))
    return names


def read_pending(path):
    """Keys and reasons of a pending list."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RunError(f"cannot read the pending list {path}: {error}") from error
    pending = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise RunError(f"{path}:{number}: a pending row needs a key and a reason")
        pending[parts[0]] = parts[1].strip()
    return pending


def pending_reason(pending, design, row):
    """The reason that the pending list gives for a missed row of the spec check, or None."""
    for key, reason in pending.items():
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(design, parts[0]) \
                and fnmatch.fnmatchcase(row, parts[2]):
            return reason
    return None


def verdict(rows, stretch, pending, design):
    """Missed rows with their pending reasons, and whether every miss stands in the pending list."""
    if not rows:
        return [("signoff sim printed no row", None)], False
    missed = [(name, pending_reason(pending, design, name)) for name, status, _ in rows
              if not (status.startswith("met") or status.startswith("measured")) and name not in stretch]
    return missed, all(reason is not None for _, reason in missed)


def main(argv=None):
    parser = argparse.ArgumentParser(description="run one bench at one corner through signoff sim")
    parser.add_argument("bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", required=True)
    parser.add_argument("--config", default="signoff/begsynth.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--plot", nargs=2, metavar=("NAME", "DEST"), help="copy a plot the bench wrote")
    parser.add_argument("extra", nargs="*", help="more arguments for signoff sim")
    args = parser.parse_args(argv)
    design = Path(args.config).stem

    # run the bench, keeping its status
    command = shlex.split(os.environ.get("SIGNOFF", "signoff")) + [
        "sim", args.config, args.bench, "--corner", args.corner, "--out", args.out] + args.extra
    print(f"simrun: {' '.join(command)}", flush=True)
    lines = []
    try:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        print(f"simrun: cannot start signoff: {error}")
        return 1
    for line in process.stdout:
        print(line, end="", flush=True)
        lines.append(line)
    status = process.wait()
    print(f"simrun: signoff sim exited with {status}", flush=True)

    # copy the plot whatever the rows say
    ok = True
    if args.plot:
        name, dest = args.plot
        source = Path(args.out) / "spec" / args.bench / args.corner / name
        if source.is_file():
            Path(dest).parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(source, dest)
            print(f"simrun: wrote {dest}")
        else:
            print(f"simrun: the bench wrote no {source}")
            ok = False

    # name each missed row with its pending reason
    try:
        rows = read_rows("".join(lines))
        missed, covered = verdict(rows, stretch_rows(args.config), read_pending(args.pending), design)
    except RunError as error:
        print(f"simrun: {error}")
        return 1
    if status != 0 and not missed:
        missed, covered = [(f"signoff sim exited with {status} and no row was missed", None)], False
    for name, reason in missed:
        print(f"simrun: missed {name}: {reason if reason is not None else 'NOT IN ' + args.pending}")
    if not missed:
        print(f"simrun: every row of {args.bench} at {args.corner} is met")
    elif covered:
        print(f"simrun: every missed row stands in {args.pending}")
    return 0 if ok and covered else 1


if __name__ == "__main__":
    sys.exit(main())
