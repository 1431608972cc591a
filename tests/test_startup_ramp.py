import numpy as np
import pytest

from benches import startup_ramp


def wave_of(levels, times=np.linspace(0, 1e-6, 101)):
    """Straight lines from zero at t = 0 to each level at 1 us."""
    wave = {"scale": times}
    for node, level in levels.items():
        wave[f"v(xdut.{node})"] = level * times / times[-1]
    return wave


LEVELS = {"x1p": 1.2, "x1n": 1.0, "x2p": 0.9, "x2n": 1.3, "qp": 0.95, "qn": 1.25, "vcm": 1.04}


def test_state_reads_differential_and_common_mode():
    state = startup_ramp.state_at(wave_of(LEVELS), 0.5e-6)
    assert state["x1_differential"] == pytest.approx(0.1)
    assert state["x2_differential"] == pytest.approx(-0.2)
    assert state["q_differential"] == pytest.approx(-0.15)
    assert state["x1_common"] == pytest.approx(0.55 - 0.52)
    assert state["x2_common"] == pytest.approx(0.55 - 0.52)


def test_swapped_sides_swap_the_sign():
    swapped = dict(LEVELS, x1p=LEVELS["x1n"], x1n=LEVELS["x1p"])
    state = startup_ramp.state_at(wave_of(swapped), 1e-6)
    assert state["x1_differential"] == pytest.approx(-0.2)
    assert state["x1_common"] == pytest.approx(1.1 - 1.04)


def test_missing_node_is_refused():
    levels = dict(LEVELS)
    del levels["x2n"]
    with pytest.raises(KeyError):
        startup_ramp.state_at(wave_of(levels), 0.5e-6)


def test_deck_ramps_supplies_before_enable(tmp_path):
    from pipsa.bench import Signoff
    signoff = Signoff(header=tmp_path / "h", netlist=tmp_path / "n", folder=tmp_path, vdd=1.71, vddd=1.71,
                      range=1, corner="ss_cold")
    deck = startup_ramp.deck(signoff, tmp_path, -0.3)
    assert "vdda vdda 0 pwl(0 0 2.000e-07 1.71)" in deck
    assert "vddd vddd 0 pwl(0 0 2.000e-07 1.71)" in deck
    # EN rises 100 ns after the ramp ends, and the input is negative
    assert "ven sen 0 pwl(0 0 3.0000e-07 0 3.0010e-07 1.71)" in deck
    assert "vinp sinp 0 dc 1.040000" in deck and "vinn sinn 0 dc 1.160000" in deck
