"""Decision-path timing: trip-point search, edge crossings, delay spread."""

import math

import numpy as np

from pipsa.sndr import MeasurementError, check_pair


def bisect_trip(decide, low, high, resolution):
    """Input at which decide() turns from False to True, to within resolution.

    decide(value) returns True for a decision of 1. The bracket must hold the trip point:
    decide(low) is False and decide(high) is True.
    """
    for name, value in (("low", low), ("high", high), ("resolution", resolution)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"{name} is not a finite number: {value!r}")
    if not low < high:
        raise MeasurementError(f"empty bracket {low} to {high}")
    if resolution <= 0:
        raise MeasurementError(f"resolution must be positive, got {resolution}")

    def decision(value):
        result = decide(value)
        if not isinstance(result, (bool, np.bool_)):
            raise MeasurementError(f"decision at {value} is not a boolean: {result!r}")
        return bool(result)

    if decision(low):
        raise MeasurementError(f"decision is already 1 at the low end {low}")
    if not decision(high):
        raise MeasurementError(f"decision is still 0 at the high end {high}")

    while high - low > resolution:
        middle = 0.5 * (low + high)
        if decision(middle):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def crossing(time, signal, level=0.0, direction=1, after=None, before=None, last=False):
    """Time of the first (or last) crossing of level by signal, rising (direction 1) or falling (-1).

    Only crossings between after and before count; the time is linearly interpolated.
    """
    time, signal = check_pair(time, signal, 2, "waveform")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    if direction not in (1, -1):
        raise MeasurementError(f"direction must be 1 or -1, got {direction}")

    offset = direction * (signal - level)
    candidates = np.nonzero((offset[:-1] < 0) & (offset[1:] >= 0))[0]
    moments = []
    for index in candidates:
        fraction = -offset[index] / (offset[index + 1] - offset[index])
        moment = time[index] + fraction * (time[index + 1] - time[index])
        if (after is None or moment > after) and (before is None or moment < before):
            moments.append(float(moment))
    if moments:
        return moments[-1] if last else moments[0]
    raise MeasurementError(f"no {'rising' if direction == 1 else 'falling'} crossing of {level} "
                           f"between {after} and {before}")


def _checked(values, name):
    values = np.asarray(list(values), dtype=float)
    if values.size == 0:
        raise MeasurementError(f"no {name} to judge")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} holds a value that is not finite")
    return values


def spread(delays):
    """Largest minus smallest delay."""
    values = _checked(delays, "delays")
    return float(values.max() - values.min())


def rise_fall(rising, falling):
    """Worst difference between a rising and a falling decision at equal input magnitude.

    rising and falling map each input magnitude to its delay and must hold the same magnitudes.
    """
    if set(rising) != set(falling):
        raise MeasurementError(f"magnitudes differ: {sorted(rising)} against {sorted(falling)}")
    magnitudes = sorted(rising)
    up = _checked((rising[magnitude] for magnitude in magnitudes), "rising delays")
    down = _checked((falling[magnitude] for magnitude in magnitudes), "falling delays")
    return float(np.max(np.abs(up - down)))


def loop_delay(dac_delays, sampling_delays, period):
    """Mean DAC edge after the comparator's sampling edge, in periods (rho).

    Both delays are taken from the same CLK pin edge, one pair for each test cycle.
    """
    dac = _checked(dac_delays, "DAC delays")
    sampling = _checked(sampling_delays, "sampling delays")
    if dac.shape != sampling.shape:
        raise MeasurementError(f"{dac.size} DAC delays against {sampling.size} sampling delays")
    if not period > 0:
        raise MeasurementError(f"period must be positive, got {period}")
    rho = float(np.mean(dac - sampling) / period)
    if not 0 < rho < 1:
        raise MeasurementError(f"loop delay of {rho:.3f} periods lies outside the period")
    return rho
