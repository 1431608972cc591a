"""Datasheet plots."""

import argparse
import json
import pathlib
import re
import sys
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from benches import startup_post
from pipsa import bench, model, ngspice, sndr
from pipsa.sndr import MeasurementError

OSR = 32
FIGURE_SIZE = (6, 3.5)
DPI = 100
SNDR_LIMIT = 56.0
STARTUP_LIMIT = 0.5e-6
AVERAGE_WINDOW = 64
WINDOW_TOLERANCE = 0.06
WAVE_COLUMNS = ["v(dout)", "v(rdy)", "i(vprobe)"] + [f"v(xdut.t{bit})" for bit in range(4)]
SWEEP_DBFS = [float(level) for level in range(-40, 0, 4)] + [-2.0, 0.0]
SWEEP_PERIODS = 2**14
# 53 cycles a record is prime and puts HD2 and HD3 in bins 106 and 159, inside the 256-bin band
SWEEP_CYCLES = 53
CELL_NAMES = {"pipsa_comparator": "comparator", "pipsa_retime": "flip-flop", "pipsa_dac_unit": "DAC unit"}
FOLDER_NAME = re.compile(r"(?P<corner>.+?)(?:_range_(?P<range>[0-9.]+))?(?:_sample_(?P<sample>\d+))?")


# inputs

def point_label(folder_name):
    """A run folder's corner, range and sample in words, such as 'ss_cold, 50 MHz'."""
    match = FOLDER_NAME.fullmatch(folder_name)
    words = [match["corner"]]
    if match["range"] is not None:
        words.append("200 MHz" if float(match["range"]) == 1 else "50 MHz")
    if match["sample"] is not None:
        words.append(f"mismatch sample {match['sample']}")
    return ", ".join(words)


def cell_sources(folder):
    """Each simulated cell and whether it was extracted, from the cells file that signoff leaves in the folder."""
    path = pathlib.Path(folder) / "cells.spice"
    if not path.is_file():
        raise MeasurementError(f"missing {path}")
    cells = re.findall(r"(?m)^\* (pipsa_\w+)(, extracted by \w+)?$", path.read_text())
    if not cells:
        raise MeasurementError(f"{path} names no cell")
    return {name: bool(mark) for name, mark in cells}


def describe(sources):
    """Schematic or extracted layout in words, naming the extracted cells of a mixed netlist."""
    extracted = [CELL_NAMES.get(name, name.removeprefix("pipsa_")) for name, done in sources.items() if done]
    if len(extracted) == len(sources):
        return "extracted layout"
    if not extracted:
        return "schematic"
    listed = ", ".join(extracted[:-1]) + " and " + extracted[-1] if len(extracted) > 1 else extracted[0]
    return f"schematic, {listed} extracted"


def core_source(sources):
    """Extracted or schematic for the comparator, flip-flop and DAC unit, which set the delay tables."""
    core = [sources.get(name) for name in CELL_NAMES]
    if None in core:
        raise MeasurementError(f"the run simulated no {', '.join(name for name in CELL_NAMES if name not in sources)}")
    if all(core):
        return "extracted core"
    if not any(core):
        return "schematic core"
    return "core partly extracted"


def load_parameters(folder):
    path = pathlib.Path(folder) / "parameters.json"
    if not path.is_file():
        raise MeasurementError(f"missing {path}")
    try:
        return model.Parameters(**json.loads(path.read_text()))
    except (ValueError, TypeError) as error:
        raise MeasurementError(f"{path}: {error}") from error


def load_bits(folder):
    """The folder's decision records as -1/+1, one record a row."""
    path = pathlib.Path(folder) / "bits.npy"
    if not path.is_file():
        raise MeasurementError(f"missing {path}")
    try:
        records = np.load(path)
    except (ValueError, OSError) as error:
        raise MeasurementError(f"{path}: {error}") from error
    if records.ndim != 2 or records.shape[0] == 0 or records.shape[1] < 16 * OSR:
        raise MeasurementError(f"{path} holds an array of shape {records.shape}; (tones, samples) needed")
    return sndr.bits_to_levels(records)


