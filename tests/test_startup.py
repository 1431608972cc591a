import numpy as np
import pytest

from pipsa import startup
from pipsa.sndr import MeasurementError


def exponential(tau, start=100e-9, stop=2e-6, rising=True):
    times = np.linspace(0, stop, 20001)
    value = 1 - np.exp(-np.maximum(times - start, 0) / tau)
    return times, (value if rising else 2 - value) * 40e-6


def test_exponential_settles_at_known_time():
    times, values = exponential(20e-9)
    settle = startup.settle_time(times, values, 100e-9)
    assert settle == pytest.approx(20e-9 * np.log(100), rel=0.02)


def test_falling_and_rising_settle_alike():
    times, rising = exponential(30e-9)
    _, falling = exponential(30e-9, rising=False)
    assert startup.settle_time(times, falling, 100e-9) == pytest.approx(
        startup.settle_time(times, rising, 100e-9), rel=0.02)


def test_unsettled_record_is_refused():
    times, values = exponential(5e-6)
    with pytest.raises(MeasurementError):
        startup.settle_time(times, values, 100e-9)


@pytest.mark.parametrize("times, values", [(np.arange(5), np.arange(5)), (np.arange(20), np.full(20, np.nan))])
def test_garbled_settling_input(times, values):
    with pytest.raises(MeasurementError):
        startup.settle_time(times, values, 1)


def bitstream(first_good, length=600, level=0.3):
    """Decisions whose running mean is level after first_good samples and -1 before."""
    bits = np.zeros(length)
    accumulator = 0.0
    for n in range(length):
        if n < first_good:
            bits[n] = 0
            continue
        accumulator += (level + 1) / 2
        bits[n] = 1 if accumulator >= 1 else 0
        accumulator -= bits[n]
    return bits


def test_first_good_window_is_found():
    period = 5e-9
    bits = bitstream(100)
    times = np.arange(len(bits)) * period + 200e-9
    settle = startup.window_settle_time(times, bits, 0.3, start=0.0)
    # the first clean window holds the samples 100 to 163, give or take the tolerance's few samples
    assert 200e-9 + 150 * period < settle <= 200e-9 + 164 * period


def test_sign_of_expected_value_matters():
    bits = bitstream(0)
    times = np.arange(len(bits)) * 5e-9
    with pytest.raises(startup.NotSettled) as refused:
        startup.window_settle_time(times, bits, -0.3, start=0.0)
    assert refused.value.bound == pytest.approx(times[-1])


def test_late_disturbance_moves_the_answer():
    bits = bitstream(0, length=800)
    times = np.arange(len(bits)) * 5e-9
    early = startup.window_settle_time(times, bits, 0.3, start=0.0)
    disturbed = bits.copy()
    disturbed[400:420] = 0
    late = startup.window_settle_time(times, disturbed, 0.3, start=0.0)
    assert early == pytest.approx(63 * 5e-9)
    assert late > 420 * 5e-9


@pytest.mark.parametrize("times, bits", [
    (np.arange(50) * 1e-9, np.zeros(50)),
    (np.arange(200) * 1e-9, np.full(200, 3)),
    (np.zeros(200), np.zeros(200)),
])
def test_garbled_bitstream(times, bits):
    with pytest.raises(MeasurementError):
        startup.window_settle_time(times, bits, 0.0, start=0.0)
