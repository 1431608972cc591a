import dataclasses
import math
import json
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from pipsa import ideal, loop, model, sndr
from pipsa.ngspice import SimulationError
from pipsa.sndr import MeasurementError

PERIODS = 2**14
CYCLES = 61
AMPLITUDE = 10 ** (-4 / 20)
SETTLE = 64
OSR = 32


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("model")


@pytest.fixture(scope="module")
def nominal():
    return model.ideal(1)


def model_sndr(parameters, folder, periods=PERIODS, cycles=CYCLES):
    decisions = model.run(parameters, periods, folder, amplitude=AMPLITUDE, cycles=cycles, settle=SETTLE)
    return sndr.sndr([decisions], OSR), decisions


def ideal_decisions(coefficients, periods=PERIODS, cycles=CYCLES):
    """The ideal loop on the model's stimulus: the same settling periods, the tone's phase at the first kept decision."""
    tone = ideal.sine(AMPLITUDE, cycles, periods)
    return ideal.run(periods + SETTLE, lambda t: tone(t - SETTLE), coefficients)[SETTLE:]


def realised(parameters):
    """The normalised coefficients that the model's elements realise, at the solved rho."""
    values = model.circuit(parameters).coefficients()
    return loop.Coefficients(a1=values["a1"], a0=values["a0"], g=values["g"],
                             rho=loop.design_rho(parameters.period), gain=1.0, residual=0.0)


# ideal loop

def test_ideal_parameters_realise_the_solved_loop(nominal):
    solved = loop.solve(loop.resonator_g(32), loop.design_rho(5e-9))
    coefficients = realised(nominal)
    # C1 is the netlist's nominal value, 1.4% under the solved one
    assert coefficients.a1 == pytest.approx(solved.a1, rel=0.02)
    assert coefficients.a0 == pytest.approx(solved.a0, rel=0.02)
    assert coefficients.g == pytest.approx(solved.g, rel=0.02)
    assert nominal.i1 / (nominal.gm1_current[-1] / nominal.gm1_input[-1]) == pytest.approx(0.4)
    assert model.ideal(0).c2 == pytest.approx(4 * nominal.c2)
    assert model.ideal(0).period == pytest.approx(4 * nominal.period)


def test_ideal_model_matches_the_ideal_loop(nominal, folder):
    measured, decisions = model_sndr(nominal, folder)
    expected = ideal_decisions(realised(nominal))
    assert measured == pytest.approx(sndr.sndr([expected], OSR), abs=0.5)
    assert measured > 56


def test_plain_double_integration(nominal, folder):
    rho = loop.design_rho(nominal.period)
    solved = loop.solve(0.0, rho)
    sized = loop.size(solved, nominal.period, nominal.gm2, nominal.i1, nominal.i2, nominal.i0, nominal.c2)
    parameters = dataclasses.replace(nominal, gm3=0.0, c1=sized["c1"], r0=sized["r0"])
    measured, decisions = model_sndr(parameters, folder)
    expected = ideal_decisions(solved)
    assert np.mean(decisions == expected) > 0.9
    assert measured == pytest.approx(sndr.sndr([expected], OSR), abs=0.5)


# element and timing faults

FAULT_PERIODS = 2**13
FAULT_CYCLES = 31


@pytest.fixture(scope="module")
def fault_baseline(nominal, folder):
    return model_sndr(nominal, folder, FAULT_PERIODS, FAULT_CYCLES)[0]


@pytest.mark.parametrize("name, factor", [(name, factor) for name in ("i1", "i2", "i0", "c1", "c2")
                                          for factor in (2.0, 0.5)] + [("gm2", 2.0), ("r0", 0.5)])
def test_factor_of_two_in_an_element_moves_the_sndr(nominal, folder, fault_baseline, name, factor):
    parameters = dataclasses.replace(nominal, **{name: factor * getattr(nominal, name)})
    measured = model_sndr(parameters, folder, FAULT_PERIODS, FAULT_CYCLES)[0]
    assert abs(measured - fault_baseline) > 3


