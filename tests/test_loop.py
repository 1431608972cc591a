import math

import numpy as np
import pytest

from pipsa import loop


def test_textbook_delay_free():
    solved = loop.solve(0.0, 0.0)
    assert solved.a1 == pytest.approx(1.5, abs=1e-9)
    assert solved.a0 == pytest.approx(0.0, abs=1e-9)


def test_half_period_delay():
    solved = loop.solve(0.0, 0.5)
    assert solved.a1 == pytest.approx(2.0, abs=1e-9)
    assert solved.a0 == pytest.approx(0.875, abs=1e-9)


@pytest.mark.parametrize("g", [0.0, loop.resonator_g(32)])
def test_sampled_pulse_response_matches_target(g):
    solved = loop.solve(g, 0.53, count=40)
    double, single, direct = loop.pulse_basis(g, 0.53, count=40)
    response = double + solved.a1 * single + solved.a0 * direct
    target = solved.gain * loop.target_response(g, count=40)
    assert np.allclose(response[1:], target[1:], rtol=1e-9, atol=1e-9)


def test_closed_form_at_zero_resonator():
    rho = 0.53
    solved = loop.solve(0.0, rho)
    assert solved.a1 == pytest.approx(1.5 + rho, abs=1e-9)
    assert solved.a0 == pytest.approx(2 - (1 - rho) ** 2 / 2 - (1.5 + rho) * (1 - rho), abs=1e-9)


@pytest.mark.parametrize("name, factor", [("a1", 2.0), ("a0", 2.0), ("a1", -1.0), ("a0", -1.0)])
def test_wrong_coefficient_breaks_the_match(name, factor):
    g = loop.resonator_g(32)
    solved = loop.solve(g, 0.53)
    a1 = solved.a1 * (factor if name == "a1" else 1.0)
    a0 = solved.a0 * (factor if name == "a0" else 1.0)
    double, single, direct = loop.pulse_basis(g, 0.53)
    response = double + a1 * single + a0 * direct
    target = solved.gain * loop.target_response(g)
    assert np.max(np.abs(response[1:] - target[1:])) > 0.1


def test_resonator_places_the_zeros():
    g = loop.resonator_g(32)
    assert math.sqrt(g) == pytest.approx(2 * math.pi / (64 * math.sqrt(3)))
    assert g == pytest.approx(0.0032, rel=0.01)


def test_circuit_round_trip():
    solved = loop.solve(loop.resonator_g(32), 0.53)
    values = loop.size(solved, 5e-9, 50e-6, 80e-6, 5e-6, 5e-6, 0.75e-12)
    circuit = loop.Circuit(period=5e-9, gm2=50e-6, gm3=values["gm3"], i1=80e-6, i2=5e-6, i0=5e-6,
                           r0=values["r0"], c1=values["c1"], c2=0.75e-12)
    measured = circuit.coefficients()
    assert measured["a1"] == pytest.approx(solved.a1)
    assert measured["a0"] == pytest.approx(solved.a0)
    assert measured["g"] == pytest.approx(solved.g)


def test_rho_outside_a_period_is_refused():
    with pytest.raises(ValueError):
        loop.solve(0.0, 1.2)
