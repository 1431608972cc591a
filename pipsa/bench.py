"""Whole-modulator runs for the command benches: decks, parallel ngspice runs, decisions."""

import os
import pathlib
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from pipsa import ngspice
from pipsa.sndr import MeasurementError, check_pair

FULL_SCALE = 0.4
"""Peak differential input at full scale, V."""
INPUT_CM = 1.1
ENABLE_AT = 10e-9


@dataclass
class Signoff:
    """What signoff hands a command bench."""
    header: pathlib.Path
    netlist: pathlib.Path
    folder: pathlib.Path
    vdd: float
    vddd: float
    range: int
    corner: str

    @classmethod
    def from_environment(cls, default_range=1):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                   if not os.environ.get(name)]
        if missing:
            raise ngspice.SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        for path in (header, netlist):
            if not path.is_file():
                raise ngspice.SimulationError(f"missing {path}")
        vdd = float(os.environ["SIGNOFF_VDD"])
        return cls(header=header, netlist=netlist, folder=pathlib.Path(os.environ["SIGNOFF_DIR"]),
                   vdd=vdd, vddd=float(os.environ.get("SIGNOFF_VDDD", vdd)),
                   range=int(float(os.environ.get("SIGNOFF_RANGE", default_range))),
                   corner=os.environ.get("SIGNOFF_CORNER", "unknown"))


def period_of(range_):
    return 5e-9 if range_ == 1 else 20e-9


def input_sources(dc=None, amplitude=None, frequency=None, phase=0.0):
    """INP and INN through 1 kOhm each; dc and amplitude in full-scale units."""
    if dc is not None:
        half = dc * FULL_SCALE / 2
        sources = [f"vinp sinp 0 dc {INPUT_CM + half:.6f}", f"vinn sinn 0 dc {INPUT_CM - half:.6f}"]
    else:
        half = amplitude * FULL_SCALE / 2
        degrees = np.degrees(phase)
        sources = [f"vinp sinp 0 sin({INPUT_CM} {half:.6f} {frequency:.6e} 0 0 {degrees:.4f})",
                   f"vinn sinn 0 sin({INPUT_CM} {half:.6f} {frequency:.6e} 0 0 {degrees + 180:.4f})"]
    return sources + ["rinp sinp inp 1k", "rinn sinn inn 1k"]


def largest_step(range_):
    """The whole-modulator decks' largest time step, s.

    A fifth of a period at 50 MHz cut its CPU by 18% with a1 and a0 unchanged; at 200 MHz it saved
    4% but moved the pulse fit's Gm3 and leakages by 15 to 60%, so there it stays a twentieth
    (runs/cpu.md).
    """
    period = period_of(range_)
    return period / 5 if range_ == 0 else period / 20


def modulator_includes(signoff, root):
    """The kit, the cells, the modulator and the bench's reference, as .include lines."""
    root = pathlib.Path(root).resolve()
    return [f".include {signoff.header}", f".include {signoff.netlist}",
            f".include {root / 'netlist' / 'pipsa_mod2.spice'}", f".include {root / 'benches' / 'reference.spice'}"]


def modulator_deck(signoff, root, range_, stop, sources, saves, title="whole modulator"):
    """A deck of the whole modulator with the bench's reference, clock and supplies."""
    period = period_of(range_)
    lines = [
        f"* {title}",
        *modulator_includes(signoff, root),
        f"vdda vdda 0 {signoff.vdd}",
        f"vddd vddd 0 {signoff.vddd}",
        "xref iref vdda 0 bench_iref",
        f"vclk sclk 0 pulse(0 {signoff.vddd} {period / 2:.4e} 100p 100p {period / 2 - 100e-12:.4e} {period:.4e})",
        "rclk sclk clk 100",
        f"ven en 0 pwl(0 0 {ENABLE_AT:.3e} 0 {ENABLE_AT + 100e-12:.4e} {signoff.vddd})",
        f"vrange range 0 {signoff.vddd * range_}",
        *sources,
        "xdut inp inn iref clk en range dout rdy vdda vddd 0 pipsa_mod2",
        "cdout dout 0 20f",
        # bypass cuts the CPU by about a fifth, KLU by a third against Sparse 1.3 (runs/ci-time.md)
        ".options method=trap bypass=1 klu",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"save {' '.join(saves)}",
        f"tran {period / 20:.4e} {stop:.4e} 0 {largest_step(range_):.4e}",
        f"wrdata wave.txt {' '.join(saves)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def rising_edges(range_, stop):
    """Bench clock rising edges (50% points) up to stop."""
    period = period_of(range_)
    first = period / 2 + 50e-12
    return first + period * np.arange(int((stop - first) / period) + 1)


def run_all(decks, folder, workers, stop=0.0):
    """Run each deck in its own folder, at most workers at once; every failure raises.

    Longer records (stop, the simulated span) take the machine's free slots first.
    """
    folder = pathlib.Path(folder)

    def one(item):
        name, text = item
        return ngspice.run(text, folder / name, name="run", timeout=3 * 3600, rank=round(stop * 1e9))

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, decks.items()))