def test_dac_edges_half_a_period_late_move_the_sndr(nominal, folder, fault_baseline):
    late = {name: [delay + nominal.period / 2 for delay in delays] for name, delays in nominal.delays.items()}
    measured = model_sndr(dataclasses.replace(nominal, delays=late), folder, FAULT_PERIODS, FAULT_CYCLES)[0]
    assert abs(measured - fault_baseline) > 3


def test_dac1_rise_fall_difference_gives_hd2(nominal, folder):
    delays = dict(nominal.delays)
    delays["dac1_rise"] = [delay + 21e-12 for delay in delays["dac1_rise"]]
    decisions = model.run(dataclasses.replace(nominal, delays=delays), PERIODS, folder,
                          amplitude=AMPLITUDE, cycles=CYCLES, settle=SETTLE)
    level, floor = sndr.harmonic_dbc([decisions], CYCLES, 2, OSR)
    # 21 ps of skew on the whole feedback gives -60 dBc on the ideal loop; DAC1 carries nearly all of it
    assert level == pytest.approx(-60, abs=3)
    assert floor < level - 10


@pytest.mark.parametrize("jitter", [30e-12, 100e-12])
def test_clock_jitter_follows_equation_9(nominal, folder, jitter):
    decisions = model.run(dataclasses.replace(nominal, jitter_rms=jitter, seed=7), PERIODS, folder,
                          amplitude=AMPLITUDE, cycles=CYCLES, settle=SETTLE)
    measured = sndr.sndr([decisions], OSR)
    # Equation (9) holds for a full-scale tone with a transition in half the periods; we scale it
    # to the tone's amplitude and the record's transition density.
    transitions = np.mean(decisions[1:] != decisions[:-1])
    expected = (10 * math.log10(OSR * nominal.period ** 2 / (4 * jitter ** 2))
                + 20 * math.log10(AMPLITUDE) - 10 * math.log10(2 * transitions))
    assert measured == pytest.approx(expected, abs=3)


def test_input_noise_sets_its_snr(nominal, folder):
    # white noise 50 dB under the tone from DC to f_B
    band = 1 / (2 * OSR * nominal.period)
    density = AMPLITUDE * model.FULL_SCALE / math.sqrt(2) / 10 ** (50 / 20) / math.sqrt(band)
    parameters = dataclasses.replace(nominal, noise_frequencies=[1e3, 1e9], input_noise=[density, density],
                                     dac_noise=[0.0, 0.0], seed=3)
    measured = model_sndr(parameters, folder)[0]
    quantisation = sndr.sndr([ideal_decisions(realised(nominal))], OSR)
    expected = -10 * math.log10(10 ** -5 + 10 ** (-quantisation / 10))
    assert measured == pytest.approx(expected, abs=1.5)


# forced decisions

def pulse_response(parameters, folder, count=24, at=8):
    """Sampled q, normalised to A2, per unit of one decision's change, from the sample of that decision on."""
    base = np.where(np.arange(at + count) % 2 == 0, 1.0, -1.0)
    flipped = base.copy()
    flipped[at] = -base[at]
    difference = model.forced(parameters, flipped, folder)["q"] - model.forced(parameters, base, folder)["q"]
    a2 = model.circuit(parameters).coefficients()["a2_v"]
    return difference[at:] / (flipped[at] - base[at]) / a2


def expected_pulse_response(parameters, count=24):
    coefficients = realised(parameters)
    double, single, direct = loop.pulse_basis(coefficients.g, coefficients.rho, count)
    return -(double + coefficients.a1 * single + coefficients.a0 * direct)


@pytest.mark.parametrize("range_", [1, 0])
def test_forced_pulse_response(folder, range_):
    parameters = model.ideal(range_)
    measured = pulse_response(parameters, folder)
    expected = expected_pulse_response(parameters)
    assert measured[0] == pytest.approx(0.0, abs=1e-9)
    assert np.max(np.abs(measured - expected)) < 1e-4 * np.max(np.abs(expected))
    # a period's shift or a swapped sign is far outside that
    assert np.max(np.abs(measured[1:] - expected[:-1])) > 0.1
    assert np.max(np.abs(measured + expected)) > 0.1


