"""Clock-edge-to-DAC-edge delay of the comparator, retiming flip-flop and DACs."""

import os
import pathlib
import subprocess
import sys

import numpy as np

from pipsa import delay
from pipsa.bench import children_cpu_seconds
from pipsa.ngspice import SESSION_RANK, SimulationError, machine_slot, read_wrdata

PERIOD = 5e-9
FIRST_EDGE = 2.5e-9
CHANGE = FIRST_EDGE + PERIOD + 0.5e-9
SAMPLE = FIRST_EDGE + 2 * PERIOD
STOP = SAMPLE + 3.5e-9
MAGNITUDES = [0.1e-3, 0.3e-3, 1e-3, 3e-3, 10e-3, 30e-3, 100e-3]
# Offsets of 60 to 110 mV were seen with mismatch, so the search spans 0.3 V either way. It
# starts within 20 mV of DAC0's step from zero (43 and 45 mV at tt), where the corners lie.
BRACKET = 0.3
NARROW = 0.02
DAC0_STEP = 0.044
PRESET = 0.25
RESOLUTION = 10e-6
STEP = 10e-12
# The search's trials take steps of up to 50 ps, 3.6 times fewer points; they put the trip
# point 8 uV off at tt, so it is found again at STEP close by.
SEARCH_STEP = 50e-12
VCM = 1.1

SAVED = ["v(clk)", "v(ck)", "v(cp)", "v(cn)", "v(d)", "v(db)", "v(qp)", "v(qn)",
         "i(vi1p)", "i(vi1n)", "i(vi2p)", "i(vi2n)", "i(vi0p)", "i(vi0n)", "i(vcmp)"]
DACS = {"dac1": ("i(vi1p)", "i(vi1n)"), "dac2": ("i(vi2p)", "i(vi2n)"), "dac0": ("i(vi0p)", "i(vi0n)")}

DECK = """* Decision path delay
.include {header}
.include {netlist}
.include {reference}

* supplies
vdda vdda 0 {{vdd}}
vcmp vddacmp 0 {{vdd}}
vddd vddd 0 {{vddd}}

* clock at the CLK pin, through the modulator's own gate and buffer
vclk clksource 0 pulse(0 {{vddd}} 2.45n 100p 100p 2.4n 5n)
rclk clksource clk 100
xclk clk vddd ckg ck vddd 0 pipsa_clkgate

* sequencer clock gates on ckg and ck, held off as after RDY
xseqload ckg 0 0 0 vddd vddd seqclock sky130_fd_sc_hd__dlclkp_1
xcalload ck 0 0 0 vddd vddd calclock sky130_fd_sc_hd__dlclkp_1

* bias from the reference, as in the modulator
xref iref vdda 0 bench_iref
xbias vddd iref vbn vcm vbdac vbcas vdda 0 pipsa_bias

* x2 held at the common mode, differential input stepped from the preset to the test value
vx2p x2sourcep 0 pwl(0 {vcm} 1n {vcm})
vx2n x2sourcen 0 pwl(0 {vcm} 1n {vcm})
rx2p x2sourcep x2p 1k
rx2n x2sourcen x2n 1k

* integrator banks at 200 MHz, released, trim code 0110 (nominal at tt)
vrange range 0 {{vddd}}
vrst rst 0 0
vt0 t0 0 0
vt1 t1 0 {{vddd}}
vt2 t2 0 {{vddd}}
vt3 t3 0 0

* C2 and R0 as in pipsa_mod2
xc2 x2p x2n range rst t0 t1 t2 t3 vdda 0 pipsa_intcap base=0.14574p step=0.011607p copybase=0.2893p copystep=0.013528p
xr0p x2p qp 0 sky130_fd_pr__res_high_po w=1 l=19.7
xr0n x2n qn 0 sky130_fd_pr__res_high_po w=1 l=19.7
cwx2p x2p 0 8f
cwx2n x2n 0 8f
cwqp qp 0 3f
cwqn qn 0 3f

* comparator and retiming flip-flop
xcmp ck qp qn cp cn vddacmp 0 pipsa_comparator
xret ck cp cn d db dout vddd 0 pipsa_retime

* Hold the latches decided in the operating point: from their metastable point the DACs start
* starved and their bias takes several periods to recover.
.ic v(cp)=0 v(cn)={{vdd}} v(d)=0 v(db)={{vddd}}

* wire and pin loads, the estimates of pipsa_mod2
cwck ck 0 20f
cwd d 0 30f
cwdb db 0 30f
cwdout dout 0 50f

* DAC0 at q
vi0p qp i0p 0
vi0n qn i0n 0
xdac0 d db i0p i0n vbdac vbcas 0 pipsa_dac_unit

* DAC2 at x2
vi2p x2p i2p 0
vi2n x2n i2n 0
xdac2 d db i2p i2n vbdac vbcas 0 pipsa_dac_unit

* x1 with C1 and DAC1
vx1 x1source 0 {vcm}
rx1p x1source x1p 1k
rx1n x1source x1n 1k
xc1 x1p x1n range rst t0 t1 t2 t3 vdda 0 pipsa_intcap base=1.1217p step=0.05957p copybase=1.5686p copystep=0.069502p
cwx1p x1p 0 15f
cwx1n x1n 0 15f
vi1p x1p i1p 0
vi1n x1n i1n 0
{dac1}

* KLU: 9% less CPU than Sparse 1.3 here, the same printed delays (runs/ci-time.md)
.options klu
.end
"""


