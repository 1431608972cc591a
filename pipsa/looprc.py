"""Loop capacitances in place: latched trim code, C1 and C2 from a two-port AC probe, RC error."""

import re

import numpy as np

from pipsa.sndr import MeasurementError

TRIM_BITS = 4
PROBE_PORTS = "x1p x1n x2p x2n ck calck rst preset charge encal t0 t1 t2 t3"


def trim_code(levels, vddd):
    """Trim code from the final levels of t0..t3; a level between 20% and 80% of VDDD is refused."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (TRIM_BITS,) or not np.all(np.isfinite(levels)):
        raise MeasurementError(f"expected {TRIM_BITS} trim levels, got {levels!r}")
    fraction = levels / vddd
    if np.any((fraction > 0.2) & (fraction < 0.8)):
        raise MeasurementError(f"trim bit between logic levels: {levels}")
    return int(sum(int(value > 0.5) << bit for bit, value in enumerate(fraction)))


def node_capacitances(impedance, frequency):
    """Differential capacitances of x1 and x2 from the 2x2 impedance matrix of both nodes.

    impedance[i][j] is the differential voltage of node i per unit differential current into
    node j. Inverting it gives the nodes' admittances, whose imaginary parts on the diagonal
    are omega C; the transconductors between the nodes stay off the diagonal.
    """
    matrix = np.asarray(impedance, dtype=complex)
    if matrix.shape != (2, 2) or not np.all(np.isfinite(matrix)):
        raise MeasurementError("impedance matrix must be 2x2 and finite")
    if frequency <= 0:
        raise MeasurementError(f"probe frequency {frequency} must be positive")
    admittance = np.linalg.inv(matrix)
    omega = 2 * np.pi * frequency
    capacitances = admittance.diagonal().imag / omega
    if np.any(capacitances <= 0):
        raise MeasurementError(f"node admittance is not capacitive: {admittance.diagonal()}")
    return float(capacitances[0]), float(capacitances[1])


def rc_error_pct(resistance, capacitance, nominal_resistance, nominal_capacitance):
    """Error of R*C against the nominal product, in percent."""
    values = (resistance, capacitance, nominal_resistance, nominal_capacitance)
    if any(not np.isfinite(value) or value <= 0 for value in values):
        raise MeasurementError(f"R and C must be positive: {values}")
    return (resistance * capacitance / (nominal_resistance * nominal_capacitance) - 1) * 100


def probe_subcircuit(top_text):
    """pipsa_mod2 as pipsa_mod2_probe: the sequencer taken out, its outputs and both integrator nodes as ports.

    The bench then drives the clock, reset, calibration and trim lines itself and probes x1 and x2.
    """
    header = re.search(r"^\.subckt pipsa_mod2 (.*)$", top_text, flags=re.MULTILINE)
    sequencer = re.findall(r"^xseq .*$", top_text, flags=re.MULTILINE)
    if header is None or len(sequencer) != 1:
        raise MeasurementError("pipsa_mod2 has no .subckt line or not exactly one xseq instance")
    text = top_text.replace(sequencer[0], "")
    return text.replace(header.group(0), f".subckt pipsa_mod2_probe {header.group(1)} {PROBE_PORTS}")


def complex_row(text):
    """Two complex values from one AC point written by wrdata: scale, then real and imaginary pairs."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) != 1:
        raise MeasurementError(f"expected one AC point, got {len(rows)} rows")
    try:
        values = [float(value) for value in rows[0]]
    except ValueError as error:
        raise MeasurementError(f"unparsed AC row: {rows[0]}") from error
    if len(values) == 5:
        pairs = values[1:]
    elif len(values) == 6:
        pairs = values[2:]
    else:
        raise MeasurementError(f"expected two complex values, got {len(values)} columns")
    return np.array([pairs[0] + 1j * pairs[1], pairs[2] + 1j * pairs[3]])
