"""Waveform reading and edges"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def _bare_name(name):
    name = name.strip().lower()
    if len(name) > 3 and name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


@dataclass
class Waveform:
    path: Path
    names: list
    data: np.ndarray

    @property
    def time(self):
        return self.column("time")

    def column(self, name):
        """Return a column by name, so "ref_clk" also finds "v(ref_clk)"."""
        wanted = name.strip().lower()
        exact = [i for i, n in enumerate(self.names) if n.lower() == wanted]
        if len(exact) == 1:
            return self.data[:, exact[0]]
        loose = [i for i, n in enumerate(self.names) if _bare_name(n) == _bare_name(wanted)]
        if len(loose) == 1:
            return self.data[:, loose[0]]
        if not loose:
            raise WaveformError(f"{self.path}: no column {name!r} (columns: {' '.join(self.names)})")
        raise WaveformError(f"{self.path}: column {name!r} is ambiguous (columns: {' '.join(self.names)})")


def _raise_bad_row(path, row_lines, body, width):
    for number, line in zip(row_lines, body):
        fields = line.split()
        if len(fields) != width:
            raise WaveformError(f"{path}:{number}: {len(fields)} fields where the header has {width}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: not a number ({error})") from error
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: value is not finite")
    raise WaveformError(f"{path}: data rows cannot be read")


def read_wrdata(path):
    """Read a file written by ngspice wrdata with wr_singlescale and wr_vecnames set."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror or error})") from error

    # Find the header
    numbers = [number for number, line in enumerate(lines, 1) if line.strip()]
    if not numbers:
        raise WaveformError(f"{path}: file is empty")
    header_line, row_lines = numbers[0], numbers[1:]
    names = lines[header_line - 1].split()
    lowered = [n.lower() for n in names]
    if len(set(lowered)) != len(lowered):
        raise WaveformError(f"{path}:{header_line}: repeated column name in header")
    if "time" not in lowered:
        raise WaveformError(f"{path}:{header_line}: header has no time column")
    for name in names:
        try:
            float(name)
        except ValueError:
            continue
        raise WaveformError(f"{path}:{header_line}: header holds a number ({name}), so wr_vecnames was not set")
    if len(row_lines) < 2:
        raise WaveformError(f"{path}: {len(row_lines)} data rows, at least 2 are needed")

    # Parse the rows
    body = [lines[number - 1] for number in row_lines]
    try:
        data = np.loadtxt(body, ndmin=2, comments=None)
    except ValueError:
        data = None
    if data is None or data.shape != (len(body), len(names)) or not np.all(np.isfinite(data)):
        _raise_bad_row(path, row_lines, body, len(names))

    # Check the time column
    time = data[:, lowered.index("time")]
    steps = np.diff(time)
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0)) + 1
        raise WaveformError(f"{path}:{row_lines[bad]}: time {time[bad]:.9e} does not increase")

    return Waveform(path, names, data)


def rising_edges(time, values, threshold, hysteresis=0.05):
    """Return the times at which values rise through threshold.

    An edge counts once the signal has been below threshold - hysteresis, so a
    slow or ringing edge that recrosses the threshold is taken once, at its
    first crossing. A signal that starts high gives no edge at the start.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise WaveformError("time and values must be 1-D arrays of equal length")
    if len(time) < 2:
        raise WaveformError("at least 2 samples are needed to find edges")
    if not hysteresis >= 0:
        raise WaveformError(f"hysteresis must be 0 or more, not {hysteresis}")

    # Candidate crossings through the threshold
    after = np.flatnonzero((values[:-1] < threshold) & (values[1:] >= threshold)) + 1

    # Keep those armed since the last one
    armed = values < threshold - hysteresis
    armed_before = np.concatenate(([0], np.cumsum(armed)))
    previous = np.concatenate(([0], after[:-1]))
    after = after[armed_before[after] > armed_before[previous]]

    # Interpolate between the samples around each crossing
    t0, t1 = time[after - 1], time[after]
    v0, v1 = values[after - 1], values[after]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def falling_edges(time, values, threshold, hysteresis=0.05):
    """Times at which values fall through threshold, each taken once as rising_edges takes a rise."""
    return rising_edges(time, -np.asarray(values, dtype=float), -threshold, hysteresis)
