"""Start-up after a supply ramp, 200 MHz, DC inputs at +0.3 and -0.3 of full scale."""

import pathlib

import numpy as np

from pipsa import bench, ngspice, startup

RAMP = 200e-9
# EN's 50% point, 100 ns after the ramp ends
ENABLE_AT = RAMP + 100e-9 + 50e-12
# windows read up to 900 ns after enable, and one period to read the last decision
STOP = ENABLE_AT + 900e-9 + bench.period_of(1)
FINAL_FROM = STOP - 100e-9
INPUTS = {"positive": 0.3, "negative": -0.3}
NODES = ["x1p", "x1n", "x2p", "x2n", "qp", "qn"]
SAVES = ["v(dout)", "v(rdy)", "i(vprobe)", "v(xdut.vcm)"] + [f"v(xdut.{node})" for node in NODES]


def deck(signoff, root, value):
    lines = [
        f"* start-up after a supply ramp, {value:+.1f} of full scale",
        *bench.modulator_includes(signoff, root),
        "* supplies and bandgap from 0 V",
        f"vdda vdda 0 pwl(0 0 {RAMP:.3e} {signoff.vdd})",
        f"vddd vddd 0 pwl(0 0 {RAMP:.3e} {signoff.vddd})",
        f"vbg bg 0 pwl(0 0 {RAMP:.3e} 1.2)",
        "xref iref bg vdda 0 bench_iref_mirror",
        "* pins through kit buffers",
        f"vclk sclk 0 pulse(0 {signoff.vddd} 2.5n 100p 100p 2.4n 5n)",
        "xclk sclk 0 0 vddd vddd clk sky130_fd_sc_hd__clkbuf_4",
        f"ven sen 0 pwl(0 0 {ENABLE_AT - 50e-12:.4e} 0 {ENABLE_AT + 50e-12:.4e} {signoff.vddd})",
        "xen sen 0 0 vddd vddd en sky130_fd_sc_hd__buf_2",
        f"vrange srange 0 {signoff.vddd}",
        "xrange srange 0 0 vddd vddd range sky130_fd_sc_hd__buf_2",
        *bench.input_sources(dc=value),
        "xdut inp inn iref clk en range dout rdy vdda vddd 0 pipsa_mod2",
        "cdout dout 0 50f",
        "crdy rdy 0 10f",
        "* bias probe: one more tail copy, as Gm1's tails see the bias",
        "xprobe probe xdut.vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "vprobe vprobe probe 0",
        "rprobe vdda vprobe 10k",
        ".options method=trap bypass=1 klu",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"save {' '.join(SAVES)}",
        f"tran 0.25n {STOP:.4e}",
        f"wrdata wave.txt {' '.join(SAVES)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(signoff):
    decks = {name: deck(signoff, pathlib.Path.cwd(), value) for name, value in INPUTS.items()}
    bench.run_all(decks, signoff.folder, workers=len(decks), stop=STOP)


def state_at(wave, time):
    """x1, x2 and q differential, and x1 and x2 common mode against VCM, at one time, V."""
    level = lambda node: float(np.interp(time, wave["scale"], wave[f"v(xdut.{node})"]))
    state = {f"{node}_differential": level(f"{node}p") - level(f"{node}n") for node in ("x1", "x2", "q")}
    for node in ("x1", "x2"):
        state[f"{node}_common"] = (level(f"{node}p") + level(f"{node}n")) / 2 - level("vcm")
    return state


def analyse(signoff):
    for name, value in INPUTS.items():
        wave = ngspice.read_wrdata(signoff.folder / name / "wave.txt", SAVES)
        start = startup.read_start(wave, ENABLE_AT, value, signoff.vddd, FINAL_FROM)
        print(f"{name}_window_settled = {int(start.settled)}")
        print(f"{name}_bias_settle_ns = {start.bias * 1e9:.1f}")
        print(f"{name}_ready_ns = {start.ready * 1e9:.1f}")
        print(f"{name}_window_ns = {start.window * 1e9:.1f}")
        for key, level in state_at(wave, ENABLE_AT + start.ready).items():
            print(f"{name}_{key}_at_ready_mv = {level * 1e3:.1f}")
        print(f"startup_ns = {start.time * 1e9:.1f}")


if __name__ == "__main__":
    bench.command("startup_ramp", simulate, analyse)
