"""Front-end measurements: in-band noise from a .noise density, harmonics, expected SNDR."""

import math

import numpy as np

from pipsa.sndr import MeasurementError, check_pair

POINTS_PER_DECADE = 200


def band_rms(frequencies, density, low, high):
    """RMS of a noise density (units/rtHz) over [low, high], interpolated log-log between points."""
    frequencies, density = check_pair(frequencies, density, 2, "noise record")
    if np.any(density <= 0) or np.any(np.diff(frequencies) <= 0):
        raise MeasurementError("noise density not positive or frequencies not rising")
    if not 0 < low < high:
        raise MeasurementError(f"band {low} to {high} Hz is empty")
    if low < frequencies[0] * (1 - 1e-9) or high > frequencies[-1] * (1 + 1e-9):
        raise MeasurementError(f"band {low:.4g} to {high:.4g} Hz outside the record "
                               f"({frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz)")
    count = max(2, int(math.ceil(POINTS_PER_DECADE * math.log10(high / low))) + 1)
    grid = np.geomspace(low, high, count)
    power = np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(density ** 2)))
    return float(math.sqrt(np.trapezoid(power, grid)))


def harmonic_dbc(samples, cycles, harmonic=3):
    """Level of one harmonic against the fundamental, for a record holding whole cycles of the tone."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or not np.all(np.isfinite(samples)):
        raise MeasurementError("record is misshapen or holds values that are not finite")
    if cycles < 1 or harmonic * cycles >= len(samples) // 2:
        raise MeasurementError(f"harmonic {harmonic} of {cycles} cycles is beyond the record's "
                               f"{len(samples)} samples")
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    fundamental = spectrum[cycles]
    if fundamental <= 0:
        raise MeasurementError("no fundamental in the record")
    return float(20 * math.log10(max(spectrum[harmonic * cycles], 1e-300) / fundamental))


def tone_amplitude(samples, cycles):
    """Peak amplitude of the tone of whole cycles in a record."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or not np.all(np.isfinite(samples)) or not 0 < cycles < len(samples) // 2:
        raise MeasurementError("record is misshapen, or the tone lies beyond it")
    return float(2 * np.abs(np.fft.rfft(samples)[cycles]) / len(samples))


def expected_sndr(ideal_db, noise_rms, hd3_dbc, signal_rms):
    """SNDR of the ideal loop with the front end's in-band noise and HD3 added as powers."""
    if signal_rms <= 0 or noise_rms < 0:
        raise MeasurementError("signal or noise level out of range")
    signal = signal_rms ** 2
    loop_noise = signal * 10 ** (-ideal_db / 10)
    distortion = signal * 10 ** (hd3_dbc / 10)
    return float(10 * math.log10(signal / (loop_noise + noise_rms ** 2 + distortion)))
