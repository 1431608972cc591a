"""Whole modulator at -4 dBFS: four 2048-cycle records side by side, noise summed."""

import dataclasses
import math
import pathlib

import numpy as np

from benches import frontend
from pipsa import bench, characterise, ideal, loop, model, ngspice, noise, sndr

RECORD = 2048
SETTLE = 64
# nine cycles a record put HD2 and HD3 in bins 18 and 27, inside the 32-bin band
CYCLES = 9
SEEDS = (101, 102, 103, 104)
PHASES = (0.0, 0.7, 1.9, 4.1)
AMPLITUDE = 10 ** (-4 / 20)
SAVES = ["v(dout)", "v(rdy)", "i(vdda)", "v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)"]
# RDY rises 133 ns after enable at every corner
READY_LIMIT = 200e-9
# The model's state when a transistor record starts is unknown, and a 2048-cycle record's SNDR
# moves by up to 2 dB with it, so the model runs each record from sixteen x1 start states. States
# 50 uV apart fell into two or three trajectories; 2 mV apart they spread (runs/model-tran.md).
START_STATES = tuple(2e-3 * (index - 8) for index in range(16))


def timing(signoff):
    period = bench.period_of(signoff.range)
    return CYCLES / (RECORD * period), READY_LIMIT + (SETTLE + RECORD + 1) * period


def noise_densities(signoff):
    """The front end's .noise at this corner: Gm1 stage at the input, DAC bias share at IREF.

    The stage's share is the input-referred density with DAC1 split (the units' own noise
    included). The DAC bias share is what DAC1 all one way adds; it is moved to the IREF pin as
    a current of the same relative size, so the circuit modulates it with the bit stream.
    """
    root = pathlib.Path.cwd()
    decks = {"noise16": frontend.noise_deck(signoff, root, 16), "noise8": frontend.noise_deck(signoff, root, 8)}
    bench.run_all(decks, signoff.folder, workers=2)
    return read_densities(signoff.folder)


def reference_current(folder):
    """IREF, A, as the .noise run with DAC1 all one way printed it in folder."""
    return float(ngspice.echoed((pathlib.Path(folder) / "noise16" / "run.log").read_text(), "iref_ua")) * 1e-6


def read_densities(folder):
    """The densities of noise_densities() from the .noise runs it left in folder."""
    folder = pathlib.Path(folder)
    frequencies, all_one_way = frontend.read_noise(folder / "noise16" / "noise.txt")
    split_frequencies, split = frontend.read_noise(folder / "noise8" / "noise.txt")
    if not np.array_equal(frequencies, split_frequencies):
        raise sndr.MeasurementError("the two .noise runs differ in frequency")
    iref = reference_current(folder)
    shared = np.sqrt(np.maximum(all_one_way ** 2 - split ** 2, 0.0))
    return frequencies, split, shared * iref / bench.FULL_SCALE


def noise_values(signoff, densities, seed, stop):
    """Seeded noise a period apart from time 0: each input resistor's source (V) and IREF's (A)."""
    frequencies, stage, iref = densities
    step = bench.period_of(signoff.range)
    count = int(math.ceil(stop / step)) + 2
    values = {}
    for stream, name in enumerate(("noisep", "noisen")):
        values[name] = noise.shaped(frequencies, stage / math.sqrt(2), step, count,
                                    np.random.default_rng([seed, stream]))
    values["noiseref"] = noise.shaped(frequencies, iref, step, count, np.random.default_rng([seed, 2]))
    return values


def noise_sources(signoff, densities, seed, stop):
    """Seeded PWL noise: one source in series with each 1 kOhm input resistor, one current at IREF."""
    step = bench.period_of(signoff.range)
    values = noise_values(signoff, densities, seed, stop)
    return [noise.pwl("noisep", "ninp", "inp", "v", 0.0, step, values["noisep"]),
            noise.pwl("noisen", "ninn", "inn", "v", 0.0, step, values["noisen"]),
            noise.pwl("noiseref", "0", "iref", "i", 0.0, step, values["noiseref"])]


def model_noise(values, step, instants, iref):
    """A record's noise at the model's sampling instants: v_noise at u, n_dac relative on I1.

    The source in series with INP subtracts from the input; IREF's adds to the reference current.
    n_dac is IREF's mean over the period that ends at each instant.
    """
    grid = step * np.arange(len(values["noisep"]))
    instants = np.asarray(instants, dtype=float)
    if instants[0] - step < 0 or instants[-1] > grid[-1]:
        raise sndr.MeasurementError("the model's instants reach outside the record's noise")
    v_noise = -(np.interp(instants, grid, values["noisep"]) - np.interp(instants, grid, values["noisen"]))
    # mean of the piecewise-linear current over each period: the trapezoid of its two ends and middle
    ends = np.interp(instants, grid, values["noiseref"]) + np.interp(instants - step, grid, values["noiseref"])
    middle = np.interp(instants - step / 2, grid, values["noiseref"])
    return v_noise, (ends / 2 + middle) / 2 / iref


