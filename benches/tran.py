"""Whole modulator at -4 dBFS: four 2048-cycle records side by side, noise summed."""

import math
import pathlib

import numpy as np

from pipsa import bench, ideal, loop, ngspice, sndr

RECORD = 2048
SETTLE = 64
CYCLES = 11
PHASES = (0.0, 0.7, 1.9, 4.1)
AMPLITUDE = 10 ** (-4 / 20)
SAVES = ["v(dout)", "v(rdy)", "i(vdda)", "v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)"]
READY_LIMIT = 400e-9


def timing(signoff):
    period = bench.period_of(signoff.range)
    return CYCLES / (RECORD * period), READY_LIMIT + (SETTLE + RECORD + 1) * period


def simulate(signoff):
    frequency, stop = timing(signoff)
    decks = {}
    for index, phase in enumerate(PHASES):
        sources = bench.input_sources(amplitude=AMPLITUDE, frequency=frequency, phase=phase)
        decks[f"record{index}"] = bench.modulator_deck(signoff, pathlib.Path.cwd(), signoff.range, stop,
                                                       sources, SAVES, title=f"tran record {index}")
    bench.run_all(decks, signoff.folder, workers=len(decks), stop=stop)


def analyse(signoff):
    frequency, stop = timing(signoff)
    records, ideal_records, powers, x1_peak, x2_peak = [], [], [], [], []
    coefficients = loop.solve(loop.resonator_g(32), loop.design_rho(bench.period_of(signoff.range)))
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

    print(f"sndr_db = {sndr.sndr(records, 32):.2f}")
    print(f"sndr_ideal_db = {sndr.sndr(ideal_records, 32):.2f}")
    for index, record in enumerate(records):
        print(f"record{index}_sndr_db = {sndr.sndr([record], 32):.2f}")
    print(f"vdda_mw = {np.mean(powers) * 1e3:.4f}")
    print(f"x1_peak_v = {max(x1_peak):.4f}")
    print(f"x2_peak_v = {max(x2_peak):.4f}")
    np.save(signoff.folder / "bits.npy", np.array(records))


if __name__ == "__main__":
    bench.command("tran", simulate, analyse)
