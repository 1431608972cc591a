import dataclasses
import json

import numpy as np
import pytest

from pipsa import model, plots
from pipsa.sndr import MeasurementError

LENGTH = 4096
CYCLES = 11


def modulated(flip_rate, seed):
    """First-order delta-sigma bits of an in-band tone, with a fraction of them flipped at random."""
    phase = 2 * np.pi * CYCLES * np.arange(LENGTH) / LENGTH
    tone = 0.5 * np.sin(phase)
    bits = np.empty(LENGTH)
    state = 0.0
    for index, value in enumerate(tone):
        bits[index] = 1.0 if state >= 0 else -1.0
        state += value - bits[index]
    flips = np.random.default_rng(seed).random(LENGTH) < flip_rate
    bits[flips] *= -1
    return bits


CLEAN = [modulated(0.0, 1), modulated(0.0, 2)]
ONE_BAD = [modulated(0.0, 3), modulated(0.2, 4)]
BOTH_MEDIUM = [modulated(0.02, 5), modulated(0.02, 6)]


def write_model_folder(run, name, records):
    folder = run / "spec" / "model" / name
    folder.mkdir(parents=True)
    np.save(folder / "bits.npy", np.array(records))
    return folder


def pick(run):
    sndrs = {name: plots.record_sndrs(plots.load_bits(folder)) for name, folder in plots.model_folders(run).items()}
    return plots.worst_point(sndrs), sndrs


def test_synthetic_records_order():
    clean, one_bad, medium = (plots.record_sndrs(records) for records in (CLEAN, ONE_BAD, BOTH_MEDIUM))
    assert min(one_bad) < min(medium) < min(clean)
    # the folder of one bad tone has the higher mean, so only the lowest tone finds it
    assert np.mean(one_bad) > np.mean(medium)


@pytest.mark.parametrize("bad_name, other_name", [("tt_range_1", "ss_cold_range_0"),
                                                  ("ss_cold_range_0", "tt_range_1")])
def test_worst_is_lowest_record_in_both_orders(tmp_path, bad_name, other_name):
    write_model_folder(tmp_path, bad_name, ONE_BAD)
    write_model_folder(tmp_path, other_name, BOTH_MEDIUM)
    worst, sndrs = pick(tmp_path)
    assert worst == bad_name
    assert set(sndrs) == {bad_name, other_name}


def test_mismatch_samples_stay_out_of_the_corner_pick(tmp_path):
    write_model_folder(tmp_path, "tt_range_1", CLEAN)
    write_model_folder(tmp_path, "ff_hot_range_1", BOTH_MEDIUM)
    write_model_folder(tmp_path, "tt_range_1_sample_3", ONE_BAD)
    assert pick(tmp_path)[0] == "ff_hot_range_1"


def test_point_labels():
    assert plots.point_label("ss_cold_range_0") == "ss_cold, 50 MHz"
    assert plots.point_label("tt_range_1") == "tt, 200 MHz"
    assert plots.point_label("tt") == "tt"


def test_missing_bits_raise(tmp_path):
    with pytest.raises(MeasurementError):
        plots.load_bits(tmp_path)
    with pytest.raises(MeasurementError):
        plots.model_folders(tmp_path)


@pytest.mark.parametrize("records", [np.full((2, LENGTH), 0.5), np.ones(LENGTH), np.ones((2, 100))])
def test_garbled_bits_raise(tmp_path, records):
    np.save(tmp_path / "bits.npy", records)
    with pytest.raises(MeasurementError):
        plots.load_bits(tmp_path)


def test_missing_parameters_raise(tmp_path):
    with pytest.raises(MeasurementError):
        plots.load_parameters(tmp_path)


def test_garbled_parameters_raise(tmp_path):
    fields = dataclasses.asdict(model.ideal(1))
    del fields["c1"]
    (tmp_path / "parameters.json").write_text(json.dumps(fields))
    with pytest.raises(MeasurementError):
        plots.load_parameters(tmp_path)
    (tmp_path / "parameters.json").write_text("{\"period\": 5e-9,")
    with pytest.raises(MeasurementError):
        plots.load_parameters(tmp_path)


def test_parameters_round_trip(tmp_path):
    parameters = model.ideal(1)
    (tmp_path / "parameters.json").write_text(json.dumps(dataclasses.asdict(parameters)))
    assert plots.load_parameters(tmp_path) == parameters


def test_datasheet_without_parameters_draws_nothing(tmp_path):
    run = tmp_path / "run"
    write_model_folder(run, "tt_range_1", CLEAN)
    with pytest.raises(MeasurementError):
        plots.datasheet(run, tmp_path / "out")
    assert not (tmp_path / "out").exists()


def startup_folder(folder, lines):
    folder.mkdir()
    (folder / "run.sp").write_text("* run at tt\n.param vdd=1.8\n.param vddd=1.8\n")
    (folder / "wave.txt").write_text("\n".join(lines) + "\n")
    return folder


def good_lines(count=200):
    return [" ".join(f"{value:.6e}" for value in [index * 1e-9, 0, 1.8, -1e-5, 0, 0, 0, 0]) for index in range(count)]


def test_startup_record_is_read(tmp_path):
    wave, vddd = plots.read_startup(startup_folder(tmp_path / "good", good_lines()))
    assert vddd == 1.8
    assert wave["v(rdy)"][0] == 1.8
    assert wave["i(vprobe)"][-1] == -1e-5


