"""Block runs that fill the model's parameters at the bench's corner and mismatch sample."""

import dataclasses
import json
import pathlib
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from benches import delay as delay_bench
from benches import tran
from pipsa import bench, ideal, loop, model, ngspice, pulse, shared
from pipsa.frontend import band_rms
from pipsa.sndr import MeasurementError, check_pair

# pulse runs: decisions driven into the retiming flip-flop
# The sequencer releases the integrators on the rising CLK edge of this period, by range (the
# bench clock's first edge meets EN at 50 MHz). The analysis takes the release from RDY and
# allows it to move by RELEASE_SLIP periods.
RELEASE_PERIODS = {1: 28, 0: 26}
RELEASE_SLIP = 2
IDLE_PERIODS = 8
RESPONSE_PERIODS = 24
DECISION_AFTER = 0.4e-9
DECISION_EDGE = 100e-12
DECISION_OHMS = 2e3
PULSE_SAVES = ["v(rdy)", "v(xdut.ck)", "v(xdut.d)", "v(xdut.db)", "v(xdut.x1p)", "v(xdut.x1n)",
               "v(xdut.x2p)", "v(xdut.x2n)", "v(xdut.qp)", "v(xdut.qn)"]

# Gm1's transfer curve
GM1_SPAN = 0.8
GM1_STEP = 0.01

# DAC switch charge: the outputs held this far either side of zero, edges a period apart
SWITCH_SWING = 0.2
SWITCH_EDGES = 6
SWITCH_EDGE_TIME = 60e-12
SWITCH_OUTPUTS = {"dac1": ("x1p", "x1n"), "dac2": ("x2p", "x2n")}

# clock jitter estimate
JITTER_SWEEP = "dec 20 1e3 1e11"

# The model's delay tables take steps of up to 20 ps, half the CPU of the delay bench's 10 ps;
# at tt the spread came out 5.72 ps against 5.75 ps (runs/cpu.md).
TABLE_STEP = 20e-12

SEED = 1
# The model reads tables of at most 64 points.
MODEL_TABLE = 64
GM1_MODEL_SPAN = 0.62


def pulse_subcircuit(top_text):
    """pipsa_mod2 as pipsa_mod2_pulse: the flip-flop's inputs taken off the comparator and made ports.

    The comparator stays on q as in the loop; its outputs drive nothing.
    """
    header = re.search(r"^\.subckt pipsa_mod2 (.*)$", top_text, flags=re.MULTILINE)
    retime = re.findall(r"^xretime ck sp sn (.*)$", top_text, flags=re.MULTILINE)
    if header is None or len(retime) != 1:
        raise MeasurementError("pipsa_mod2 has no .subckt line or not exactly one xretime on sp and sn")
    text = top_text.replace(f"xretime ck sp sn {retime[0]}", f"xretime ck fp fn {retime[0]}")
    return text.replace(header.group(0), f".subckt pipsa_mod2_pulse {header.group(1)} fp fn")


def decision_sources(decisions, period, vdda):
    """The flip-flop's inputs as the comparator's SR latch would drive them, one decision a period.

    Decision k is set after the CLK pin's rising edge k, which the bench clock puts at
    (k + 1/2) periods.
    """
    points = {"p": [(0.0, vdda if decisions[0] > 0 else 0.0)], "n": [(0.0, 0.0 if decisions[0] > 0 else vdda)]}
    for index in range(1, len(decisions)):
        if decisions[index] == decisions[index - 1]:
            continue
        start = (index + 0.5) * period + DECISION_AFTER
        high = decisions[index] > 0
        for side, rising in (("p", high), ("n", not high)):
            before, after = (0.0, vdda) if rising else (vdda, 0.0)
            points[side] += [(start, before), (start + DECISION_EDGE, after)]
    lines = []
    for side in ("p", "n"):
        pairs = " ".join(f"{time:.5e} {value:.4f}" for time, value in points[side])
        lines += [f"vf{side} sf{side} 0 pwl({pairs})", f"rf{side} sf{side} f{side} {DECISION_OHMS:g}"]
    return lines