def record_sndrs(records):
    return [sndr.sndr([record], OSR) for record in records]


def model_folders(run):
    """The model bench's folders of the run, one for each corner and range, by name."""
    root = pathlib.Path(run) / "spec" / "model"
    folders = {path.name: path for path in sorted(root.glob("*"))
               if path.is_dir() and FOLDER_NAME.fullmatch(path.name)["sample"] is None}
    if not folders:
        raise MeasurementError(f"no model run under {root}")
    return folders


def worst_point(sndrs):
    """The name whose lowest SNDR is lowest, from a map of names to per-record SNDRs."""
    if not sndrs:
        raise MeasurementError("no SNDR to compare")
    return min(sndrs, key=lambda name: min(sndrs[name]))


def read_startup(folder):
    """The startup bench's record and its VDDD; a missing or garbled file raises."""
    folder = pathlib.Path(folder)
    deck = folder / "run.sp"
    if not deck.is_file():
        raise MeasurementError(f"missing {deck}")
    supply = re.search(r"(?m)^\.param vddd=([0-9.eE+-]+)\s*$", deck.read_text())
    if not supply:
        raise MeasurementError(f"{deck} sets no vddd")
    try:
        wave = ngspice.read_wrdata(folder / "wave.txt", WAVE_COLUMNS)
    except (ngspice.SimulationError, ValueError) as error:
        raise MeasurementError(f"startup record: {error}") from error
    times = wave["scale"]
    for name, values in wave.items():
        sndr.check_pair(times, values, 100, f"startup record, {name}")
    if np.any(np.diff(times) <= 0):
        raise MeasurementError("startup record: time is not increasing")
    return wave, float(supply[1])


def running_average(decisions, window=AVERAGE_WINDOW):
    """Mean of every window consecutive decisions, as -1/+1, ending at each decision from the window-th on."""
    levels = sndr.bits_to_levels(decisions)
    if levels.ndim != 1 or len(levels) < window:
        raise MeasurementError(f"{levels.shape} decisions; at least {window} in a row needed")
    return np.convolve(levels, np.ones(window) / window, mode="valid")


# plots

def _figure():
    return plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)


def _save(figure, output):
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def _spectrum_axes(axes, powers, osr):
    bins = np.arange(len(powers)) / (2 * (len(powers) - 1))
    axes.semilogx(bins[1:], 10 * np.log10(powers[1:] + 1e-20), linewidth=0.6)
    axes.axvline(0.5 / osr, color="gray", linestyle="--", linewidth=0.8, label="band edge fs/64")
    axes.set_xlabel("frequency / fs")
    axes.set_ylabel("power per bin, dB (full-scale sine: -3 dB)")
    axes.grid(True, which="both", linewidth=0.3)


def spectrum(bits_file, output, osr=OSR, title="Whole modulator, transistors, tt, -4 dBFS"):
    records = np.load(bits_file)
    powers = np.mean([sndr.power_spectrum(record) for record in records], axis=0)
    figure, axes = _figure()
    _spectrum_axes(axes, powers, osr)
    axes.set_title(f"{title}, SNDR {sndr.sndr(list(records), osr):.1f} dB", fontsize=9)
    _save(figure, output)


def model_spectrum(records, sndrs, label, output):
    """The record of the lowest SNDR among the tones of one corner and range; label names them."""
    lowest = int(np.argmin(sndrs))
    figure, axes = _figure()
    _spectrum_axes(axes, sndr.power_spectrum(records[lowest]), OSR)
    axes.legend(fontsize=8, loc="lower right")
    axes.set_title(f"Model, {label}, -4 dBFS\n"
                   f"tone {lowest + 1} of {len(records)}, the lowest: SNDR {sndrs[lowest]:.1f} dB "
                   f"(noise and distortion to fs/64)", fontsize=9)
    _save(figure, output)


def amplitude_sweep(parameters, folder):
    """SNDR of one in-band tone at each level of SWEEP_DBFS."""
    values = []
    for level in SWEEP_DBFS:
        decisions = model.run(parameters, SWEEP_PERIODS, folder, amplitude=10 ** (level / 20), cycles=SWEEP_CYCLES)
        values.append(sndr.sndr([decisions], OSR, signal_bin=SWEEP_CYCLES))
    return values


