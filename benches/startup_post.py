"""Start-up time from the startup deck's record: the later of bias settling and the first good window."""

import os
import pathlib
import sys

from pipsa import bench, ngspice, startup
from pipsa.sndr import MeasurementError

ENABLE_AT = 10.05e-9
INPUT = 0.3
PERIOD = 5e-9
# the bias's final value: the last 100 ns of the 1 us record
FINAL_FROM = 0.9e-6


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vddd = float(os.environ.get("SIGNOFF_VDDD", os.environ.get("SIGNOFF_VDD", "1.8")))
    wave = ngspice.read_wrdata(folder / "wave.txt", ["v(dout)", "v(rdy)", "i(vprobe)"] + [f"v(xdut.t{bit})" for bit in range(4)])
    times = wave["scale"]
    bias = startup.settle_time(times, -wave["i(vprobe)"], ENABLE_AT, final_from=FINAL_FROM)
    ready = bench.rise_after(times, wave["v(rdy)"], vddd / 2, ENABLE_AT)
    edges = bench.rising_edges(1, times[-1] - PERIOD)
    edges = edges[edges > ready]
    bits = bench.sample_decisions(times, wave["v(dout)"], edges[1:], vddd)
    try:
        window = startup.window_settle_time(edges[:-1], bits, INPUT, ENABLE_AT)
        print("window_settled = 1")
    except startup.NotSettled as unsettled:
        # A loop that never settles gets the record's length, a lower bound that
        # fails the row, instead of no figure at all.
        window = unsettled.bound
        print("window_settled = 0")
    print(f"bias_settle_ns = {bias * 1e9:.1f}")
    print(f"ready_ns = {(ready - ENABLE_AT) * 1e9:.1f}")
    print(f"window_ns = {window * 1e9:.1f}")
    code = sum((wave[f"v(xdut.t{bit})"][-1] > vddd / 2) << bit for bit in range(4))
    print(f"trim_code = {code}")
    print(f"startup_ns = {max(bias, window) * 1e9:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, MeasurementError) as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
