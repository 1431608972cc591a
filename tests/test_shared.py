import pathlib
import threading
import time

import pytest

from pipsa import bench, shared

HEADER = "* tt range=1\n.lib kit tt\n.temp 27\n.param range=1\n"
CELLS = "* The cells of bench model\n.subckt cell a b\nr1 a b 1k\n.ends\n"


def project(tmp_path, header=HEADER, bench_name="model", corner="tt_range_1"):
    root = tmp_path / "project"
    (root / "netlist").mkdir(parents=True, exist_ok=True)
    (root / "benches").mkdir(exist_ok=True)
    (root / "netlist" / "pipsa_mod2.spice").write_text(".subckt pipsa_mod2 a\n.ends\n")
    (root / "benches" / "reference.spice").write_text(".subckt bench_iref a\n.ends\n")
    folder = tmp_path / "run" / "spec" / bench_name / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(CELLS.replace("model", bench_name))
    signoff = bench.Signoff(header=folder / "header.spice", netlist=folder / "cells.spice", folder=folder,
                            vdd=1.8, vddd=1.8, range=1, corner="tt")
    return root, signoff


class Counter:
    def __init__(self, value=42.0, delay=0.0):
        self.calls = []
        self.value = value
        self.delay = delay

    def __call__(self, folder):
        self.calls.append(pathlib.Path(folder))
        time.sleep(self.delay)
        (pathlib.Path(folder) / "run.log").write_text("ran\n")
        return {"value": self.value}


def test_second_bench_reads_the_first_run(tmp_path, monkeypatch):
    root, model_run = project(tmp_path)
    _, agree_run = project(tmp_path, header=HEADER.replace("range=1", "range=0"), bench_name="agree",
                           corner="tt_range_0")
    compute = Counter()
    monkeypatch.setenv("SIGNOFF_DIR", str(model_run.folder))
    assert shared.once(model_run, root, "pulse", compute, 1) == {"value": 42.0}
    monkeypatch.setenv("SIGNOFF_DIR", str(agree_run.folder))
    assert shared.once(agree_run, root, "pulse", Counter(value=-1.0), 1) == {"value": 42.0}
    assert len(compute.calls) == 1
    assert compute.calls[0].parent == tmp_path / "run" / "blocks"
    assert (agree_run.folder / "pulse.shared").read_text().strip() == str(compute.calls[0])


def test_other_corner_block_or_extra_runs_again(tmp_path, monkeypatch):
    root, signoff = project(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(signoff.folder))
    first, other_extra, other_block = Counter(1.0), Counter(2.0), Counter(3.0)
    assert shared.once(signoff, root, "pulse", first, 1)["value"] == 1.0
    assert shared.once(signoff, root, "pulse", other_extra, 0)["value"] == 2.0
    assert shared.once(signoff, root, "switch", other_block, 1)["value"] == 3.0
    signoff.header.write_text(HEADER.replace(".temp 27", ".temp -40"))
    cold = Counter(4.0)
    assert shared.once(signoff, root, "pulse", cold, 1)["value"] == 4.0
    (root / "netlist" / "pipsa_mod2.spice").write_text(".subckt pipsa_mod2 a b\n.ends\n")
    changed = Counter(5.0)
    assert shared.once(signoff, root, "pulse", changed, 1)["value"] == 5.0
    assert [len(counter.calls) for counter in (first, other_extra, other_block, cold, changed)] == [1] * 5


def test_failed_run_leaves_no_result(tmp_path, monkeypatch):
    root, signoff = project(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(signoff.folder))

    def failing(folder):
        raise RuntimeError("ngspice failed")

    with pytest.raises(RuntimeError):
        shared.once(signoff, root, "gm1", failing)
    again = Counter()
    assert shared.once(signoff, root, "gm1", again) == {"value": 42.0}
    assert len(again.calls) == 1


def test_waiting_caller_gets_the_first_result(tmp_path, monkeypatch):
    root, signoff = project(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(signoff.folder))
    slow, fast = Counter(7.0, delay=0.5), Counter(8.0)
    results = {}
    first = threading.Thread(target=lambda: results.setdefault("first", shared.once(signoff, root, "gm1", slow)))
    first.start()
    time.sleep(0.1)
    results["second"] = shared.once(signoff, root, "gm1", fast)
    first.join()
    assert results == {"first": {"value": 7.0}, "second": {"value": 7.0}}
    assert not fast.calls


def test_outside_a_run_folder_runs_in_place(tmp_path, monkeypatch):
    root, signoff = project(tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    first, second = Counter(), Counter()
    shared.once(signoff, root, "gm1", first)
    shared.once(signoff, root, "gm1", second)
    assert first.calls == second.calls == [signoff.folder]
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "elsewhere"))
    assert shared.run_folder() is None


def test_comments_and_range_do_not_count(tmp_path):
    root, signoff = project(tmp_path)
    before = shared.key(signoff, root, "decision")
    signoff.header.write_text(HEADER.replace("* tt range=1", "* tt").replace(".param range=1\n", ""))
    signoff.netlist.write_text(CELLS.replace("model", "tran"))
    assert shared.key(signoff, root, "decision") == before
    signoff.header.write_text(HEADER + ".param mismatch_factor=1\n")
    assert shared.key(signoff, root, "decision") != before


def test_missing_header_fails(tmp_path, monkeypatch):
    root, signoff = project(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(signoff.folder))
    signoff.header.unlink()
    with pytest.raises(FileNotFoundError):
        shared.once(signoff, root, "gm1", Counter())
