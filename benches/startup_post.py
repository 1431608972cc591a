"""Start-up time from the startup deck's record: the later of bias settling and the first good window."""

import os
import pathlib
import sys

from pipsa import ngspice, startup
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
    start = startup.read_start(wave, ENABLE_AT, INPUT, vddd, FINAL_FROM)
    print(f"window_settled = {int(start.settled)}")
    print(f"bias_settle_ns = {start.bias * 1e9:.1f}")
    print(f"ready_ns = {start.ready * 1e9:.1f}")
    print(f"window_ns = {start.window * 1e9:.1f}")
    code = sum((wave[f"v(xdut.t{bit})"][-1] > vddd / 2) << bit for bit in range(4))
    print(f"trim_code = {code}")
    print(f"startup_ns = {start.time * 1e9:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, MeasurementError) as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
