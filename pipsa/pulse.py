"""The loop's sampled pulse response: its linear model from the elements, and the elements' fit."""

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.linalg import expm
from scipy.optimize import least_squares

from pipsa.sndr import MeasurementError

SIGNALS = ("q", "x1", "x2")
DACS = ("dac1", "dac2", "dac0")
FITTED = ("c1", "c2", "gm2", "gm3", "g1", "g2", "r0", "q_gain")
# A fit that misses the measured response by more than this is refused, not used.
FIT_LIMIT_PCT = 10.0
MINIMUM_RESPONSE = 12
EXCESS_SCALE = 100e-12


@dataclass
class Elements:
    """Loop elements in the model's convention: differential currents, effective differential C."""
    c1: float
    c2: float
    gm2: float
    gm3: float
    g1: float
    g2: float
    i1: float
    i2: float
    i0: float
    r0: float
    # q's share of x2: R0 against DAC0's output resistance and the comparator's input at q
    q_gain: float = 1.0
    # DAC1's and DAC2's switch nodes, which take their share of x1 and x2 at each edge; measured, not fitted
    switch_c1: float = 0.0
    switch_c2: float = 0.0


@dataclass
class Timing:
    """Sampling instant and DAC edges, each from the CLK pin's rising edge of its period."""
    period: float
    sampling: float
    edges: dict

    def edge(self, dac, rising):
        return self.edges[f"{dac}_{'rise' if rising else 'fall'}"]


def _check_decisions(decisions):
    decisions = np.asarray(decisions)
    if decisions.ndim != 1 or len(decisions) == 0 or not np.all(np.isin(decisions, (-1, 1))):
        raise MeasurementError("decisions must be a non-empty sequence of +1 and -1")
    return decisions.astype(int)


def _check_timing(timing):
    for dac in DACS:
        for rising in (True, False):
            key = f"{dac}_{'rise' if rising else 'fall'}"
            if key not in timing.edges:
                raise MeasurementError(f"no {key} edge")
            if not timing.sampling < timing.edges[key] < timing.sampling + timing.period:
                raise MeasurementError(f"{key} edge at {timing.edges[key]:.4g} s lies outside the period "
                                       f"after the sampling instant")


def sampled(elements, timing, decisions, previous=-1):
    """q, x1 and x2 at each sampling instant, from a zero state at the first CLK edge.

    Decision n is taken at n periods plus the sampling delay; each DAC takes it at its own
    edge of period n, rising or falling, and holds it until its next edge.
    """
    decisions = _check_decisions(decisions)
    _check_timing(timing)
    e = elements
    matrix = np.array([[-e.g1 / e.c1, -e.gm3 / e.c1], [e.gm2 / e.c2, -e.g2 / e.c2]])
    inputs = np.array([[-e.i1 / e.c1, 0.0, 0.0], [0.0, -e.i2 / e.c2, -e.i0 / e.c2]])
    augmented = np.zeros((5, 5))
    augmented[:2, :2] = matrix
    augmented[:2, 2:] = inputs
    steps = {}

    def advance(state, levels, span):
        key = round(span * 1e16)
        if key not in steps:
            exponential = expm(augmented * span)
            steps[key] = (exponential[:2, :2], exponential[:2, 2:])
        transition, forcing = steps[key]
        return transition @ state + forcing @ levels

    events = []
    last = previous
    for n, decision in enumerate(decisions):
        start = n * timing.period
        events.append((start + timing.sampling, -1, n))
        if decision != last:
            for index, dac in enumerate(DACS):
                events.append((start + timing.edge(dac, decision > 0), index, decision))
        last = decision
    events.sort(key=lambda event: event[0])

    state = np.zeros(2)
    levels = np.full(3, float(previous))
    now = 0.0
    result = {name: np.empty(len(decisions)) for name in SIGNALS}
    for moment, kind, value in events:
        if moment > now:
            state = advance(state, levels, moment - now)
            now = moment
        if kind < 0:
            result["x1"][value] = state[0]
            result["x2"][value] = state[1]
            result["q"][value] = e.q_gain * state[1] - e.r0 * e.i0 * levels[2]
        else:
            # every edge event changes its DAC's level
            if kind == 0:
                state = state * np.array([1.0 - e.switch_c1 / e.c1, 1.0])
            elif kind == 1:
                state = state * np.array([1.0, 1.0 - e.switch_c2 / e.c2])
            levels[kind] = value
    return result


def difference(elements, timing, baseline, changed):
    """Sampled response of the changed decisions less that of the baseline."""
    first = sampled(elements, timing, baseline)
    second = sampled(elements, timing, changed)
    return {name: second[name] - first[name] for name in SIGNALS}


