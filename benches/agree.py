"""Whole modulator at five DC inputs in one record: mean of 256 decisions against the input and against the model."""

import pathlib

import numpy as np

from pipsa import bench, characterise, ideal, loop, model, ngspice, sndr

INPUTS = (-0.6, -0.3, 0.0, 0.3, 0.6)
WINDOW = 256
# At tt, 50 MHz, windows from 8, 16 and 32 periods after each step gave means within one decision.
SETTLE = 16
# The inputs follow each other in one record, so the start-up runs once: each holds for its
# settling, its window and two periods to spare, 12% fewer periods than five records (runs/cpu.md).
SEGMENT = SETTLE + WINDOW + 2
SAVES = ["v(dout)", "v(rdy)", "v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)"]


def timing(signoff):
    """Period, the latest RDY, the times at which each input starts, and the record's end."""
    period = bench.period_of(signoff.range)
    ready_limit = 30 * period
    starts = [0.0] + [ready_limit + index * SEGMENT * period for index in range(1, len(INPUTS))]
    return period, ready_limit, starts, ready_limit + (len(INPUTS) * SEGMENT + 1) * period


def stepped_sources(starts, values, edge=100e-12):
    """INP and INN through 1 kOhm each, stepping to each value (full-scale units) at its start."""
    sources = []
    for side, sign in (("p", 1), ("n", -1)):
        levels = [bench.INPUT_CM + sign * value * bench.FULL_SCALE / 2 for value in values]
        points = [f"0 {levels[0]:.6f}"]
        for start, before, after in zip(starts[1:], levels, levels[1:]):
            points += [f"{start:.4e} {before:.6f}", f"{start + edge:.4e} {after:.6f}"]
        sources.append(f"vin{side} sin{side} 0 pwl({' '.join(points)})")
    return sources + ["rinp sinp inp 1k", "rinn sinn inn 1k"]


def first_edges(edges, starts):
    """Index of the first edge after each input's start, counted in edges; the first input's is 0."""
    return [0] + [int(np.searchsorted(edges, start, side="right")) for start in starts[1:]]


def simulate(signoff):
    period, ready_limit, starts, stop = timing(signoff)
    deck = bench.modulator_deck(signoff, pathlib.Path.cwd(), signoff.range, stop, stepped_sources(starts, INPUTS),
                                SAVES, title="agree, five DC inputs")
    # The transistor run has neither device noise nor clock jitter, so the model is built without them.
    characterise.beside(signoff, lambda: bench.run_all({"steps": deck}, signoff.folder, workers=1, stop=stop),
                        noise=False)


def staircase(levels):
    """The ideal loop's input: period n + 1's level over [n, n + 1), as the model integrates it."""
    levels = np.asarray(levels, dtype=float)
    return lambda t: levels[np.clip(np.floor(t).astype(int) + 1, 0, len(levels) - 1)]


def analyse(signoff):
    period, ready_limit, starts, stop = timing(signoff)
    coefficients = loop.solve(loop.resonator_g(32), loop.design_rho(period))
    parameters = model.load(signoff.folder / "parameters.json")
    wave = ngspice.read_wrdata(signoff.folder / "steps" / "wave.txt", SAVES)
    times = wave["scale"]
    _, edges = bench.edges_after_ready(wave, signoff, stop, ready_limit)
    firsts = first_edges(edges, starts)
    count = firsts[-1] + SETTLE + WINDOW
    if len(edges) < count + 1:
        raise sndr.MeasurementError("record too short")
    # the decision of edge n is read at edge n + 1
    bits = bench.sample_decisions(times, wave["v(dout)"], edges[1:count + 1], signoff.vddd)
    levels = np.empty(count)
    for index, first in enumerate(firsts):
        levels[first:] = INPUTS[index]
    reference = ideal.run(count, staircase(levels), coefficients)
    model_bits = model.run(parameters, count, signoff.folder / "model", levels=levels, settle=0)

    errors, model_errors = [], []
    for index, (value, first) in enumerate(zip(INPUTS, firsts)):
        window = slice(first + SETTLE, first + SETTLE + WINDOW)
        mean = sndr.bits_to_levels(bits[window]).mean()
        ideal_mean = reference[window].mean()
        model_mean = model_bits[window].mean()
        errors.append(abs(mean - value) * 100)
        model_errors.append(abs(model_mean - mean) * 100)
        print(f"mean_{index} = {mean:.4f}")
        print(f"ideal_mean_{index} = {ideal_mean:.4f}")
        print(f"model_mean_{index} = {model_mean:.4f}")
    inside = times >= edges[SETTLE]
    swing = max(bench.differential_peak(wave, "x1", inside), bench.differential_peak(wave, "x2", inside))
    print(f"tran_error_pct = {max(errors):.3f}")
    print(f"model_error_pct = {max(model_errors):.3f}")
    print(f"swing_peak_v = {swing:.4f}")


if __name__ == "__main__":
    bench.command("agree", simulate, analyse)