class Session:
    """One ngspice process in pipe mode, so the kit is read once per corner and sample."""

    SENTINEL = "@@ready@@"

    def __init__(self, deck, folder):
        self.folder = folder
        # short sessions go before every long record, so that the bench's own limit holds
        self.slot = machine_slot(rank=SESSION_RANK)
        self.slot.__enter__()
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.log = open(folder / "session.log", "w")
        self.command("set num_threads=1")
        self.command("set wr_singlescale")
        self.command("save " + " ".join(SAVED))

    def command(self, text):
        self.process.stdin.write(f"{text}\necho {self.SENTINEL}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                raise SimulationError(f"ngspice stopped during '{text}'")
            if line.strip() == self.SENTINEL:
                break
            lines.append(line)
        output = "".join(lines)
        self.log.write(output)
        for line in lines:
            lowered = line.lower()
            if "error" in lowered or "no such" in lowered or "too small" in lowered or "aborted" in lowered:
                raise SimulationError(f"ngspice failed on '{text}': {line.strip()}")
        return output

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        self.process.wait(timeout=60)
        self.slot.__exit__(None, None, None)
        self.log.close()


class Bench:
    def __init__(self, session):
        self.session = session
        self.count = 0

    def trial(self, preset, test, largest_step=STEP):
        """Two cycles at the preset differential input, then one at the test value."""
        high, low = VCM + preset / 2, VCM - preset / 2
        test_high, test_low = VCM + test / 2, VCM - test / 2
        for side, (start, end) in (("p", (high, test_high)), ("n", (low, test_low))):
            self.session.command(f"alter @vx2{side}[pwl] = [ 0 {start:.9f} {CHANGE:.4e} {start:.9f} "
                                 f"{CHANGE + 20e-12:.4e} {end:.9f} ]")
        self.session.command(f"tran {STEP:.4e} {STOP:.4e} 0 {largest_step:.4e}")
        self.count += 1
        name = f"trial{self.count}.txt"
        self.session.command(f"wrdata {name} {' '.join(SAVED)}")
        self.session.command("destroy all")
        table = read_wrdata(self.session.folder / name, SAVED)
        (self.session.folder / name).unlink()
        return table

    def decision(self, preset, test, largest_step=STEP):
        table = self.trial(preset, test, largest_step)
        return bool(table["v(d)"][-1] > table["v(db)"][-1])


def clock_edges(table, vddd):
    """Rising and falling edges at the CLK pin around the test cycle, and the comparator's own rising clock."""
    time = table["scale"]
    rising = delay.crossing(time, table["v(clk)"], vddd / 2, 1, after=SAMPLE - 0.5e-9, before=SAMPLE + 0.5e-9)
    falling = delay.crossing(time, table["v(clk)"], vddd / 2, -1, after=rising, before=rising + PERIOD)
    sampling = delay.crossing(time, table["v(ck)"], vddd / 2, 1, after=rising, before=falling)
    return rising, falling, sampling


def measure(table, vddd, direction):
    """Delays of one test cycle from its rising edge at the CLK pin."""
    time = table["scale"]
    rising, falling, sampling = clock_edges(table, vddd)
    result = {"falling": falling - rising, "sampling": sampling - rising}
    for name, (positive, negative) in DACS.items():
        current = table[positive] - table[negative]
        # the last crossing, since the comparator's kick into q can briefly reverse DAC0's current
        result[name] = delay.crossing(time, current, 0.0, direction, after=rising, before=rising + PERIOD,
                                      last=True) - rising
        # the previous decision's current, steady at the test cycle's rising edge
        result[f"{name}_current"] = np.interp(rising, time, current)
    result["resolution"] = delay.crossing(time, table["v(cp)"] - table["v(cn)"], 0.0, direction,
                                          after=sampling, before=falling) - sampling
    result["threshold"] = np.interp(sampling - 0.1e-9, time, table["v(qp)"] - table["v(qn)"])
    window = (time >= sampling - 0.2e-9) & (time <= falling)
    start = np.interp(sampling - 0.2e-9, time, table["v(qp)"] + table["v(qn)"])
    result["kick_common"] = np.max(np.abs(table["v(qp)"][window] + table["v(qn)"][window] - start)) / 2
    start = np.interp(sampling - 0.2e-9, time, table["v(qp)"] - table["v(qn)"])
    result["kick_differential"] = np.max(np.abs(table["v(qp)"][window] - table["v(qn)"][window] - start))
    cycle = time >= sampling - 0.2e-9
    result["comparator_current"] = -np.trapezoid(table["i(vcmp)"][cycle], time[cycle]) / PERIOD
    return result


def write_deck(folder, header, netlist):
    dac1 = "\n".join(f"xdac1u{index} d db i1p i1n vbdac vbcas 0 pipsa_dac_unit" for index in range(16))
    deck = pathlib.Path(folder) / "delay.sp"
    reference = pathlib.Path("benches/reference.spice").resolve()
    deck.write_text(DECK.format(header=header, netlist=netlist, reference=reference, vcm=VCM, dac1=dac1))
    return deck


def trip_points(bench, step=STEP):
    """Trip points after a decision of 0 and of 1, since DAC0 shifts q by its step."""
    trips = []
    for preset, centre in ((-PRESET, -DAC0_STEP), (PRESET, DAC0_STEP)):
        trips.append(delay.trip_point(lambda test: bench.decision(preset, test, SEARCH_STEP),
                                      lambda test: bench.decision(preset, test, step), centre, NARROW, BRACKET,
                                      RESOLUTION))
    return tuple(trips)


def tables(bench, trip_after_zero, trip_after_one, vddd, step=STEP):
    """Measured rising and falling decisions at each magnitude from the trip points."""
    rising, falling = {}, {}
    for magnitude in MAGNITUDES:
        up = bench.trial(-PRESET, trip_after_zero + magnitude, step)
        down = bench.trial(PRESET, trip_after_one - magnitude, step)
        if not (up["v(d)"][-1] > up["v(db)"][-1] and down["v(d)"][-1] < down["v(db)"][-1]):
            raise delay.MeasurementError(f"wrong decision at {magnitude * 1e3} mV from the trip point")
        rising[magnitude] = measure(up, vddd, 1)
        falling[magnitude] = measure(down, vddd, -1)
    return rising, falling


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    deck = write_deck(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])

    session = Session(deck, folder)
    bench = Bench(session)
    try:
        trip_after_zero, trip_after_one = trip_points(bench)
        print(f"trip_after_zero_mv = {trip_after_zero * 1e3:.4f}")
        print(f"trip_after_one_mv = {trip_after_one * 1e3:.4f}")
        rising, falling = tables(bench, trip_after_zero, trip_after_one, vddd)
        for magnitude in MAGNITUDES:
            for sign, result in (("+", rising[magnitude]), ("-", falling[magnitude])):
                print(f"* {sign}{magnitude * 1e3:g} mV: " + " ".join(
                    f"{name} {result[name] * 1e12:.1f} ps" for name in ("resolution", "dac1", "dac2", "dac0")))
    finally:
        session.close()

    results = list(rising.values()) + list(falling.values())
    for name in DACS:
        print(f"spread_ps = {delay.spread(result[name] for result in results) * 1e12:.2f}")
    skews = {name: delay.rise_fall({key: value[name] for key, value in rising.items()},
                                   {key: value[name] for key, value in falling.items()}) for name in DACS}
    for name, skew in skews.items():
        print(f"{name}_rise_fall_ps = {skew * 1e12:.2f}")
    print(f"rise_fall_ps = {max(skews.values()) * 1e12:.2f}")
    print(f"delay_ps = {np.mean([result['dac1'] for result in results]) * 1e12:.1f}")
    print(f"tff_ps = {np.mean([result['dac1'] - result['falling'] for result in results]) * 1e12:.1f}")
    # loop delay from the comparator's sampling edge, which the clock buffer delays as well
    print(f"clock_buffer_ps = {np.mean([result['sampling'] for result in results]) * 1e12:.1f}")
    rho = delay.loop_delay([result["dac1"] for result in results], [result["sampling"] for result in results], PERIOD)
    print(f"rho = {rho:.4f}")
    smallest = (rising[MAGNITUDES[0]], falling[MAGNITUDES[0]])
    print(f"resolution_ps = {max(result['resolution'] for result in smallest) * 1e12:.1f}")
    # comparator input at its trip point after each decision; a positive difference favours repeating
    hysteresis = 0.5 * (smallest[0]["threshold"] - smallest[1]["threshold"]) - MAGNITUDES[0]
    print(f"hysteresis_mv = {hysteresis * 1e3:.3f}")
    print(f"kickback_common_mv = {max(result['kick_common'] for result in results) * 1e3:.2f}")
    print(f"kickback_differential_mv = {max(result['kick_differential'] for result in results) * 1e3:.3f}")
    print(f"comparator_ua = {np.mean([result['comparator_current'] for result in results]) * 1e6:.2f}")
    print(f"trials = {bench.count}")
    print(f"cpu_s = {children_cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, delay.MeasurementError) as error:
        print(f"delay bench failed: {error}", file=sys.stderr)
        sys.exit(1)
