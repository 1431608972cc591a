"""Running ngspice in batch mode and reading its wrdata tables."""

import os
import pathlib
import subprocess

import numpy as np

KIT_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"


class SimulationError(RuntimeError):
    pass


def kit_library(corner="tt"):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = pathlib.Path(root) / KIT_LIBRARY
    if not path.is_file():
        raise SimulationError(f"kit library missing: {path}")
    return f".lib {path} {corner}"


def run(deck_text, folder, name="run", timeout=1800):
    """Run one deck in folder and return its log; any ngspice error raises."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    result = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=timeout
    )
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    fatal = [line for line in log.splitlines() if line.lower().startswith(("error", "fatal"))]
    if result.returncode != 0 or fatal:
        raise SimulationError(f"ngspice failed on {deck}: " + "; ".join(fatal[:3]))
    return log


def read_wrdata(path, columns):
    """Read a wrdata file written with wr_singlescale into a dict of arrays.

    columns names the saved vectors in order; the first column is the scale.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"missing simulation output {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != len(columns) + 1:
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected {len(columns) + 1}")
    table = {"scale": data[:, 0]}
    for index, column in enumerate(columns):
        table[column] = data[:, index + 1]
    return table