def test_forced_pulse_response_sees_i2(nominal, folder):
    measured = pulse_response(dataclasses.replace(nominal, i2=2 * nominal.i2), folder)
    assert np.max(np.abs(measured - expected_pulse_response(nominal))) > 0.1


def test_q_gain_scales_x2_at_q(nominal, folder):
    base = np.where(np.arange(32) % 2 == 0, 1.0, -1.0)
    full = model.forced(nominal, base, folder)
    divided = model.forced(dataclasses.replace(nominal, q_gain=0.9), base, folder)
    direct = nominal.r0 * nominal.i0 * np.roll(base, 1)
    # q is sampled before the decision's own DAC0 edge, so the previous decision sets the direct part
    assert np.allclose(full["q"][1:], full["x2"][1:] - direct[1:], atol=1e-9)
    assert np.allclose(divided["q"][1:], 0.9 * divided["x2"][1:] - direct[1:], atol=1e-9)


def test_switch_capacitance_takes_its_share_of_x1_at_a_dac1_edge(nominal, folder):
    # no resonator, so x1 follows DAC1 alone; six decisions of -1 (the model's first level), then six of 1
    plain = dataclasses.replace(nominal, gm3=0.0)
    decisions = np.array([-1.0] * 6 + [1.0] * 6)
    share = 0.01
    before = model.forced(plain, decisions, folder)["x1"]
    after = model.forced(dataclasses.replace(plain, switch_c1=share * plain.c1), decisions, folder)["x1"]
    rho = plain.delays["dac1_rise"][0] / plain.period
    at_edge = before[6] + plain.i1 * rho * plain.period / plain.c1
    assert np.allclose(after[:7], before[:7], atol=1e-12)
    assert np.allclose(after[7:] - before[7:], -share * at_edge, rtol=0.02)


def test_switch_capacitance_takes_its_share_of_x2_at_a_dac2_edge(nominal, folder):
    decisions = np.array([-1.0] * 6 + [1.0] * 6)
    before = model.forced(nominal, decisions, folder)
    after = model.forced(dataclasses.replace(nominal, switch_c2=0.01 * nominal.c2), decisions, folder)
    assert np.allclose(after["x2"][:7], before["x2"][:7], atol=1e-12)
    step = after["x2"][7] - before["x2"][7]
    # the share of x2 near the edge, opposite in sign to x2 there
    assert np.sign(step) == -np.sign(before["x2"][6])
    assert 0.5 * 0.01 * abs(before["x2"][6]) < abs(step) < 2 * 0.01 * max(abs(before["x2"][6]), abs(before["x2"][7]))


def test_x1_start_state_moves_x1(nominal, folder):
    plain = dataclasses.replace(nominal, gm3=0.0)
    decisions = np.array([-1.0, 1.0] * 4)
    zero = model.forced(plain, decisions, folder)["x1"]
    moved = model.forced(plain, decisions, folder, x1_start=0.01)["x1"]
    assert np.allclose(moved - zero, 0.01, rtol=1e-6)


def test_forced_refuses_other_decisions(nominal, folder):
    with pytest.raises(MeasurementError):
        model.forced(nominal, [1, 0, -1], folder)


# bad parameter files, each in a fresh folder so that no earlier file stands in

def edited_writer(edit):
    original = model.write

    def write(parameters, path):
        original(parameters, path)
        text = path.read_text()
        path.write_text(edit(text))
    return write


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("\nc1 ", "\nc1 four"),
    lambda text: text.replace("\nr0 ", "\nunknown_resistor "),
    lambda text: "\n".join(line for line in text.split("\n") if not line.startswith("gm2 ")),
    lambda text: text + "c3 1e-12\n",
    lambda text: text.replace("gm1_current 2", "gm1_current 3"),
], ids=["garbled", "renamed", "missing", "unknown", "short list"])
def test_bad_parameter_file_raises(nominal, tmp_path, monkeypatch, edit):
    monkeypatch.setattr(model, "write", edited_writer(edit))
    with pytest.raises(SimulationError):
        model.run(nominal, 64, tmp_path, dc=0.1, settle=0)


