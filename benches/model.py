"""Model bench: the blocks characterised at the corner, then the model against the transistors."""

import dataclasses
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from pipsa import bench, characterise, loop, model, ngspice, pulse, sndr
from pipsa.sndr import MeasurementError

RECORD = 2 ** 16
AMPLITUDE = 10 ** (-4 / 20)
# 127 cycles put HD2 and HD3 in band; 331 and 619 reach the upper half of the 1024-bin band
TONES = (127, 331, 619)
PHASE = 0.3
JITTER = 10e-12
DUTIES = (0.47, 0.53)
WORKERS = 6


def pulse_error(parameters, measurement, signoff):
    """Largest model-against-transistor error of the sampled pulse response, percent of each peak."""
    runs = {}
    for name in ("baseline", "changed"):
        decisions = getattr(measurement, name)
        runs[name] = model.forced(parameters, decisions, signoff.folder / f"forced_{name}")
    response = {signal: np.asarray(runs["changed"][signal]) - np.asarray(runs["baseline"][signal])
                for signal in pulse.SIGNALS}
    start = int(np.flatnonzero(measurement.baseline != measurement.changed)[0]) - 1
    return pulse.error_pct(response, measurement.response, start)


def tone_records(runs, folder):
    """One 2^16-period record a tone at -4 dBFS for each named set of parameters, all side by side."""
    jobs = [(label, parameters, index, cycles) for label, parameters in runs.items()
            for index, cycles in enumerate(TONES)]

    def one(job):
        label, parameters, index, cycles = job
        return model.run(parameters, RECORD, folder / f"{label}{index}", amplitude=AMPLITUDE, cycles=cycles,
                         phase=PHASE)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(one, jobs))
    return {label: results[index * len(TONES):(index + 1) * len(TONES)] for index, label in enumerate(runs)}


def coefficient_error_pct(parameters, range_):
    """Larger error of a1 and a0 against the loop solved at this range's design rho, percent."""
    realised = model.circuit(parameters).coefficients()
    solved = loop.solve(loop.resonator_g(32), loop.design_rho(bench.period_of(range_)))
    a0 = realised["a0"] / parameters.q_gain
    print(f"solved_a1 = {solved.a1:.4f}")
    print(f"solved_a0 = {solved.a0:.4f}")
    return 100 * max(abs(realised["a1"] / solved.a1 - 1), abs(a0 / solved.a0 - 1))


def mismatch_sample(signoff):
    """True where signoff's header switches device mismatch on."""
    return re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*1\b", signoff.header.read_text(), re.MULTILINE) is not None


def run_model(parameters, signoff):
    """The model's SNDR runs at this corner: every figure counts noise and distortion in band."""
    folder = signoff.folder
    (folder / "parameters.json").write_text(json.dumps(dataclasses.asdict(parameters)))
    print(f"coefficient_error_pct = {coefficient_error_pct(parameters, signoff.range):.2f}")

    runs = {"tone": parameters}
    # Only sndr_db is judged on a mismatch sample, so the other runs are kept to the corners.
    corner = not mismatch_sample(signoff)
    if corner:
        runs["ideal"] = model.ideal(signoff.range)
        runs["jitter"] = dataclasses.replace(parameters, jitter_rms=math.hypot(parameters.jitter_rms, JITTER))
        for duty in DUTIES:
            runs[f"duty{round(duty * 100)}_"] = dataclasses.replace(parameters, duty=duty)
    records = tone_records(runs, folder)
    np.save(folder / "bits.npy", np.array(records["tone"]))
    for record in records["tone"]:
        print(f"sndr_db = {sndr.sndr([record], 32):.2f}")
    if not corner:
        return
    for harmonic in (2, 3):
        level, floor = sndr.harmonic_dbc([records["tone"][0]], TONES[0], harmonic, 32)
        print(f"hd{harmonic}_dbc = {level:.2f}")
        print(f"hd{harmonic}_floor_dbc = {floor:.2f}")
    for name, label in (("sndr_ideal_db", "ideal"), ("sndr_jitter_db", "jitter")):
        for record in records[label]:
            print(f"{name} = {sndr.sndr([record], 32):.2f}")
    for duty in DUTIES:
        for record in records[f"duty{round(duty * 100)}_"]:
            print(f"sndr_duty_db = {sndr.sndr([record], 32):.2f}")


def main():
    try:
        signoff = bench.Signoff.from_environment()
        parameters, measurement = characterise.characterise(signoff)
        for name, value in measurement.figures.items():
            print(f"{name} = {value:.6g}")
        print(f"pulse_error_pct = {pulse_error(parameters, measurement, signoff):.3f}")
        run_model(parameters, signoff)
        print(f"cpu_s = {bench.children_cpu_seconds():.1f}")
    except (ngspice.SimulationError, MeasurementError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
