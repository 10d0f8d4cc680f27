"""Lock decision from a loop waveform"""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from tools.waveform import WaveformError, read_wrdata, rising_edges

HYSTERESIS_V = 0.1
HOLD_CYCLES = 256
AVERAGE = 64
LOCK_TOL_PS = 50.0
SETTLE_TOL_PS = 20.0
DRIFT_PPM = 10.0


class LockCheckError(ValueError):
    pass


@dataclass
class LockResult:
    locked: bool
    offset_ns: float | None
    settle_us: float | None
    slips: int
    hold_cycles: int
    drift_ps: float | None
    drift_ppm: float | None
    period_ns: float
    cycles: int
    reasons: list

    def lines(self, prefix="lock"):
        out = [f"{prefix}.locked = {int(self.locked)}"]
        if self.locked:
            out.append(f"{prefix}.offset_ns = {self.offset_ns:.4f}")
            if self.settle_us is not None:
                out.append(f"{prefix}.settle_us = {self.settle_us:.4f}")
        out.append(f"{prefix}.slips = {self.slips}")
        out.append(f"{prefix}.hold_cycles = {self.hold_cycles}")
        if self.drift_ps is not None:
            out.append(f"{prefix}.drift_ps = {round(self.drift_ps, 2) + 0.0:.2f}")
            out.append(f"{prefix}.drift_ppm = {round(self.drift_ppm, 2) + 0.0:.2f}")
        return out


def _moving_mean(errors, average):
    """Trailing mean over average cycles, NaN where the span holds a slip."""
    slipped = np.isnan(errors)
    filled = np.where(slipped, 0.0, errors)
    sums = np.concatenate(([0.0], np.cumsum(filled)))
    counts = np.concatenate(([0], np.cumsum(slipped)))
    means = np.full(len(errors), np.nan)
    if len(errors) >= average:
        span_sum = sums[average:] - sums[:-average]
        span_slips = counts[average:] - counts[:-average]
        means[average - 1:] = np.where(span_slips == 0, span_sum / average, np.nan)
    return means


def _pair(ref, div_edges, half):
    """Divider edge less reference edge for each reference edge, NaN unless one divider edge is in its window."""
    low = np.searchsorted(div_edges, ref - half, side="left")
    high = np.searchsorted(div_edges, ref + half, side="left")
    single = high - low == 1
    errors = np.full(len(ref), np.nan)
    errors[single] = div_edges[low[single]] - ref[single]
    return errors


