"""Whole modulator at five DC inputs: mean of 256 decisions against the input and against the model."""

import pathlib

import numpy as np

from pipsa import bench, characterise, ideal, loop, model, ngspice, sndr

INPUTS = (-0.6, -0.3, 0.0, 0.3, 0.6)
WINDOW = 256
SETTLE = 32
SAVES = ["v(dout)", "v(rdy)", "v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)"]


def timing(signoff):
    period = bench.period_of(signoff.range)
    ready_limit = 30 * period
    return period, ready_limit, ready_limit + (SETTLE + WINDOW + 1) * period


def simulate(signoff):
    period, ready_limit, stop = timing(signoff)
    decks = {f"dc{index}": bench.modulator_deck(signoff, pathlib.Path.cwd(), signoff.range, stop,
                                                bench.input_sources(dc=value), SAVES, title=f"agree input {value}")
             for index, value in enumerate(INPUTS)}
    # The transistor runs have neither device noise nor clock jitter, so the model is built without them.
    characterise.beside(signoff, lambda: bench.run_all(decks, signoff.folder, workers=len(decks), stop=stop),
                        noise=False)


def analyse(signoff):
    period, ready_limit, stop = timing(signoff)
    coefficients = loop.solve(loop.resonator_g(32), loop.design_rho(period))
    parameters = model.load(signoff.folder / "parameters.json")
    errors, model_errors, swings = [], [], []
    for index, value in enumerate(INPUTS):
        wave = ngspice.read_wrdata(signoff.folder / f"dc{index}" / "wave.txt", SAVES)
        bits, edges = bench.decisions_after_ready(wave, signoff, stop, SETTLE, WINDOW, ready_limit)
        mean = sndr.bits_to_levels(bits).mean()
        reference = ideal.run(SETTLE + WINDOW, lambda t: np.full(np.shape(t), value), coefficients)[SETTLE:].mean()
        errors.append(abs(mean - value) * 100)
        model_mean = model.run(parameters, WINDOW, signoff.folder / f"model{index}", dc=value, settle=SETTLE).mean()
        model_errors.append(abs(model_mean - mean) * 100)
        inside = wave["scale"] >= edges[0]
        swings.append(max(bench.differential_peak(wave, "x1", inside), bench.differential_peak(wave, "x2", inside)))
        print(f"mean_{index} = {mean:.4f}")
        print(f"ideal_mean_{index} = {reference:.4f}")
        print(f"model_mean_{index} = {model_mean:.4f}")
    print(f"tran_error_pct = {max(errors):.3f}")
    print(f"model_error_pct = {max(model_errors):.3f}")
    print(f"swing_peak_v = {max(swings):.4f}")


if __name__ == "__main__":
    bench.command("agree", simulate, analyse)
