import pathlib

import numpy as np
import pytest

from pipsa import bench, characterise
from pipsa.sndr import MeasurementError

TOP = (pathlib.Path(__file__).resolve().parent.parent / "netlist" / "pipsa_mod2.spice").read_text()


def signoff(range_=1):
    return bench.Signoff(header=pathlib.Path("/nonexistent/header.spice"),
                         netlist=pathlib.Path("/nonexistent/cells.spice"), folder=pathlib.Path("/tmp"),
                         vdd=1.8, vddd=1.8, range=range_, corner="tt")


def test_pulse_subcircuit_takes_the_flip_flop_off_the_comparator():
    text = characterise.pulse_subcircuit(TOP)
    assert ".subckt pipsa_mod2_pulse inp inn iref clk en range dout rdy vdda vddd vss fp fn" in text
    assert "\nxretime ck fp fn d db dout vddd vss pipsa_retime" in text
    assert "\nxcmp ck qp qn sp sn vdda vss pipsa_comparator" in text
    assert "xretime ck sp sn" not in text


def test_pulse_subcircuit_refuses_a_top_without_the_flip_flop():
    with pytest.raises(MeasurementError):
        characterise.pulse_subcircuit(TOP.replace("xretime ck sp sn", "xretime ck sx sn"))


@pytest.mark.parametrize("range_", [1, 0])
def test_patterns_differ_by_one_swapped_pair_after_the_release(range_):
    baseline, changed, change = characterise.pulse_patterns(range_)
    assert baseline.shape == changed.shape
    assert np.flatnonzero(baseline != changed).tolist() == [change, change + 1]
    assert (baseline[change], baseline[change + 1], changed[change], changed[change + 1]) == (-1, 1, 1, -1)
    assert change >= characterise.RELEASE_PERIODS[range_] + characterise.IDLE_PERIODS
    assert len(baseline) - change == characterise.RESPONSE_PERIODS + 1
    # the decision before the release is -1, as the ideal loop's start assumes
    assert baseline[characterise.RELEASE_PERIODS[range_] - 1] == -1


def test_decision_sources_drive_the_flip_flop_after_each_rising_edge():
    period, vdda = 5e-9, 1.8
    lines = characterise.decision_sources([1, -1, -1, 1], period, vdda)
    positive = lines[0]
    assert positive.startswith("vfp sfp 0 pwl(")
    values = [float(value) for value in positive[positive.index("(") + 1:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert levels[0] == vdda
    # decision 1 (-1) after the rising edge at 1.5 periods, decision 3 (+1) after 3.5 periods
    start = 1.5 * period + characterise.DECISION_AFTER
    assert times[1:3] == pytest.approx([start, start + characterise.DECISION_EDGE])
    assert levels[1:3] == [vdda, 0.0]
    start = 3.5 * period + characterise.DECISION_AFTER
    assert times[3:5] == pytest.approx([start, start + characterise.DECISION_EDGE])
    assert levels[3:5] == [0.0, vdda]
    assert lines[1] == f"rfp sfp fp {characterise.DECISION_OHMS:g}"
    assert lines[2].startswith("vfn sfn 0 pwl(0.00000e+00 0.0000")


def test_pulse_deck_instantiates_the_pulse_copy():
    baseline, _, _ = characterise.pulse_patterns(1)
    deck, stop = characterise.pulse_deck(signoff(), pathlib.Path(__file__).resolve().parent.parent, baseline)
    assert "xdut inp inn iref clk en range dout rdy vdda vddd 0 fp fn pipsa_mod2_pulse" in deck
    assert ".include pulse.spice" in deck and "pipsa_mod2.spice" not in deck
    assert "set num_threads=1" in deck
    assert stop == pytest.approx((len(baseline) + 0.5) * 5e-9 + 0.2e-9)


@pytest.mark.parametrize("slope", [200e-6, -50e-6])
def test_small_signal_gm_of_a_known_curve(slope):
    inputs = np.linspace(-0.8, 0.8, 161)
    currents = slope * inputs - 40e-6 * inputs ** 3 + 1e-6
    assert characterise.small_signal_gm(inputs, currents) == pytest.approx(slope, rel=1e-6)


def test_small_signal_gm_refuses_a_sparse_curve():
    with pytest.raises(MeasurementError):
        characterise.small_signal_gm([-0.8, 0.0, 0.8], [-1e-4, 0.0, 1e-4])


@pytest.mark.parametrize("count, limit", [(181, 64), (63, 64), (2, 64)])
def test_thinned_keeps_both_ends_within_the_limit(count, limit):
    indices = characterise.thinned(count, limit)
    assert indices[0] == 0 and indices[-1] == count - 1
    assert len(indices) == min(count, limit)
    assert np.all(np.diff(indices) > 0)


def test_thinned_refuses_a_single_point():
    with pytest.raises(MeasurementError):
        characterise.thinned(1)


@pytest.mark.parametrize("range_, ready_period, expected", [(1, 28, 28), (0, 26, 26), (1, 29, 29)])
def test_release_period_from_rdy(range_, ready_period, expected):
    period = bench.period_of(range_)
    times = np.linspace(0, 40 * period, 4001)
    ready = (ready_period + 0.5) * period + 0.7e-9
    wave = {"scale": times, "v(rdy)": np.where(times > ready, 1.8, 0.0)}
    assert characterise.release_period(wave, signoff(range_), 60) == expected


def test_release_period_refuses_a_late_release():
    period = bench.period_of(1)
    times = np.linspace(0, 40 * period, 4001)
    wave = {"scale": times, "v(rdy)": np.where(times > 35.6 * period, 1.8, 0.0)}
    with pytest.raises(MeasurementError):
        characterise.release_period(wave, signoff(1), 60)


def test_gain_limit_finds_where_the_density_doubles():
    frequencies = np.geomspace(1e3, 1e11, 161)
    density = np.where(frequencies < 1e9, 20e-9, 20e-9 * (frequencies / 1e9) ** 2)
    limit = characterise.gain_limit(frequencies, density, 1e8)
    assert 1.3e9 < limit < 1.6e9
    # flicker below the lower limit does not count
    density = density + 1e-6 * (1e3 / frequencies)
    assert characterise.gain_limit(frequencies, density, 1e8) == pytest.approx(limit, rel=0.2)


def test_gain_limit_refuses_a_record_below_the_band():
    frequencies = np.geomspace(1e3, 1e7, 10)
    with pytest.raises(MeasurementError):
        characterise.gain_limit(frequencies, np.ones(10), 1e8)
