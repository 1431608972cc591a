"""The ideal continuous-time loop: exact state-space steps, ideal comparator and DAC."""

import numpy as np
from scipy.linalg import expm

SUBSTEPS = 8


def _discretise(matrix, inputs, step):
    """exp(A h) and the integral of exp(A t) B over one step, by the augmented exponential."""
    size = matrix.shape[0]
    augmented = np.zeros((size + inputs.shape[1], size + inputs.shape[1]))
    augmented[:size, :size] = matrix
    augmented[:size, size:] = inputs
    exponential = expm(augmented * step)
    return exponential[:size, :size], exponential[:size, size:]


def run(periods, signal, coefficients, substeps=SUBSTEPS):
    """Decisions (+-1) of the ideal loop over a number of clock periods.

    x1' = u - d - g x2, x2' = x1 - a1 d, q = x2 - a0 d in normalised time.
    Decision n is taken at t = n and drives the DAC on [n + rho, n + 1 + rho).
    signal(t) returns the input in full-scale units at an array of times.
    """
    a1, a0, g, rho = coefficients.a1, coefficients.a0, coefficients.g, coefficients.rho
    if not 0 < rho < 1:
        raise ValueError(f"rho {rho} outside (0, 1)")
    matrix = np.array([[0.0, -g], [1.0, 0.0]])
    inputs = np.array([[1.0, -1.0], [0.0, -a1]])
    early = _discretise(matrix, inputs, rho / substeps)
    late = _discretise(matrix, inputs, (1 - rho) / substeps)
    offsets_early = rho / substeps * (np.arange(substeps) + 0.5)
    offsets_late = rho + (1 - rho) / substeps * (np.arange(substeps) + 0.5)
    values_early = signal(np.arange(periods)[:, None] + offsets_early)
    values_late = signal(np.arange(periods)[:, None] + offsets_late)

    state = np.zeros(2)
    decisions = np.empty(periods)
    previous = -1.0
    for n in range(periods):
        decision = 1.0 if state[1] - a0 * previous >= 0 else -1.0
        decisions[n] = decision
        for (phi, gamma), values, dac in ((early, values_early[n], previous),
                                          (late, values_late[n], decision)):
            for value in values:
                state = phi @ state + gamma[:, 0] * value + gamma[:, 1] * dac
        previous = decision
    return decisions


def sine(amplitude, cycles, periods, phase=0.0):
    """Input function for a tone of the given cycles per record of periods."""
    frequency = cycles / periods
    return lambda t: amplitude * np.sin(2 * np.pi * frequency * t + phase)