def sndr_amplitude(corner, ideal, label, output):
    figure, axes = _figure()
    axes.plot(SWEEP_DBFS, corner, "o-", markersize=3, label=f"model, {label}")
    axes.plot(SWEEP_DBFS, ideal, "s--", markersize=3, label="ideal loop, 200 MHz")
    axes.axhline(SNDR_LIMIT, color="gray", linestyle=":", linewidth=0.8, label=f"specification's {SNDR_LIMIT:g} dB")
    axes.set_xlabel("input amplitude, dBFS")
    axes.set_ylabel("SNDR, dB")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    axes.set_title(f"Model, {label}, against the ideal loop; one tone at {SWEEP_CYCLES / SWEEP_PERIODS:.4f} fs,\n"
                   f"2^14 periods a point, SNDR counts noise and distortion to fs/64", fontsize=9)
    _save(figure, output)


def delay_tables(parameters):
    """Input magnitudes (V) and each DAC's rising and falling delays (ps) from the model's parameters."""
    magnitudes = np.asarray(parameters.delay_magnitudes, dtype=float)
    if magnitudes.ndim != 1 or len(magnitudes) < 2 or not np.all(magnitudes > 0):
        raise MeasurementError(f"delay magnitudes {parameters.delay_magnitudes!r} are not positive values")
    tables = {}
    for dac in ("dac1", "dac2", "dac0"):
        for edge in ("rise", "fall"):
            values = np.asarray(parameters.delays.get(f"{dac}_{edge}", []), dtype=float)
            if values.shape != magnitudes.shape or not np.all(np.isfinite(values)):
                raise MeasurementError(f"delay table {dac}_{edge} does not match the {len(magnitudes)} magnitudes")
            tables[dac, edge] = values * 1e12
    return magnitudes, tables


def spreads_of(tables):
    """Each DAC's largest minus smallest delay over input and direction, ps."""
    dacs = dict.fromkeys(dac for dac, _ in tables)
    return {dac: float(np.ptp(np.concatenate([tables[dac, "rise"], tables[dac, "fall"]]))) for dac in dacs}


def delay_input(magnitudes, tables, label, core, output):
    spreads = spreads_of(tables)
    figure, axes = _figure()
    for (dac, colour) in zip(spreads, ("C0", "C1", "C2")):
        name = dac.upper()
        axes.semilogx(magnitudes * 1e3, tables[dac, "rise"], "o-", color=colour, markersize=3, label=f"{name} rising")
        axes.semilogx(magnitudes * 1e3, tables[dac, "fall"], "v--", color=colour, markersize=3, label=f"{name} falling")
    axes.set_xlabel("comparator input, mV")
    axes.set_ylabel("DAC edge after CLK rise, ps")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    spread_text = ", ".join(f"{dac.upper()} {spread:.1f}" for dac, spread in spreads.items())
    axes.set_title(f"Model delay tables, {label}, {core} (comparator, flip-flop, DAC unit)\n"
                   f"spread over input and direction: {spread_text} ps", fontsize=9)
    _save(figure, output)


def startup_traces(wave, vddd):
    """Traces against time from enable (ns): bias probe over its final value, RDY over VDDD, DOUT's running mean."""
    times = wave["scale"]
    bias = -wave["i(vprobe)"]
    settled = bias[times >= 1.0e-6]
    if len(settled) == 0 or settled.mean() == 0:
        raise MeasurementError("the startup record holds no final bias current after 1 us")
    ready = bench.rise_after(times, wave["v(rdy)"], vddd / 2, startup_post.ENABLE_AT)
    edges = bench.rising_edges(1, times[-1] - startup_post.PERIOD)
    edges = edges[edges > ready]
    # the decision of edge n is read at edge n + 1
    decisions = bench.sample_decisions(times, wave["v(dout)"], edges[1:], vddd)
    since = (times - startup_post.ENABLE_AT) * 1e9
    return {"time": since, "bias": bias / settled.mean(), "ready": wave["v(rdy)"] / vddd,
            "mean_time": (edges[AVERAGE_WINDOW - 1:-1] - startup_post.ENABLE_AT) * 1e9,
            "mean": running_average(decisions)}


