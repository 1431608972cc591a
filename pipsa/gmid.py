"""gm/ID and delay tables from ngspice sweeps of nfet_01v8 and pfet_01v8."""

import argparse
import csv
import pathlib

import numpy as np

from pipsa import ngspice

LENGTHS = [0.15, 0.25, 0.5, 1.0, 2.0]
WIDTH = 10.0
VDS = 0.6
CORNERS = {"tt": ("tt", 27), "ss_cold": ("ss", -40), "ff_hot": ("ff", 85)}
DEVICES = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
QUANTITIES = ["id", "gm", "gds", "cgg"]


def sweep_deck(device, process, temp):
    model = DEVICES[device]
    sign = 1 if device == "nfet" else -1
    lines = [f"* {device} gm/ID sweep", ngspice.kit_library(process), f".temp {temp}"]
    saves = []
    for index, length in enumerate(LENGTHS):
        # drain and gate sources per length; pfet source and bulk sit at 0 with negative biases
        lines.append(f"xm{index} d{index} g 0 0 {model} w={WIDTH} l={length} "
                     f"ad={WIDTH * 0.29:.3f} as={WIDTH * 0.29:.3f} pd={2 * WIDTH + 0.58:.2f} ps={2 * WIDTH + 0.58:.2f}")
        lines.append(f"vd{index} d{index} 0 {sign * VDS}")
        for quantity in QUANTITIES:
            saves.append(f"@m.xm{index}.m{model}[{quantity}]")
    lines.append("vg g 0 0")
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"save {' '.join(saves)}",
        f"dc vg 0 {sign * 1.8} {sign * 0.005}",
        f"wrdata sweep.txt {' '.join(saves)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", saves


def delay_deck(process, temp, vdd):
    """Inverter chain at fanout 4; the delay table of the kit's 0.15 um devices."""
    lines = [f"* fanout-4 inverter delay", ngspice.kit_library(process), f".temp {temp}",
             ".subckt inverter a y vdd vss wn=1",
             "xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}",
             "xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={2*wn} l=0.15 ad={wn*0.58} as={wn*0.58} pd={4*wn+0.58} ps={4*wn+0.58}",
             ".ends",
             f"vdd vdd 0 {vdd}",
             "vin in 0 pulse(0 {} 1n 50p 50p 2n 4n)".format(vdd)]
    width = 1.0
    node = "in"
    for stage in range(4):
        lines.append(f"x{stage} {node} n{stage} vdd 0 inverter wn={width}")
        node = f"n{stage}"
        width *= 4
    lines += [".control", "set num_threads=1", "tran 2p 6n",
              f"meas tran tfall trig v(n0) val={vdd / 2} rise=1 targ v(n1) val={vdd / 2} fall=1",
              f"meas tran trise trig v(n0) val={vdd / 2} fall=1 targ v(n1) val={vdd / 2} rise=1",
              "echo \"delay $&tfall $&trise\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def build(folder):
    folder = pathlib.Path(folder)
    rows = []
    delays = []
    for corner, (process, temp) in CORNERS.items():
        for device in DEVICES:
            run_folder = folder / "runs" / f"{device}_{corner}"
            deck, saves = sweep_deck(device, process, temp)
            ngspice.run(deck, run_folder)
            table = ngspice.read_wrdata(run_folder / "sweep.txt", saves)
            vgs = np.abs(table["scale"])
            for index, length in enumerate(LENGTHS):
                prefix = f"@m.xm{index}.m{DEVICES[device]}"
                current = np.abs(table[f"{prefix}[id]"])
                gm = np.abs(table[f"{prefix}[gm]"])
                gds = np.abs(table[f"{prefix}[gds]"])
                cgg = np.abs(table[f"{prefix}[cgg]"])
                valid = current > 1e-9
                for k in np.flatnonzero(valid):
                    rows.append({
                        "corner": corner, "device": device, "l_um": length, "vgs": round(vgs[k], 4),
                        "id_per_um_ua": current[k] / WIDTH * 1e6, "gm_id": gm[k] / current[k],
                        "gm_gds": gm[k] / gds[k], "ft_ghz": gm[k] / (2 * np.pi * cgg[k]) / 1e9,
                    })
        vdd = {"tt": 1.8, "ss_cold": 1.71, "ff_hot": 1.89}[corner]
        run_folder = folder / "runs" / f"delay_{corner}"
        log = ngspice.run(delay_deck(process, temp, vdd), run_folder)
        values = [line.split()[1:] for line in log.splitlines() if line.startswith("delay ")]
        if not values:
            raise ngspice.SimulationError(f"no delay printed at {corner}")
        fall, rise = (float(value) for value in values[-1])
        delays.append({"corner": corner, "fo4_fall_ps": fall * 1e12, "fo4_rise_ps": rise * 1e12})

    with open(folder / "gmid.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    with open(folder / "delay.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(delays[0]))
        writer.writeheader()
        writer.writerows(delays)
    return rows, delays


def lookup(rows, corner, device, length, gm_id):
    """Current density, intrinsic gain and fT at a given gm/ID, by interpolation."""
    chosen = [row for row in rows if row["corner"] == corner and row["device"] == device
              and abs(row["l_um"] - length) < 1e-9]
    if not chosen:
        raise KeyError(f"no table for {device} l={length} at {corner}")
    chosen.sort(key=lambda row: row["gm_id"])
    x = np.array([row["gm_id"] for row in chosen])
    result = {}
    for key in ("id_per_um_ua", "gm_gds", "ft_ghz", "vgs"):
        result[key] = float(np.interp(gm_id, x, [row[key] for row in chosen]))
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    args = parser.parse_args()
    rows, delays = build(args.out)
    for device in DEVICES:
        for length in LENGTHS:
            for gm_id in (8, 12, 16):
                entry = lookup(rows, "tt", device, length, gm_id)
                print(f"tt {device} l={length} gm/ID={gm_id}: {entry['id_per_um_ua']:.2f} uA/um, "
                      f"gm/gds {entry['gm_gds']:.0f}, fT {entry['ft_ghz']:.1f} GHz, vgs {entry['vgs']:.3f}")
    for delay in delays:
        print(f"{delay['corner']} FO4 fall {delay['fo4_fall_ps']:.1f} ps rise {delay['fo4_rise_ps']:.1f} ps")


if __name__ == "__main__":
    main()