def test_missing_parameter_file_raises(nominal, tmp_path, monkeypatch):
    monkeypatch.setattr(model, "write", lambda parameters, path: None)
    with pytest.raises(SimulationError):
        model.run(nominal, 64, tmp_path, dc=0.1, settle=0)


def test_unknown_delay_table_raises(nominal, tmp_path):
    delays = dict(nominal.delays, dac3_rise=nominal.delays["dac1_rise"])
    with pytest.raises(MeasurementError):
        model.run(dataclasses.replace(nominal, delays=delays), 64, tmp_path, dc=0.1, settle=0)


def test_bad_value_raises_before_the_model(nominal, tmp_path):
    with pytest.raises(MeasurementError):
        model.run(dataclasses.replace(nominal, c1=float("nan")), 64, tmp_path, dc=0.1, settle=0)


def test_dc_input_sets_the_mean(nominal, folder):
    decisions = model.run(nominal, 4096, folder, dc=0.3)
    assert np.mean(decisions) == pytest.approx(0.3, abs=0.01)
    assert np.mean(model.run(nominal, 4096, folder, dc=-0.3)) == pytest.approx(-0.3, abs=0.01)


def test_levels_held_at_one_value_give_the_dc_decisions(nominal, folder):
    dc = model.run(nominal, 512, folder, dc=0.3, settle=0)
    held = model.run(nominal, 512, folder, levels=np.full(512, 0.3), settle=0)
    assert np.array_equal(held, dc)


def test_levels_step_the_mean_in_both_orders(nominal, folder):
    for first, second in ((-0.5, 0.4), (0.4, -0.5)):
        decisions = model.run(nominal, 2048, folder, levels=np.repeat([first, second], 1024), settle=0)
        assert np.mean(decisions[64:1024]) == pytest.approx(first, abs=0.01)
        assert np.mean(decisions[1088:]) == pytest.approx(second, abs=0.01)


@pytest.mark.parametrize("levels", [np.zeros(63), np.zeros(65), np.array([0.1] * 63 + [float("nan")])],
                         ids=["short", "long", "not finite"])
def test_bad_levels_raise(nominal, tmp_path, levels):
    with pytest.raises(MeasurementError):
        model.run(nominal, 64, tmp_path, levels=levels, settle=0)


def test_a_short_levels_file_stops_the_model(nominal, tmp_path, monkeypatch):
    saved = np.savetxt
    monkeypatch.setattr(np, "savetxt", lambda path, values, **options: saved(path, values[:10], **options))
    with pytest.raises(SimulationError):
        model.run(nominal, 64, tmp_path, levels=np.zeros(64), settle=0)


def test_one_input_only(nominal, tmp_path):
    with pytest.raises(MeasurementError):
        model.run(nominal, 64, tmp_path, dc=0.1, levels=np.zeros(64), settle=0)


def test_forced_refuses_a_start_state_that_is_not_finite(nominal, folder):
    with pytest.raises(MeasurementError):
        model.forced(nominal, [1, -1], folder, x1_start=float("inf"))


def test_load_round_trip_and_bad_files(nominal, tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(dataclasses.asdict(nominal)))
    assert model.load(path) == nominal
    with pytest.raises(MeasurementError):
        model.load(tmp_path / "missing.json")
    path.write_text("{\"period\": 5e-9")
    with pytest.raises(MeasurementError):
        model.load(path)
    path.write_text(json.dumps({"period": 5e-9}))
    with pytest.raises(MeasurementError):
        model.load(path)


# simulators

