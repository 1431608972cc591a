"""CPU and wall time of every bench run in a sign-off run folder."""

import argparse
import re
from pathlib import Path

from pipsa.sndr import MeasurementError

COMMAND_CPU = re.compile(r"^cpu_s = ([0-9.eE+-]+)\s*$", re.MULTILINE)
ANALYSIS_TIME = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")


def run_cpu(folder):
    """CPU seconds of one run folder and how they were read."""
    folder = Path(folder)
    command = folder / "command.log"
    if command.is_file():
        found = COMMAND_CPU.findall(command.read_text(errors="replace"))
        if len(found) != 1:
            raise MeasurementError(f"{command}: {len(found)} cpu_s lines")
        return float(found[0]), "cpu_s"
    log = folder / "run.log"
    if log.is_file():
        found = ANALYSIS_TIME.findall(log.read_text(errors="replace"))
        if not found:
            raise MeasurementError(f"{log}: no analysis time")
        return sum(float(value) for value in found), "analysis time"
    raise MeasurementError(f"{folder}: neither command.log nor run.log")


def run_wall(folder):
    """Seconds from the run folder's first file to its last."""
    times = [path.stat().st_mtime for path in Path(folder).rglob("*") if path.is_file()]
    if not times:
        raise MeasurementError(f"{folder}: empty run folder")
    return max(times) - min(times)


def bench_runs(spec_folder):
    """(bench, run, cpu, how, wall) for every run under a configuration's spec folder."""
    spec_folder = Path(spec_folder)
    benches = sorted(path for path in spec_folder.iterdir() if path.is_dir())
    if not benches:
        raise MeasurementError(f"{spec_folder}: no bench folders")
    lines = []
    for bench in benches:
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            cpu, how = run_cpu(run)
            lines.append((bench.name, run.name, cpu, how, run_wall(run)))
    return lines


def markdown(lines):
    out = ["| Bench | Run | CPU s | Read from | Wall s |", "|---|---|---|---|---|"]
    for bench, run, cpu, how, wall in lines:
        out.append(f"| {bench} | {run} | {cpu:.1f} | {how} | {wall:.0f} |")
    total = sum(line[2] for line in lines)
    out.append(f"| all | {len(lines)} runs | {total:.0f} | | |")
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec_folder", help="build/signoff/NAME/spec")
    print(markdown(bench_runs(parser.parse_args().spec_folder)))


if __name__ == "__main__":
    main()
