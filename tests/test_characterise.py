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


def switch_currents(capacitance, swing=0.2, period=5e-9, edges=6):
    """Differential currents of the two held output pairs: the DAC's square wave, and each edge's charge."""
    times = np.linspace(0.0, (edges + 1.5) * period, 20001)
    square = 80e-6 * np.where((times // period) % 2 == 0, -1.0, 1.0)
    spikes = sum(np.exp(-0.5 * ((times - k * period) / 20e-12) ** 2) for k in range(1, edges + 1))
    spikes = spikes / (20e-12 * np.sqrt(2 * np.pi))
    charge = capacitance * swing * spikes
    return times, square + charge, square - charge, period * np.arange(1, edges + 1)


def test_switch_capacitance_known_answer():
    times, up, down, edges = switch_currents(10.8e-15)
    assert characterise.switch_capacitance(times, up, down, edges, 5e-9, 0.2) == pytest.approx(10.8e-15, rel=0.01)


def test_switch_capacitance_refuses_swapped_outputs():
    times, up, down, edges = switch_currents(10.8e-15)
    with pytest.raises(MeasurementError):
        characterise.switch_capacitance(times, down, up, edges, 5e-9, 0.2)


@pytest.mark.parametrize("garble", ["short", "nan", "edges outside", "no swing"])
def test_switch_capacitance_refuses_a_missing_or_garbled_record(garble):
    times, up, down, edges = switch_currents(10.8e-15)
    swing = 0.2
    if garble == "short":
        times, up, down = times[:10], up[:10], down[:10]
    elif garble == "nan":
        up = up.copy()
        up[500] = np.nan
    elif garble == "edges outside":
        edges = edges + 10e-9
    else:
        swing = 0.0
    with pytest.raises(MeasurementError):
        characterise.switch_capacitance(times, up, down, edges, 5e-9, swing)


def test_dac_units_are_counted_on_their_outputs():
    text = "\n".join(["xdac1a d db x1p x1n vbdac vbcas vss pipsa_dac_unit"] * 3
                     + ["xdac2 d db x2p x2n vbdac vbcas vss pipsa_dac_unit"])
    assert characterise.dac_units(text, "x1p", "x1n") == 3
    assert characterise.dac_units(text, "x2p", "x2n") == 1
    with pytest.raises(MeasurementError):
        characterise.dac_units(text, "qp", "qn")
    assert characterise.dac_units(TOP, "x1p", "x1n") == 16
