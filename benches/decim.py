"""Sinc3 decimator in Icarus around the modulator model: checked words and the reset test."""

import os
import pathlib
import re
import subprocess
import sys

from pipsa.bench import children_cpu_seconds

SOURCES = ("rtl/pipsa_sinc3.sv", "rtl/pipsa_sinc3_tb.sv", "model/pipsa_mod2.sv")
FIGURES = ("bits", "words", "failures", "unknown_outputs")
SEED = 1
TIME_LIMIT_S = 600


class BenchError(Exception):
    pass


def parse_figures(text):
    """The bench's `name = integer` lines; every other line is a diagnostic."""
    figures, diagnostics = {}, []
    for line in text.splitlines():
        name = line.split("=")[0].strip()
        if name not in FIGURES:
            diagnostics.append(line)
            continue
        match = re.fullmatch(r"\s*(\w+) = (\d+)\s*", line)
        if not match:
            raise BenchError(f"garbled figure line: {line!r}")
        if name in figures:
            raise BenchError(f"{name} printed twice")
        figures[name] = int(match.group(2))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError(f"not printed: {', '.join(missing)}")
    if figures["words"] == 0:
        raise BenchError("no output word was checked")
    return figures, diagnostics


def run(command, folder):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIME_LIMIT_S)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{command[0]} timed out after {TIME_LIMIT_S} s") from error
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exit {result.returncode}\n{result.stdout}{result.stderr}")
    return result.stdout


def simulate(root, folder):
    from pipsa import model

    sources = [root / name for name in SOURCES]
    for path in sources:
        if not path.is_file():
            raise BenchError(f"missing source {path}")
    parameters = folder / "ideal.par"
    model.write(model.ideal(1), str(parameters))

    run(["iverilog", "-g2012", "-o", "decim.vvp", *map(str, sources)], folder)
    return run(["vvp", "-n", "decim.vvp", f"+parameters={parameters}", f"+seed={SEED}"], folder)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("decim: SIGNOFF_DIR unset", file=sys.stderr)
        sys.exit(1)
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        output = simulate(pathlib.Path.cwd(), folder)
        (folder / "vvp.log").write_text(output)
        figures, diagnostics = parse_figures(output)
    except (BenchError, OSError, ImportError) as error:
        print(f"decim: {error}", file=sys.stderr)
        sys.exit(1)
    for line in diagnostics:
        print(line, file=sys.stderr)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    print(f"cpu_s = {children_cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
