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

## Whole runs with bypass

A clean clone of commit 82aedf4 (R0 6.78 kOhm, bypass) beside the project,
run with `.ci/run` and an empty HOME on the same machine, 2026-12-23, took
73.8 minutes of wall time and 518 CPU minutes (bash's `time`), against
94.9 and 669 for commit 9381cbc without bypass. signoff gave the spec check
3789 s and the fault check 581 s. CPU of the benches that clock the
modulator, as each printed it or as ngspice's analysis time:

| Bench | 9381cbc, no bypass | 82aedf4, bypass | Change |
|---|---|---|---|
| tran, four records | 15006 s | 10744 s | -28% |
| agree, 50 MHz, tt, ss_cold, ff_hot | 3419, 3617, 3300 s | 2413, 2397, 2182 s | -29 to -34% |
| agree, 200 MHz, tt, ss_cold, ff_hot | not recorded | 2150, 2219, 2045 s | |
| startup, tt, ss_cold, ff_hot | 657, 700, 686 s | 509, 539, 535 s | -22 to -23% |
| delay (no bypass), tt, ss_cold, ff_hot | 259, 266, 260 s | 257, 273, 273 s | none |

Every row of the modulator read as in the run of 9381cbc (tran_dc 2.187
to 2.969 %FS, startup 452.5 ns at every corner). That run ended with exit
1: the planted fault retime_on_comparator_edge_startup was not caught,
because the startup bench stopped on a DOUT level between logic levels
at ss_cold instead of printing a failing figure (doc/failures.rst, the
startup bench and RDY's operating point). The next commit takes RDY's
rise after enable.

Commit ae7cfc7 takes RDY's rise after enable. Its clean-clone run, with
the same decks, took 62.0 minutes and 444 CPU minutes and ended with exit
0 (runs/ci-benches.md). Both runs are under the 80 minutes that CI is
allowed; the machine's own load moved the same decks' CPU by up to a fifth
between them.

## tran_sndr with bypass

Every row stayed met in both bypass runs, and most figures moved little
from the run without bypass: tran_dc by at most one decision in 256
(0.78 %FS) at ss_cold and ff_hot and not at tt, loop_rc by under 0.01
points, startup not at all. tran_sndr moved most: 56.63 dB (records 57.51, 54.64, 57.86 and 57.34 dB; hd3_dbc
-59.91 against a floor of -60.95 dBc; sndr_ideal_db 59.87) against 57.84 dB
in the run of 9381cbc, which also had R0 at 6.39 kOhm. Both bypass runs
gave the same figures to the last digit, so the runs are repeatable; the
difference between the two commits is a different trajectory of a chaotic
loop, not a drift.

How far one four-record figure scatters, on the ideal loop
(`pipsa/ideal.py`, loop solved at rho 0.5803, -4 dBFS, 9 cycles in 2048
samples, 40 sets of four records at random phases, seed 7, SNDR in band
(OSR 32, up to f_B) with the noise and
distortion of the ideal loop only):

| Figure | Mean | Standard deviation | Range |
|---|---|---|---|
| SNDR of a set of four records | 60.25 dB | 1.36 dB | 57.29 to 62.81 dB |
| SNDR of one record | 60.71 dB | 2.49 dB | |

The move of 1.2 dB between the two commits is within one standard
deviation of the four-record figure. The agree means, which average over
the same chaos with far less scatter, moved by at most one decision.

To tell bypass and the new R0 apart, the tran bench ran once more at tt on
commit ae7cfc7's code with bypass taken out of the whole-modulator deck
(`signoff sim signoff/pipsa.toml tran --corner tt`, 2026-12-24, nothing
else on the machine, schematic with the three drawn cells extracted):

| tran at tt, R0 6.78 kOhm | bypass | no bypass |
|---|---|---|
| sndr_db (noise and distortion counted) | 56.63 | 56.84 |
| records, dB | 57.51, 54.64, 57.86, 57.34 | 56.64, 56.47, 55.37, 60.18 |
| hd3_dbc (floor) | -59.91 (-60.95) | -58.93 (-63.79) |
| x1_peak_v, x2_peak_v | 0.2820, 0.1712 | 0.2932, 0.1841 |
| CPU for the four records | 8825 s, in the CI run | 11624 s, alone |

bypass moves the figure by 0.2 dB, well inside the scatter, so the drop
from 57.84 dB belongs to the new R0 or to chance, not to bypass. In-band
HD3 near -59 dBc in both runs is now close to what limits tran_sndr.

# Block runs shared between benches

The model, agree and tran benches each fed their models with their own block
runs: at one corner and range the model bench and agree made the same two
pulse runs, delay session, Gm1 sweep and switch run, and tran at tt repeated
the model bench's runs at tt, 200 MHz, so 21 sets were run where 14 differ.
The delay tables and Gm1's curve do not depend on the range, so 11 of the 21
delay sessions differ. pipsa/shared.py now runs each once a sign-off run, in
the run's `blocks` folder, keyed by the corner's header and the cells
without their comment lines and the range parameter, the project's netlists
and the range where the run reads it; the other benches wait for it and read
its result, and a bench folder names the run it read in `<block>.shared`.

The model bench at tt, both ranges, `signoff sim signoff/pipsa.toml model
--corner tt --samples 0` on 2026-12-26, before and after: every printed
figure the same at both ranges; one delay session (93.5 CPU-s) and one Gm1
sweep where there were two. Alone, one set at tt took about 300 CPU-s
(two pulse runs of 106 to 120 s, the delay session 94 s, the others under
25 s each), so agree's six and tran's one shared sets and the three shared
delay sessions were expected to save 35 to 55 CPU minutes under load. The
clean-clone CI run of 48dec31 made 64 block runs in its `blocks` folder;
with KLU and the model in Verilator it took 369 CPU minutes against 775 for
21c1d4e (`runs/ci-benches.md`), and the share of each cut was not measured
apart.

# KLU in the transient decks

Under signoff's ngspice start-up file the whole-modulator decks ran on
Sparse 1.3 (their logs say "Using SPARSE 1.3 as Direct Linear Solver"),
and `.options klu` selects KLU. Measured on 2026-12-26 on this project's
8-core machine with agree's deck from the clean-clone CI run of 21c1d4e (tt,
200 MHz, cut to 400 ns, with `rusage all`):

| Item | Sparse 1.3 | KLU |
|---|---|---|
| One run, two side by side | 92.5 CPU s | 61.5 CPU s |
| of which matrix load, factor, solve | 57.9, 17.9, 7.8 s | 40.3, 8.2, 2.4 s |
| Iterations, accepted and rejected points | 22662, 4070, 700 | 22607, 4064, 701 |
| Four runs of each side by side (eight at once) | 92.6 to 106.0 CPU s | 65.4 to 71.5 CPU s |
| Delay bench at tt, `signoff sim` | 127.2 CPU s | 116.3 CPU s, every printed figure the same |

The two solvers round differently, so x1 differed by tens of microvolts
through the hold and the first decision that differs came 15 periods
after RDY, as with any other numeric option (the loop is chaotic at the
level of single decisions). Every transient deck of the modulator
(`bench.modulator_deck`, the startup and startup_ramp decks) and the delay
bench's deck now set KLU; the .noise decks keep Sparse 1.3, since KLU
breaks .noise. The rows that read those decks, run alone on the same
circuit with KLU and the shared block runs (`signoff sim`, 2026-12-26):

| Row | With KLU | Clean-clone CI run of 21c1d4e, Sparse 1.3 |
|---|---|---|
| tran_sndr, tt (noise and distortion in band up to f_B) | 57.14 dB (records 59.27, 56.43, 57.27, 56.22 dB) | 56.61 dB (59.78, 53.90, 57.43, 57.46 dB) |
| model_tran, tt | 0.12 dB (model 57.26 dB) | 1.09 dB (model 57.71 dB) |
| power, tt | 1.0844 mW | 1.0843 mW |
| tran_dc and model_agreement, tt, both ranges | 2.187 and 0.781 %FS | 2.969 and 1.562 %FS at 200 MHz |
| startup and startup_ramp, ss_cold | 452.5 ns, both signs | 452.5 ns |
| delay_spread, tt | 4.00 to 5.75 ps | 4.00 to 5.75 ps, and every other printed figure the same |

Every SNDR in the table counts noise and distortion in band up to f_B.
tran printed cpu_s 7234 s and agree 1420 and 1443 s, with the startup
benches at ss_cold beside them for 20 of their 39 minutes, against 13254 s
and 2510 to 2801 s a record in the CI run of 21c1d4e. model_tran's figure
moves with the records' trajectories, which any numeric change re-draws,
so its return within 1 dB is not a repair of a cause.
