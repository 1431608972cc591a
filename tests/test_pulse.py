import dataclasses

import numpy as np
import pytest

from pipsa import pulse
from pipsa.sndr import MeasurementError

TRUE = pulse.Elements(c1=4.12e-12, c2=0.75e-12, gm2=50e-6, gm3=5e-6, g1=0.3e-6, g2=1e-6,
                      i1=80e-6, i2=5e-6, i0=5e-6, r0=6780.0)
TIMING = pulse.Timing(period=5e-9, sampling=0.12e-9,
                      edges={"dac1_rise": 2.90e-9, "dac1_fall": 2.91e-9, "dac2_rise": 2.92e-9,
                             "dac2_fall": 2.90e-9, "dac0_rise": 2.93e-9, "dac0_fall": 2.91e-9})
GUESS = dataclasses.replace(TRUE, c1=3.6e-12, c2=0.85e-12, gm2=42e-6, gm3=7e-6, g1=0.0, g2=0.0, r0=6000.0)


def patterns():
    baseline = np.array([1, -1] * 4 + [1, 1, -1, -1, -1, 1, 1, 1] + [-1, 1] * 10)
    changed = baseline.copy()
    changed[12], changed[13] = 1, -1
    return baseline, changed


def measured(elements=TRUE, timing=TIMING):
    return pulse.difference(elements, timing, *patterns())


def test_fit_recovers_known_elements():
    elements, excess, error = pulse.fit(measured(), *patterns(), TIMING, GUESS)
    for name in ("c1", "c2", "gm2", "gm3", "r0"):
        assert getattr(elements, name) == pytest.approx(getattr(TRUE, name), rel=0.01), name
    assert elements.g1 == pytest.approx(TRUE.g1, rel=0.01)
    assert elements.g2 == pytest.approx(TRUE.g2, rel=0.01)
    assert elements.q_gain == pytest.approx(1.0, abs=1e-3)
    assert abs(excess) < 0.1e-12
    assert error < 0.01


@pytest.mark.parametrize("excess", [60e-12, -40e-12])
def test_fit_recovers_an_excess_delay(excess):
    late = pulse.shifted(TIMING, excess)
    elements, fitted, error = pulse.fit(measured(TRUE, late), *patterns(), TIMING, GUESS)
    assert fitted == pytest.approx(excess, abs=0.5e-12)
    assert elements.c1 == pytest.approx(TRUE.c1, rel=0.01)
    assert error < 0.1


@pytest.mark.parametrize("name", ["c1", "c2", "gm2", "gm3", "r0"])
def test_fit_follows_a_factor_of_two(name):
    doubled = dataclasses.replace(TRUE, **{name: 2 * getattr(TRUE, name)})
    elements, _, _ = pulse.fit(measured(doubled), *patterns(), TIMING, GUESS)
    assert getattr(elements, name) == pytest.approx(2 * getattr(TRUE, name), rel=0.01)
    assert pulse.error_pct(measured(TRUE), measured(doubled)) > 10


def test_dc_currents_split_the_products():
    # the response fixes I1/C1: twice the DC current gives twice the fitted C1
    guess = dataclasses.replace(GUESS, i1=2 * TRUE.i1)
    elements, _, _ = pulse.fit(measured(), *patterns(), TIMING, guess)
    assert elements.c1 == pytest.approx(2 * TRUE.c1, rel=0.01)


def test_fit_refuses_a_response_shifted_by_a_period():
    response = measured()
    shifted = {name: np.concatenate([[0.0], values[:-1]]) for name, values in response.items()}
    with pytest.raises(MeasurementError):
        pulse.fit(shifted, *patterns(), TIMING, GUESS)


def test_late_edges_are_caught():
    late = pulse.Timing(TIMING.period, TIMING.sampling, {key: value - TIMING.period / 2
                                                         for key, value in TIMING.edges.items()})
    assert pulse.error_pct(measured(TRUE, late), measured()) > 10


