"""Loop coefficients from the continuous-to-discrete mapping of a delayed NRZ pulse.

Time is normalised to the clock period. With A2 = 1, the filter from the
DAC to the comparator input is

    H(s) = -(1 + a1 s) / (s^2 + g) - a0

and the DAC pulse of each decision covers [rho, 1 + rho). The solver finds
a1 and a0 so that the sampled pulse response equals, up to the quantizer's
free gain, the discrete loop filter whose noise transfer function has its
zeros at exp(+-j sqrt(g)).
"""

import argparse
import math
from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm

SAMPLES = 24

# From the CLK pin's rising edge, less half a period, to the DAC1 edge at tt: extracted core (delay bench)
FLIP_FLOP_DELAY = 401.5e-12

# Effective differential C1 and C2 in place at tt and the trim code 6, by range (1 is 200 MHz)
NOMINAL_CAPACITANCE = {1: (4.1238e-12, 0.75e-12), 0: (16.174e-12, 3.0e-12)}


def design_rho(period, flip_flop_delay=FLIP_FLOP_DELAY):
    """Loop delay in periods: the falling edge at half a period, then the flip-flop."""
    return 0.5 + flip_flop_delay / period


def resonator_g(osr):
    """Resonator that puts the NTF zeros at plus and minus f_B/sqrt(3)."""
    theta = math.pi / (osr * math.sqrt(3.0))
    return theta * theta


def target_response(g, count=SAMPLES):
    """Impulse response l[0..count-1] of (2c z^-1 - z^-2) / (1 - 2c z^-1 + z^-2)."""
    c = math.cos(math.sqrt(g))
    response = np.zeros(count)
    for n in range(1, count):
        drive = 2 * c if n == 1 else (-1.0 if n == 2 else 0.0)
        previous = response[n - 1]
        before = response[n - 2] if n >= 2 else 0.0
        response[n] = drive + 2 * c * previous - before
    return response


def _step(g, t):
    """Step responses of 1/(s^2 + g) and s/(s^2 + g) at time t (zero before 0)."""
    t = np.maximum(t, 0.0)
    if g == 0:
        return t * t / 2, t
    omega = math.sqrt(g)
    return (1 - np.cos(omega * t)) / g, np.sin(omega * t) / omega


def pulse_basis(g, rho, count=SAMPLES):
    """Sampled responses to one DAC pulse on [rho, 1 + rho): double path, single path, direct."""
    if not 0 <= rho < 1:
        raise ValueError(f"rho {rho} outside [0, 1)")
    n = np.arange(count, dtype=float)
    double_on, single_on = _step(g, n - rho)
    double_off, single_off = _step(g, n - 1 - rho)
    direct = ((n >= rho) & (n < 1 + rho)).astype(float)
    return double_on - double_off, single_on - single_off, direct


@dataclass
class Coefficients:
    a1: float
    a0: float
    g: float
    rho: float
    gain: float
    residual: float


def solve(g, rho, count=SAMPLES):
    """a1 and a0 for resonator g and loop delay rho (in periods)."""
    double, single, direct = pulse_basis(g, rho, count)
    target = target_response(g, count)
    rows = slice(1, count)
    # the direct path only counts where a later sample sees it
    use_direct = np.any(direct[rows] != 0)
    columns = [single[rows], -target[rows]]
    if use_direct:
        columns.insert(1, direct[rows])
    matrix = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(matrix, -double[rows], rcond=None)
    if use_direct:
        a1, a0, gain = solution
    else:
        (a1, gain), a0 = solution, 0.0
    fitted = double + a1 * single + a0 * direct
    residual = float(np.max(np.abs(fitted[rows] - gain * target[rows])) / abs(gain))
    return Coefficients(a1=float(a1), a0=float(a0), g=g, rho=rho, gain=float(gain), residual=residual)


@dataclass
class Circuit:
    """Measured loop elements; differential currents, effective differential capacitances."""
    period: float
    gm2: float
    gm3: float
    i1: float
    i2: float
    i0: float
    r0: float
    c1: float
    c2: float

    def coefficients(self):
        a2 = self.gm2 * self.i1 * self.period ** 2 / (self.c1 * self.c2)
        a1 = (self.i2 + self.i0) * self.period / self.c2 / a2
        a0 = self.r0 * self.i0 / a2
        g = self.gm2 * self.gm3 * self.period ** 2 / (self.c1 * self.c2)
        return {"a2_v": a2, "a1": a1, "a0": a0, "g": g}


def size(coefficients, period, gm2, i1, i2, i0, c2):
    """C1, R0 and Gm3 that realise the solved coefficients with the given currents and C2."""
    c1 = coefficients.a1 * gm2 * i1 * period / (i2 + i0)
    a2 = gm2 * i1 * period ** 2 / (c1 * c2)
    r0 = coefficients.a0 * a2 / i0
    gm3 = coefficients.g * c1 * c2 / (gm2 * period ** 2)
    return {"c1": c1, "r0": r0, "gm3": gm3, "a2_v": a2}


def main():
    parser = argparse.ArgumentParser(description="Solve the loop coefficients and size C1, R0, Gm3.")
    parser.add_argument("--osr", type=int, default=32)
    parser.add_argument("--tff", type=float, default=FLIP_FLOP_DELAY, help="retiming and driver delay, s")
    parser.add_argument("--gm2", type=float, default=50e-6)
    parser.add_argument("--i1", type=float, default=80e-6)
    parser.add_argument("--i2", type=float, default=5e-6)
    parser.add_argument("--i0", type=float, default=5e-6)
    parser.add_argument("--c2", type=float, default=0.75e-12, help="effective differential C2 at 200 MHz")
    args = parser.parse_args()
    g = resonator_g(args.osr)
    for label, period in (("200 MHz", 5e-9), ("50 MHz", 20e-9)):
        rho = design_rho(period, args.tff)
        coefficients = solve(g, rho)
        scale = period / 5e-9
        values = size(coefficients, period, args.gm2, args.i1, args.i2, args.i0, args.c2 * scale)
        print(f"{label}: rho {rho:.4f} g {g:.5f} a1 {coefficients.a1:.4f} a0 {coefficients.a0:.4f} "
              f"C1 {values['c1'] * 1e12:.3f} pF R0 {values['r0'] / 1e3:.3f} kOhm "
              f"Gm3 {values['gm3'] * 1e6:.2f} uS A2 {values['a2_v'] * 1e3:.2f} mV")


if __name__ == "__main__":
    main()
