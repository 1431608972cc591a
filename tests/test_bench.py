import subprocess
import sys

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


def test_rise_after_start():
    times = np.linspace(0, 10, 101)
    values = np.where((times > 6.95) | (times < 0.25), 1.0, 0.0)
    assert bench.rise_after(times, values, 0.5, 1.0) == pytest.approx(7.0)
    # high at start, low, then high: the later rise counts
    assert bench.rise_after(times, values, 0.5, 0.0) == pytest.approx(7.0)
    ramp = times / 10
    assert bench.rise_after(times, ramp, 0.45, 0.0) == pytest.approx(4.6)
    assert bench.rise_after(times, ramp, 0.25, 0.0) == pytest.approx(2.6)


def test_rise_after_refuses_no_rise_and_garbled_records():
    times = np.linspace(0, 10, 101)
    with pytest.raises(MeasurementError):
        bench.rise_after(times, np.zeros(101), 0.5, 0.0)
    with pytest.raises(MeasurementError):
        bench.rise_after(times, np.ones(101), 0.5, 0.0)
    with pytest.raises(MeasurementError):
        bench.rise_after(times, np.where(times > 3, 1.0, 0.0), 0.5, 5.0)
    with pytest.raises(MeasurementError):
        bench.rise_after(times, np.zeros(50), 0.5, 0.0)
    with pytest.raises(MeasurementError):
        bench.rise_after(times, np.full(101, np.nan), 0.5, 0.0)


def test_input_sources_put_full_scale_differentially():
    lines = bench.input_sources(dc=1.0)
    assert "dc 1.300000" in lines[0] and "dc 0.900000" in lines[1]
    lines = bench.input_sources(dc=-0.5)
    assert "dc 1.000000" in lines[0] and "dc 1.200000" in lines[1]


def synthetic_wave(ready_at, stop=400e-9):
    times = np.linspace(0, stop, 400001)
    edges = bench.rising_edges(1, stop)
    # DOUT alternates after each falling edge, as the retiming stage drives it
    dout = np.zeros_like(times)
    for index, edge in enumerate(edges):
        dout[times >= edge + 2.6e-9] = 1.8 * (index % 2)
    return {"scale": times, "v(rdy)": np.where(times > ready_at, 1.8, 0.0), "v(dout)": dout}


def test_decisions_follow_ready_by_the_settling_periods():
    signoff = bench.Signoff(header=None, netlist=None, folder=None, vdd=1.8, vddd=1.8, range=1, corner="tt")
    bits, edges = bench.decisions_after_ready(synthetic_wave(100e-9), signoff, 390e-9, 4, 16, 150e-9)
    assert len(bits) == 16 and len(edges) == 17
    assert edges[0] > 120e-9 and edges[0] - 120e-9 < 5e-9
    # the decision of edge n, read at edge n + 1, alternates
    assert list(bits[:4]) in ([0, 1, 0, 1], [1, 0, 1, 0])


def test_late_ready_or_short_record_is_refused():
    signoff = bench.Signoff(header=None, netlist=None, folder=None, vdd=1.8, vddd=1.8, range=1, corner="tt")
    with pytest.raises(MeasurementError):
        bench.decisions_after_ready(synthetic_wave(200e-9), signoff, 390e-9, 4, 16, 150e-9)
    with pytest.raises(MeasurementError):
        bench.decisions_after_ready(synthetic_wave(100e-9), signoff, 390e-9, 4, 100, 150e-9)


def test_differential_peak_takes_the_magnitude():
    wave = {"v(xdut.x1p)": np.array([1.0, 1.1, 0.8]), "v(xdut.x1n)": np.array([1.0, 1.0, 1.1])}
    assert bench.differential_peak(wave, "x1", np.array([True, True, True])) == pytest.approx(0.3)
    assert bench.differential_peak(wave, "x1", np.array([True, True, False])) == pytest.approx(0.1)


def test_children_cpu_counts_a_finished_child():
    before = bench.children_cpu_seconds()
    subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.3\nwhile time.process_time() < end: pass"],
                   check=True)
    spent = bench.children_cpu_seconds() - before
    assert 0.25 < spent < 1.5


def test_largest_step_is_a_fifth_of_a_period_at_50_mhz_only():
    assert bench.largest_step(0) == pytest.approx(4e-9)
    assert bench.largest_step(1) == pytest.approx(0.25e-9)
