# Model bench: first runs and the Gm2 change

Runs of the model bench (`signoff sim signoff/pipsa.toml model --corner C --at
range=R --samples 0`) on 2026-12-24, on the committed netlists of the day:
schematic blocks with the extracted comparator, flip-flop and DAC unit. The
model is fed with that run's own block runs. Every SNDR is in band (up to
f_B), at -4 dBFS, with noise and distortion counted, on 2^16-period records
of 127, 331 and 619 cycles.

## First runs, Gm2's degeneration at l=175

| Figure | tt, 200 MHz | ff_hot, 200 MHz |
|---|---|---|
| a1 fitted (solved 2.090) | 1.981 | 1.956 |
| a0 fitted (solved 1.044) | 1.029 | 1.025 |
| Gm2 fitted | 51.8 uS | 60.3 uS |
| coefficient_error_pct | 5.20 | 6.41 |
| pulse_error_pct | 0.84 | 0.94 |
| input noise, first bin of 2^16 to f_B | 87.1 uV | 89.4 uV |
| sndr_db | 58.36, 56.95, 58.03 | 57.28, 55.71, 56.99 |
| sndr_ideal_db | 59.09, 58.06, 59.41 | 59.09, 58.06, 59.41 |
| sndr_jitter_db (10 ps rms) | 55.07, 54.86, 55.22 | 54.50, 53.77, 54.75 |
| sndr_duty_db, 47% | 58.03, 56.84, 58.40 | 58.21, 56.77, 58.28 |
| sndr_duty_db, 53% | 56.52, 55.53, 57.71 | 55.44, 55.76, 56.48 |

An earlier cut of the bench (before the model carried q's gain from x2)
read pulse_error_pct 1.54, 1.38, 1.33 and 4.61 at tt 200 MHz, tt 50 MHz,
ss_cold 200 MHz and ff_hot 200 MHz. q follows x2 with a gain of 0.955 at
ff_hot and 0.985 at tt, which the model now takes as `q_gain`.

a1 sat 5% under its solved value at tt because Gm2 in the loop is 51.8 uS,
not 50 uS, and C1 was already sized 1.4% under the solved a1.

## Gm2's degeneration at l=182 (about 4% more resistance)

| Figure | tt, 200 MHz |
|---|---|
| Gm2 fitted | 50.3 uS |
| a1, a0 fitted | 2.046, 1.061 |
| coefficient_error_pct | 2.10 |
| pulse_error_pct | 0.94 |
| sndr_db | 57.88, 57.51, 58.67 |
| sndr_duty_db, 47% | 58.62, 56.88, 59.02 |
| sndr_duty_db, 53% | 56.30, 56.62, 57.58 |

The change is in `netlist/pipsa_gm2.spice`. The figures at every corner and
range after it are in the README's results table, from the whole CI run.