def pulse_deck(signoff, root, decisions):
    period = bench.period_of(signoff.range)
    stop = (len(decisions) + 0.5) * period + 0.2e-9
    text = bench.modulator_deck(signoff, root, signoff.range, stop, bench.input_sources(dc=0.0), PULSE_SAVES,
                                title="pulse response, decisions driven")
    top = str((pathlib.Path(root).resolve() / "netlist" / "pipsa_mod2.spice"))
    instance = "xdut inp inn iref clk en range dout rdy vdda vddd 0 pipsa_mod2"
    if text.count(f".include {top}\n") != 1 or text.count(instance + "\n") != 1:
        raise MeasurementError("the modulator deck no longer holds the expected top and instance lines")
    text = text.replace(f".include {top}\n", ".include pulse.spice\n")
    sources = "\n".join(decision_sources(decisions, period, signoff.vdd))
    return text.replace(instance + "\n", f"{instance[:-len('pipsa_mod2')]}fp fn pipsa_mod2_pulse\n{sources}\n"), stop


def idle_decisions(range_, count):
    """Decisions of the ideal loop at zero input from a zero state, which keep x1 and x2 near zero."""
    period = bench.period_of(range_)
    coefficients = loop.solve(loop.resonator_g(32), loop.design_rho(period))
    return ideal.run(count, lambda t: np.zeros_like(t), coefficients).astype(int)


def pulse_patterns(range_):
    """Baseline and changed decisions: alternating in the hold, the idle pattern after release,
    and a -1, +1 pair of the idle pattern swapped, a doublet whose response stays in range.

    The doublet drives x1 and x2 negative, since the idle pattern leaves them slightly positive.
    """
    release = RELEASE_PERIODS[range_]
    idle = idle_decisions(range_, IDLE_PERIODS + RESPONSE_PERIODS + 8)
    hold = np.array([1 if (release - index) % 2 == 0 else -1 for index in range(release)])
    baseline = np.concatenate([hold, idle])
    pairs = [index for index in range(release + IDLE_PERIODS, len(baseline) - RESPONSE_PERIODS - 1)
             if baseline[index] == -1 and baseline[index + 1] == 1]
    if not pairs:
        raise MeasurementError("the idle pattern holds no -1, +1 pair to swap")
    change = pairs[0]
    changed = baseline.copy()
    changed[change], changed[change + 1] = 1, -1
    end = change + RESPONSE_PERIODS + 1
    return baseline[:end], changed[:end], change


def run_pulse(signoff, root):
    """Both pulse runs side by side; returns the two waves and the decisions."""
    baseline, changed, change = pulse_patterns(signoff.range)
    folder = signoff.folder / "pulse"
    subcircuit = pulse_subcircuit((pathlib.Path(root) / "netlist" / "pipsa_mod2.spice").read_text())
    decks = {}
    for name, decisions in (("baseline", baseline), ("changed", changed)):
        (folder / name).mkdir(parents=True, exist_ok=True)
        (folder / name / "pulse.spice").write_text(subcircuit)
        decks[name], stop = pulse_deck(signoff, root, decisions)
    bench.run_all(decks, folder, workers=2, stop=stop)
    waves = {name: ngspice.read_wrdata(folder / name / "wave.txt", PULSE_SAVES) for name in decks}
    return waves, baseline, changed, change


def release_period(wave, signoff, count):
    """The period whose rising CLK edge RDY follows: the integrators start from there."""
    period = bench.period_of(signoff.range)
    ready = bench.rise_after(wave["scale"], wave["v(rdy)"], signoff.vddd / 2, bench.ENABLE_AT)
    release = int(np.floor((ready - 0.5 * period - 50e-12) / period))
    expected = RELEASE_PERIODS[signoff.range]
    if abs(release - expected) > RELEASE_SLIP or release >= count:
        raise MeasurementError(f"RDY rose at {ready * 1e9:.2f} ns, in period {release}, "
                               f"not near period {expected}")
    return release