def startup_plot(traces, label, source, output):
    figure, axes = _figure()
    axes.plot(traces["time"], traces["bias"], linewidth=0.8, label="bias probe / final")
    axes.plot(traces["time"], traces["ready"], linewidth=0.8, label="RDY")
    axes.plot(traces["mean_time"], traces["mean"], linewidth=0.8, label=f"DOUT, {AVERAGE_WINDOW}-sample mean")
    axes.axhspan(startup_post.INPUT - WINDOW_TOLERANCE, startup_post.INPUT + WINDOW_TOLERANCE, color="gray",
                 alpha=0.3, linewidth=0, label="DC input, 6% FS band")
    axes.axvline(STARTUP_LIMIT * 1e9, color="red", linestyle="--", linewidth=0.8, label="0.5 us limit")
    axes.set_xlim(0, traces["time"][-1])
    axes.set_xlabel("time from enable, ns")
    axes.set_ylabel("normalised; DOUT as -1/+1")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    axes.set_title(f"Start-up, {label}, 200 MHz, DC input {startup_post.INPUT:g} FS\n(transistors: {source})",
                   fontsize=9)
    _save(figure, output)


def datasheet(run, output):
    """Every datasheet plot from one sign-off run folder; every input is read and checked before the first plot."""
    run = pathlib.Path(run)
    output = pathlib.Path(output)
    folders = model_folders(run)
    typical = "tt_range_1"
    if typical not in folders:
        raise MeasurementError(f"no model run at {typical} under {run}")
    records = {name: load_bits(folder) for name, folder in folders.items()}
    sndrs = {name: record_sndrs(values) for name, values in records.items()}
    worst = worst_point(sndrs)
    parameters = load_parameters(folders[typical])
    magnitudes, tables = delay_tables(parameters)
    core = core_source(cell_sources(folders[typical]))
    startup_folder = run / "spec" / "startup" / "tt"
    traces = startup_traces(*read_startup(startup_folder))
    startup_source = describe(cell_sources(startup_folder))
    with tempfile.TemporaryDirectory(prefix="pipsa-plots-") as folder:
        corner = amplitude_sweep(parameters, folder)
        ideal = amplitude_sweep(model.ideal(1), folder)

    output.mkdir(parents=True, exist_ok=True)
    model_spectrum(records[typical], sndrs[typical], point_label(typical), output / "spectrum_model_tt.png")
    model_spectrum(records[worst], sndrs[worst], f"{point_label(worst)}, worst of {len(sndrs)} corner and range runs",
                   output / "spectrum_model_worst.png")
    sndr_amplitude(corner, ideal, point_label(typical), output / "sndr_amplitude.png")
    delay_input(magnitudes, tables, point_label(typical), core, output / "delay_input.png")
    startup_plot(traces, "tt", startup_source, output / "startup.png")

    for name in sorted(sndrs):
        print(f"{name}: lowest SNDR {min(sndrs[name]):.2f} dB of {len(sndrs[name])} tones")
    print(f"worst: {worst}")
    for level, value, reference in zip(SWEEP_DBFS, corner, ideal):
        print(f"{level:6.1f} dBFS: model {value:.2f} dB, ideal loop {reference:.2f} dB")
    for dac, spread in spreads_of(tables).items():
        print(f"{dac} spread {spread:.2f} ps")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="kind", required=True)
    one = commands.add_parser("spectrum", help="a spectrum from a bits.npy file")
    one.add_argument("source")
    one.add_argument("output")
    every = commands.add_parser("datasheet", help="every datasheet plot from a sign-off run folder")
    every.add_argument("run")
    every.add_argument("output")
    args = parser.parse_args()
    if args.kind == "spectrum":
        spectrum(args.source, args.output)
        return
    try:
        datasheet(args.run, args.output)
    except (MeasurementError, ngspice.SimulationError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
