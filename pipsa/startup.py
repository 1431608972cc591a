"""Start-up time: bias settling and the first good 64-sample bitstream window."""

from dataclasses import dataclass

import numpy as np

from pipsa import bench
from pipsa.sndr import MeasurementError, bits_to_levels, check_pair


class NotSettled(MeasurementError):
    """A valid record whose last window is still bad; bound is the record's length from start."""

    def __init__(self, message, bound):
        super().__init__(message)
        self.bound = bound


def settle_time(times, values, start, tolerance=0.01, final_from=None):
    """Time from start until values stay within tolerance of their final value.

    The final value is the mean of the samples after final_from (default: the
    last tenth of the record). A record that ends outside the band is refused.
    """
    times, values = check_pair(times, values, 10, "settling record")
    if np.any(np.diff(times) < 0):
        raise MeasurementError("time is not monotonic")
    if not times[0] <= start < times[-1]:
        raise MeasurementError(f"start {start} lies outside the record")
    if final_from is None:
        final_from = times[-1] - 0.1 * (times[-1] - start)
    final = values[times >= final_from].mean()
    if final == 0:
        raise MeasurementError("final value is zero; nothing to settle to")
    outside = (np.abs(values - final) > tolerance * abs(final)) & (times >= start)
    if outside[-1]:
        raise MeasurementError("the record ends outside the settling band")
    if not outside.any():
        return 0.0
    last = np.flatnonzero(outside)[-1]
    return times[last + 1] - start


def window_settle_time(sample_times, decisions, expected, start, window=64, tolerance=0.06):
    """Time from start to the end of the first window after which every window is good.

    A window is the mean of window consecutive decisions (as -1/+1); it is good
    when it lies within tolerance (a fraction of full scale) of expected.
    """
    sample_times = np.asarray(sample_times, dtype=float)
    levels = bits_to_levels(decisions)
    if sample_times.shape != levels.shape:
        raise MeasurementError("sample times and decisions differ in length")
    if len(levels) < 2 * window:
        raise MeasurementError(f"{len(levels)} decisions; at least {2 * window} needed")
    if np.any(np.diff(sample_times) <= 0):
        raise MeasurementError("sample times are not increasing")
    means = np.convolve(levels, np.ones(window) / window, mode="valid")
    ends = sample_times[window - 1:]
    bad = np.abs(means - expected) > tolerance
    if bad[-1]:
        raise NotSettled("the last window is still outside the band", ends[-1] - start)
    first_good = np.flatnonzero(bad)[-1] + 1 if bad.any() else 0
    return ends[first_good] - start


@dataclass
class Start:
    """One 200 MHz start-up record read: times from enable, s."""
    bias: float
    ready: float
    window: float
    settled: bool

    @property
    def time(self):
        return max(self.bias, self.window)


def read_start(wave, enable_at, expected, vddd, final_from):
    """Bias settling, RDY and the first good window of a start-up record.

    wave holds the scale, v(dout), v(rdy) and i(vprobe), the bias probe's current. A loop
    that never settles gets the record's length from enable, a lower bound that fails the
    row, instead of no figure at all.
    """
    times = wave["scale"]
    bias = settle_time(times, -wave["i(vprobe)"], enable_at, final_from=final_from)
    ready = bench.rise_after(times, wave["v(rdy)"], vddd / 2, enable_at)
    edges = bench.rising_edges(1, times[-1] - bench.period_of(1))
    edges = edges[edges > ready]
    bits = bench.sample_decisions(times, wave["v(dout)"], edges[1:], vddd)
    try:
        window, settled = window_settle_time(edges[:-1], bits, expected, enable_at), True
    except NotSettled as unsettled:
        window, settled = unsettled.bound, False
    return Start(bias=bias, ready=ready - enable_at, window=window, settled=settled)