def sample_pulse(wave, decisions, signoff, release):
    """q, x1 and x2 at the comparator's sampling instants (ck rising) from the release on.

    Also checks that the flip-flop passed every decision on.
    """
    period = bench.period_of(signoff.range)
    half = signoff.vddd / 2
    times = wave["scale"]
    edges = (np.arange(len(decisions)) + 0.5) * period + 50e-12
    sampling = np.array([delay_bench.delay.crossing(times, wave["v(xdut.ck)"], half, 1, after=edge,
                                                    before=edge + period / 2) for edge in edges[release:]])
    held = np.interp(sampling[1:], times, wave["v(xdut.d)"] - wave["v(xdut.db)"])
    if np.any(np.abs(held) < half) or np.any(np.sign(held) != decisions[release:-1]):
        raise MeasurementError("the flip-flop did not pass the driven decisions on")
    states = {
        "x1": wave["v(xdut.x1p)"] - wave["v(xdut.x1n)"],
        "x2": wave["v(xdut.x2p)"] - wave["v(xdut.x2n)"],
        "q": wave["v(xdut.qp)"] - wave["v(xdut.qn)"],
    }
    samples = {name: np.interp(sampling, times, values) for name, values in states.items()}
    inside = times >= sampling[0]
    peaks = {name: float(np.max(np.abs(values[inside]))) for name, values in states.items()}
    return samples, peaks, float(np.mean(sampling - edges[release:]))


@dataclass
class Decision:
    """The delay bench's results at this corner."""
    offset: float
    hysteresis: float
    sampling_delay: float
    magnitudes: list
    delays: dict
    currents: dict
    resolution: float


def decision_tables(signoff):
    """Trip points once, then the delay tables, through the delay bench's own session at 200 MHz."""
    folder = signoff.folder / "delay"
    folder.mkdir(parents=True, exist_ok=True)
    deck = delay_bench.write_deck(folder, signoff.header, signoff.netlist)
    session = delay_bench.Session(deck, folder)
    try:
        runner = delay_bench.Bench(session)
        after_zero, after_one = delay_bench.trip_points(runner, TABLE_STEP)
        return delay_bench.tables(runner, after_zero, after_one, signoff.vddd, TABLE_STEP)
    finally:
        session.close()


def run_decision(signoff, root, period):
    """The delay tables at this period, from one run of decision_tables for both ranges.

    The flip-flop takes the falling edge, so at another period than the tables' every delay moves
    by the change in half a period.
    """
    rising, falling = shared.once(signoff, root, "decision",
                                  lambda folder: decision_tables(dataclasses.replace(signoff, folder=folder)))
    magnitudes = list(delay_bench.MAGNITUDES)
    shift = (period - delay_bench.PERIOD) / 2
    delays = {}
    for dac in pulse.DACS:
        delays[f"{dac}_rise"] = [rising[magnitude][dac] + shift for magnitude in magnitudes]
        delays[f"{dac}_fall"] = [falling[magnitude][dac] + shift for magnitude in magnitudes]
    # q at the comparator's sampling instant, just past the trip point after a 0 and after a 1
    smallest = magnitudes[0]
    after_zero_q = rising[smallest]["threshold"] - smallest
    after_one_q = falling[smallest]["threshold"] + smallest
    results = list(rising.values()) + list(falling.values())
    # a rising decision follows a 0 (the DAC at -I), a falling one follows a 1
    currents = {}
    for dac in pulse.DACS:
        after_zero = np.mean([result[f"{dac}_current"] for result in rising.values()])
        after_one = np.mean([result[f"{dac}_current"] for result in falling.values()])
        currents[dac] = float((after_one - after_zero) / 2)
    return Decision(offset=float((after_zero_q + after_one_q) / 2),
                    hysteresis=float((after_zero_q - after_one_q) / 2),
                    sampling_delay=float(np.mean([result["sampling"] for result in results])),
                    magnitudes=magnitudes, delays=delays, currents=currents,
                    resolution=float(max(rising[smallest]["resolution"], falling[smallest]["resolution"])))


