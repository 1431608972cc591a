import types

import numpy as np
import pytest

from benches import agree
from pipsa import bench


def test_inputs_start_one_segment_apart_after_the_latest_ready():
    period, ready_limit, starts, stop = agree.timing(types.SimpleNamespace(range=1))
    assert period == 5e-9 and ready_limit == pytest.approx(150e-9)
    assert starts[0] == 0.0
    assert np.allclose(np.diff(starts[1:]), agree.SEGMENT * period)
    assert starts[1] == pytest.approx(ready_limit + agree.SEGMENT * period)
    assert stop == pytest.approx(starts[-1] + (agree.SEGMENT + 1) * period)
    # 50 MHz: four times the period
    assert agree.timing(types.SimpleNamespace(range=0))[3] == pytest.approx(4 * stop)


def pwl_points(line):
    words = line[line.index("pwl(") + 4:line.rindex(")")].split()
    return np.array(words[0::2], dtype=float), np.array(words[1::2], dtype=float)


def test_stepped_sources_hold_each_input_from_its_start():
    starts = [0.0, 1e-6, 2e-6]
    values = [-0.5, 0.25, 0.0]
    lines = agree.stepped_sources(starts, values)
    times, positive = pwl_points(lines[0])
    _, negative = pwl_points(lines[1])
    for start, end, value in ((0.0, 1e-6, -0.5), (1e-6 + 1e-10, 2e-6, 0.25), (2e-6 + 1e-10, 3e-6, 0.0)):
        for moment in (start, 0.5 * (start + end)):
            difference = np.interp(moment, times, positive) - np.interp(moment, times, negative)
            common = np.interp(moment, times, positive) + np.interp(moment, times, negative)
            assert difference == pytest.approx(value * bench.FULL_SCALE, abs=1e-6)
            assert common == pytest.approx(2 * bench.INPUT_CM, abs=1e-6)
    assert lines[0].startswith("vinp sinp") and lines[1].startswith("vinn sinn")


def test_first_edges_count_from_the_first_edge_after_ready():
    edges = 2.5e-9 + 5e-9 * np.arange(100)
    assert agree.first_edges(edges, [0.0, 101e-9, 300e-9]) == [0, 20, 60]


def test_staircase_takes_the_next_period_level():
    signal = agree.staircase([0.0, 0.5, -0.5])
    assert np.allclose(signal(np.array([0.0, 0.9, 1.0, 1.5, 7.0])), [0.5, 0.5, -0.5, -0.5, -0.5])
