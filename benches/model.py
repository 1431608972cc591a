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


def tone_records(parameters, folder, label):
    """One 2^16-period record a tone at -4 dBFS, three model runs side by side."""
    def one(item):
        index, cycles = item
        return model.run(parameters, RECORD, folder / f"{label}{index}", amplitude=AMPLITUDE, cycles=cycles,
                         phase=PHASE)

    with ThreadPoolExecutor(max_workers=len(TONES)) as pool:
        return list(pool.map(one, enumerate(TONES)))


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

    records = tone_records(parameters, folder, "tone")
    np.save(folder / "bits.npy", np.array(records))
    for record in records:
        print(f"sndr_db = {sndr.sndr([record], 32):.2f}")
    # Only sndr_db is judged on a mismatch sample, so the other runs are kept to the corners.
    if mismatch_sample(signoff):
        return
    for harmonic in (2, 3):
        level, floor = sndr.harmonic_dbc([records[0]], TONES[0], harmonic, 32)
        print(f"hd{harmonic}_dbc = {level:.2f}")
        print(f"hd{harmonic}_floor_dbc = {floor:.2f}")

    for record in tone_records(model.ideal(signoff.range), folder, "ideal"):
        print(f"sndr_ideal_db = {sndr.sndr([record], 32):.2f}")
    jittered = dataclasses.replace(parameters, jitter_rms=math.hypot(parameters.jitter_rms, JITTER))
    for record in tone_records(jittered, folder, "jitter"):
        print(f"sndr_jitter_db = {sndr.sndr([record], 32):.2f}")
    for duty in DUTIES:
        for record in tone_records(dataclasses.replace(parameters, duty=duty), folder, f"duty{round(duty * 100)}_"):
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
