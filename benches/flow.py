"""Stock ORFS flow of the sinc3 decimator on sky130hd: routed slack at both corners and route violations."""

import json
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

CONFIG = "flow/config.mk"
REPORT_SCRIPT = "flow/report.tcl"
CORNERS = ("slow", "fast")
CORES = 2
TIME_LIMIT_S = 1800


class FlowError(Exception):
    pass


def make_variables(text, names):
    """Values from ORFS's print-NAME lines."""
    values = {}
    for line in text.splitlines():
        name, separator, value = line.partition(": ")
        if separator and name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"flow variables not printed: {', '.join(missing)}")
    return values


def parse_slacks(text):
    """Setup and hold slack in ns at each corner, from report.tcl's `slack CHECK CORNER VALUE` lines."""
    slacks = {}
    for line in text.splitlines():
        if not line.startswith("slack "):
            continue
        match = re.fullmatch(r"slack (setup|hold) (\w+) (-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)", line.strip())
        if not match:
            raise FlowError(f"garbled slack line: {line!r}")
        check, corner, value = match.groups()
        if (check, corner) in slacks:
            raise FlowError(f"{check} slack at {corner} printed twice")
        slacks[check, corner] = float(value)
    missing = [f"{check} at {corner}" for check in ("setup", "hold") for corner in CORNERS
               if (check, corner) not in slacks]
    if missing:
        raise FlowError(f"slack not reported: {', '.join(missing)}")
    return slacks


def worst(slacks, check):
    return min(slacks[check, corner] for corner in CORNERS)


def read_metrics(path, keys):
    """Figures from one of the flow's metrics files; a missing file or key raises."""
    try:
        metrics = json.loads(pathlib.Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise FlowError(f"unreadable metrics {path}: {error}") from error
    values = {}
    for key in keys:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise FlowError(f"{path}: no number for {key}")
        values[key] = value
    return values


def run(command, log, cwd, environment):
    with open(log, "w") as output:
        try:
            result = subprocess.run(command, cwd=cwd, env=environment, stdout=output, stderr=subprocess.STDOUT,
                                    timeout=TIME_LIMIT_S)
        except subprocess.TimeoutExpired as error:
            raise FlowError(f"{command[0]} timed out after {TIME_LIMIT_S} s, see {log}") from error
    if result.returncode != 0:
        raise FlowError(f"{' '.join(command[:2])} exit {result.returncode}, see {log}")
    return pathlib.Path(log).read_text()


def flow(root, folder):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME unset")
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # yosys-abc writes its scratch files under TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={root / CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}"]
    names = ("SLOW_LIB_FILES", "FAST_LIB_FILES", "SDC_FILE", "RESULTS_DIR", "LOG_DIR")
    variables = make_variables(run([*make, "-s", *(f"print-{name}" for name in names)], folder / "variables.log",
                                   folder, environment), names)

    start = time.monotonic()
    run([*make, "finish"], folder / "flow.log", folder, environment)
    wall = time.monotonic() - start

    results = pathlib.Path(variables["RESULTS_DIR"])
    logs = pathlib.Path(variables["LOG_DIR"])
    report_environment = dict(environment, SLOW_LIB_FILE=variables["SLOW_LIB_FILES"],
                              FAST_LIB_FILE=variables["FAST_LIB_FILES"], FLOW_SDC=variables["SDC_FILE"],
                              FINAL_ODB=str(results / "6_final.odb"), FINAL_SPEF=str(results / "6_final.spef"))
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"flow left no {name}")
    slacks = parse_slacks(run(["openroad", "-exit", "-no_init", str(root / REPORT_SCRIPT)],
                              folder / "report.log", folder, report_environment))

    route = read_metrics(logs / "5_2_route.json", ["detailedroute__route__drc_errors"])
    final = read_metrics(logs / "6_report.json", ["finish__design__instance__count__stdcell",
                                                  "finish__design__instance__area__stdcell"])
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    for check in ("setup", "hold"):
        for corner in CORNERS:
            print(f"{check}_slack_{corner}_ns = {slacks[check, corner]:.4f}")
    print(f"setup_slack_ns = {worst(slacks, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(slacks, 'hold'):.4f}")
    print(f"route_violations = {route['detailedroute__route__drc_errors']}")
    print(f"cells = {final['finish__design__instance__count__stdcell']}")
    print(f"area_um2 = {final['finish__design__instance__area__stdcell']:.0f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"wall_s = {wall:.1f}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("flow: SIGNOFF_DIR unset", file=sys.stderr)
        sys.exit(1)
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        flow(pathlib.Path.cwd(), folder)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
