"""Parameters and runs of the real-number SystemVerilog model of the loop (Verilator, or Icarus to compare)."""

import argparse
import fcntl
import functools
import hashlib
import json
import math
import pathlib
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, fields

import numpy as np

from pipsa import loop, noise
from pipsa.ngspice import SimulationError
from pipsa.sndr import MeasurementError

FULL_SCALE = 0.4
ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / name for name in ("pipsa_mod2.sv", "pipsa_mod2_tb.sv")]
BUILD_FOLDER = ROOT / "build" / "model"
TOP = "pipsa_mod2_tb"
ICARUS_EXECUTABLE = "pipsa_mod2_tb.vvp"
SIMULATORS = ("verilator", "icarus")
# Verilator's warnings stay fatal, since most of them mark a construct that it reads otherwise than
# Icarus. Two are expected: the model drives the clock and dout by delayed non-blocking assignments
# from its initial block (INITIALDLY), and its delays are computed, so Verilator keeps its handling
# of #0 (ZERODLY). Fused multiply-adds would round otherwise than Icarus, so the compiler may not
# contract them.
VERILATOR_OPTIONS = ["--binary", "--timing", "--top-module", TOP, "-o", TOP, "-Wno-INITIALDLY", "-Wno-ZERODLY",
                     "-j", "2", "-CFLAGS", "-ffp-contract=off", "-MAKEFLAGS", "OPT_FAST=-O3",
                     "-MAKEFLAGS", "OPT_GLOBAL=-O3"]
FAILURE_MARKS = ("FATAL", "ERROR", "%Fatal", "%Error")
DELAY_NAMES = ("dac1_rise", "dac1_fall", "dac2_rise", "dac2_fall", "dac0_rise", "dac0_fall")
LIST_NAMES = ("gm1_input", "gm1_current", "delay_magnitudes", "noise_frequencies", "input_noise", "dac_noise")


@dataclass
class Parameters:
    period: float              # s
    duty: float                # CLK high time / period
    jitter_rms: float          # s, on every CLK edge
    sampling_delay: float      # s, CLK rising edge to the sampling instant
    c1: float                  # F, effective differential
    c2: float
    gm2: float                 # S
    gm3: float
    g1: float                  # S, leakage of x1 and x2
    g2: float
    i1: float                  # A, differential
    i2: float
    i0: float
    r0: float                  # ohm
    q_gain: float              # q per unit x2, under 1 where DAC0's output resistance divides against R0
    switch_c1: float           # F, DAC1's switch nodes, which take x1's charge at each DAC1 edge
    switch_c2: float           # F, DAC2's, at x2
    gm1_input: list            # V, rising
    gm1_current: list          # A, i_gm1 at those inputs
    offset: float              # V at q
    hysteresis: float          # V, positive favours repeating
    delay_magnitudes: list     # V, rising |q - offset|
    delays: dict               # s from the CLK rising edge at 50% duty, one list per DAC and direction
    noise_frequencies: list    # Hz, rising, empty for no noise
    input_noise: list          # V/rtHz at u, one-sided
    dac_noise: list            # 1/rtHz, relative on I1
    seed: int


def ideal(range_):
    """The solved loop with the nominal elements of the netlist and no impairment."""
    if range_ not in (0, 1):
        raise MeasurementError(f"range {range_!r} is neither 0 (50 MHz) nor 1 (200 MHz)")
    period = 5e-9 if range_ == 1 else 20e-9
    rho = loop.design_rho(period)
    coefficients = loop.solve(loop.resonator_g(32), rho)
    c1, c2 = loop.NOMINAL_CAPACITANCE[range_]
    gm2, i1, i2, i0 = 50e-6, 80e-6, 5e-6, 5e-6
    sized = loop.size(coefficients, period, gm2, i1, i2, i0, c2)
    gm1 = i1 / FULL_SCALE
    delay = rho * period
    return Parameters(
        period=period, duty=0.5, jitter_rms=0.0, sampling_delay=0.0,
        c1=c1, c2=c2, gm2=gm2, gm3=sized["gm3"], g1=0.0, g2=0.0,
        i1=i1, i2=i2, i0=i0, r0=sized["r0"], q_gain=1.0, switch_c1=0.0, switch_c2=0.0,
        gm1_input=[-2 * FULL_SCALE, 2 * FULL_SCALE], gm1_current=[-2 * FULL_SCALE * gm1, 2 * FULL_SCALE * gm1],
        offset=0.0, hysteresis=0.0,
        delay_magnitudes=[1e-4, 1e-1], delays={name: [delay, delay] for name in DELAY_NAMES},
        noise_frequencies=[], input_noise=[], dac_noise=[], seed=1)


