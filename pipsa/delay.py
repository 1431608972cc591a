"""Decision-path timing: trip-point search, edge crossings, delay spread."""

import math

import numpy as np

from pipsa.sndr import MeasurementError, check_pair


class OutsideBracket(MeasurementError):
    """The decision does not turn within the bracket given."""


def _boolean(decide):
    def decision(value):
        result = decide(value)
        if not isinstance(result, (bool, np.bool_)):
            raise MeasurementError(f"decision at {value} is not a boolean: {result!r}")
        return bool(result)
    return decision


def _check_numbers(**values):
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"{name} is not a finite number: {value!r}")


def _halve(decision, low, high, resolution):
    while high - low > resolution:
        middle = 0.5 * (low + high)
        if decision(middle):
            high = middle
        else:
            low = middle
    return low, high


def bisect_trip(decide, low, high, resolution):
    """Input at which decide() turns from False to True, to within resolution.

    decide(value) returns True for a decision of 1. The bracket must hold the trip point:
    decide(low) is False and decide(high) is True.
    """
    _check_numbers(low=low, high=high, resolution=resolution)
    if not low < high:
        raise MeasurementError(f"empty bracket {low} to {high}")
    if resolution <= 0:
        raise MeasurementError(f"resolution must be positive, got {resolution}")
    decision = _boolean(decide)
    if decision(low):
        raise OutsideBracket(f"decision is already 1 at the low end {low}")
    if not decision(high):
        raise OutsideBracket(f"decision is still 0 at the high end {high}")
    return 0.5 * sum(_halve(decision, low, high, resolution))


def trip_point(coarse, fine, centre, narrow, wide, resolution):
    """Trip point found with a cheap decision and confirmed with the exact one.

    coarse() (a longer time step) searches within narrow of the expected centre first, and out
    to +-wide when the trip lies beyond. fine() then searches within two resolutions of the
    coarse answer, and, where the trip is not there, within a hundred and then within +-wide.
    """
    _check_numbers(centre=centre, narrow=narrow, wide=wide, resolution=resolution)
    if not (0 < resolution < narrow and -wide < centre - narrow and centre + narrow < wide):
        raise MeasurementError(f"need 0 < resolution < narrow and the narrow bracket inside +-wide, got "
                               f"{resolution}, {centre} +- {narrow}, {wide}")
    cheap = _boolean(coarse)
    low, high = centre - narrow, centre + narrow
    if cheap(low):
        low, high = -wide, low
        if cheap(low):
            raise MeasurementError(f"decision is already 1 at the low end {low}")
    elif not cheap(high):
        low, high = high, wide
        if not cheap(high):
            raise MeasurementError(f"decision is still 0 at the high end {high}")
    middle = 0.5 * sum(_halve(cheap, low, high, resolution))
    for width in (2 * resolution, 100 * resolution):
        try:
            return bisect_trip(fine, middle - width, middle + width, resolution)
        except OutsideBracket:
            pass
    return bisect_trip(fine, -wide, wide, resolution)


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
