"""First integrator as in the loop: in-band input-referred noise, Gm1's HD3, expected SNDR."""

import dataclasses
import math
import pathlib

import numpy as np

from pipsa import bench, frontend, ideal, loop, ngspice, sndr
from pipsa.sndr import MeasurementError

# Trim codes latched by the loop_rc bench's whole-modulator start-up (schematic, 200 MHz).
TRIM_CODES = {"tt": 6, "ss_cold": 0, "ff_hot": 15}

# Loop delay beyond half a period, from the delay bench's rho on the extracted core at each corner.
FLIP_FLOP_DELAYS = {"tt": loop.FLIP_FLOP_DELAY, "ss_cold": 494.5e-12, "ff_hot": 311.5e-12}

OSR = 32
MODEL_RECORD = 2 ** 16
FLICKER_EDGE = 100e3
AMPLITUDE = 10 ** (-4 / 20)
SIGNAL_RMS = AMPLITUDE * bench.FULL_SCALE / math.sqrt(2)
IDEAL_TONES = (127, 331, 619)

# HD3 record in clock periods; the input tone and the x1 swing tone in cycles per record.
# The swing tone stands in for the loop's shaped quantization noise on x1; 163 shares no
# low product with the input's third harmonic.
HD3_PERIODS = 1024
HD3_CYCLES = 5
SWING_CYCLES = 163
SWING_PEAK = 0.3
HD3_SAMPLES = 8192
HD3_SETTLE = 1e-6

SWEEP = "dec 40 300 10meg"


def corner_table(table, corner):
    if corner not in table:
        raise MeasurementError(f"no entry for corner {corner}")
    return table[corner]


def front_end(signoff, root, dac_lines, hold):
    """Supplies, bias, the first integrator with its next stage, DAC1 and x1's hold."""
    code = corner_table(TRIM_CODES, signoff.corner)
    bits = [signoff.vddd * ((code >> index) & 1) for index in range(4)]
    root = pathlib.Path(root).resolve()
    return [
        f".include {signoff.header}",
        f".include {signoff.netlist}",
        f".include {root / 'benches' / 'reference.spice'}",
        "",
        "* supplies, reference, controls",
        f"vdda vdda 0 {signoff.vdd}",
        f"vddd vddd 0 {signoff.vddd}",
        "xref iref vdda 0 bench_iref",
        f"ven en 0 {signoff.vddd}",
        "vpreset preset 0 0",
        "vrst rst 0 0",
        f"vrange range 0 {signoff.vddd * signoff.range}",
        *[f"vt{index} t{index} 0 {bit}" for index, bit in enumerate(bits)],
        "",
        "* bias",
        "xbias en iref vbn vcm vbdac vbcas vdda 0 pipsa_bias",
        "",
        f"* first integrator, C1 at trim code {code}",
        "xgm1 inp inn g1p g1n vcmfb1 vbn preset vdda 0 pipsa_gm1",
        "vg1p g1p x1p 0",
        "vg1n g1n x1n 0",
        "xcmfb1 x1p x1n vcm vcmfb1 vbn en rst vdda 0 pipsa_cmfb",
        "xc1 x1p x1n range rst t0 t1 t2 t3 vdda 0 pipsa_intcap base=1.1217p step=0.05957p copybase=1.5686p copystep=0.069502p",
        "cwx1p x1p 0 15f",
        "cwx1n x1n 0 15f",
        "",
        "* DAC1",
        *dac_lines,
        "",
        "* second integrator as x1's load, resonator back into x1",
        "xgm2 x1p x1n x2p x2n vcmfb2 vbn preset vdda 0 pipsa_gm2",
        "xcmfb2 x2p x2n vcm vcmfb2 vbn en rst vdda 0 pipsa_cmfb",
        "xc2 x2p x2n range rst t0 t1 t2 t3 vdda 0 pipsa_intcap base=0.14574p step=0.011607p copybase=0.2893p copystep=0.013528p",
        "xgm3 x2p x2n x1n x1p vbn en vdda 0 pipsa_gm3",
        "",
        "* differential holds",
        *hold,
    ]


