# DAC edge skew with mismatch, schematic

Each line is one `signoff sim signoff/pipsa.toml delay --corner tt` run on
the schematic (nominal plus the eight seeded mismatch samples), on
2026-12-23, with the decision path fed straight from the bench clock as the
delay bench stood before it took the clock through pipsa_clkgate. The
figures are the worst of the eight samples. Only the sizes named changed.

| Change | spread_ps | rise_fall_ps | tff_ps (nominal) | Nominal spread_ps |
|---|---|---|---|---|
| none (switch pair w=1, drivers p w=8, n w=1) | 22.58 | 21.02 | 257.9 | 2.14 |
| DAC switch pair w=4 | 24.72 | 14.76 | 394.0 | 12.89 |
| driver pull-downs w=2 | 17.37 | 16.09 | 251.3 | 1.64 |
| driver pull-downs w=3 | 15.01 | 13.99 | 245.6 | 1.30 |
| driver pull-downs w=4, pull-ups w=12 (kept) | 12.87 | 11.86 | 242.2 | 1.44 |
| driver pull-downs w=5, pull-ups w=16 | 12.12 | 11.04 | 248.8 | 1.13 |

In every case the worst sample is seed 2, and the skew sits in the
single-unit DAC2 and DAC0. DAC1's sixteen units average it out (0.8 ps in
seed 2 with the first sizes). A wider switch pair lowers the mismatch but
loads D and DB, slows their edges, and makes the single units' edges follow
the voltage at their outputs, so the nominal spread grows. We kept the
w=4 and w=12 drivers; past them the gain is small.
