import json

import pytest

from benches.decim import BenchError, parse_figures
from benches.flow import FlowError, make_variables, parse_slacks, read_metrics, worst

BENCH_OUTPUT = """word 3: -120, expected -118
bits = 5536
words = 173
failures = 2
unknown_outputs = 0
"""

REPORT = """OpenROAD 26Q2
[INFO ODB-0227] LEF file: merged.lef
slack setup slow 0.4187
slack hold slow 0.7394512433887604
slack setup fast 1.935308634793125
slack hold fast 0.1531
"""


# decimator bench output

def test_bench_figures_read():
    figures, diagnostics = parse_figures(BENCH_OUTPUT)
    assert figures == {"bits": 5536, "words": 173, "failures": 2, "unknown_outputs": 0}
    assert diagnostics == ["word 3: -120, expected -118"]


@pytest.mark.parametrize("text", [
    BENCH_OUTPUT.replace("failures = 2\n", ""),
    BENCH_OUTPUT.replace("unknown_outputs = 0", "unknown_outputs = x"),
    BENCH_OUTPUT.replace("failures = 2", "failures = -2"),
    BENCH_OUTPUT + "words = 173\n",
    BENCH_OUTPUT.replace("words = 173", "words = 0"),
    "",
])
def test_bench_output_missing_garbled_or_empty_raises(text):
    with pytest.raises(BenchError):
        parse_figures(text)


# flow report

def test_slacks_read_at_each_corner():
    slacks = parse_slacks(REPORT)
    assert slacks["setup", "slow"] == pytest.approx(0.4187)
    assert slacks["hold", "slow"] == pytest.approx(0.73945, abs=1e-5)
    assert slacks["setup", "fast"] == pytest.approx(1.9353, abs=1e-4)
    assert slacks["hold", "fast"] == pytest.approx(0.1531)


def test_negative_and_exponent_slack_read():
    text = REPORT.replace("slack setup slow 0.4187", "slack setup slow -2.5262").replace("0.1531", "-1.5e-02")
    slacks = parse_slacks(text)
    assert slacks["setup", "slow"] == pytest.approx(-2.5262)
    assert slacks["hold", "fast"] == pytest.approx(-0.015)


@pytest.mark.parametrize("text", [
    REPORT.replace("slack hold fast 0.1531\n", ""),
    REPORT.replace("slack setup slow 0.4187", "slack setup slow INF"),
    REPORT.replace("slack setup slow 0.4187", "slack setup slow"),
    REPORT + "slack hold fast 0.2\n",
    "",
])
def test_report_missing_or_garbled_raises(text):
    with pytest.raises(FlowError):
        parse_slacks(text)


@pytest.mark.parametrize("slow, fast", [(-0.2, 0.3), (0.3, -0.2)])
def test_worst_corner_in_both_orders(slow, fast):
    slacks = {("setup", "slow"): slow, ("setup", "fast"): fast, ("hold", "slow"): fast, ("hold", "fast"): slow}
    assert worst(slacks, "setup") == -0.2
    assert worst(slacks, "hold") == -0.2


def test_metrics_read(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 335,
                                "detailedroute__route__drc_errors": 3}))
    assert read_metrics(path, ["detailedroute__route__drc_errors"]) == {"detailedroute__route__drc_errors": 3}


@pytest.mark.parametrize("content", [None, "{", json.dumps({"detailedroute__route__drc_errors__iter:0": 0}),
                                     json.dumps({"detailedroute__route__drc_errors": "N/A"})])
def test_metrics_missing_or_garbled_raises(tmp_path, content):
    path = tmp_path / "5_2_route.json"
    if content is not None:
        path.write_text(content)
    with pytest.raises(FlowError):
        read_metrics(path, ["detailedroute__route__drc_errors"])


def test_flow_variables_read_and_missing_raises():
    text = "make: Entering directory '/opt/orfs/flow'\nRESULTS_DIR: /tmp/run/results\nLOG_DIR: \n"
    assert make_variables(text, ["RESULTS_DIR"]) == {"RESULTS_DIR": "/tmp/run/results"}
    with pytest.raises(FlowError):
        make_variables(text, ["RESULTS_DIR", "LOG_DIR"])
