"""The loop's R*C1 and R*C2 at the trim code that the modulator's own start-up latches."""

import os
import pathlib

import numpy as np

from pipsa import bench, loop, looprc, ngspice
from pipsa.sndr import MeasurementError

SETTLE_PERIODS = 2
READY_PERIODS = 30
HOLD_OHMS = 1e3
TEST_VOLTS = 1.1
TEST_RESISTOR = "w=1 l=18.5"
BITS = [f"v(xdut.t{bit})" for bit in range(looprc.TRIM_BITS)]
STARTUP_SAVES = ["v(rdy)"] + BITS

# res_high_po of R0's size at tt, 1.1 V across it
NOMINAL_OHMS = 6389


def probe_frequency(range_):
    """A twentieth of the clock, where the trim switches' R*C is negligible."""
    return 1 / (20 * bench.period_of(range_))


def startup_stop(range_):
    return (READY_PERIODS + SETTLE_PERIODS) * bench.period_of(range_)


def probe_deck(signoff, root, codes):
    """AC deck of pipsa_mod2_probe held at each code, one run per injection node."""
    root = pathlib.Path(root).resolve()
    frequency = probe_frequency(signoff.range)
    vddd = signoff.vddd
    bits = {bit: f"{{{vddd} * (floor(code / {2 ** bit}) - 2 * floor(code / {2 ** (bit + 1)}))}}"
            for bit in range(looprc.TRIM_BITS)}
    lines = [
        "* loop capacitances in place, trim code forced",
        f".include {signoff.header}",
        f".include {signoff.netlist}",
        ".include probe.spice",
        f".include {root / 'benches' / 'reference.spice'}",
        f".param code={codes[0]}",
        f"vdda vdda 0 {signoff.vdd}",
        f"vddd vddd 0 {vddd}",
        "xref iref vdda 0 bench_iref",
        f"ven en 0 {vddd}",
        f"vrange range 0 {vddd * signoff.range}",
        *bench.input_sources(dc=0.0),
        "xdut inp inn iref clk en range dout rdy vdda vddd 0 x1p x1n x2p x2n ck calck rst preset "
        "charge encal t0 t1 t2 t3 pipsa_mod2_probe",
        "cdout dout 0 20f",
        "rclk clk 0 100",
        "rrdy rdy 0 100",
        "",
        "* sequencer lines held as after RDY, the clock stopped low",
        *[f"r{name} {name} 0 100" for name in ("ck", "calck", "rst", "preset", "charge", "encal")],
        *[f"vt{bit} t{bit}drive 0 {bits[bit]}" for bit in range(looprc.TRIM_BITS)],
        *[f"rt{bit} t{bit}drive t{bit} 100" for bit in range(looprc.TRIM_BITS)],
        "",
        "* Both integrators are held by a differential resistor so that the operating point",
        "* stays near the common mode; it adds only a real part to each node's admittance.",
        f"rh1 x1p x1n {HOLD_OHMS:g}",
        f"rh2 x2p x2n {HOLD_OHMS:g}",
        "i1 x1n x1p dc 0 ac 1",
        "i2 x2n x2p dc 0 ac 0",
        "",
        "* R0's resistor at this corner",
        f"vrt rtop 0 {TEST_VOLTS}",
        f"xrt rtop 0 0 sky130_fd_pr__res_high_po {TEST_RESISTOR}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "op",
        f"let test_ohms = {TEST_VOLTS} / abs(i(vrt))",
        "print test_ohms",
    ]
    for code in codes:
        lines += [
            f"alterparam code={code}",
            "reset",
            "alter @i1[acmag]=1",
            "alter @i2[acmag]=0",
            f"ac lin 1 {frequency:.6e} {frequency:.6e}",
            "let z11 = (v(x1p) - v(x1n)) / 2",
            "let z21 = (v(x2p) - v(x2n)) / 2",
            f"wrdata code{code}_x1.txt z11 z21",
            "alter @i1[acmag]=0",
            "alter @i2[acmag]=1",
            f"ac lin 1 {frequency:.6e} {frequency:.6e}",
            "let z12 = (v(x1p) - v(x1n)) / 2",
            "let z22 = (v(x2p) - v(x2n)) / 2",
            f"wrdata code{code}_x2.txt z12 z22",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_impedance(folder, code):
    """The 2x2 impedance matrix of one code from its two injections' wrdata files."""
    columns = []
    for node in ("x1", "x2"):
        path = pathlib.Path(folder) / f"code{code}_{node}.txt"
        if not path.is_file():
            raise ngspice.SimulationError(f"missing simulation output {path}")
        columns.append(looprc.complex_row(path.read_text()))
    return np.column_stack(columns)


def test_ohms(log):
    for line in log.splitlines():
        if line.strip().startswith("test_ohms"):
            return float(line.split("=")[1])
    raise MeasurementError("the deck printed no test_ohms")


def simulate(signoff):
    stop = startup_stop(signoff.range)
    deck = bench.modulator_deck(signoff, pathlib.Path.cwd(), signoff.range, stop, bench.input_sources(dc=0.0),
                                STARTUP_SAVES, title="loop_rc start-up")
    bench.run_all({"startup": deck}, signoff.folder, workers=1, stop=stop)
    wave = ngspice.read_wrdata(signoff.folder / "startup" / "wave.txt", STARTUP_SAVES)
    ready = bench.rise_after(wave["scale"], wave["v(rdy)"], signoff.vddd / 2, bench.ENABLE_AT)
    if ready > READY_PERIODS * bench.period_of(signoff.range):
        raise MeasurementError(f"RDY rose at {ready * 1e9:.0f} ns")
    code = looprc.trim_code([wave[name][-1] for name in BITS], signoff.vddd)
    (signoff.folder / "trim_code.txt").write_text(f"{code}\n")
    run_probe(signoff, [code])


def run_probe(signoff, codes):
    folder = signoff.folder / "probe"
    folder.mkdir(parents=True, exist_ok=True)
    top = (pathlib.Path.cwd() / "netlist" / "pipsa_mod2.spice").read_text()
    (folder / "probe.spice").write_text(looprc.probe_subcircuit(top))
    log = ngspice.run(probe_deck(signoff, pathlib.Path.cwd(), codes), folder, name="run")
    (folder / "test_ohms.txt").write_text(f"{test_ohms(log)}\n")


def analyse(signoff):
    code = int((signoff.folder / "trim_code.txt").read_text())
    folder = signoff.folder / "probe"
    ohms = float((folder / "test_ohms.txt").read_text())
    c1, c2 = looprc.node_capacitances(read_impedance(folder, code), probe_frequency(signoff.range))
    c1_nominal, c2_nominal = loop.NOMINAL_CAPACITANCE[signoff.range]
    print(f"trim_code = {code}")
    print(f"c1_pf = {c1 * 1e12:.4f}")
    print(f"c2_pf = {c2 * 1e12:.4f}")
    print(f"r_ratio = {ohms / NOMINAL_OHMS:.4f}")
    print(f"rc_error_pct = {looprc.rc_error_pct(ohms, c1, NOMINAL_OHMS, c1_nominal):.3f}")
    print(f"rc_error_pct = {looprc.rc_error_pct(ohms, c2, NOMINAL_OHMS, c2_nominal):.3f}")


def sweep(signoff):
    """Every code at this corner, for design: prints C1, C2 and R*C against nominal."""
    codes = list(range(2 ** looprc.TRIM_BITS))
    run_probe(signoff, codes)
    folder = signoff.folder / "probe"
    ohms = float((folder / "test_ohms.txt").read_text())
    c1_nominal, c2_nominal = loop.NOMINAL_CAPACITANCE[signoff.range]
    print(f"r_ratio = {ohms / NOMINAL_OHMS:.4f}")
    for code in codes:
        c1, c2 = looprc.node_capacitances(read_impedance(folder, code), probe_frequency(signoff.range))
        print(f"code {code}: c1_pf {c1 * 1e12:.4f} c2_pf {c2 * 1e12:.4f} "
              f"rc1 {looprc.rc_error_pct(ohms, c1, NOMINAL_OHMS, c1_nominal):.2f} "
              f"rc2 {looprc.rc_error_pct(ohms, c2, NOMINAL_OHMS, c2_nominal):.2f}")


if __name__ == "__main__":
    if os.environ.get("LOOP_RC_SWEEP"):
        bench.command("loop_rc", sweep, lambda signoff: None)
    else:
        bench.command("loop_rc", simulate, analyse)