def circuit(parameters):
    """The loop elements as a pipsa.loop.Circuit, for its normalised coefficients."""
    return loop.Circuit(period=parameters.period, gm2=parameters.gm2, gm3=parameters.gm3, i1=parameters.i1,
                        i2=parameters.i2, i0=parameters.i0, r0=parameters.r0, c1=parameters.c1, c2=parameters.c2)


def _checked_list(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise MeasurementError(f"parameter {name} is not a flat list of finite numbers")
    return values


def write(parameters, path):
    """The parameter file that the model reads: one name a line, a list as its count and values."""
    lines = []
    for item in fields(Parameters):
        name = item.name
        value = getattr(parameters, name)
        if name == "delays":
            unknown = set(value) - set(DELAY_NAMES)
            missing = set(DELAY_NAMES) - set(value)
            if unknown or missing:
                raise MeasurementError(f"delay tables unknown {sorted(unknown)}, missing {sorted(missing)}")
            for key in DELAY_NAMES:
                values = _checked_list(f"delays.{key}", value[key])
                lines.append(f"delays.{key} {len(values)} " + " ".join(f"{v:.12e}" for v in values))
        elif name in LIST_NAMES:
            values = _checked_list(name, value)
            lines.append(f"{name} {len(values)} " + " ".join(f"{v:.12e}" for v in values))
        elif name == "seed":
            if int(value) != value or not 0 <= value < 2**31:
                raise MeasurementError(f"seed {value!r} is not an integer from 0 to 2^31 - 1")
            lines.append(f"seed {int(value)}")
        else:
            if not math.isfinite(float(value)):
                raise MeasurementError(f"parameter {name} = {value!r} is not finite")
            lines.append(f"{name} {float(value):.12e}")
    if len(parameters.noise_frequencies) and not (
            len(parameters.noise_frequencies) == len(parameters.input_noise) == len(parameters.dac_noise)):
        raise MeasurementError("noise_frequencies, input_noise and dac_noise differ in length")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def compile_icarus(folder):
    """The bench's vvp file in folder, compiled once and again only when a source is newer."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    executable = folder / ICARUS_EXECUTABLE
    if executable.exists() and all(executable.stat().st_mtime >= source.stat().st_mtime for source in SOURCES):
        return executable
    try:
        result = subprocess.run(["iverilog", "-g2012", "-o", str(executable)] + [str(source) for source in SOURCES],
                                capture_output=True, text=True)
    except FileNotFoundError as error:
        raise SimulationError("iverilog is not installed") from error
    if result.returncode != 0:
        executable.unlink(missing_ok=True)
        raise SimulationError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return executable


# once a process, since the Perl wrapper takes 0.1 s, half a 2^16-period record
@functools.cache
def _verilator_version(tool):
    result = subprocess.run([tool, "--version"], capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise SimulationError(f"{tool} --version failed:\n{result.stdout}{result.stderr}")
    return result.stdout.strip()


def build():
    """The bench's Verilator executable, built once for each content of the sources, options and Verilator.

    It stands in BUILD_FOLDER under a hash of those; the first caller builds it in a temporary
    folder under a lock and renames that into place, and callers that come meanwhile wait for it.
    """
    tool = shutil.which("verilator")
    if tool is None:
        raise SimulationError("verilator is not installed")
    digest = hashlib.sha256(_verilator_version(tool).encode())
    digest.update("\0".join(VERILATOR_OPTIONS).encode())
    for source in SOURCES:
        try:
            digest.update(source.read_bytes())
        except OSError as error:
            raise SimulationError(f"model source unreadable: {error}") from error
    folder = BUILD_FOLDER / digest.hexdigest()[:16]
    executable = folder / TOP
    if executable.exists():
        return executable
    BUILD_FOLDER.mkdir(parents=True, exist_ok=True)
    with open(BUILD_FOLDER / f"{folder.name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if executable.exists():
            return executable
        work = pathlib.Path(tempfile.mkdtemp(prefix=f"{folder.name}.", dir=BUILD_FOLDER))
        try:
            result = subprocess.run([tool, *VERILATOR_OPTIONS, "-Mdir", str(work), *map(str, SOURCES)],
                                    capture_output=True, text=True)
            if result.returncode != 0 or not (work / TOP).exists():
                raise SimulationError(f"verilator failed ({result.returncode}):\n{result.stdout}{result.stderr}")
            # readable by every user, which mkdtemp's folder is not
            work.chmod(0o755)
            work.rename(folder)
        finally:
            shutil.rmtree(work, ignore_errors=True)
    return executable


def _command(simulator, folder):
    if simulator == "verilator":
        return [str(build())]
    if simulator == "icarus":
        if shutil.which("vvp") is None:
            raise SimulationError("vvp is not installed")
        return ["vvp", "-n", str(compile_icarus(folder))]
    raise MeasurementError(f"simulator {simulator!r} is not one of {', '.join(SIMULATORS)}")


def _noise_file(parameters, count, path, given=None):
    """One line a period, v_noise (V at u) and n_dac (relative on I1), or None without densities.

    given holds the two records where the caller has them, such as a transistor run's own noise.
    """
    if given is not None:
        v_noise, n_dac = (np.asarray(record, dtype=float) for record in given)
        if v_noise.shape != (count,) or n_dac.shape != (count,) or not (
                np.all(np.isfinite(v_noise)) and np.all(np.isfinite(n_dac))):
            raise MeasurementError(f"the given noise records are not two finite records of {count} periods")
        np.savetxt(path, np.column_stack([v_noise, n_dac]), fmt="%.9e")
        return path
    if len(parameters.noise_frequencies) == 0:
        return None
    generator = np.random.default_rng(parameters.seed)
    records = []
    for density in (parameters.input_noise, parameters.dac_noise):
        if np.any(np.asarray(density, dtype=float) > 0):
            records.append(noise.shaped(parameters.noise_frequencies, density, parameters.period, count, generator))
        else:
            records.append(np.zeros(count))
    v_noise, n_dac = records
    np.savetxt(path, np.column_stack([v_noise, n_dac]), fmt="%.9e")
    return path


def _simulate(parameters, folder, count, arguments, noise_records=None, simulator="verilator"):
    """Runs the bench for count sampling instants and returns the lines of its output file."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = _command(simulator, folder)
    parameter_path = folder / "parameters.txt"
    output_path = folder / "output.txt"
    write(parameters, parameter_path)
    output_path.unlink(missing_ok=True)
    arguments = [f"+parameters={parameter_path}", f"+periods={count}", f"+output={output_path}"] + arguments
    noise_path = _noise_file(parameters, count, folder / "noise.txt", noise_records)
    if noise_path is not None:
        arguments.append(f"+noise={noise_path}")
    result = subprocess.run(command + arguments, capture_output=True, text=True)
    if result.returncode != 0 or any(mark in result.stdout + result.stderr for mark in FAILURE_MARKS):
        raise SimulationError(f"{simulator} failed ({result.returncode}):\n{result.stdout}{result.stderr}")
    if not output_path.exists():
        raise SimulationError(f"the model wrote no {output_path.name}:\n{result.stdout}{result.stderr}")
    lines = output_path.read_text().split("\n")[:-1]
    if len(lines) != count:
        raise MeasurementError(f"the model wrote {len(lines)} lines of {count}")
    return lines


def run(parameters, periods, folder, amplitude=None, cycles=None, phase=0.0, dc=None, settle=64, noise_records=None,
        x1_start=0.0, levels=None, simulator="verilator"):
    """Decisions (+-1) of the model for a tone (amplitude in full-scale units, cycles a record), a DC
    input, or levels, one full-scale input a period over the settle + periods sampling periods.

    noise_records, where given, are v_noise and n_dac at each of the settle + periods sampling
    instants, in place of noise drawn from the parameters' densities. x1_start is x1 at time 0, V.
    simulator is one of SIMULATORS; both write the same output file.
    """
    if sum(given is not None for given in (amplitude, dc, levels)) != 1 or (amplitude is not None and cycles is None):
        raise MeasurementError("give one of amplitude and cycles, dc, or levels")
    if periods < 1 or settle < 0:
        raise MeasurementError(f"{periods} periods after {settle} to settle")
    count = settle + periods
    if dc is not None:
        arguments = [f"+dc={dc * FULL_SCALE:.12e}"]
    elif levels is not None:
        levels = np.asarray(levels, dtype=float)
        if levels.shape != (count,) or not np.all(np.isfinite(levels)):
            raise MeasurementError(f"levels must be {count} finite values, one a period")
        folder = pathlib.Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        np.savetxt(folder / "levels.txt", levels * FULL_SCALE, fmt="%.12e")
        arguments = [f"+levels={folder / 'levels.txt'}"]
    else:
        frequency = cycles / (periods * parameters.period)
        # the first kept decision samples the tone at the given phase
        start = (settle + 1) * parameters.period + parameters.sampling_delay
        arguments = [f"+amplitude={amplitude * FULL_SCALE:.12e}", f"+frequency={frequency:.12e}",
                     f"+phase={phase:.12e}", f"+start={start:.12e}"]
    if not math.isfinite(x1_start):
        raise MeasurementError(f"x1_start {x1_start!r} is not finite")
    arguments.append(f"+x1_start={x1_start:.12e}")
    lines = _simulate(parameters, folder, count, arguments, noise_records, simulator)
    try:
        decisions = np.array([int(line) for line in lines], dtype=float)
    except ValueError as error:
        raise MeasurementError(f"unreadable decision in the model's output: {error}") from error
    if not np.all(np.abs(decisions) == 1):
        raise MeasurementError("the model wrote decisions other than +-1")
    return decisions[settle:]


def forced(parameters, decisions, folder, x1_start=0.0, simulator="verilator"):
    """q, x1 and x2 at each sampling instant with the DACs driven by the given decisions and no input."""
    decisions = np.asarray(decisions, dtype=float)
    if decisions.ndim != 1 or len(decisions) == 0 or not np.all(np.abs(decisions) == 1):
        raise MeasurementError("forced decisions must be a non-empty list of +-1")
    if not math.isfinite(x1_start):
        raise MeasurementError(f"x1_start {x1_start!r} is not finite")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    decisions_path = folder / "decisions.txt"
    decisions_path.write_text("".join(f"{int(value)}\n" for value in decisions))
    lines = _simulate(parameters, folder, len(decisions),
                      [f"+decisions={decisions_path}", f"+x1_start={x1_start:.12e}"], simulator=simulator)
    try:
        values = np.array([[float(word) for word in line.split()] for line in lines])
    except ValueError as error:
        raise MeasurementError(f"unreadable sample in the model's output: {error}") from error
    if values.shape != (len(decisions), 3) or not np.all(np.isfinite(values)):
        raise MeasurementError(f"the model's samples have shape {values.shape}, or are not finite")
    return {"q": values[:, 0], "x1": values[:, 1], "x2": values[:, 2]}


def load(path):
    """Parameters from the JSON file that the model bench leaves in its run folder."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no parameters")
    try:
        return Parameters(**json.loads(path.read_text()))
    except (ValueError, TypeError) as error:
        raise MeasurementError(f"{path}: unreadable parameters: {error}") from error


def main():
    from pipsa import bench, sndr

    parser = argparse.ArgumentParser(description="The model at -4 dBFS, three tones, 2^16 periods each.")
    parser.add_argument("--parameters", help="parameters.json of a model bench run; the ideal loop without it")
    parser.add_argument("--range", type=int, default=1, help="1 for 200 MHz, 0 for 50 MHz (ideal loop only)")
    parser.add_argument("--folder", default="build/model")
    parser.add_argument("--simulator", choices=SIMULATORS, default="verilator")
    arguments = parser.parse_args()
    parameters = load(arguments.parameters) if arguments.parameters else ideal(arguments.range)
    if arguments.simulator == "verilator":
        before = bench.children_cpu_seconds()
        build()
        # nearly nothing where the executable was built before
        print(f"build: {bench.children_cpu_seconds() - before:.2f} CPU s")
    for index, cycles in enumerate((127, 331, 619)):
        before = bench.children_cpu_seconds()
        decisions = run(parameters, 2 ** 16, pathlib.Path(arguments.folder) / f"tone{index}",
                        amplitude=10 ** (-4 / 20), cycles=cycles, phase=0.3, simulator=arguments.simulator)
        # noise and distortion counted in band
        spent = bench.children_cpu_seconds() - before
        print(f"{cycles} cycles: sndr_db = {sndr.sndr([decisions], 32):.2f}, {spent:.2f} CPU s")


if __name__ == "__main__":
    main()
