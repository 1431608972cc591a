import numpy as np
import pytest

from pipsa import loop, looprc
from pipsa.sndr import MeasurementError

FREQUENCY = 10e6


def impedance_of(c1, c2, g1=1e-3, g2=1e-3, gm2=50e-6, gm3=-5e-6, frequency=FREQUENCY):
    omega = 2 * np.pi * frequency
    admittance = np.array([[g1 + 1j * omega * c1, gm3], [gm2, g2 + 1j * omega * c2]])
    return np.linalg.inv(admittance)


def test_trim_code_reads_t0_as_the_lowest_bit():
    assert looprc.trim_code([1.8, 0, 0, 0], 1.8) == 1
    assert looprc.trim_code([0, 0, 0, 1.8], 1.8) == 8
    assert looprc.trim_code([1.8, 0, 1.8, 0.01], 1.8) == 5


@pytest.mark.parametrize("levels", [[0.9, 0, 0, 0], [0, 0, 0], [0, 0, 0, float("nan")]])
def test_trim_code_refuses_bad_levels(levels):
    with pytest.raises(MeasurementError):
        looprc.trim_code(levels, 1.8)


@pytest.mark.parametrize("c1, c2", [(4.1e-12, 0.75e-12), (0.75e-12, 4.1e-12)])
def test_capacitances_from_a_known_two_port(c1, c2):
    measured = looprc.node_capacitances(impedance_of(c1, c2), FREQUENCY)
    assert measured == pytest.approx((c1, c2), rel=1e-9)


def test_wrong_frequency_is_off_by_its_factor():
    measured = looprc.node_capacitances(impedance_of(4e-12, 1e-12), 2 * FREQUENCY)
    assert measured == pytest.approx((2e-12, 0.5e-12), rel=1e-9)


def test_inductive_node_is_refused():
    with pytest.raises(MeasurementError):
        looprc.node_capacitances(impedance_of(-1e-12, 1e-12), FREQUENCY)


@pytest.mark.parametrize("matrix", [[[1, 2, 3]], [[1, 0], [0, float("inf")]]])
def test_garbled_impedance_is_refused(matrix):
    with pytest.raises(MeasurementError):
        looprc.node_capacitances(matrix, FREQUENCY)


def test_rc_error_sign_and_size():
    assert looprc.rc_error_pct(1.1e3, 1e-12, 1e3, 1e-12) == pytest.approx(10.0)
    assert looprc.rc_error_pct(1e3, 0.9e-12, 1e3, 1e-12) == pytest.approx(-10.0)
    with pytest.raises(MeasurementError):
        looprc.rc_error_pct(0.0, 1e-12, 1e3, 1e-12)


def test_complex_row_of_wrdata():
    row = looprc.complex_row(" 1.0e7  2.0 -3.0  4.0 5.0\n")
    assert row == pytest.approx(np.array([2 - 3j, 4 + 5j]))


@pytest.mark.parametrize("text", ["", "1 2 3\n", "1 2 x 4 5\n", "1 2 3 4 5\n1 2 3 4 5\n"])
def test_complex_row_refuses_garbled_text(text):
    with pytest.raises(MeasurementError):
        looprc.complex_row(text)


TOP = """* top
.subckt pipsa_mod2 inp inn clk rdy vdda vss
xseq clk en calout ck calck rst preset charge encal t0 t1 t2 t3 rdy vddd vss pipsa_seq
xc1 x1p x1n range rst t0 t1 t2 t3 vdda vss pipsa_intcap
.ends
"""


def test_probe_subcircuit_drops_the_sequencer_and_adds_ports():
    text = looprc.probe_subcircuit(TOP)
    assert "xseq" not in text
    assert f".subckt pipsa_mod2_probe inp inn clk rdy vdda vss {looprc.PROBE_PORTS}" in text
    assert "xc1 x1p" in text


def test_probe_subcircuit_needs_one_sequencer():
    with pytest.raises(MeasurementError):
        looprc.probe_subcircuit(TOP.replace("xseq", "xother"))


def test_design_rho_at_both_clocks():
    assert loop.design_rho(5e-9) == pytest.approx(0.5803)
    assert loop.design_rho(20e-9) == pytest.approx(0.52008, abs=1e-4)
