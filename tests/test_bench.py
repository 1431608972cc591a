import numpy as np
import pytest

from pipsa import bench
from pipsa.sndr import MeasurementError


def square(times, period, vdd, delay):
    return np.where(((times - delay) % period) < period / 2, vdd, 0.0)


def test_decisions_read_at_the_edges():
    times = np.linspace(0, 100e-9, 100001)
    dout = square(times, 10e-9, 1.8, 2.5e-9)
    edges = np.array([1e-9, 4e-9, 11e-9, 14e-9])
    assert list(bench.sample_decisions(times, dout, edges, 1.8)) == [0, 1, 0, 1]


def test_edge_shifted_by_half_a_period_reads_the_other_level():
    times = np.linspace(0, 100e-9, 100001)
    dout = square(times, 10e-9, 1.8, 2.5e-9)
    edges = np.array([4e-9, 14e-9, 24e-9])
    assert list(bench.sample_decisions(times, dout, edges, 1.8)) == [1, 1, 1]
    assert list(bench.sample_decisions(times, dout, edges + 5e-9, 1.8)) == [0, 0, 0]


def test_level_between_rails_is_refused():
    times = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasurementError):
        bench.sample_decisions(times, np.full(101, 0.9), np.array([5e-9]), 1.8)


def test_edges_outside_record_are_refused():
    times = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasurementError):
        bench.sample_decisions(times, np.zeros(101), np.array([20e-9]), 1.8)


def test_rising_edges_follow_the_range():
    fast = bench.rising_edges(1, 100e-9)
    slow = bench.rising_edges(0, 100e-9)
    assert np.allclose(np.diff(fast), 5e-9)
    assert np.allclose(np.diff(slow), 20e-9)
    assert fast[0] == pytest.approx(2.55e-9)


def test_mean_current_of_a_step():
    times = np.linspace(0, 10e-9, 1001)
    current = np.where(times < 5e-9, 1e-3, 3e-3)
    assert bench.mean_current(times, current, 0, 10e-9) == pytest.approx(2e-3, rel=1e-2)
    assert bench.mean_current(times, current, 6e-9, 10e-9) == pytest.approx(3e-3)


def test_first_high_and_never_high():
    times = np.linspace(0, 1, 11)
    assert bench.first_high(times, times, 0.45) == pytest.approx(0.5)
    with pytest.raises(MeasurementError):
        bench.first_high(times, np.zeros(11), 0.5)


def test_input_sources_put_full_scale_differentially():
    lines = bench.input_sources(dc=1.0)
    assert "dc 1.300000" in lines[0] and "dc 0.900000" in lines[1]
    lines = bench.input_sources(dc=-0.5)
    assert "dc 1.000000" in lines[0] and "dc 1.200000" in lines[1]
