# Where the CPU of a whole CI run goes, and what was cut

The whole CI run of commit 9381cbc, the first on the drawn core, took 94.9
minutes of wall time and 669 CPU minutes on this project's 8-core machine
(runs/ci-benches.md), against the 80 minutes that CI is allowed. The
machine was busy all through (669 / 94.9 = 7.1 cores on average), so the
wall time follows the CPU, and tran (four records) and agree (thirty runs)
held about 88% of it.

## What one whole-modulator run spends

One agree deck at 200 MHz (input 0.3, tt, extracted core), cut to 130
clock periods, run six at a time so that the machine is loaded as in CI,
2026-12-23. ngspice's own statistics of the reference run:

| Item | Figure |
|---|---|
| Circuit equations | 5859 |
| Newton iterations per accepted timepoint | about 4.8 |
| Timepoints rejected | 16% |
| Device evaluation (load time) | 29 of 41 s of analysis |
| Parsing and subcircuit expansion | about 7 s and 26 s a run, before the analysis |

Device evaluation dominates, and much of it is spent on devices whose
terminals do not move: the sequencer's kit cells are idle once RDY is high
(their clock is gated), and so is the calibration logic.

## Options tried on that deck

| Option | CPU, six runs side by side | Mean of the decisions |
|---|---|---|
| reference (trap, KLU) | 164 s a run | 0.6444 |
| `.options bypass=1` | 132 s | 0.6444 |
| bypass and a step of a tenth of the period | 118 s | not read |
| Sparse 1.3 instead of KLU | 180 s | not read |
| Gear instead of trapezoidal | 229 s | not read |
| reltol 2e-3 | no gain | not read |
| maximum step halved or doubled | no difference | not read |

Every numeric option changes the bit sequence, since the loop is chaotic
at the level of single decisions, so a change is judged by the figures
that the rows read (means, errors, start-up time), not bit by bit.

## Cut made

bypass is set in every whole-modulator deck (pipsa/bench.py, used by
agree, tran and loop_rc) and in the startup deck. The delay bench keeps
the default, since it resolves edges to fractions of a picosecond.

Checked on single benches at tt with `signoff sim signoff/pipsa.toml BENCH
--corner tt`, 2026-12-23, R0 at 6.78 kOhm, extracted core. The agree runs
of both ranges ran side by side (ten ngspice runs on eight cores), so their
CPU is not comparable with a whole CI run's:

| Bench, tt | Without bypass (CI run of 9381cbc, R0 6.39 kOhm) | With bypass |
|---|---|---|
| startup_ns | 452.5 | 452.5 |
| agree, 50 MHz: tran_error_pct | 2.187 | 2.187 (means -0.5859, -0.2969, 0.0000, 0.2891, 0.5781) |
| agree, 200 MHz: tran_error_pct | 2.187 | 2.187 (means -0.5781, -0.2969, 0.0000, 0.2812, 0.5781) |
| agree CPU, 50 and 200 MHz | 3419 s and not recorded | 3089 s and 2526 s; 17.2 minutes of wall time for both |

## Tried and not used: trtol 15

With bypass and trtol 15 the same agree runs took 2818 s and 2092 s (9%
and 17% less) and 13.5 minutes, but the 50 MHz run's peak integrator
swing moved from 0.264 to 0.320 V and the 200 MHz error from 2.187 to
2.969 %FS (one decision in 256 at input 0.6). A looser truncation error
changes the integrator states that the swing and the tran bench's SNDR
read, so trtol stays at its default.
