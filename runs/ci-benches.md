# CPU time of every bench in a whole CI run

A clean clone of commit e9ee5e3 beside the project, run with `.ci/run` and an
empty HOME on this project's 8-core, 23 GB machine on 2026-12-23. The run
ended with SIGNOFF OPEN (every failure on the pending list) and exit 0 after
59.5 minutes of wall time and 397 CPU minutes (bash's `time`). signoff gave
the spec check 2978 s and the fault check 582 s.

CPU is what each bench printed (`cpu_s`, the finished ngspice runs of a
command bench) or ngspice's analysis time in a deck's log. Wall is from the
run folder's first file to its last log, so it includes waiting for the
machine's simulation slots.

| Bench | Runs | CPU per run | Wall per run |
|---|---|---|---|
| tran | tt, four 2048-cycle records | 8747 s for the four (about 36 min each) | 2434 s |
| agree, 50 MHz | tt, ss_cold, ff_hot; five inputs each | 1779, 1978, 1912 s | 845 to 1602 s |
| agree, 200 MHz | tt, ss_cold, ff_hot; five inputs each | 1914, 2327, 2248 s | 2368 to 2777 s |
| startup | tt, ss_cold, ff_hot | 358, 377, 393 s | 360 to 395 s |
| delay | tt, ss_cold, ff_hot and eight mismatch samples | 57 to 70 s | 59 to 288 s |
| powerdown | ff_hot | 48 s | 51 s |
| bias | tt, ss_cold, ff_hot | 15 s | 15 to 16 s |
| rccal | three corners, both ranges | not summed: the analysis time restarts with the reset before each of the 16 codes | 13 to 24 s |
| cmfb | three corners, both ranges | 0.3 to 0.4 s | about 1 s |

Under load a run costs more CPU than alone: the startup deck at ss_cold took
223 s alone (`signoff sim`, this day) against 377 s in the whole run. At most
eight command-bench runs held a slot at once, and no process was killed for
memory (kernel log read after the run).

# Run of commit 9381cbc, the first on the drawn core

A clean clone of commit 9381cbc beside the project, run with `.ci/run` and an
empty HOME on the same machine, started at 17:47 on 2026-12-23. The
comparator, flip-flop and DAC units are extracted in every bench. The run
had not ended when this section was written at 19:00: tran, the four
fastest benches, delay, startup and half of agree had finished, while
agree at 200 MHz, frontend, loop_rc, rccal and the faults were still
running. Its wall time was already past 70 minutes, so this run takes
longer than the 80 minutes that CI is allowed; the figures below, read from
the run's logs, show where the time went.

The spec check of that run ended at 19:10 with 15 of 39 items passed and
failed: every row was met except frontend_noise (pending), and the model and
decimator rows were not measured (pending), but the commit listed each
measured row of the modulator in `signoff/pending` as not judged on a
layout, and sign-off does not judge this configuration's rows by layout,
so nothing failed under those 15 rows and each one failed as stale. They
are removed in the next commit, which no whole run has checked yet. The run ended after 94.9 minutes of wall time and 669 CPU minutes (bash's
`time`), exit 1. The fault check was open: retime_bypassed and
retime_on_comparator_edge_startup were caught, and retime_on_comparator_edge
stayed the listed miss. The comparator, flip-flop and DAC unit
configurations each ended SIGNOFF PASS.

| Bench | Runs | CPU per run | Before, on the schematic |
|---|---|---|---|
| tran | tt, four 2048-cycle records | 15006 s for the four | 8747 s |
| agree, 50 MHz | tt, ss_cold, ff_hot; five inputs each | 3419, 3617, 3300 s | 1779, 1978, 1912 s |
| agree, 200 MHz | tt, ss_cold, ff_hot | not finished when written | 1914 to 2327 s |
| startup | tt, ss_cold, ff_hot | 657, 700, 686 s (analysis time) | 358 to 393 s |
| delay | tt, ss_cold, ff_hot | 259, 266, 260 s | 57 to 70 s |
| delay | tt, eight mismatch samples | 228 to 275 s | 57 to 70 s |
| powerdown | ff_hot | 90 s (analysis time) | 48 s |
| bias | tt, ss_cold, ff_hot | 43, 55, 47 s (analysis time) | 15 s |
| cmfb | three corners, both ranges | 1.0 to 2.2 s (analysis time) | 0.3 to 0.4 s |

The extracted cells roughly double the CPU of every bench that clocks the
modulator. Most of the CPU is in agree (six configurations of five
256-cycle runs) and tran. The cheapest cuts are the agree runs, whose five
DC inputs could share one run folder's operating point, and a coarser
maximum step in the agree decks; neither is made yet, and both need a check
that tran_dc's figures do not move.