def sample_decisions(times, dout, edges, vddd):
    """DOUT as 0/1 at each edge; a level between 20% and 80% of VDDD is refused."""
    times = np.asarray(times, dtype=float)
    dout = np.asarray(dout, dtype=float)
    if times.shape != dout.shape or len(times) < 2:
        raise MeasurementError("DOUT record is empty or misshapen")
    if edges[0] < times[0] or edges[-1] > times[-1]:
        raise MeasurementError("sampling edges lie outside the record")
    levels = np.interp(edges, times, dout) / vddd
    undecided = (levels > 0.2) & (levels < 0.8)
    if undecided.any():
        raise MeasurementError(f"{int(undecided.sum())} DOUT samples between logic levels")
    return (levels > 0.5).astype(int)


def edges_after_ready(wave, signoff, stop, ready_limit):
    """RDY's rise, which must come by ready_limit, and the bench clock's rising edges after it up to stop."""
    ready = rise_after(wave["scale"], wave["v(rdy)"], signoff.vddd / 2, ENABLE_AT)
    if ready > ready_limit:
        raise MeasurementError(f"RDY rose at {ready * 1e9:.0f} ns, after {ready_limit * 1e9:.0f} ns")
    edges = rising_edges(signoff.range, stop)
    return ready, edges[edges > ready]


def decisions_after_ready(wave, signoff, stop, settle, count, ready_limit):
    """The count decisions that follow RDY by settle periods, and the count + 1 edges around them."""
    times = wave["scale"]
    ready, edges = edges_after_ready(wave, signoff, stop, ready_limit)
    edges = edges[edges > ready + settle * period_of(signoff.range)][:count + 1]
    if len(edges) < count + 1:
        raise MeasurementError("record too short")
    # the decision of edge n is read at edge n + 1
    return sample_decisions(times, wave["v(dout)"], edges[1:], signoff.vddd), edges


def differential_peak(wave, node, inside):
    """Largest |p - n| of an integrator node over the samples selected by inside."""
    return float(np.max(np.abs(wave[f"v(xdut.{node}p)"] - wave[f"v(xdut.{node}n)"])[inside]))


def rise_after(times, values, threshold, start):
    """Time of the first rise through threshold after start; no such rise raises.

    A level that is already high at start is not a rise: the operating point
    can leave a logic output between levels before enable.
    """
    times, values = check_pair(times, values, 2, "rise record")
    high = values > threshold
    rises = np.flatnonzero(high[1:] & ~high[:-1]) + 1
    rises = rises[times[rises] > start]
    if len(rises) == 0:
        raise MeasurementError("the signal never rises after start")
    return float(times[rises[0]])


def mean_current(times, current, start, stop):
    """Time average of a current over [start, stop]."""
    times = np.asarray(times, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = (times >= start) & (times <= stop)
    if inside.sum() < 2:
        raise MeasurementError("too few points to average the supply current")
    return float(np.trapezoid(current[inside], times[inside]) / (times[inside][-1] - times[inside][0]))


def children_cpu_seconds():
    """User and system CPU seconds of the finished simulator runs."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def command(name, simulate, analyse):
    """Entry of a command bench: simulate and analyse under signoff, exit 1 on any failure."""
    try:
        signoff = Signoff.from_environment()
        simulate(signoff)
        analyse(signoff)
        print(f"cpu_s = {children_cpu_seconds():.1f}")
    except (ngspice.SimulationError, MeasurementError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
