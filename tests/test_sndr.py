import math

import numpy as np
import pytest

from pipsa import ideal, loop, sndr

LENGTH = 65536
OSR = 32


def tone(amplitude, cycles, noise, seed, harmonic=None):
    generator = np.random.default_rng(seed)
    n = np.arange(LENGTH)
    record = amplitude * np.sin(2 * np.pi * cycles * n / LENGTH + 0.3)
    if harmonic:
        bin_, level = harmonic
        record += level * np.sin(2 * np.pi * bin_ * n / LENGTH)
    return record + generator.normal(0, noise, LENGTH)


def expected_db(amplitude, noise, extra=0.0):
    band = LENGTH // (2 * OSR)
    counted = band - sndr.LOBE - (2 * sndr.LOBE + 1)
    noise_power = noise ** 2 * counted / (LENGTH / 2) + extra
    return 10 * math.log10(amplitude ** 2 / 2 / noise_power)


def test_sine_in_white_noise():
    measured = sndr.sndr([tone(0.5, 61, 0.01, 1)], OSR)
    assert measured == pytest.approx(expected_db(0.5, 0.01), abs=1.0)


def test_in_band_harmonic_counts_and_out_of_band_does_not():
    clean = expected_db(0.5, 0.001)
    with_harmonic = sndr.sndr([tone(0.5, 61, 0.001, 2, harmonic=(183, 0.003))], OSR)
    assert with_harmonic == pytest.approx(expected_db(0.5, 0.001, extra=0.003 ** 2 / 2), abs=1.0)
    assert with_harmonic < clean - 3
    outside = sndr.sndr([tone(0.5, 61, 0.001, 2, harmonic=(1500, 0.05))], OSR)
    assert outside == pytest.approx(clean, abs=1.0)


def test_four_records_sum_noise_not_decibels():
    records = [tone(0.5, 61, noise, seed) for noise, seed in ((0.01, 3), (0.01, 4), (0.02, 5), (0.04, 6))]
    band = LENGTH // (2 * OSR)
    counted = band - sndr.LOBE - (2 * sndr.LOBE + 1)
    noise_power = sum(n ** 2 for n in (0.01, 0.01, 0.02, 0.04)) * counted / (LENGTH / 2)
    expected = 10 * math.log10(4 * 0.5 ** 2 / 2 / noise_power)
    assert sndr.sndr(records, OSR) == pytest.approx(expected, abs=1.0)


def test_ideal_second_order_loop():
    coefficients = loop.solve(0.0, 0.53)
    decisions = ideal.run(8192, ideal.sine(10 ** (-4 / 20), 45, 8192), coefficients)
    measured = sndr.sndr([decisions], OSR)
    assert 50 < measured < 60


def test_resonator_lifts_the_ideal_loop():
    records = {}
    for g in (0.0, loop.resonator_g(OSR)):
        coefficients = loop.solve(g, 0.53)
        runs = [ideal.run(2048, ideal.sine(10 ** (-4 / 20), 11, 2048, phase), coefficients)
                for phase in (0.0, 0.7, 1.9, 4.1)]
        records[g] = sndr.sndr(runs, OSR)
    assert records[loop.resonator_g(OSR)] > records[0.0] + 1.5


@pytest.mark.parametrize("records", [
    [], [np.zeros(100)], [np.full(4096, np.nan)], [np.ones(4096), np.ones(2048)], [np.ones((2, 4096))],
])
def test_garbled_input_fails(records):
    with pytest.raises(sndr.MeasurementError):
        sndr.sndr(records, OSR)


def test_signal_outside_band_is_refused():
    with pytest.raises(sndr.MeasurementError):
        sndr.sndr([tone(0.5, 61, 0.01, 1)], OSR, signal_bin=5000)


def test_decisions_other_than_bits_are_refused():
    with pytest.raises(sndr.MeasurementError):
        sndr.bits_to_levels([0, 1, 2])
    assert list(sndr.bits_to_levels([0, 1, 1])) == [-1, 1, 1]


def short_tone(amplitude, cycles, noise, seed, harmonic_level=0.0, harmonic=3):
    generator = np.random.default_rng(seed)
    n = np.arange(2048)
    record = amplitude * np.sin(2 * np.pi * cycles * n / 2048 + 0.5 * seed)
    record += harmonic_level * amplitude * np.sin(2 * np.pi * harmonic * cycles * n / 2048 + 0.2)
    return record + generator.normal(0, noise, 2048)


def test_third_harmonic_in_short_records():
    records = [short_tone(0.6, 9, 0.002, seed, 10 ** (-50 / 20)) for seed in range(4)]
    level, floor = sndr.harmonic_dbc(records, 9, 3, OSR)
    assert level == pytest.approx(-50, abs=1.0)
    assert floor < -60


def test_third_and_second_harmonic_told_apart():
    records = [short_tone(0.6, 9, 0.0005, seed, 10 ** (-45 / 20), harmonic=2) for seed in range(4)]
    second, _ = sndr.harmonic_dbc(records, 9, 2, OSR)
    third, floor = sndr.harmonic_dbc(records, 9, 3, OSR)
    assert second == pytest.approx(-45, abs=1.0)
    assert third < -60
    assert floor < -60


def test_harmonic_out_of_band_or_garbled_fails():
    records = [short_tone(0.6, 11, 0.002, seed) for seed in range(2)]
    with pytest.raises(sndr.MeasurementError):
        sndr.harmonic_dbc(records, 11, 3, OSR)
    with pytest.raises(sndr.MeasurementError):
        sndr.harmonic_dbc([], 9, 3, OSR)
    with pytest.raises(sndr.MeasurementError):
        sndr.harmonic_dbc([np.full(2048, np.nan)], 9, 3, OSR)
    with pytest.raises(sndr.MeasurementError):
        sndr.harmonic_dbc([np.zeros(2048), np.zeros(1024)], 9, 3, OSR)
