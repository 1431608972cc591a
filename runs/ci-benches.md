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
