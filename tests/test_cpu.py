import pytest

from pipsa import cpu
from pipsa.sndr import MeasurementError


def run_folder(tmp_path, name, files):
    folder = tmp_path / "spec" / name
    folder.mkdir(parents=True)
    for file, text in files.items():
        (folder / file).write_text(text)
    return folder


def test_command_and_deck_runs(tmp_path):
    run_folder(tmp_path, "delay/tt", {"command.log": "spread_ps = 1.2\ncpu_s = 147.0\n"})
    run_folder(tmp_path, "rccal/tt_range_0", {"run.log": (
        "Total analysis time (seconds) = 2.5\nreset\nTotal analysis time (seconds) = 4.0\n")})
    lines = cpu.bench_runs(tmp_path / "spec")
    assert [(bench, run, seconds, how) for bench, run, seconds, how, _ in lines] == [
        ("delay", "tt", 147.0, "cpu_s"), ("rccal", "tt_range_0", 6.5, "analysis time")]
    assert cpu.markdown(lines).endswith("| all | 2 runs | 154 | | |")


@pytest.mark.parametrize("files", [
    {"command.log": "spread_ps = 1.2\n"},
    {"command.log": "cpu_s = 1\ncpu_s = 2\n"},
    {"run.log": "no time here\n"},
    {"other.log": "cpu_s = 1\n"},
])
def test_unreadable_runs_fail(tmp_path, files):
    run_folder(tmp_path, "delay/tt", files)
    with pytest.raises(MeasurementError):
        cpu.bench_runs(tmp_path / "spec")


def test_empty_spec_folder_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(MeasurementError):
        cpu.bench_runs(tmp_path / "spec")
