"""SNDR of single-bit records, with in-band noise summed over several records."""

import math

import numpy as np

LOBE = 4
"""Half-width in bins of the four-term Blackman-Harris main lobe."""


class MeasurementError(ValueError):
    pass


def blackman_harris(length):
    n = np.arange(length)
    coefficients = (0.35875, 0.48829, 0.14128, 0.01168)
    return sum((-1) ** k * a * np.cos(2 * np.pi * k * n / length) for k, a in enumerate(coefficients))


def power_spectrum(record):
    """One-sided power per bin, scaled so a sine's lobe sums to A^2/2 and white noise to its variance."""
    record = np.asarray(record, dtype=float)
    window = blackman_harris(len(record))
    spectrum = np.fft.rfft((record - record.mean()) * window)
    return 2 * np.abs(spectrum) ** 2 / (len(record) * np.sum(window ** 2))


def check_record(record, minimum):
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or len(record) < minimum:
        raise MeasurementError(f"record of shape {record.shape}; at least {minimum} samples needed")
    if not np.all(np.isfinite(record)):
        raise MeasurementError("record holds values that are not finite")
    return record


def check_pair(times, values, minimum, what):
    """Two checked 1-D arrays of one shape (time or frequency, and values); what names the record."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or len(times) < minimum:
        raise MeasurementError(f"{what}: arrays of shapes {times.shape} and {values.shape}; "
                               f"one shape of at least {minimum} points needed")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasurementError(f"{what} holds values that are not finite")
    return times, values


def check_records(records, osr):
    """Checked records of one length, and that length."""
    if len(records) == 0:
        raise MeasurementError("no records")
    records = [check_record(record, 16 * osr) for record in records]
    length = len(records[0])
    if any(len(record) != length for record in records):
        raise MeasurementError("records differ in length")
    return records, length


def sndr(records, osr, signal_bin=None):
    """SNDR in dB over the band [0, fs/(2 osr)], signal and noise powers summed over records.

    The signal is the tone's main lobe (the largest in-band bin unless signal_bin
    is given); DC's lobe is left out; everything else in band is noise and distortion.
    """
    records, length = check_records(records, osr)
    band = length // (2 * osr)
    signal_power = 0.0
    noise_power = 0.0
    for record in records:
        spectrum = power_spectrum(record)
        peak = signal_bin
        if peak is None:
            peak = LOBE + 1 + int(np.argmax(spectrum[LOBE + 1:band + 1]))
        if not LOBE < peak <= band:
            raise MeasurementError(f"signal bin {peak} is outside the band (bins {LOBE + 1} to {band})")
        lobe = slice(peak - LOBE, peak + LOBE + 1)
        in_band = spectrum[LOBE + 1:band + 1].sum()
        signal = spectrum[lobe].sum()
        signal_power += signal
        noise_power += in_band - spectrum[max(peak - LOBE, LOBE + 1):min(peak + LOBE + 1, band + 1)].sum()
    if noise_power <= 0 or signal_power <= 0:
        raise MeasurementError("no in-band noise or no signal found")
    return 10 * math.log10(signal_power / noise_power)


def bits_to_levels(bits):
    """0/1 or -1/+1 decisions as -1/+1 levels; anything else is refused."""
    bits = np.asarray(bits, dtype=float)
    values = set(np.unique(bits).tolist())
    if values <= {0.0, 1.0}:
        return 2 * bits - 1
    if values <= {-1.0, 1.0}:
        return bits
    raise MeasurementError(f"decisions hold values other than 0/1 or -1/+1: {sorted(values)[:5]}")


def harmonic_dbc(records, cycles, harmonic, osr):
    """A harmonic's lobe against the tone's, powers summed over records, in-band floor removed.

    The floor is the median in-band bin outside the DC and tone lobes and the central five bins
    of every harmonic, taken off each bin of the harmonic's lobe; a harmonic below the floor
    reads as a hundredth of the floor's power in the lobe. Returns the level and the floor's
    own level in the lobe, in dBc.
    """
    records, length = check_records(records, osr)
    band = length // (2 * osr)
    target = harmonic * cycles
    if cycles <= 2 * LOBE or target + LOBE > band:
        raise MeasurementError(f"harmonic {harmonic} of {cycles} cycles falls outside bins {2 * LOBE + 1} to {band - LOBE}")
    spectrum = sum(power_spectrum(record) for record in records)
    lobes = np.zeros(len(spectrum), dtype=bool)
    lobes[:LOBE + 1] = True
    lobes[cycles - LOBE:cycles + LOBE + 1] = True
    for centre in range(2 * cycles, band + 3, cycles):
        lobes[centre - 2:centre + 3] = True
    free = ~lobes[:band + 1]
    if free.sum() < 4:
        raise MeasurementError("too few in-band bins outside the lobes to find the floor")
    floor = float(np.median(spectrum[:band + 1][free]))
    lobe = slice(target - LOBE, target + LOBE + 1)
    width = 2 * LOBE + 1
    signal = spectrum[cycles - LOBE:cycles + LOBE + 1].sum()
    if signal <= 0:
        raise MeasurementError("no tone in the records")
    level = max(spectrum[lobe].sum() - width * floor, 0.01 * width * floor, 1e-300)
    return 10 * math.log10(level / signal), 10 * math.log10(max(width * floor, 1e-300) / signal)
