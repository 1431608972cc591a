import numpy as np
import pytest

from pipsa.delay import MeasurementError, bisect_trip, crossing, loop_delay, rise_fall, spread, trip_point


class SyntheticComparator:
    """Decides 1 above a known offset and counts its decisions."""

    def __init__(self, offset):
        self.offset = offset
        self.calls = 0

    def __call__(self, value):
        self.calls += 1
        return value > self.offset


@pytest.mark.parametrize("offset", [-0.0317, 0.0, 0.00421, 0.0893])
def test_bisection_finds_known_offset(offset):
    comparator = SyntheticComparator(offset)
    trip = bisect_trip(comparator, -0.15, 0.15, 10e-6)
    assert abs(trip - offset) <= 10e-6
    assert comparator.calls <= 17


def test_bisection_refuses_an_inverted_comparator():
    with pytest.raises(MeasurementError):
        bisect_trip(lambda value: value < 0.01, -0.15, 0.15, 10e-6)


def test_bisection_refuses_a_trip_outside_the_bracket():
    with pytest.raises(MeasurementError):
        bisect_trip(SyntheticComparator(0.2), -0.15, 0.15, 10e-6)


@pytest.mark.parametrize("arguments", [(0.1, -0.1, 1e-5), (-0.1, 0.1, 0.0), (-0.1, float("nan"), 1e-5)])
def test_bisection_refuses_a_garbled_bracket(arguments):
    with pytest.raises(MeasurementError):
        bisect_trip(SyntheticComparator(0.0), *arguments)


def test_bisection_refuses_a_decision_that_is_not_boolean():
    with pytest.raises(MeasurementError):
        bisect_trip(lambda value: None, -0.1, 0.1, 1e-5)


@pytest.mark.parametrize("offset", [-0.21, -0.0317, 0.0, 0.00421, 0.0893])
def test_trip_point_within_and_beyond_the_narrow_bracket(offset):
    coarse, fine = SyntheticComparator(offset), SyntheticComparator(offset)
    trip = trip_point(coarse, fine, -0.01, 0.02, 0.3, 10e-6)
    assert abs(trip - offset) <= 10e-6
    assert fine.calls <= 5
    assert coarse.calls <= 18


@pytest.mark.parametrize("shift", [-8e-6, 3e-5, -4e-4, -0.05])
def test_trip_point_takes_the_exact_decision_where_the_two_differ(shift):
    fine = SyntheticComparator(0.0123)
    trip = trip_point(SyntheticComparator(0.0123 + shift), fine, 0.0, 0.02, 0.3, 10e-6)
    assert abs(trip - 0.0123) <= 10e-6


@pytest.mark.parametrize("offset", [-0.4, 0.4])
def test_trip_point_refuses_a_trip_beyond_the_wide_bracket(offset):
    with pytest.raises(MeasurementError):
        trip_point(SyntheticComparator(offset), SyntheticComparator(offset), 0.0, 0.02, 0.3, 10e-6)


@pytest.mark.parametrize("arguments", [(0.0, 0.3, 0.02, 1e-5), (0.0, 0.02, 0.3, 0.0), (0.0, float("nan"), 0.3, 1e-5),
                                       (0.29, 0.02, 0.3, 1e-5)])
def test_trip_point_refuses_garbled_brackets(arguments):
    with pytest.raises(MeasurementError):
        trip_point(SyntheticComparator(0.0), SyntheticComparator(0.0), *arguments)


@pytest.mark.parametrize("which", ["coarse", "fine"])
def test_trip_point_refuses_a_decision_that_is_not_boolean(which):
    decisions = {"coarse": SyntheticComparator(0.0), "fine": SyntheticComparator(0.0), which: lambda value: 1}
    with pytest.raises(MeasurementError):
        trip_point(decisions["coarse"], decisions["fine"], 0.0, 0.02, 0.3, 1e-5)


def pulse():
    """Rises through 0.9 at 1.25 ns and falls through it at 3.75 ns."""
    time = np.linspace(0.0, 5e-9, 501)
    signal = np.interp(time, [0, 1e-9, 1.5e-9, 3.5e-9, 4e-9, 5e-9], [0, 0, 1.8, 1.8, 0, 0])
    return time, signal


def test_crossing_of_each_edge():
    time, signal = pulse()
    assert crossing(time, signal, 0.9, 1) == pytest.approx(1.25e-9, abs=1e-15)
    assert crossing(time, signal, 0.9, -1) == pytest.approx(3.75e-9, abs=1e-15)