def test_doublet_signs():
    # +1 then -1 in place of -1 then +1: DAC1 pulls x1 down first, and DAC0 pushes q below x2
    response = measured()
    assert response["x1"][13] < 0 and response["x1"][12] == 0
    assert response["q"][13] < response["x2"][13]


@pytest.mark.parametrize("garble", ["nan", "short", "missing"])
def test_fit_refuses_a_garbled_record(garble):
    response = measured()
    baseline, changed = patterns()
    if garble == "nan":
        response["x2"][16] = np.nan
    elif garble == "short":
        response = {name: values[:17] for name, values in response.items()}
        baseline, changed = baseline[:17], changed[:17]
    else:
        del response["q"]
    with pytest.raises(MeasurementError):
        pulse.fit(response, baseline, changed, TIMING, GUESS)


def test_fit_refuses_equal_patterns_and_bad_decisions():
    baseline, _ = patterns()
    with pytest.raises(MeasurementError):
        pulse.fit(measured(), baseline, baseline, TIMING, GUESS)
    with pytest.raises(MeasurementError):
        pulse.sampled(TRUE, TIMING, [1, 0, -1])


def test_edges_outside_the_period_are_refused():
    early = pulse.Timing(TIMING.period, TIMING.sampling, dict(TIMING.edges, dac2_fall=0.05e-9))
    with pytest.raises(MeasurementError):
        pulse.sampled(TRUE, early, [1, -1, 1])


@pytest.mark.parametrize("worst", ["q", "x2"])
def test_error_pct_takes_the_worst_signal_in_either_order(worst):
    reference = {"q": np.array([0.0, 2.0, -1.0]), "x1": np.array([0.0, 1.0, 0.5]), "x2": np.array([0.0, 4.0, 2.0])}
    model = {name: values.copy() for name, values in reference.items()}
    model[worst][2] += 0.1 * np.max(np.abs(reference[worst]))
    other = "x2" if worst == "q" else "q"
    model[other][1] += 0.05 * np.max(np.abs(reference[other]))
    assert pulse.error_pct(model, reference) == pytest.approx(10.0)


def test_error_pct_refuses_a_zero_or_mismatched_reference():
    reference = {"q": np.zeros(3), "x1": np.ones(3), "x2": np.ones(3)}
    with pytest.raises(MeasurementError):
        pulse.error_pct(reference, reference)
    with pytest.raises(MeasurementError):
        pulse.error_pct({name: values[:2] for name, values in reference.items()}, {**reference, "q": np.ones(3)})


def test_fit_recovers_a_gain_of_q_from_x2():
    divided = dataclasses.replace(TRUE, q_gain=0.96)
    elements, _, error = pulse.fit(measured(divided), *patterns(), TIMING, GUESS)
    assert elements.q_gain == pytest.approx(0.96, abs=1e-3)
    assert elements.r0 == pytest.approx(TRUE.r0, rel=0.01)
    assert error < 0.1


def test_fit_recovers_the_leakage_beside_known_switch_nodes():
    true = dataclasses.replace(TRUE, switch_c1=10.8e-15, switch_c2=0.67e-15)
    guess = dataclasses.replace(GUESS, switch_c1=true.switch_c1, switch_c2=true.switch_c2)
    elements, _, error = pulse.fit(measured(true), *patterns(), TIMING, guess)
    assert elements.g1 == pytest.approx(true.g1, rel=0.02)
    assert elements.c1 == pytest.approx(true.c1, rel=0.01)
    assert error < 0.01


def test_switch_nodes_take_their_share_at_each_edge():
    plain = dataclasses.replace(TRUE, gm3=0.0, g1=0.0)
    decisions = np.array([-1] * 6 + [1] * 6)
    before = pulse.sampled(plain, TIMING, decisions)["x1"]
    after = pulse.sampled(dataclasses.replace(plain, switch_c1=0.01 * plain.c1), TIMING, decisions)["x1"]
    at_edge = before[6] + plain.i1 * (TIMING.edges["dac1_rise"] - TIMING.sampling) / plain.c1
    assert np.allclose(after[:7], before[:7])
    assert np.allclose(after[7:] - before[7:], -0.01 * at_edge, rtol=0.01)
