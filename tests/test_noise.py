import numpy as np
import pytest

from pipsa import frontend, noise
from pipsa.sndr import MeasurementError

STEP = 5e-9
COUNT = 2 ** 16


def welch_density(record, step, segment=4096):
    window = np.hanning(segment)
    pieces = [record[start:start + segment] for start in range(0, len(record) - segment + 1, segment // 2)]
    spectra = [np.abs(np.fft.rfft(piece * window)) ** 2 for piece in pieces]
    density = 2 * np.mean(spectra, axis=0) * step / np.sum(window ** 2)
    return np.fft.rfftfreq(segment, step), np.sqrt(density)


def test_white_record_has_its_density():
    frequencies = np.array([1e3, 1e8])
    density = np.array([40e-9, 40e-9])
    record = noise.shaped(frequencies, density, STEP, COUNT, np.random.default_rng(3))
    assert np.std(record) == pytest.approx(40e-9 * np.sqrt(1 / (2 * STEP)), rel=0.02)
    bins, measured = welch_density(record, STEP)
    assert np.median(measured[10:-10]) == pytest.approx(40e-9, rel=0.1)


def test_flicker_record_follows_its_slope_and_band():
    frequencies = np.geomspace(100, 1e8, 61)
    density = 20e-9 * np.sqrt(1 + 2e6 / frequencies)
    record = noise.shaped(frequencies, density, STEP, COUNT, np.random.default_rng(4))
    bins, measured = welch_density(record, STEP)
    low = np.median(measured[(bins > 1e5) & (bins < 2e5)])
    high = np.median(measured[(bins > 2e7) & (bins < 4e7)])
    assert low / high == pytest.approx(np.sqrt(1 + 2e6 / 1.5e5), rel=0.15)
    spectrum = np.abs(np.fft.rfft(record)) ** 2 * 2 * STEP / COUNT
    grid = np.fft.rfftfreq(COUNT, STEP)
    band = (grid >= 1e5) & (grid <= 3.125e6)
    in_band = np.sqrt(np.sum(spectrum[band]) / (COUNT * STEP))
    assert in_band == pytest.approx(frontend.band_rms(frequencies, density, 1e5, 3.125e6), rel=0.1)


def test_seeds_repeat_and_differ():
    frequencies = np.array([1e3, 1e8])
    density = np.array([1e-9, 1e-9])
    first = noise.shaped(frequencies, density, STEP, 1024, np.random.default_rng([7, 1]))
    again = noise.shaped(frequencies, density, STEP, 1024, np.random.default_rng([7, 1]))
    other = noise.shaped(frequencies, density, STEP, 1024, np.random.default_rng([7, 2]))
    assert np.array_equal(first, again)
    assert not np.allclose(first, other)


@pytest.mark.parametrize("frequencies, density", [
    ([], []),
    ([1e3], [1e-9]),
    ([1e3, 1e4], [1e-9, -1e-9]),
    ([1e4, 1e3], [1e-9, 1e-9]),
    ([1e3, 1e4], [1e-9, float("nan")]),
])
def test_garbled_density_fails(frequencies, density):
    with pytest.raises(MeasurementError):
        noise.shaped(frequencies, density, STEP, 1024, np.random.default_rng(1))


def test_pwl_line():
    line = noise.pwl("n1", "a", "b", "v", 1e-9, 5e-9, [0.5, -0.25], offset=1.0)
    assert line == "vn1 a b pwl(0 1.000000e+00 1.000000e-09 1.500000e+00 6.000000e-09 7.500000e-01)"
    with pytest.raises(MeasurementError):
        noise.pwl("n1", "a", "b", "r", 0, 5e-9, [0.5])
    with pytest.raises(MeasurementError):
        noise.pwl("n1", "a", "b", "i", 0, 5e-9, [])