def test_crossing_interpolates_between_samples():
    time = np.array([0.0, 1e-9, 2e-9])
    current = np.array([-5e-6, -1e-6, 3e-6])
    assert crossing(time, current, 0.0, 1) == pytest.approx(1.25e-9, abs=1e-15)


def test_crossing_window():
    time = np.linspace(0.0, 10e-9, 1001)
    signal = np.sin(2 * np.pi * time / 4e-9)
    assert crossing(time, signal, 0.0, 1, after=1e-9) == pytest.approx(4e-9, abs=1e-12)
    assert crossing(time, signal, 0.0, -1, after=3e-9) == pytest.approx(6e-9, abs=1e-12)
    with pytest.raises(MeasurementError):
        crossing(time, signal, 0.0, 1, after=4.5e-9, before=7.5e-9)


def test_crossing_last_skips_a_glitch():
    time = np.linspace(0.0, 4e-9, 401)
    current = np.interp(time, [0, 0.5e-9, 0.6e-9, 0.7e-9, 2e-9, 2.2e-9, 4e-9],
                        [-5e-6, -5e-6, 1e-6, -5e-6, -5e-6, 5e-6, 5e-6])
    assert crossing(time, current, 0.0, 1) == pytest.approx(0.5833e-9, abs=1e-12)
    assert crossing(time, current, 0.0, 1, last=True) == pytest.approx(2.1e-9, abs=1e-12)
    assert crossing(time, current, 0.0, -1, last=True) == pytest.approx(0.6167e-9, abs=1e-12)


def test_crossing_missing_or_garbled():
    time, signal = pulse()
    with pytest.raises(MeasurementError):
        crossing(time, signal, 2.0, 1)
    with pytest.raises(MeasurementError):
        crossing(time, signal[:-1], 0.9, 1)
    with pytest.raises(MeasurementError):
        crossing(time[::-1], signal, 0.9, 1)
    with pytest.raises(MeasurementError):
        crossing(time, np.where(time > 2e-9, np.nan, signal), 0.9, 1)
    with pytest.raises(MeasurementError):
        crossing(time, signal, 0.9, 0)


def test_spread_in_both_orders():
    assert spread([2.65e-9, 2.61e-9, 2.70e-9]) == pytest.approx(90e-12)
    assert spread([2.70e-9, 2.61e-9, 2.65e-9]) == pytest.approx(90e-12)


def test_spread_missing_or_garbled():
    with pytest.raises(MeasurementError):
        spread([])
    with pytest.raises(MeasurementError):
        spread([1e-9, float("nan")])
    with pytest.raises(ValueError):
        spread(["late"])


def test_rise_fall_worst_in_both_orders():
    rising = {0.1e-3: 2.650e-9, 1e-3: 2.640e-9, 100e-3: 2.630e-9}
    falling = {0.1e-3: 2.652e-9, 1e-3: 2.647e-9, 100e-3: 2.620e-9}
    assert rise_fall(rising, falling) == pytest.approx(10e-12)
    assert rise_fall(falling, rising) == pytest.approx(10e-12)


def test_rise_fall_missing_or_garbled():
    with pytest.raises(MeasurementError):
        rise_fall({0.1e-3: 2.6e-9}, {1e-3: 2.6e-9})
    with pytest.raises(MeasurementError):
        rise_fall({}, {})
    with pytest.raises(MeasurementError):
        rise_fall({0.1e-3: float("inf")}, {0.1e-3: 2.6e-9})


def test_loop_delay_from_the_sampling_edge():
    # DAC edges 2.78 ns after the pin's rising edge, the comparator clock 0.26 ns after it
    rho = loop_delay([2.77e-9, 2.79e-9], [0.26e-9, 0.26e-9], 5e-9)
    assert rho == pytest.approx(0.504, abs=1e-6)


def test_loop_delay_refuses_swapped_edges():
    with pytest.raises(MeasurementError):
        loop_delay([0.26e-9], [2.78e-9], 5e-9)


def test_loop_delay_refuses_missing_or_unequal_input():
    with pytest.raises(MeasurementError):
        loop_delay([], [], 5e-9)
    with pytest.raises(MeasurementError):
        loop_delay([2.78e-9, 2.8e-9], [0.26e-9], 5e-9)
    with pytest.raises(MeasurementError):
        loop_delay([2.78e-9], [float("nan")], 5e-9)