def test_verilator_executable_is_built_once_for_concurrent_callers(nominal, tmp_path, monkeypatch):
    monkeypatch.setattr(model, "BUILD_FOLDER", tmp_path / "build")
    builds = []
    original = model.subprocess.run

    def counted(command, **options):
        if "--binary" in command:
            builds.append(command)
        return original(command, **options)
    monkeypatch.setattr(model.subprocess, "run", counted)
    with ThreadPoolExecutor(max_workers=3) as pool:
        records = list(pool.map(lambda index: model.run(nominal, 256, tmp_path / f"run{index}", dc=0.2), range(3)))
    later = model.run(nominal, 256, tmp_path / "later", dc=0.2)
    assert len(builds) == 1
    assert all(np.array_equal(record, later) for record in records)
    assert [path.name for path in (tmp_path / "build").iterdir() if path.is_dir()] == [model.build().parent.name]


def garbled_sources(tmp_path):
    sources = []
    for source in model.SOURCES:
        sources.append(tmp_path / source.name)
        sources[-1].write_text(source.read_text())
    sources[0].write_text(sources[0].read_text().replace("endmodule", "endmodul"))
    return sources


@pytest.mark.parametrize("case", ["garbled source", "missing source", "missing tool"])
def test_failed_build_raises(nominal, tmp_path, monkeypatch, case):
    monkeypatch.setattr(model, "BUILD_FOLDER", tmp_path / "build")
    if case == "garbled source":
        monkeypatch.setattr(model, "SOURCES", garbled_sources(tmp_path))
    elif case == "missing source":
        monkeypatch.setattr(model, "SOURCES", [tmp_path / "missing.sv", model.SOURCES[1]])
    else:
        monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError) as raised:
        model.run(nominal, 64, tmp_path / "run", dc=0.1, settle=0)
    if case == "garbled source":
        assert "%Error" in str(raised.value)
    assert not any(path.is_dir() for path in (tmp_path / "build").glob("*"))


@pytest.mark.parametrize("mark", ["%Error: stopped", "%Fatal: stopped"])
def test_a_run_that_reports_an_error_raises(nominal, tmp_path, monkeypatch, mark):
    model.build()
    original = model.subprocess.run

    def marked(command, **options):
        result = original(command, **options)
        result.stdout += mark
        return result
    monkeypatch.setattr(model.subprocess, "run", marked)
    with pytest.raises(SimulationError):
        model.run(nominal, 64, tmp_path, dc=0.1, settle=0)


def test_verilator_and_icarus_write_the_same_bytes(nominal, tmp_path):
    # noise from the densities and clock jitter from $dist_normal, then the forced mode's samples
    noisy = dataclasses.replace(nominal, jitter_rms=30e-12, seed=7, noise_frequencies=[1e3, 1e9],
                                input_noise=[1e-7, 1e-7], dac_noise=[1e-6, 1e-6])
    decisions = np.random.default_rng(1).choice([-1.0, 1.0], size=128)
    outputs = {}
    for simulator in model.SIMULATORS:
        model.run(noisy, 512, tmp_path / simulator / "tone", amplitude=AMPLITUDE, cycles=7, simulator=simulator)
        model.forced(nominal, decisions, tmp_path / simulator / "forced", simulator=simulator)
        outputs[simulator] = [(tmp_path / simulator / kind / "output.txt").read_bytes() for kind in ("tone", "forced")]
    assert outputs["verilator"] == outputs["icarus"]
    assert len(outputs["verilator"][1].split(b"\n")) == 129


def test_unknown_simulator_raises(nominal, tmp_path):
    with pytest.raises(MeasurementError):
        model.run(nominal, 64, tmp_path, dc=0.1, settle=0, simulator="xcelium")


def test_main_prints_the_figures_and_cpu(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr("sys.argv", ["pipsa.model", "--folder", str(tmp_path)])
    model.main()
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("build: ") and lines[0].endswith(" CPU s")
    assert [line.split(":")[0] for line in lines[1:]] == ["127 cycles", "331 cycles", "619 cycles"]
    assert all(float(line.split("sndr_db = ")[1].split(",")[0]) > 50 for line in lines[1:])
