# Model bench: first runs and three attempts at the sndr row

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

## Attempt 1, circuit: Gm2's degeneration at l=182 (about 4% more resistance)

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

## The switch nodes' charge, and what limits the lowest tone at ss_cold

The clean-clone CI run of 7de9a68 read the model 2.22 dB above the
transistors on tran's four records (doc/failures.rst, "The model read 2.22
dB better"). The model now takes the DAC switch nodes' share of x1 and x2 at
each edge, from a block run of its own: 10.78 fF for DAC1's 16 units and
0.674 fF for DAC2's unit at tt. The pulse-response fit takes them as
measured, so the leakage it finds is the rest: G1 6.26 uS at tt against
7.40 uS when the fit took the switch nodes' loss as leakage. The model
bench at tt, 200 MHz (`signoff sim signoff/pipsa.toml model --corner tt
--at range=1 --samples 0`, this day, on the committed netlists) gives
sndr_db 58.02, 56.48 and 57.89 dB against 58.32, 57.36 and 57.63 dB before,
and 56.08, 55.06 and 55.25 dB at ss_cold, 200 MHz.

The figures below are from the model alone (`model.run`, 2^16 periods,
-4 dBFS, the three tones, noise and distortion counted in band), on the
block runs of the CI run of 7de9a68 at ss_cold, 200 MHz, with those switch
capacitances added to its parameters (so its G1 still holds the switch
nodes' loss as well). Each line takes one impairment out, to rank them.

| Model at ss_cold, 200 MHz | 127, 331, 619 cycles | lowest |
|---|---|---|
| as built | 55.80, 54.25, 55.09 | 54.25 |
| switch nodes left out | 55.26, 54.84, 55.86 | 54.84 |
| switch nodes at half | 55.32, 54.88, 56.55 | 54.88 |
| front-end noise left out | 55.21, 55.11, 55.72 | 55.11 |
| loop solved again at rho 0.605 (C1 and R0 scaled) | 55.49, 55.31, 57.20 | 55.31 |
| both of the last two changes to the circuit | 56.23, 55.52, 57.66 | 55.52 |

An earlier run of the same kind, before the switch nodes were modelled,
put tt's delay tables into ss_cold's parameters: the lowest tone rose from
54.84 to 56.68 dB. ss_cold's DAC charge lands 166 ps after the delay
bench's current crossing against 84 ps at tt, so its loop delay is 0.632
of a period against the 0.580 that the loop is solved for. That delay is
the largest single loss at ss_cold, then the front end's noise, then the
switch nodes.

## Attempt 2, on the model: the loop solved at the delay fitted at the corners

With the loop solved at rho 0.605, between tt's fitted 0.597 and
ss_cold's 0.632 (C1 up by the new a1's ratio and R0 by what is left of
a0's), the model gives the figures below on the CI run's block runs
(before the switch nodes were modelled; lowest of three tones).

| Corner | rho 0.5803 (as built) | rho 0.597 | rho 0.610 |
|---|---|---|---|
| tt, 200 MHz | 57.36 | 56.81 | 57.17 |
| ss_cold, 200 MHz | 54.84 | 55.85 | 55.45 |
| ff_hot, 200 MHz | 56.35 | 56.78 | 57.01 |
| tt, 50 MHz | 57.96 | 58.22 | 58.47 |
| ss_cold, 50 MHz | 58.30 | 58.44 | 58.62 |
| ff_hot, 50 MHz | 56.85 | 56.55 | 57.33 |
| tt, 200 MHz, mismatch sample 8 | 54.82 | 54.88 | 54.57 |

At most 1 dB gained at ss_cold, and with the switch nodes modelled 55.31 dB
(table above), under 56 dB; the circuit was left as it is. The row stays
unmet at 200 MHz: meeting it at ss_cold needs the loop delay held at the
corners (the DAC's settling, which the drawn DAC array with its trunk is
to set), the front end's noise under its row, and less switch-node charge
(smaller switch nodes, or cascodes between the switches and the
integrator so that the nodes stop following x1).

## Attempt 3, on the model: smaller switch nodes

Halving both DACs' switch-node capacitance (switches and cascode drain of
half the size) raises the lowest tone at ss_cold, 200 MHz from 54.25 to
54.88 dB (table above), and with the loop solved at rho 0.605 as well to
55.52 dB. Halving it on the drawn DAC unit would also take its pair's
matching, which holds dac1_rise_fall_mismatch (6.83 ps of 10 ps), so the
unit was left as it is.

## Where the row stands

Each of the three levers gains at most about 1 dB at ss_cold, 200 MHz,
and two of them together 1.3 dB, short of 56 dB. The rest sits in the
loop delay's spread over the corners and in the front end's noise, which
the trim, front-end and DAC-array work is to take on. The row stays on
`signoff/pending` with its figures from the last whole CI run.