def _cycles(ref_edges, div_edges, span, start_ns):
    """Reference period, divider edges and the reference edges whose window lies in the record after start."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)

    # Estimate the reference period
    if len(ref_edges) < 3:
        raise LockCheckError(f"{len(ref_edges)} reference edges, too few to judge")
    period = float(np.median(np.diff(ref_edges)))
    half = period / 2

    # Keep reference edges whose whole window lies in the record after start
    inside = (ref_edges >= start_ns * 1e-9) & (ref_edges - half >= span[0]) & (ref_edges + half <= span[1])
    return period, div_edges, ref_edges[inside]


def _edges(path, threshold, ref_column, div_column, hysteresis):
    """Reference and divider rising edges of a lock bench waveform, and its first and last time."""
    wave = read_wrdata(path)
    time = wave.time
    ref_edges = rising_edges(time, wave.column(ref_column), threshold, hysteresis)
    div_edges = rising_edges(time, wave.column(div_column), threshold, hysteresis)
    return ref_edges, div_edges, (time[0], time[-1])


def estimate_offset(ref_edges, div_edges, span, average=AVERAGE, settle_tol_ps=SETTLE_TOL_PS, start_ns=0.0):
    """Lock offset in ns from the last average cycles of a record that is still running, or None.

    The estimate stands only when every moving mean that ends in the last average cycles lies within
    settle_tol_ps of the last one, with no slip in the cycles that those means span.
    """
    if average < 1:
        raise LockCheckError(f"average must be 1 cycle or more, not {average}")
    if not settle_tol_ps > 0:
        raise LockCheckError("tolerances must be positive")
    period, div_edges, ref = _cycles(ref_edges, div_edges, span, start_ns)
    if len(ref) < 2 * average - 1:
        raise LockCheckError(f"{len(ref)} reference cycles after {start_ns:g} ns, the estimate needs {2 * average - 1}")
    means = _moving_mean(_pair(ref, div_edges, period / 2)[1 - 2 * average:], average)[average - 1:]
    if np.any(np.isnan(means)) or np.max(np.abs(means - means[-1])) > settle_tol_ps * 1e-12:
        return None
    return float(means[-1]) * 1e9


def judge_edges(ref_edges, div_edges, span, hold_cycles=HOLD_CYCLES, average=AVERAGE,
                lock_tol_ps=LOCK_TOL_PS, settle_tol_ps=SETTLE_TOL_PS, start_ns=0.0, drift_ppm=DRIFT_PPM):
    """Decide lock from edge times in seconds, with span the first and last time of the record."""
    # Check the settings
    if hold_cycles < 3:
        raise LockCheckError(f"hold cycles must be 3 or more, not {hold_cycles}")
    if not 1 <= average <= hold_cycles - 2:
        raise LockCheckError(f"average must be 1 to {hold_cycles - 2} cycles, not {average}")
    if not (lock_tol_ps > 0 and settle_tol_ps > 0 and drift_ppm > 0):
        raise LockCheckError("tolerances must be positive")
    start = start_ns * 1e-9
    period, div_edges, ref = _cycles(ref_edges, div_edges, span, start_ns)
    half = period / 2
    if len(ref) < hold_cycles:
        raise LockCheckError(
            f"{len(ref)} reference cycles after {start_ns:g} ns, the hold window needs {hold_cycles}")

    # Pair each reference edge with the divider edges in its window
    errors = _pair(ref, div_edges, half)
    slipped = np.isnan(errors)

    # Judge the hold window
    hold = slice(len(ref) - hold_cycles, None)
    hold_errors = errors[hold]
    reasons = []
    hold_slips = int(np.count_nonzero(slipped[hold]))
    if hold_slips:
        reasons.append(f"{hold_slips} slips in the hold window")
    valid = ~np.isnan(hold_errors)
    mean = float(np.mean(hold_errors[valid])) if np.any(valid) else None
    drift = frequency_ppm = None
    if hold_slips == 0:
        means = _moving_mean(hold_errors, average)[average - 1:]
        worst = float(np.max(np.abs(means - mean)))
        if worst > lock_tol_ps * 1e-12:
            reasons.append(f"moving mean leaves the window mean by {worst * 1e12:.1f} ps")
        if abs(mean) >= period / 4:
            reasons.append(f"window mean {mean * 1e9:.3f} ns is a quarter period or more")

        # Bound the frequency error by the slope of a line through the moving means
        # The moving-mean band alone passes a steady 55 ppm, which ramps 45 ps over 256 cycles. The line is
        # fitted to the moving means because the modulator pattern biases a fit to the raw errors.
        times = ref[hold]
        slope = np.polyfit(times[average - 1:] - times[0], means, 1)[0]
        drift = float(slope * (times[-1] - times[0]))
        frequency_ppm = -slope * 1e6
        if abs(frequency_ppm) > drift_ppm:
            reasons.append(f"phase drifts {drift * 1e12:.1f} ps across the hold window, "
                           f"{frequency_ppm:+.1f} ppm against {drift_ppm:g}")
    locked = not reasons

    # Find the settling edge over the whole run
    # Each moving mean is dated at the middle of its span, so the trailing average adds no lag.
    settle = None
    if locked:
        means = _moving_mean(errors, average)
        settled = np.abs(means - mean) <= settle_tol_ps * 1e-12
        if settled[-1]:
            unsettled = np.flatnonzero(~settled)
            first = unsettled[-1] + 1 if len(unsettled) else average - 1
            settle = (ref[first - (average - 1) // 2] - start) * 1e6

    return LockResult(
        locked=locked,
        offset_ns=mean * 1e9 if locked else None,
        settle_us=settle,
        slips=int(np.count_nonzero(slipped)),
        hold_cycles=hold_cycles,
        drift_ps=drift * 1e12 if drift is not None else None,
        drift_ppm=frequency_ppm,
        period_ns=period * 1e9,
        cycles=len(ref),
        reasons=reasons,
    )


def offset_from(path, threshold, average=AVERAGE, settle_tol_ps=SETTLE_TOL_PS, start_ns=0.0, ref_column="ref_pfd",
                div_column="div_clk", hysteresis=HYSTERESIS_V):
    """Read the part of a lock bench waveform written so far and estimate its lock offset in ns, or None."""
    ref_edges, div_edges, span = _edges(path, threshold, ref_column, div_column, hysteresis)
    return estimate_offset(ref_edges, div_edges, span, average, settle_tol_ps, start_ns)


def check_lock(path, threshold, hold_cycles=HOLD_CYCLES, average=AVERAGE, lock_tol_ps=LOCK_TOL_PS,
               settle_tol_ps=SETTLE_TOL_PS, start_ns=0.0, ref_column="ref_pfd", div_column="div_clk",
               hysteresis=HYSTERESIS_V, drift_ppm=DRIFT_PPM):
    """Read a lock bench waveform and decide lock from its reference and divider clocks."""
    ref_edges, div_edges, span = _edges(path, threshold, ref_column, div_column, hysteresis)
    return judge_edges(ref_edges, div_edges, span, hold_cycles, average, lock_tol_ps, settle_tol_ps, start_ns,
                       drift_ppm)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tools.lockcheck",
                                     description="Decide lock from a wrdata file of ref_pfd and div_clk.")
    parser.add_argument("file")
    parser.add_argument("--threshold", type=float, required=True, help="edge threshold in V")
    parser.add_argument("--hold-cycles", type=int, default=HOLD_CYCLES)
    parser.add_argument("--average", type=int, default=AVERAGE, help="moving-mean length in cycles")
    parser.add_argument("--lock-tol-ps", type=float, default=LOCK_TOL_PS)
    parser.add_argument("--settle-tol-ps", type=float, default=SETTLE_TOL_PS)
    parser.add_argument("--drift-ppm", type=float, default=DRIFT_PPM, help="largest frequency error in the hold window")
    parser.add_argument("--start-ns", type=float, default=0.0, help="release time, cycles before it are ignored")
    parser.add_argument("--prefix", default="lock")
    args = parser.parse_args(argv)

    # Judge the file
    print(f"lockcheck: reading {args.file}", file=sys.stderr)
    try:
        result = check_lock(args.file, args.threshold, args.hold_cycles, args.average,
                            args.lock_tol_ps, args.settle_tol_ps, args.start_ns, drift_ppm=args.drift_ppm)
    except (WaveformError, LockCheckError) as error:
        print(f"lockcheck: error: {error}", file=sys.stderr)
        return 1

    # Report the figures
    print(f"lockcheck: {result.cycles} reference cycles of {result.period_ns:.4f} ns judged, "
          f"{result.slips} slips", file=sys.stderr)
    if result.locked:
        print("lockcheck: locked", file=sys.stderr)
        if result.settle_us is None:
            print(f"lockcheck: moving mean ends outside +-{args.settle_tol_ps:g} ps, no settling time",
                  file=sys.stderr)
    else:
        print(f"lockcheck: not locked: {'; '.join(result.reasons)}", file=sys.stderr)
    for line in result.lines(args.prefix):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
