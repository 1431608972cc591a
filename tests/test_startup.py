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


def start_record(first_good=20, ready=133e-9, enable=10.05e-9, level=0.3, stop=1.0e-6, vddd=1.8):
    """A start-up record: bias settling with tau 20 ns, RDY at ready, DOUT bits held over each period."""
    period = 5e-9
    edges = period / 2 + 50e-12 + period * np.arange(int(stop / period) + 1)
    after = edges[edges > enable + ready]
    bits = bitstream(first_good, length=len(after), level=level)
    times = np.linspace(0, stop, 40001)
    # each decision is read at the next edge, so it holds over the period that ends there
    index = np.searchsorted(after, times, side="left") - 1
    dout = np.where(index >= 0, bits[np.clip(index, 0, len(bits) - 1)], 0) * vddd
    rdy = np.where(times > enable + ready, vddd, 0.0)
    bias = 10e-6 * (1 - np.exp(-np.maximum(times - enable, 0) / 20e-9))
    return {"scale": times, "v(dout)": dout, "v(rdy)": rdy, "i(vprobe)": -bias}, after


def test_start_reads_ready_bias_and_window():
    wave, edges = start_record()
    start = startup.read_start(wave, 10.05e-9, 0.3, 1.8, final_from=0.9e-6)
    assert start.ready == pytest.approx(133e-9, abs=0.1e-9)
    assert start.bias == pytest.approx(20e-9 * np.log(100), rel=0.03)
    assert start.settled
    # the first clean window ends near decision 20 + 63, read at the edge after it
    assert edges[75] - 10.05e-9 < start.window <= edges[86] - 10.05e-9
    assert start.time == start.window


def test_start_takes_the_later_of_bias_and_window():
    wave, _ = start_record(first_good=0)
    wave["i(vprobe)"] = -10e-6 * (1 - np.exp(-np.maximum(wave["scale"] - 10.05e-9, 0) / 120e-9))
    start = startup.read_start(wave, 10.05e-9, 0.3, 1.8, final_from=0.9e-6)
    assert start.bias == pytest.approx(120e-9 * np.log(100), rel=0.03)
    assert start.time == start.bias > start.window


def test_start_of_the_wrong_sign_is_unsettled():
    wave, _ = start_record()
    start = startup.read_start(wave, 10.05e-9, -0.3, 1.8, final_from=0.9e-6)
    assert not start.settled


def test_start_without_ready_is_refused():
    wave, _ = start_record()
    wave["v(rdy)"] = np.zeros_like(wave["v(rdy)"])
    with pytest.raises(MeasurementError):
        startup.read_start(wave, 10.05e-9, 0.3, 1.8, final_from=0.9e-6)