def gm1_deck(signoff, root):
    root = pathlib.Path(root).resolve()
    lines = [
        "* Gm1 transfer curve, outputs held at VCM",
        f".include {signoff.header}",
        f".include {signoff.netlist}",
        f".include {root / 'benches' / 'reference.spice'}",
        "",
        "* supplies, reference, bias",
        f"vdda vdda 0 {signoff.vdd}",
        f"ven en 0 {signoff.vddd}",
        "vpreset preset 0 0",
        "vrst rst 0 0",
        "xref iref vdda 0 bench_iref",
        "xbias en iref vbn vcm vbdac vbcas vdda 0 pipsa_bias",
        "",
        "* Gm1 and its CMFB, outputs held at the bias's VCM through 0 V sources",
        "xgm1 inp inn outp outn vcmfb1 vbn preset vdda 0 pipsa_gm1",
        "xcmfb1 outp outn vcm vcmfb1 vbn en rst vdda 0 pipsa_cmfb",
        "ehold hold 0 vcm 0 1",
        "vg1p outp hold 0",
        "vg1n outn hold 0",
        "",
        "* differential input through 1 kOhm each side",
        "vin drive 0 0",
        f"vcmin cmin 0 {bench.INPUT_CM}",
        "einp sinp cmin drive 0 0.5",
        "einn sinn cmin drive 0 -0.5",
        "rinp sinp inp 1k",
        "rinn sinn inn 1k",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"dc vin {-GM1_SPAN:.4f} {GM1_SPAN:.4f} {GM1_STEP:.4f}",
        "let current = i(vg1p) - i(vg1n)",
        "wrdata gm1.txt current",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_gm1(signoff, root):
    """Gm1's differential output current into x1 against its differential input."""
    folder = signoff.folder / "gm1"
    ngspice.run(gm1_deck(signoff, root), folder, rank=ngspice.SESSION_RANK)
    table = ngspice.read_wrdata(folder / "gm1.txt", ["current"])
    inputs, currents = table["scale"], table["current"]
    if len(inputs) < 2 * round(GM1_SPAN / GM1_STEP) or inputs[0] > -GM1_SPAN * 0.99 or inputs[-1] < GM1_SPAN * 0.99:
        raise MeasurementError("Gm1's sweep is short")
    return inputs, currents


def dac_units(top_text, positive, negative):
    """How many DAC units of pipsa_mod2 drive the given output pair."""
    count = len(re.findall(rf"^xdac\w* d db {positive} {negative} vbdac vbcas vss pipsa_dac_unit\b", top_text,
                           flags=re.MULTILINE))
    if count == 0:
        raise MeasurementError(f"pipsa_mod2 has no DAC unit on {positive} and {negative}")
    return count


def switch_deck(signoff, root, units, period):
    """Each DAC's units with their outputs held at VCM plus and minus SWITCH_SWING/2, D toggling."""
    root = pathlib.Path(root).resolve()
    high = signoff.vddd
    lines = [
        "* DAC switch charge against the output voltage",
        f".include {signoff.header}",
        f".include {signoff.netlist}",
        f".include {root / 'benches' / 'reference.spice'}",
        f"vdda vdda 0 {signoff.vdd}",
        f"ven en 0 {signoff.vddd}",
        "xref iref vdda 0 bench_iref",
        "xbias en iref vbn vcm vbdac vbcas vdda 0 pipsa_bias",
        f"vd d 0 pulse(0 {high} {period:.4e} {SWITCH_EDGE_TIME:.3e} {SWITCH_EDGE_TIME:.3e} "
        f"{period - SWITCH_EDGE_TIME:.4e} {2 * period:.4e})",
        f"vdb db 0 pulse({high} 0 {period:.4e} {SWITCH_EDGE_TIME:.3e} {SWITCH_EDGE_TIME:.3e} "
        f"{period - SWITCH_EDGE_TIME:.4e} {2 * period:.4e})",
        "ecm cm 0 vcm 0 1",
    ]
    saves = []
    for dac, count in units.items():
        for side, swing in (("up", SWITCH_SWING), ("down", -SWITCH_SWING)):
            name = f"{dac}{side}"
            # each source's current is what the units draw from that output
            lines += [f"v{name}p cm {name}pi {-swing / 2:.4f}", f"v{name}n cm {name}ni {swing / 2:.4f}"]
            lines += [f"x{name}{index} d db {name}pi {name}ni vbdac vbcas 0 pipsa_dac_unit" for index in range(count)]
            saves += [f"i(v{name}p)", f"i(v{name}n)"]
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"tran 5p {(SWITCH_EDGES + 1.5) * period:.4e} 0 20p",
        f"wrdata switch.txt {' '.join(saves)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", saves


def switch_capacitance(times, up, down, edges, period, swing):
    """Capacitance that takes charge from the outputs at each DAC edge, from the charge against the swing.

    up and down are the differential currents (positive side less negative) out of the outputs held
    at +swing and -swing. Over a period centred on each edge, the output at +swing gives up more
    charge than the one at -swing by twice the capacitance times the swing; the mean over the
    edges is returned.
    """
    times, up = check_pair(times, up, 16, "switch current at +swing")
    _, down = check_pair(times, down, 16, "switch current at -swing")
    if not swing > 0:
        raise MeasurementError(f"swing {swing} must be positive")
    values = []
    for edge in edges:
        inside = (times >= edge - period / 2) & (times <= edge + period / 2)
        if inside.sum() < 8 or times[0] > edge - period / 2 or times[-1] < edge + period / 2:
            raise MeasurementError(f"too few points around the edge at {edge:.3e} s")
        values.append((np.trapezoid(up[inside], times[inside]) - np.trapezoid(down[inside], times[inside]))
                      / (2 * swing))
    if len(values) < 2:
        raise MeasurementError("fewer than two edges")
    capacitance = float(np.mean(values))
    if not capacitance > 0:
        raise MeasurementError(f"switch capacitance of {capacitance:.3g} F is not positive")
    return capacitance


def run_switch(signoff, root, period):
    """DAC1's and DAC2's switch capacitance, as many units as pipsa_mod2 has on each integrator."""
    top = (pathlib.Path(root).resolve() / "netlist" / "pipsa_mod2.spice").read_text()
    units = {dac: dac_units(top, *outputs) for dac, outputs in SWITCH_OUTPUTS.items()}
    folder = signoff.folder / "switch"
    deck, saves = switch_deck(signoff, root, units, period)
    ngspice.run(deck, folder, rank=ngspice.SESSION_RANK)
    table = ngspice.read_wrdata(folder / "switch.txt", saves)
    edges = period * np.arange(1, SWITCH_EDGES + 1)
    capacitances = {}
    for dac in units:
        up = table[f"i(v{dac}upp)"] - table[f"i(v{dac}upn)"]
        down = table[f"i(v{dac}downp)"] - table[f"i(v{dac}downn)"]
        capacitances[dac] = switch_capacitance(table["scale"], up, down, edges, period, SWITCH_SWING)
    return capacitances


def thinned(count, limit=MODEL_TABLE):
    """Indices of at most limit points spread evenly over count, both ends kept."""
    if count < 2:
        raise MeasurementError("a table needs at least two points")
    return np.unique(np.round(np.linspace(0, count - 1, min(count, limit))).astype(int))


def small_signal_gm(inputs, currents, span=0.05):
    """Slope at zero input of a cubic fitted to the points within span of it."""
    inputs = np.asarray(inputs, dtype=float)
    currents = np.asarray(currents, dtype=float)
    near = np.abs(inputs) <= span
    if near.sum() < 5:
        raise MeasurementError("too few points of the transfer curve near zero")
    return float(np.polyfit(inputs[near], currents[near], 3)[-2])


def jitter_deck(signoff, root):
    period = bench.period_of(signoff.range)
    half = signoff.vddd / 2
    lines = [
        "* clock gate and buffer noise at the switching point",
        f".include {signoff.header}",
        f".include {signoff.netlist}",
        f"vddd vddd 0 {signoff.vddd}",
        f"vdda vdda 0 {signoff.vdd}",
        f"ven en 0 {signoff.vddd}",
        f"vclk sclk 0 dc {half:.4f} ac 1 pulse(0 {signoff.vddd} 1n 100p 100p {period / 2 - 100e-12:.4e} {period:.4e})",
        "rclk sclk clk 100",
        "xclk clk en ckg ck vddd 0 pipsa_clkgate",
        "",
        "* loads of ckg and ck as in pipsa_mod2",
        "xseqload ckg 0 0 0 vddd vddd seqclock sky130_fd_sc_hd__dlclkp_1",
        "xcalload ck 0 0 0 vddd vddd calclock sky130_fd_sc_hd__dlclkp_1",
        f"vq q 0 {bench.INPUT_CM}",
        "xcmp ck q q cp cn vdda 0 pipsa_comparator",
        "xret ck cp cn d db dout vddd 0 pipsa_retime",
        "cwck ck 0 20f",
        "",
        # KLU breaks .noise in ngspice
        ".options sparse",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"tran 1p {1e-9 + 1.5 * period:.4e}",
        "wrdata edge.txt v(clk) v(ck)",
        # the switching point in three sweeps, the last at 10 uV: a ninth of the points of two
        f"dc vclk 0 {signoff.vddd} 0.01",
        f"meas dc coarse when v(ck)={half}",
        "let low = coarse - 0.02",
        "let high = coarse + 0.02",
        "dc vclk $&low $&high 2e-4",
        f"meas dc middle when v(ck)={half}",
        "let low = middle - 2e-4",
        "let high = middle + 2e-4",
        "dc vclk $&low $&high 1e-5",
        f"meas dc trip when v(ck)={half}",
        'echo "switching_point = $&trip"',
        "alter vclk dc = $&trip",
        f"noise v(ck) vclk {JITTER_SWEEP}",
        "setplot previous",
        "wrdata noise.txt inoise_spectrum",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_jitter(signoff, root):
    """Estimated rms jitter of the CLK edges from the clock gate and buffer.

    .noise at the static switching point, referred to the CLK pin, integrated from half the
    clock frequency (slower noise moves neighbouring edges alike) to the inverse of twice ck's
    edge time (the buffer passes no faster noise within one edge) or, if lower, gain_limit, over
    the pin's slope at the switching point; the slower of the two edges counts. An estimate, not
    a periodic noise analysis.
    """
    period = bench.period_of(signoff.range)
    folder = signoff.folder / "jitter"
    log = ngspice.run(jitter_deck(signoff, root), folder, rank=ngspice.SESSION_RANK)
    trip = ngspice.echoed(log, "switching_point")
    edge = ngspice.read_wrdata(folder / "edge.txt", ["v(clk)", "v(ck)"])
    times = edge["scale"]
    crossing = delay_bench.delay.crossing
    slopes = []
    for direction in (1, -1):
        moment = crossing(times, edge["v(clk)"], trip, direction)
        slopes.append(abs(np.interp(moment, times, np.gradient(edge["v(clk)"], times))))
    low, high = 0.1 * signoff.vddd, 0.9 * signoff.vddd
    rise = crossing(times, edge["v(ck)"], high, 1) - crossing(times, edge["v(ck)"], low, 1)
    if not 0 < rise < period / 2:
        raise MeasurementError(f"ck's edge time {rise:.3g} s is out of range")
    table = ngspice.read_wrdata(folder / "noise.txt", ["inoise_spectrum"])
    frequencies, density = table["scale"], table["inoise_spectrum"]
    low = 1 / (2 * period)
    high = min(1 / (2 * rise), gain_limit(frequencies, density, low))
    return band_rms(frequencies, density, low, high) / min(slopes)


def gain_limit(frequencies, density, low):
    """Frequency above low where the input-referred density first climbs to twice its least value.

    There the buffer's gain at its switching point falls, and the density referred through it
    grows with no meaning for an edge.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    above = np.flatnonzero(frequencies >= low)
    if len(above) < 2 or not np.all(np.isfinite(density[above])):
        raise MeasurementError("the clock buffer's noise record does not reach above half the clock")
    least = above[np.argmin(density[above])]
    rising = np.flatnonzero((frequencies > frequencies[least]) & (density > 2 * density[least]))
    return float(frequencies[rising[0]]) if len(rising) else float(frequencies[-1])


def front_end_noise(signoff, densities=None, folder=None):
    """Input-referred noise of the Gm1 stage and the DAC bias's share as relative noise on I1.

    densities and the folder of the .noise runs that gave them are the tran bench's own, or
    None to run them here.
    """
    if densities is None:
        densities, folder = tran.noise_densities(signoff), signoff.folder
    frequencies, stage, iref_noise = densities
    iref = tran.reference_current(folder)
    if not iref > 0:
        raise MeasurementError(f"IREF of {iref} A")
    return frequencies, stage, iref_noise / iref


@dataclass
class Measurement:
    """What the characterisation measured besides the parameters: the transistors' pulse response."""
    baseline: np.ndarray
    changed: np.ndarray
    response: dict
    elements: pulse.Elements
    timing: pulse.Timing
    fit_error_pct: float
    figures: dict


def nominal_elements(range_, currents):
    period = bench.period_of(range_)
    c1, c2 = loop.NOMINAL_CAPACITANCE[range_]
    sized = loop.size(loop.solve(loop.resonator_g(32), loop.design_rho(period)), period, 50e-6, 80e-6, 5e-6, 5e-6, c2)
    return pulse.Elements(c1=c1, c2=c2, gm2=50e-6, gm3=sized["gm3"], g1=0.0, g2=0.0,
                          i1=currents["dac1"], i2=currents["dac2"], i0=currents["dac0"], r0=sized["r0"])


def characterise(signoff, root=None, noise=True, densities=None, noise_folder=None):
    """The model's parameters at this corner from block runs, and the pulse response they were fitted to.

    The pulse runs go side by side with the delay session and then the short block runs, at most
    four simulations at once. Without noise, the clock's jitter and the front end's .noise are
    not run and the model has neither; densities from noise_folder stand in for the .noise runs.
    """
    root = pathlib.Path(root or pathlib.Path.cwd()).resolve()
    period = bench.period_of(signoff.range)

    def in_folder(run, *arguments):
        return lambda folder: run(dataclasses.replace(signoff, folder=folder), root, *arguments)

    # Benches at the same corner and range share these runs; Gm1's sweep is the same at both ranges.
    def blocks():
        decision = run_decision(signoff, root, period)
        gm1 = shared.once(signoff, root, "gm1", in_folder(run_gm1))
        switch = shared.once(signoff, root, "switch", in_folder(run_switch, period), signoff.range)
        if not noise:
            return decision, gm1, switch, 0.0, (np.array([]), np.array([]), np.array([]))
        jitter = shared.once(signoff, root, "jitter", in_folder(run_jitter), signoff.range)
        return decision, gm1, switch, jitter, front_end_noise(signoff, densities, noise_folder)

    with ThreadPoolExecutor(max_workers=2) as pool:
        pulse_future = pool.submit(shared.once, signoff, root, "pulse", in_folder(run_pulse), signoff.range)
        blocks_future = pool.submit(blocks)
        waves, baseline, changed, change = pulse_future.result()
        decision, (gm1_input, gm1_current), switch, jitter, (frequencies, input_noise, dac_noise) = \
            blocks_future.result()

    # sampled pulse response from the release on
    release = release_period(waves["baseline"], signoff, change)
    if release_period(waves["changed"], signoff, change) != release:
        raise MeasurementError("the two pulse runs were released in different periods")
    samples, peaks, measured_sampling = {}, {}, {}
    for name, decisions in (("baseline", baseline), ("changed", changed)):
        samples[name], peaks[name], measured_sampling[name] = sample_pulse(waves[name], decisions, signoff, release)
    response = {signal: samples["changed"][signal] - samples["baseline"][signal] for signal in pulse.SIGNALS}
    released = (baseline[release:], changed[release:])

    # elements fitted at the delay table's resolved edges
    largest = {key: values[-1] for key, values in decision.delays.items()}
    timing = pulse.Timing(period=period, sampling=decision.sampling_delay, edges=largest)
    # the switch nodes are measured, so the fit leaves them as they are and finds the leakage without them
    guess = dataclasses.replace(nominal_elements(signoff.range, decision.currents),
                                switch_c1=switch["dac1"], switch_c2=switch["dac2"])
    elements, excess, fit_error = pulse.fit(response, *released, timing, guess)

    # The DAC charge lands later in the loop than the delay bench's current crossing says, so
    # the model's tables carry the fitted excess on every entry.
    delays = {key: [float(value + excess) for value in values] for key, values in decision.delays.items()}

    # q follows x2 with a gain under 1 (DAC0's output resistance against R0)
    gain = elements.q_gain
    if not 0.5 < gain < 1.5:
        raise MeasurementError(f"q's gain from x2 of {gain:.3f} is out of range")
    gm1 = small_signal_gm(gm1_input, gm1_current)
    inside = np.flatnonzero(np.abs(gm1_input) <= GM1_MODEL_SPAN + 1e-9)
    curve = inside[thinned(len(inside))]
    spectrum = thinned(len(frequencies)) if len(frequencies) else np.array([], dtype=int)
    parameters = model.Parameters(
        period=period, duty=0.5, jitter_rms=jitter, sampling_delay=decision.sampling_delay,
        c1=elements.c1, c2=elements.c2, gm2=elements.gm2, gm3=elements.gm3, g1=elements.g1, g2=elements.g2,
        i1=elements.i1, i2=elements.i2, i0=elements.i0, r0=elements.r0, q_gain=gain,
        switch_c1=elements.switch_c1, switch_c2=elements.switch_c2,
        gm1_input=[float(value) for value in gm1_input[curve]],
        gm1_current=[float(value) for value in gm1_current[curve]],
        offset=decision.offset, hysteresis=decision.hysteresis,
        delay_magnitudes=decision.magnitudes, delays=delays,
        noise_frequencies=[float(value) for value in frequencies[spectrum]],
        input_noise=[float(value) for value in input_noise[spectrum]],
        dac_noise=[float(value) for value in dac_noise[spectrum]],
        seed=SEED)

    # the normalised a0 is R0 I0 over q's gain times A2
    circuit = loop.Circuit(period=period, gm2=elements.gm2, gm3=elements.gm3, i1=elements.i1, i2=elements.i2,
                           i0=elements.i0, r0=elements.r0 / gain, c1=elements.c1, c2=elements.c2).coefficients()
    band_edge = 1 / (64 * period)
    figures = {
        "c1_pf": elements.c1 * 1e12, "c2_pf": elements.c2 * 1e12, "gm2_us": elements.gm2 * 1e6,
        "gm3_us": elements.gm3 * 1e6, "g1_us": elements.g1 * 1e6, "g2_us": elements.g2 * 1e6,
        "r0_kohm": elements.r0 * 1e-3, "q_gain": gain, "r0_model_kohm": elements.r0 / gain * 1e-3,
        "i1_ua": elements.i1 * 1e6, "i2_ua": elements.i2 * 1e6,
        "i0_ua": elements.i0 * 1e6, "a2_mv": circuit["a2_v"] * 1e3, "a1": circuit["a1"], "a0": circuit["a0"],
        "g": circuit["g"],
        "rho_table": (np.mean([largest["dac1_rise"], largest["dac1_fall"]]) - decision.sampling_delay) / period,
        "excess_delay_ps": excess * 1e12,
        "rho": (np.mean([largest["dac1_rise"], largest["dac1_fall"]]) + excess - decision.sampling_delay) / period,
        "pulse_fit_error_pct": fit_error,
        "switch_c1_ff": switch["dac1"] * 1e15, "switch_c2_ff": switch["dac2"] * 1e15,
        "gm1_us": gm1 * 1e6, "full_scale_v": elements.i1 / gm1,
        "offset_mv": decision.offset * 1e3, "hysteresis_mv": decision.hysteresis * 1e3,
        "sampling_delay_ps": decision.sampling_delay * 1e12,
        "pulse_sampling_delay_ps": np.mean(list(measured_sampling.values())) * 1e12,
        "resolution_ps": decision.resolution * 1e12,
        "jitter_ps": jitter * 1e12,
        "x1_peak_v": max(peak["x1"] for peak in peaks.values()),
        "x2_peak_v": max(peak["x2"] for peak in peaks.values()),
    }
    if noise:
        figures["input_noise_uv"] = band_rms(frequencies, input_noise, 1 / (2 ** 16 * period), band_edge) * 1e6
        figures["dac_noise_ppm"] = band_rms(frequencies, dac_noise, 1 / (2 ** 16 * period), band_edge) * 1e6
    for key, values in decision.delays.items():
        figures[f"{key}_min_ps"] = min(values) * 1e12
        figures[f"{key}_max_ps"] = max(values) * 1e12
    measurement = Measurement(baseline=released[0], changed=released[1], response=response, elements=elements,
                              timing=pulse.shifted(timing, excess), fit_error_pct=fit_error, figures=figures)
    return parameters, measurement


def beside(signoff, work, noise=True, densities=None):
    """characterise() in the blocks folder while work() runs, its parameters left in parameters.json.

    densities are the bench's own, from .noise runs in its folder.
    """
    with ThreadPoolExecutor(max_workers=1) as pool:
        blocks = pool.submit(characterise, dataclasses.replace(signoff, folder=signoff.folder / "blocks"), None,
                             noise, densities, signoff.folder)
        work()
        parameters, _ = blocks.result()
    (signoff.folder / "parameters.json").write_text(json.dumps(dataclasses.asdict(parameters)))
