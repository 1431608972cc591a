"""Ideal-loop SNDR with the loop solved at the schematic and at the drawn delay (runs/loop-resolve.md)."""

import dataclasses
import numpy as np
from pipsa import ideal, loop, sndr

g = loop.resonator_g(32)
phases = np.linspace(0, 2 * np.pi, 48, endpoint=False)


def figure(coefficients):
    records = [ideal.run(2048, ideal.sine(10 ** (-4 / 20), 9, 2048, phase), coefficients) for phase in phases]
    return sndr.sndr(records, 32)


old = loop.solve(g, 0.5516)
new = dataclasses.replace(old, a0=loop.solve(g, 0.5803).a0)
# a0 at 50 MHz per unit of a0 at 200 MHz: 0.965 built against 0.9845 (C1, C2 and T scale 3.92, 4, 4)
ratio = 0.965 / old.a0
print(f"old a1 {old.a1:.4f} a0 {old.a0:.4f}; new a1 {new.a1:.4f} a0 {new.a0:.4f}")
for corner, rho in (("tt", 0.5803), ("ss_cold", 0.5989), ("ff_hot", 0.5623)):
    tff = (rho - 0.5) * 5e-9
    rho50 = 0.5 + tff / 20e-9
    cells = []
    for built in (old, new):
        cells.append(figure(dataclasses.replace(built, rho=rho)))
        cells.append(figure(dataclasses.replace(built, rho=rho50, a0=built.a0 * ratio)))
    print(f"| {corner} | {rho:.4f} | {cells[0]:.2f} | {cells[2]:.2f} | {rho50:.4f} | {cells[1]:.2f} | {cells[3]:.2f} |")