def simulate(signoff):
    frequency, stop = timing(signoff)
    densities = noise_densities(signoff)
    decks = {}
    for index, phase in enumerate(PHASES):
        sources = bench.input_sources(amplitude=AMPLITUDE, frequency=frequency, phase=phase)
        sources = [line.replace("sinp inp 1k", "sinp ninp 1k").replace("sinn inn 1k", "sinn ninn 1k") for line in sources]
        sources += noise_sources(signoff, densities, SEEDS[index], stop)
        decks[f"record{index}"] = bench.modulator_deck(signoff, pathlib.Path.cwd(), signoff.range, stop,
                                                       sources, SAVES, title=f"tran record {index}")
    characterise.beside(signoff, lambda: bench.run_all(decks, signoff.folder, workers=len(decks), stop=stop),
                        densities=densities)


def analyse(signoff):
    frequency, stop = timing(signoff)
    records, ideal_records, model_records, powers, x1_peak, x2_peak = [], [], [], [], [], []
    coefficients = loop.solve(loop.resonator_g(32), loop.design_rho(bench.period_of(signoff.range)))
    parameters = model.load(signoff.folder / "parameters.json")
    # the bench's clock has no jitter
    parameters = dataclasses.replace(parameters, jitter_rms=0.0)
    densities = read_densities(signoff.folder)
    iref = reference_current(signoff.folder)
    period = bench.period_of(signoff.range)
    for index, phase in enumerate(PHASES):
        wave = ngspice.read_wrdata(signoff.folder / f"record{index}" / "wave.txt", SAVES)
        bits, edges = bench.decisions_after_ready(wave, signoff, stop, SETTLE, RECORD, READY_LIMIT)
        records.append(sndr.bits_to_levels(bits))
        start, end = edges[0], edges[-1]
        times = wave["scale"]
        powers.append(-bench.mean_current(times, wave["i(vdda)"], start, end) * signoff.vdd)
        inside = (times >= start) & (times <= end)
        x1_peak.append(bench.differential_peak(wave, "x1", inside))
        x2_peak.append(bench.differential_peak(wave, "x2", inside))
        record_phase = phase + 2 * math.pi * frequency * start
        ideal_records.append(ideal.run(RECORD, ideal.sine(AMPLITUDE, CYCLES, RECORD, record_phase), coefficients))
        # The model takes the record's own noise: its first kept instant is this record's first edge.
        instants = start + parameters.sampling_delay + period * (np.arange(SETTLE + RECORD) - SETTLE)
        noise_records = model_noise(noise_values(signoff, densities, SEEDS[index], stop), period, instants, iref)
        for state, x1_start in enumerate(START_STATES):
            model_records.append(model.run(parameters, RECORD, signoff.folder / f"model{index}_{state}",
                                           amplitude=AMPLITUDE, cycles=CYCLES, phase=record_phase, settle=SETTLE,
                                           noise_records=noise_records, x1_start=x1_start))

    # sndr_db counts noise and distortion, with the front end's noise injected from its .noise
    transistors = sndr.sndr(records, 32)
    print(f"sndr_db = {transistors:.2f}")
    hd3, floor = sndr.harmonic_dbc(records, CYCLES, 3, 32)
    print(f"hd3_dbc = {hd3:.2f}")
    print(f"hd3_floor_dbc = {floor:.2f}")
    print(f"sndr_ideal_db = {sndr.sndr(ideal_records, 32):.2f}")
    # model_sndr_db: the model built from this corner's block runs, noise and distortion counted,
    # signal and noise powers summed over the four records and sixteen start states
    model_figure = sndr.sndr(model_records, 32)
    print(f"model_sndr_db = {model_figure:.2f}")
    print(f"model_difference_db = {model_figure - transistors:.2f}")
    for index, record in enumerate(records):
        print(f"record{index}_sndr_db = {sndr.sndr([record], 32):.2f}")
    print(f"vdda_mw = {np.mean(powers) * 1e3:.4f}")
    print(f"x1_peak_v = {max(x1_peak):.4f}")
    print(f"x2_peak_v = {max(x2_peak):.4f}")
    np.save(signoff.folder / "bits.npy", np.array(records))


if __name__ == "__main__":
    bench.command("tran", simulate, analyse)