@pytest.mark.parametrize("damage", ["columns", "text", "nan", "short", "time"])
def test_garbled_startup_record_raises(tmp_path, damage):
    lines = good_lines()
    if damage == "columns":
        lines[50] = lines[50].rsplit(" ", 1)[0]
    elif damage == "text":
        lines[50] = lines[50].replace("e", "x", 1)
    elif damage == "nan":
        lines[50] = lines[50].rsplit(" ", 1)[0] + " nan"
    elif damage == "short":
        lines = lines[:10]
    else:
        lines[50], lines[51] = lines[51], lines[50]
    with pytest.raises(MeasurementError):
        plots.read_startup(startup_folder(tmp_path / "bad", lines))


def test_missing_startup_record_raises(tmp_path):
    folder = startup_folder(tmp_path / "none", good_lines())
    (folder / "wave.txt").unlink()
    with pytest.raises(MeasurementError):
        plots.read_startup(folder)


def test_running_average_of_known_patterns():
    # three ones in four decisions average to +0.5 as -1/+1, not 0.75 as 0/1
    assert np.allclose(plots.running_average([1, 1, 1, 0] * 32), 0.5)
    assert len(plots.running_average([1, 1, 1, 0] * 32)) == 128 - 63
    step = plots.running_average([0] * 64 + [1] * 64)
    assert np.allclose(step, -1 + 2 * np.arange(65) / 64)
    assert np.allclose(plots.running_average([-1] * 64 + [1] * 64), step)


def test_running_average_refuses_short_or_garbled_input():
    with pytest.raises(MeasurementError):
        plots.running_average([1] * 63)
    with pytest.raises(MeasurementError):
        plots.running_average([1, 2] * 64)


def test_delay_spread_per_dac(tmp_path):
    parameters = model.ideal(1)
    parameters.delay_magnitudes = [1e-4, 1e-3, 1e-1]
    parameters.delays = {name: [2.9e-9] * 3 for name in model.DELAY_NAMES}
    parameters.delays["dac2_rise"] = [2.905e-9, 2.903e-9, 2.901e-9]
    parameters.delays["dac2_fall"] = [2.908e-9, 2.9e-9, 2.899e-9]
    magnitudes, tables = plots.delay_tables(parameters)
    spreads = plots.spreads_of(tables)
    assert list(spreads) == ["dac1", "dac2", "dac0"]
    assert spreads["dac2"] == pytest.approx(9.0)
    assert spreads["dac1"] == pytest.approx(0.0)
    plots.delay_input(magnitudes, tables, "tt, 200 MHz", "extracted core", tmp_path / "delay.png")
    assert (tmp_path / "delay.png").stat().st_size > 1000


@pytest.mark.parametrize("name, values", [("dac0_fall", [2.9e-9]), ("dac1_rise", [2.9e-9, float("nan")])])
def test_garbled_delay_table_raises(name, values):
    parameters = model.ideal(1)
    parameters.delays[name] = values
    with pytest.raises(MeasurementError):
        plots.delay_tables(parameters)


def test_missing_delay_table_raises():
    parameters = model.ideal(1)
    del parameters.delays["dac2_rise"]
    with pytest.raises(MeasurementError):
        plots.delay_tables(parameters)


def test_cell_sources_in_words(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench startup\n* pipsa_comparator, extracted by Magic\n"
                                          "* pipsa_retime, extracted by Magic\n* pipsa_dac_unit, extracted by Magic\n"
                                          "* pipsa_bias\n")
    sources = plots.cell_sources(tmp_path)
    assert plots.describe(sources) == "schematic, comparator, flip-flop and DAC unit extracted"
    assert plots.core_source(sources) == "extracted core"
    assert plots.describe({"pipsa_bias": False}) == "schematic"
    assert plots.describe({"pipsa_comparator": True}) == "extracted layout"
    with pytest.raises(MeasurementError):
        plots.core_source({"pipsa_bias": False})


def test_startup_traces_of_a_known_record():
    times = np.arange(0, 1.2e-6, 0.25e-9)
    enable = 10.05e-9
    wave = {"scale": times,
            "i(vprobe)": -20e-6 * (1 - np.exp(-np.maximum(times - enable, 0) / 20e-9)),
            "v(rdy)": np.where(times > 100e-9, 1.8, 0.0)}
    # DOUT high three periods in four, steady around each sampling edge
    index = np.round((times - 2.55e-9) / 5e-9).astype(int)
    wave["v(dout)"] = np.where(index % 4 != 3, 1.8, 0.0)
    traces = plots.startup_traces(wave, 1.8)
    assert np.allclose(traces["mean"], 0.5)
    assert traces["bias"][-1] == pytest.approx(1.0, abs=1e-3)
    assert traces["bias"][0] == pytest.approx(0.0)
    assert traces["ready"][-1] == 1.0
    # the first mean ends 64 decisions after the first edge past RDY, which is read one edge later
    first_edge = 2.55e-9 + 5e-9 * np.ceil((100e-9 - 2.55e-9) / 5e-9)
    assert traces["mean_time"][0] == pytest.approx((first_edge + 63 * 5e-9 - enable) * 1e9, abs=0.3)