def check_record(measured, baseline, changed):
    """The measured difference: q, x1, x2 one a decision, finite, and long enough after the change."""
    baseline = _check_decisions(baseline)
    changed = _check_decisions(changed)
    if baseline.shape != changed.shape:
        raise MeasurementError("baseline and changed decisions differ in length")
    changes = np.flatnonzero(baseline != changed)
    if len(changes) == 0:
        raise MeasurementError("the changed decisions equal the baseline")
    record = {}
    for name in SIGNALS:
        if name not in measured:
            raise MeasurementError(f"no {name} in the measured response")
        values = np.asarray(measured[name], dtype=float)
        if values.shape != baseline.shape:
            raise MeasurementError(f"{name} holds {values.size} samples for {baseline.size} decisions")
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"{name} holds values that are not finite")
        record[name] = values
    if len(baseline) - changes[0] < MINIMUM_RESPONSE:
        raise MeasurementError(f"only {len(baseline) - changes[0]} samples after the change, "
                               f"at least {MINIMUM_RESPONSE} needed")
    return record, int(changes[0])


def error_pct(model, measured, start=0):
    """Largest |model - measured| of q, x1 and x2 from start on, each in percent of its own peak."""
    worst = 0.0
    for name in SIGNALS:
        if name not in model or name not in measured:
            raise MeasurementError(f"no {name} to compare")
        reference = np.asarray(measured[name], dtype=float)[start:]
        values = np.asarray(model[name], dtype=float)[start:]
        if reference.shape != values.shape or reference.size == 0:
            raise MeasurementError(f"{name}: {values.size} model samples against {reference.size} measured")
        if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(values))):
            raise MeasurementError(f"{name} holds values that are not finite")
        peak = np.max(np.abs(reference))
        if peak <= 0:
            raise MeasurementError(f"the measured {name} response is zero")
        worst = max(worst, float(np.max(np.abs(values - reference)) / peak * 100))
    return worst


def shifted(timing, excess):
    """The timing with every DAC edge later by excess."""
    return replace(timing, edges={key: value + excess for key, value in timing.edges.items()})


def fit(measured, baseline, changed, timing, guess):
    """Elements whose sampled response to the changed decisions, less the baseline's, fits the measured.

    The pulse response fixes the currents' ratios to C1, C2 and R0 only: I1/C1, (I2 + I0)/C2 and
    R0 I0. The guess's DC currents i1, i2 and i0 are kept, and split these products. q's gain
    from x2 and one common excess delay of the DAC edges beyond the timing given are fitted too.
    Returns the elements, the excess delay and the fit's error in percent of each response's peak.
    """
    record, change = check_record(measured, baseline, changed)
    start = max(change - 1, 0)
    scales = np.array([guess.c1, guess.c2, guess.gm2, guess.gm3,
                       guess.c1 / timing.period, guess.c2 / timing.period, guess.r0, 1.0])
    leak = 1e-3

    def elements_of(vector):
        c1, c2, gm2, gm3, g1, g2, r0, q_gain = vector * scales * np.array([1, 1, 1, 1, leak, leak, 1, 1])
        return replace(guess, c1=c1, c2=c2, gm2=gm2, gm3=gm3, g1=g1, g2=g2, r0=r0, q_gain=q_gain)

    peaks = {name: np.max(np.abs(record[name][start:])) for name in SIGNALS}
    if min(peaks.values()) <= 0:
        raise MeasurementError("a measured response is zero")

    def residual(vector):
        model = difference(elements_of(vector[:-1]), shifted(timing, vector[-1] * EXCESS_SCALE), baseline, changed)
        return np.concatenate([(model[name][start:] - record[name][start:]) / peaks[name] for name in SIGNALS])

    initial = np.array([1.0, 1.0, 1.0, 1.0, 0.0, 0.0, 1.0, 1.0, 0.0])
    # the excess delay stays within a fifth of a period, so that a record a period off is refused
    limit = 0.2 * timing.period / EXCESS_SCALE
    bounds = (np.r_[np.full(8, -np.inf), -limit], np.r_[np.full(8, np.inf), limit])
    solution = least_squares(residual, initial, bounds=bounds, method="trf", x_scale=1.0)
    if not solution.success or not np.all(np.isfinite(solution.x)):
        raise MeasurementError(f"the pulse-response fit did not converge: {solution.message}")
    elements = elements_of(solution.x[:-1])
    excess = float(solution.x[-1] * EXCESS_SCALE)
    if min(elements.c1, elements.c2) <= 0:
        raise MeasurementError("the fit gives a capacitance that is not positive")
    try:
        error = error_pct(difference(elements, shifted(timing, excess), baseline, changed), record, start)
    except MeasurementError as problem:
        raise MeasurementError(f"the fitted excess delay of {excess * 1e12:.0f} ps is out of range: {problem}")
    if not math.isfinite(error) or error > FIT_LIMIT_PCT:
        raise MeasurementError(f"the fitted elements miss the measured response by {error:.1f}% of its peak")
    return elements, excess, error
