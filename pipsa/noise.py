"""Seeded noise records shaped to a .noise density, written as PWL sources."""

import numpy as np

from pipsa.sndr import MeasurementError, check_pair


def check_density(frequencies, density):
    frequencies, density = check_pair(frequencies, density, 2, "noise density")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0) or np.any(density < 0):
        raise MeasurementError("noise density negative, or frequencies not positive and rising")
    return frequencies, density


def shaped(frequencies, density, step, count, generator):
    """count samples, step apart, of Gaussian noise with the one-sided density (units/rtHz).

    The density is interpolated log-log and held flat beyond its first and last points.
    """
    frequencies, density = check_density(frequencies, density)
    if step <= 0 or count < 16:
        raise MeasurementError(f"a record of {count} samples {step} s apart is too short")
    bins = np.fft.rfftfreq(count, step)
    power = np.zeros(len(bins))
    inside = bins > 0
    floor = np.maximum(density, 1e-300) ** 2
    power[inside] = np.exp(np.interp(np.log(bins[inside]), np.log(frequencies), np.log(floor)))
    # Each bin's power is its density times the bin width, shared by the real and imaginary parts.
    scale = np.sqrt(power * count / (2 * step))
    spectrum = scale * (generator.standard_normal(len(bins)) + 1j * generator.standard_normal(len(bins))) / np.sqrt(2)
    spectrum[0] = 0.0
    if count % 2 == 0:
        spectrum[-1] = spectrum[-1].real * np.sqrt(2)
    return np.fft.irfft(spectrum, n=count)


def pwl(name, positive, negative, kind, start, step, values, offset=0.0):
    """A PWL voltage or current source line; values begin at start, step apart."""
    if kind not in ("v", "i"):
        raise MeasurementError(f"source kind {kind!r} is neither v nor i")
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("PWL values are empty or not finite")
    points = [f"0 {offset:.6e}"] if start > 0 else []
    points += [f"{start + index * step:.6e} {offset + value:.6e}" for index, value in enumerate(values)]
    return f"{kind}{name} {positive} {negative} pwl({' '.join(points)})"