def dac_lines(split, vddd):
    """DAC1's 16 units, split of them steered to x1p's side and the rest to x1n's."""
    lines = [f"vd dhigh 0 {vddd}", "vdb dlow 0 0"]
    for index in range(16):
        gates = "dhigh dlow" if index < split else "dlow dhigh"
        lines.append(f"xdac1u{index} {gates} x1p x1n vbdac vbcas 0 pipsa_dac_unit")
    return lines


def servo(node, gain):
    """A noiseless integrating hold of a differential node, crossing over far below the band.

    Controlled sources make no noise, and a load on x1 alone scales the output noise and the
    signal alike, so the hold leaves the input-referred noise as it is.
    """
    return [
        f"g{node}i 0 {node}h {node}p {node}n 1e-6",
        f"c{node}i {node}h 0 1e-6",
        f"g{node}l {node}h 0 {node}h 0 1e-12",
        f"g{node}p {node}p 0 {node}h 0 {gain}",
        f"g{node}n {node}n 0 {node}h 0 {-gain}",
    ]


def stiff(node):
    """A noiseless 1 mS differential conductance; x2 stays quiet as the loop keeps it."""
    return [f"g{node}s {node}p {node}n {node}p {node}n 1e-3"]


def noise_deck(signoff, root, split):
    lines = [
        f"* Front end noise, DAC1 {split} units one way",
        *front_end(signoff, root, dac_lines(split, signoff.vddd), servo("x1", 3e-3) + stiff("x2")),
        "",
        "* differential input through 1 kOhm each side",
        "vin drive 0 dc 0 ac 1",
        f"vcmin cmin 0 {bench.INPUT_CM}",
        "einp sinp cmin drive 0 0.5",
        "einn sinn cmin drive 0 -0.5",
        "rinp sinp inp 1k",
        "rinn sinn inn 1k",
        "",
        # KLU breaks .noise in ngspice
        ".options sparse",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "op",
        "let x1_offset_mv = (v(x1p) - v(x1n)) * 1e3",
        "let x1_cm = (v(x1p) + v(x1n)) / 2",
        "let idda_ua = -i(vdda) * 1e6",
        'echo "x1_offset_mv = $&x1_offset_mv"',
        'echo "x1_cm = $&x1_cm"',
        'echo "idda_ua = $&idda_ua"',
        "let iref_ua = -i(v.xref.vbg) * 1e6",
        'echo "iref_ua = $&iref_ua"',
        f"noise v(x1p,x1n) vin {SWEEP}",
        "setplot noise1",
        "wrdata noise.txt inoise_spectrum",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def hd3_timing(signoff):
    record = HD3_PERIODS * bench.period_of(signoff.range)
    return record, HD3_SETTLE + record


def hd3_deck(signoff, root):
    record, stop = hd3_timing(signoff)
    frequency = HD3_CYCLES / record
    swing = SWING_CYCLES / record
    half = AMPLITUDE * bench.FULL_SCALE / 2
    phase = -360 * frequency * HD3_SETTLE
    swing_phase = -360 * swing * HD3_SETTLE
    step = record / HD3_SAMPLES
    # x1 follows the swing tone through a stiff noiseless hold; Gm1's own output current is read
    # at vg1p and vg1n, which the hold does not carry.
    hold = [
        f"vsw swing 0 sin(0 {SWING_PEAK} {swing:.6e} 0 0 {swing_phase:.4f})",
        "gx1p x1p 0 x1p x1n 0.01",
        "gx1n x1n 0 x1n x1p 0.01",
        "gs1p 0 x1p swing 0 0.01",
        "gs1n x1n 0 swing 0 0.01",
        *stiff("x2"),
    ]
    lines = [
        "* Front end HD3 at -4 dBFS with x1 swinging",
        *front_end(signoff, root, dac_lines(8, signoff.vddd), hold),
        "",
        "* -4 dBFS input through 1 kOhm each side",
        f"vinp sinp 0 sin({bench.INPUT_CM} {half:.6f} {frequency:.6e} 0 0 {phase:.4f})",
        f"vinn sinn 0 sin({bench.INPUT_CM} {half:.6f} {frequency:.6e} 0 0 {phase + 180:.4f})",
        "rinp sinp inp 1k",
        "rinn sinn inn 1k",
        "",
        ".options method=gear reltol=1e-6 abstol=1e-14 vntol=1e-9",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "save i(vg1p) i(vg1n) v(x1p) v(x1n)",
        f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
        "wrdata hd3.txt i(vg1p) i(vg1n) v(x1p) v(x1n)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(signoff):
    root = pathlib.Path.cwd()
    decks = {"noise16": noise_deck(signoff, root, 16), "noise8": noise_deck(signoff, root, 8),
             "hd3": hd3_deck(signoff, root)}
    bench.run_all(decks, signoff.folder, workers=2)


def read_noise(path):
    table = ngspice.read_wrdata(path, ["inoise_spectrum"])
    return table["scale"], table["inoise_spectrum"]


def ideal_sndr(signoff):
    """Worst ideal-loop SNDR over three tones, 2^16 samples each: the loop as solved, at the corner's delay."""
    period = bench.period_of(signoff.range)
    solved = loop.solve(loop.resonator_g(OSR), loop.design_rho(period))
    rho = 0.5 + corner_table(FLIP_FLOP_DELAYS, signoff.corner) / period
    coefficients = dataclasses.replace(solved, rho=rho)
    figures = [sndr.sndr([ideal.run(MODEL_RECORD, ideal.sine(AMPLITUDE, cycles, MODEL_RECORD, 0.3), coefficients)],
                         OSR) for cycles in IDEAL_TONES]
    return min(figures)


def analyse(signoff):
    period = bench.period_of(signoff.range)
    first_bin = 1 / (MODEL_RECORD * period)
    band_edge = 1 / (2 * OSR * period)
    noise = {}
    for name in ("noise16", "noise8"):
        frequencies, density = read_noise(signoff.folder / name / "noise.txt")
        noise[name] = (frontend.band_rms(frequencies, density, first_bin, band_edge),
                       frontend.band_rms(frequencies, density, FLICKER_EDGE, band_edge))
        for spot in (100e3, 1e6):
            value = np.interp(math.log(spot), np.log(frequencies), density)
            print(f"{name}_density_{spot / 1e3:.0f}k_nv = {value * 1e9:.1f}")

    # noise_uv: DAC1 all one way, from the first bin of a 2^16-sample record to f_B
    print(f"noise_uv = {noise['noise16'][0] * 1e6:.1f}")
    # noise_split_uv: DAC1 8 units each way, same band
    print(f"noise_split_uv = {noise['noise8'][0] * 1e6:.1f}")
    # noise_100k_uv and noise_split_100k_uv: the same two from 100 kHz to f_B
    print(f"noise_100k_uv = {noise['noise16'][1] * 1e6:.1f}")
    print(f"noise_split_100k_uv = {noise['noise8'][1] * 1e6:.1f}")

    record, stop = hd3_timing(signoff)
    columns = ["i(vg1p)", "i(vg1n)", "v(x1p)", "v(x1n)"]
    wave = ngspice.read_wrdata(signoff.folder / "hd3" / "hd3.txt", columns)
    times = HD3_SETTLE + record * np.arange(HD3_SAMPLES) / HD3_SAMPLES
    if wave["scale"][-1] < times[-1]:
        raise MeasurementError("HD3 record is too short")
    current = np.interp(times, wave["scale"], wave["i(vg1p)"] - wave["i(vg1n)"])
    swing = np.interp(times, wave["scale"], wave["v(x1p)"] - wave["v(x1n)"])
    hd3 = frontend.harmonic_dbc(current, HD3_CYCLES, 3)
    print(f"hd3_dbc = {hd3:.2f}")
    print(f"hd2_dbc = {frontend.harmonic_dbc(current, HD3_CYCLES, 2):.2f}")
    print(f"x1_swing_peak_v = {np.max(np.abs(swing)):.3f}")
    print(f"gm1_us = {frontend.tone_amplitude(current, HD3_CYCLES) / (AMPLITUDE * bench.FULL_SCALE) * 1e6:.1f}")

    # sndr_expected_db: an estimate, the ideal loop's SNDR with noise_uv and hd3_dbc added as powers
    ideal_db = ideal_sndr(signoff)
    print(f"sndr_ideal_db = {ideal_db:.2f}")
    expected = frontend.expected_sndr(ideal_db, noise["noise16"][0], hd3, SIGNAL_RMS)
    print(f"sndr_expected_db = {expected:.2f}")


if __name__ == "__main__":
    bench.command("frontend", simulate, analyse)
