import math

import numpy as np
import pytest

from pipsa import frontend
from pipsa.sndr import MeasurementError


def flicker_and_white(frequencies, white, corner):
    return white * np.sqrt(1 + corner / frequencies)


def test_white_noise_band():
    frequencies = np.geomspace(100, 1e8, 121)
    density = np.full_like(frequencies, 10e-9)
    assert frontend.band_rms(frequencies, density, 1e3, 1e6) == pytest.approx(10e-9 * math.sqrt(1e6 - 1e3), rel=1e-3)


def test_flicker_band_has_its_log_term():
    frequencies = np.geomspace(100, 1e8, 241)
    density = flicker_and_white(frequencies, 50e-9, 1e6)
    low, high = 3e3, 3.125e6
    exact = 50e-9 * math.sqrt(high - low + 1e6 * math.log(high / low))
    assert frontend.band_rms(frequencies, density, low, high) == pytest.approx(exact, rel=5e-3)
    assert frontend.band_rms(frequencies, density, 1e5, high) < frontend.band_rms(frequencies, density, low, high)


@pytest.mark.parametrize("frequencies, density", [
    ([], []),
    ([1e3, 1e4], [1e-9]),
    ([1e3, 1e4, 1e5], [1e-9, float("nan"), 1e-9]),
    ([1e3, 1e4, 1e5], [1e-9, 0.0, 1e-9]),
    ([1e4, 1e3, 1e5], [1e-9, 1e-9, 1e-9]),
])
def test_garbled_noise_record_fails(frequencies, density):
    with pytest.raises(MeasurementError):
        frontend.band_rms(frequencies, density, 2e3, 5e4)


def test_band_outside_record_fails():
    frequencies = np.geomspace(1e3, 1e7, 41)
    density = np.full_like(frequencies, 1e-9)
    with pytest.raises(MeasurementError):
        frontend.band_rms(frequencies, density, 500, 1e6)
    with pytest.raises(MeasurementError):
        frontend.band_rms(frequencies, density, 1e4, 2e7)
    with pytest.raises(MeasurementError):
        frontend.band_rms(frequencies, density, 1e5, 1e4)


def test_third_harmonic_level():
    n = np.arange(4096)
    record = 1e-5 * np.sin(2 * np.pi * 5 * n / 4096 + 0.4) + 1e-5 * 10 ** (-70 / 20) * np.sin(2 * np.pi * 15 * n / 4096)
    record += 3e-6 * np.sin(2 * np.pi * 163 * n / 4096) + 1e-6
    assert frontend.harmonic_dbc(record, 5, 3) == pytest.approx(-70, abs=0.05)
    assert frontend.harmonic_dbc(record, 5, 2) < -150


def test_second_and_third_harmonic_are_told_apart():
    n = np.arange(4096)
    record = np.sin(2 * np.pi * 5 * n / 4096) + 0.01 * np.sin(2 * np.pi * 10 * n / 4096) \
        + 0.001 * np.sin(2 * np.pi * 15 * n / 4096)
    assert frontend.harmonic_dbc(record, 5, 2) == pytest.approx(-40, abs=0.05)
    assert frontend.harmonic_dbc(record, 5, 3) == pytest.approx(-60, abs=0.05)


def test_harmonic_of_garbled_record_fails():
    with pytest.raises(MeasurementError):
        frontend.harmonic_dbc([], 5)
    with pytest.raises(MeasurementError):
        frontend.harmonic_dbc(np.zeros(64), 5)
    with pytest.raises(MeasurementError):
        frontend.harmonic_dbc(np.full(4096, np.nan), 5)
    with pytest.raises(MeasurementError):
        frontend.harmonic_dbc(np.ones(4096), 5)


def test_expected_sndr_adds_powers():
    signal = 0.178
    noise = signal * 10 ** (-65 / 20)
    assert frontend.expected_sndr(59.0, noise, -66.0, signal) == pytest.approx(
        -10 * math.log10(10 ** -5.9 + 10 ** -6.5 + 10 ** -6.6), abs=1e-6)
    assert frontend.expected_sndr(59.0, 0.0, -200.0, signal) == pytest.approx(59.0, abs=1e-6)
    with pytest.raises(MeasurementError):
        frontend.expected_sndr(59.0, noise, -66.0, 0.0)


def test_tone_amplitude():
    n = np.arange(4096)
    record = 5e-5 * np.sin(2 * np.pi * 5 * n / 4096 + 1.0) + 2e-5 * np.sin(2 * np.pi * 10 * n / 4096) + 1e-4
    assert frontend.tone_amplitude(record, 5) == pytest.approx(5e-5, rel=1e-6)
    assert frontend.tone_amplitude(record, 10) == pytest.approx(2e-5, rel=1e-6)
    with pytest.raises(MeasurementError):
        frontend.tone_amplitude(record, 3000)
    with pytest.raises(MeasurementError):
        frontend.tone_amplitude([], 5)
