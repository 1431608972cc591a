# CPU time of every bench in a whole CI run

## Run of commit c999147

The same check on a clean clone of commit c999147 (one CPU counter for the
model's command line, a citation, and the DAC switch run through
characterise's own folder helper; the same decks), started at 10:27 on
2026-12-26 with nothing else simulating: exit 0 after 68.4 minutes of wall
time and 423.0 CPU minutes (420.5 user and 2.5 system); spec check 3474 s,
fault check 588 s. The verdicts, the listed misses and their figures, and
the caught and missed faults were those of the runs of 48dec31 and e76f4ac.
The same decks cost more CPU than in those runs (tran 7003 s against 6158 s,
agree 7762 s in all against 6164 s), and agree's two ff_hot records waited
about 25 minutes for a slot, so the spec check ended 58 minutes in; the
three runs of these benches took 54.7 to 68.4 minutes on this machine.

## Run of commit e76f4ac

The same check on a clean clone of commit e76f4ac (records, results tables
and pending reasons from the run of 48dec31; the same benches and circuits),
started at 09:29 on 2026-12-26 with nothing else simulating: exit 0 after
54.7 minutes of wall time and 348.5 CPU minutes (346.3 user and 2.2 system);
spec check 2782 s, fault check 458 s. The verdicts, the listed misses and
their figures, and the caught and missed faults were those of the run of
48dec31.

## Run of commit 48dec31

A clean clone of commit 48dec31 (KLU in the transient decks, the loop
model in Verilator, block runs shared between benches) in a folder from
`mktemp -d`, run with `.ci/run` and an empty HOME on this project's 8-core
machine, started at 08:29 on 2026-12-26 with nothing else simulating beside
it. It ended green (exit 0) after 55.5 minutes of wall time and 368.9 CPU
minutes (bash's `time`, 366.5 user and 2.4 system), against 111.1 minutes
and 775.2 CPU minutes for 21c1d4e. The modulator gave SIGNOFF OPEN with
every failure on the pending list, and the three drawn cells SIGNOFF PASS.
signoff gave the spec check 2879 s and the fault check 406 s; the 350 tests
took 37 s. The faults stood as before (4 of 5 caught, retime_on_comparator_edge
the listed miss).

| Bench | Runs | CPU per run | Wall per run |
|---|---|---|---|
| tran | tt, four 2048-cycle records and the model | 6158 s | 28.2 min |
| agree | three corners, both ranges; one record of five inputs each | 954 to 1122 s, 6164 s in all | 16.7 to 40.8 min |
| model | three corners, both ranges, and eight mismatch samples at tt, 200 MHz | 190 to 355 s, 3469 s in all | 1.8 to 7.7 min |
| delay | three corners and eight mismatch samples | 105 to 184 s, 1544 s in all | 1.9 to 13.8 min |
| startup_ramp | three corners, both signs | 365 to 408 s | 3.1 to 3.6 min |
| startup | three corners | 259 to 288 s (analysis time) | 4.4 to 4.9 min |
| flow | once | 216 s | 3.0 min |
| powerdown | ff_hot | 118 s (analysis time) | 2.0 min |
| frontend | three corners, both ranges | 72 to 109 s | 1.5 to 4.4 min |
| loop_rc | three corners, both ranges | 37 to 53 s | 0.7 to 3.2 min |
| bias | three corners | 38 to 44 s (analysis time) | 0.6 to 0.8 min |
| rccal, cmfb, decim | | short | under 1 minute each |

A bench's cpu_s counts only the block runs that it made itself: the run
folder's `blocks` held 64 runs (14 pulse pairs, switch and jitter runs, 11
delay sessions and Gm1 sweeps), each made by the first bench to ask. The
long records started 5 minutes into the spec check (7 to 14 before), once
the model benches had finished, and the spec check ended when agree's
ff_hot record at 200 MHz, which had waited for a slot, finished 47 minutes
in. The figures that these decks give moved with the solver (`runs/ci-time.md`):
tran_sndr 57.14 dB and model_tran 0.12 dB at tt, the model's lowest SNDR
53.90 dB at ff_hot, 200 MHz (noise and distortion in band up to f_B);
delay_spread_mismatch printed the figures of 21c1d4e again.

## Run of commit 21c1d4e

A clean clone of commit 21c1d4e (the startup_ramp bench and row, the
reset nfet in pipsa_intcap and the CMFB hold boost) in a folder from
`mktemp -d`, run with `.ci/run` and an empty HOME on this project's 8-core
machine, started at 01:57 on 2026-12-26 with nothing else simulating beside
it. It ended with exit 1 after 111.1 minutes of wall time and 775.2 CPU
minutes (bash's `time`, 771.6 user and 3.6 system). The three drawn cells
gave SIGNOFF PASS. The modulator gave SIGNOFF FAIL, because two rows that
had held in the earlier runs missed and were not on the pending list (they
are now, and no CI run has been made since):

| Row | Figure in this run | Earlier runs |
|---|---|---|
| delay_spread_mismatch | 2.41 to 27.52 ps over 24 values, 27.52 ps at tt sample 3 and 25.06 ps at sample 8 (limit 25 ps) | 0.92 to 17.08 ps (47a75ac and the runs since) |
| model_tran | 1.09 dB (tran 56.61 dB, records 59.78, 53.90, 57.43 and 57.46 dB; model 57.71 dB) (limit 1 dB) | 0.21 dB (47a75ac), -0.46 dB (82ff9c2) |

The delay bench's sample 3 was run again outside CI on the same
header.spice and cells.spice, with signoff's ngspice start-up file (HOME
set to the run's spice folder, so HSPICE compatibility is on as in CI):
it read the CI figures again (trip points -57.50 and 30.52 mV, spread 4.56,
27.52 and 10.94 ps, DAC2's rise against fall 25.95 ps). With the new reset
nfet taken out of pipsa_intcap in the same cells.spice it read 4.98, 15.68
and 10.57 ps (trip points -31.50 and 55.71 mV), within the earlier runs'
range. The nfet is off in that bench (rst low), but pipsa_intcap's C2 copy
comes before the comparator in the bench's deck, so the added device moves
every later device's mismatch draw: the sample is a new one, and it shows a
comparator and DAC mismatch that the circuit does not hold within 25 ps.
Runs of the same sample without the start-up file read other figures
(0.55, 11.10 and 21.60 ps), so these reruns need it.
tran was then run alone at tt (`signoff sim`, two worktrees side by side):

| Circuit | tran_sndr, dB | model, dB | model_difference_db | records, dB |
|---|---|---|---|---|
| 5cd924f, before the change | 57.56 | 57.10 | -0.46 | 57.97, 58.23, 57.32, 56.86 |
| 21c1d4e with the CMFB hold port tied to VSS (reset nfet kept) | 57.48 | 56.66 | -0.82 | 57.31, 56.21, 56.99, 60.47 |
| 21c1d4e, this CI run | 56.61 | 57.71 | 1.09 | 59.78, 53.90, 57.43, 57.46 |

All at 200 MHz, -4 dBFS, noise and distortion in band up to f_B. The miss
comes with the hold boost, which changes the state from which every record
and the model's start states leave the hold. The single records spread by
up to 4 dB, so the row moves by about a decibel with a small change of the
start; it is not yet mended.

signoff gave the spec check 5823 s and the fault check 770 s; the faults
stood as before (4 of 5 caught, retime_on_comparator_edge the listed
miss). The startup_ramp bench read 452.5 ns at every corner and both
signs, with cpu_s 843.0, 897.9 and 796.1 s at tt, ss_cold and ff_hot; it
started about 90 minutes in, after the model bench, and the spec check
ended with it. tran printed cpu_s 13254 s and agree 2510 to 2801 s a
record. The other listed misses moved within a tenth of their figures
(sndr 54.03 dB at ff_hot against 53.46 dB, sndr_mismatch 53.03 dB against
53.74 dB, frontend_noise 108.6 uV at ff_hot, 3.05 kHz to 3.125 MHz, as
before, sndr_duty 53.54 dB against 53.67 dB; every SNDR from the model at
-4 dBFS with noise and distortion in band up to f_B).

## Run of commit 41eb8d3

A clean clone of commit 41eb8d3 (records and documents only against
86258bb) in a folder from `mktemp -d`, run with `.ci/run` and an empty HOME
on this project's 8-core machine, started at 19:49 on 2026-12-25 with
nothing else simulating beside it. It ended green after 96.7 minutes of
wall time and 624.4 CPU minutes (bash's `time`, user and system): SIGNOFF
OPEN for the modulator, every failure on the pending list, and SIGNOFF
PASS for the three drawn cells. signoff gave the spec check 4818 s and the
fault check 919 s. The spec table's figures equal those of the runs of
86258bb and 82ff9c2.

tran printed cpu_s 9953 s, against 13846 s for the same decks in the run
of 86258bb, and its four records ended 47.3 to 54.3 minutes in. agree
printed 2092 to 2332 s a record, 13118 s in all. The spec check ended when
agree's tt and ss_cold records at 200 MHz, which started 10.5 and 11.9
minutes in, finished at 79.0 and 80.2 minutes. The delay bench at
mismatch sample 2 took 27.1 minutes of wall time, most of it waiting for a
slot.

## Run of commit 86258bb

A clean clone of commit 86258bb (documents only against 82ff9c2's benches
and circuits) in /tmp, run with `.ci/run` and an empty HOME on this
project's 8-core machine, started at 18:04 on 2026-12-25 with nothing else
simulating beside it. It ended green after 101.0 minutes of wall time
(6061 s): SIGNOFF OPEN for the modulator, every failure on the pending
list, and SIGNOFF PASS for the three drawn cells. signoff gave the spec
check 5333 s and the fault check 658 s. The CPU of the whole run was not
measured. Every figure of the spec table equals the run of 82ff9c2
(tran_sndr 57.56 dB on transistors at tt and sndr 54.24 dB from the model
at ff_hot, both at 200 MHz with noise and distortion in band up to f_B,
and model_difference_db -0.46 dB).

The benches' CPU in the run of 82ff9c2 was not recorded, so the nearest
figure to compare is 47a75ac's. tran printed cpu_s 13846 s against 9980 s
there, although 47a75ac's records waited for RDY until 400 ns, 40 periods
more a record. In this run tran's four records ran from 8.1 to between
65.5 and 70.1 minutes. agree printed 2008 to 3060 s a record, 15194 s in
all. The spec check ended when agree's ss_cold and ff_hot records at 200
MHz, which started 11.9 and 16.6 minutes in, finished at 88.4 and 88.8
minutes. The delay bench at mismatch sample 2 took 32.5 minutes of wall
time, most of it waiting for a slot.

## Run of commit 4a1a0f6

A clean clone of commit 4a1a0f6 in a folder from `mktemp -d`, run with
`.ci/run` and an empty HOME on this project's 8-core machine, started at
23:41 on 2026-12-24 with nothing else simulating. It took 78.4 minutes of
wall time and 534 CPU minutes (bash's `time`), against 92.0 minutes and 648
CPU minutes for 47a75ac; signoff gave the spec check 4008 s and the fault
check 578 s. It ended with SIGNOFF FAIL: the delay bench at mismatch sample
2 waited about 17 minutes for a simulation slot behind ten records of half
an hour (agree's one record at each corner and range, and tran's four) and
ran out of its 20 minutes (doc/failures.rst). Every other row was met or
on the pending list, and the faults were caught as before (4 of 5, with
retime_on_comparator_edge the listed miss).

CPU is what each command bench printed (`cpu_s`) or ngspice's analysis
time in a deck's log; wall is from the run folder's first file to its last.

| Bench | Runs | CPU per run | Wall per run |
|---|---|---|---|
| tran | tt, four 2048-cycle records and the model | 8981 s | 40.2 min |
| agree | three corners, both ranges; one record of five inputs each | 1675 to 2041 s, 11127 s in all | 37.5 to 57.5 min |
| model | three corners, both ranges | 494 to 551 s | 6.8 to 9.2 min |
| model | eight mismatch samples at tt, 200 MHz | 299 to 396 s | 3.6 to 7.7 min |
| delay | three corners and seven of the eight samples | 141 to 238 s | 2.5 to 6.2 min |
| startup | three corners | 314 to 386 s (analysis time) | 5.4 to 6.5 min |
| flow | once | 237 s | 4.0 min |
| powerdown | ff_hot | 125 s (analysis time) | 2.2 min |
| frontend | three corners, both ranges | 57 to 91 s | 1.3 to 1.8 min |
| loop_rc | three corners, both ranges | 51 to 67 s | 0.9 to 1.2 min |
| bias | three corners | 36 to 43 s (analysis time) | 0.7 min |
| rccal, cmfb, decim | | at most 3 s each (analysis time) | under 1 minute each |

The spec check ended when agree's two last records at 200 MHz, which had
waited for slots behind the others, finished at 66.5 and 66.8 minutes.
tran started 7.3 minutes in (8.8 before). The fault check was the startup
deck under the faulted flip-flop at tt and ss_cold side by side (6.1
minutes), then at ff_hot (3.5 minutes).

## Runs of commits d4baf0b and 82ff9c2

d4baf0b left the last simulation slot to runs shorter than 5 us. Its
clean-clone run was stopped after 46 minutes, with the three helpers of
the next work simulating beside it at nice 19: the reserved slot stood
idle while three of agree's records waited, so the spec check was heading
past the run of 4a1a0f6. 82ff9c2 takes the reserve out and gives the
benches that wait for slots at least 45 minutes; its clean-clone run
started at 01:50 on 2026-12-25, with the helpers' last simulations at nice
19 beside it until 02:15. At 34 minutes into its spec check two of agree's
200 MHz records were still waiting for a slot, as in the run of 4a1a0f6;
they started 48 minutes in. The run ended green, SIGNOFF OPEN for the
modulator (every failure on the pending list) and SIGNOFF PASS for the three
drawn cells, after 83.2 minutes of wall time and 583 CPU minutes (bash's
`time`); signoff gave the spec check 4411 s and the fault check 506 s.
tran_sndr read 57.56 dB and model_difference_db -0.46 dB.

## Run of commit 47a75ac

A clean clone of commit 47a75ac in a folder from `mktemp -d`, run with
`.ci/run` and an empty HOME on this project's 8-core, 23 GB machine,
started at 18:45 on 2026-12-24. It ended with SIGNOFF OPEN for the
modulator (every failure on the pending list), SIGNOFF PASS for the three
drawn cells, and exit 0, after 92.0 minutes of wall time and 648 CPU
minutes (bash's `time`), against 109 minutes and 776 CPU minutes for the
run of 7de9a68. signoff gave the modulator's spec check 4674 s and its fault
check 732 s; the 312 tests took 56 s. That is over the 80 minutes that CI
is to stay under, and `signoff/pending` says so.

CPU is what each command bench printed (`cpu_s`: its finished child
processes, ngspice and Icarus) or ngspice's analysis time in a deck's log.
Wall is from the run folder's first file to its last, so it includes the
wait for the machine's simulation slots.

| Bench | Runs | CPU per run | Wall per run |
|---|---|---|---|
| tran | tt, four 2048-cycle records and the model | 9980 s | 3478 s |
| agree | three corners, both ranges; five inputs each | 1961 to 2690 s, 14262 s in all | 3099 to 3708 s |
| model | three corners, both ranges, and eight mismatch samples at tt, 200 MHz | 423 to 697 s, 7621 s in all | 315 to 685 s |
| delay | three corners and eight mismatch samples | 125 to 274 s, 2198 s in all | 126 to 481 s |
| startup | three corners | 423 to 537 s (analysis time) | 428 to 542 s |
| flow | once | 264 s | 232 s |
| powerdown | ff_hot | 126 s (analysis time) | 136 s |
| frontend | three corners, both ranges | 59 to 93 s | 77 to 106 s |
| loop_rc | three corners, both ranges | 56 to 72 s | 59 to 76 s |
| bias | three corners | 48 s (analysis time) | 49 s |
| rccal, cmfb, decim | | short | under 1 minute each |

tran started 9 minutes after the spec check (14 before), since the model
bench that runs ahead of it now takes 5 to 11 minutes. After the long
records, the spec check still waited for agree's block runs, which rank
behind them for a slot, and then ran the model's mismatch samples, the RC
calibration, the flow and the front end. agree and tran are about 39% and
27% of the benches' CPU.

## Run of commit e9ee5e3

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

# Run of commit ae7cfc7, bypass in the whole-modulator decks

A clean clone of commit ae7cfc7 beside the project, run with `.ci/run` and
an empty HOME on the same machine, started at 23:54 on 2026-12-23; the
only other work on the machine was a niced ideal-loop study of 34 CPU
seconds (runs/ci-time.md). It ended with exit 0 after 62.0 minutes of wall time and 444 CPU minutes
(bash's `time`); signoff gave the spec check 3194 s and the fault check
468 s. The modulator's configuration ended SIGNOFF OPEN: every failure is
on the pending list (the model and decimator rows, frontend_noise, and the
listed miss retime_on_comparator_edge); retime_bypassed and
retime_on_comparator_edge_startup were caught. The comparator, flip-flop
and DAC unit configurations each ended SIGNOFF PASS, and the flip-flop's
layout fault d_beside_sense_node was caught.

The table below is written by `python3 -m pipsa.cpu
build/signoff/pipsa/spec` from that run's folder. CPU is what each command
bench printed (`cpu_s`) or ngspice's analysis time in a deck's log; wall is
from the run folder's first file to its last log, so it includes waiting
for the machine's simulation slots. The analysis time of rccal restarts
with the reset before each code, so its figures are not the whole run's.

| Bench | Run | CPU s | Read from | Wall s |
|---|---|---|---|---|
| agree | ff_hot_range_0 | 1941.5 | cpu_s | 2039 |
| agree | ff_hot_range_1 | 1824.8 | cpu_s | 2729 |
| agree | ss_cold_range_0 | 2175.0 | cpu_s | 915 |
| agree | ss_cold_range_1 | 1917.8 | cpu_s | 2872 |
| agree | tt_range_0 | 1890.8 | cpu_s | 1505 |
| agree | tt_range_1 | 1875.3 | cpu_s | 2514 |
| bias | ff_hot | 36.4 | analysis time | 37 |
| bias | ss_cold | 40.4 | analysis time | 41 |
| bias | tt | 39.1 | analysis time | 40 |
| cmfb | ff_hot_range_0 | 0.9 | analysis time | 2 |
| cmfb | ff_hot_range_1 | 1.4 | analysis time | 2 |
| cmfb | ss_cold_range_0 | 1.5 | analysis time | 3 |
| cmfb | ss_cold_range_1 | 1.8 | analysis time | 3 |
| cmfb | tt_range_0 | 1.1 | analysis time | 2 |
| cmfb | tt_range_1 | 0.9 | analysis time | 2 |
| delay | ff_hot | 218.2 | cpu_s | 304 |
| delay | ss_cold | 229.2 | cpu_s | 321 |
| delay | tt | 219.5 | cpu_s | 295 |
| delay | tt_sample_1 | 196.8 | cpu_s | 242 |
| delay | tt_sample_2 | 180.2 | cpu_s | 591 |
| delay | tt_sample_3 | 199.2 | cpu_s | 201 |
| delay | tt_sample_4 | 187.2 | cpu_s | 358 |
| delay | tt_sample_5 | 189.5 | cpu_s | 191 |
| delay | tt_sample_6 | 208.3 | cpu_s | 332 |
| delay | tt_sample_7 | 193.0 | cpu_s | 194 |
| delay | tt_sample_8 | 208.1 | cpu_s | 232 |
| frontend | ff_hot_range_0 | 60.3 | cpu_s | 92 |
| frontend | ff_hot_range_1 | 73.1 | cpu_s | 163 |
| frontend | ss_cold_range_0 | 92.7 | cpu_s | 121 |
| frontend | ss_cold_range_1 | 66.0 | cpu_s | 185 |
| frontend | tt_range_0 | 73.3 | cpu_s | 129 |
| frontend | tt_range_1 | 79.0 | cpu_s | 170 |
| loop_rc | ff_hot_range_0 | 63.5 | cpu_s | 561 |
| loop_rc | ff_hot_range_1 | 44.3 | cpu_s | 182 |
| loop_rc | ss_cold_range_0 | 82.9 | cpu_s | 881 |
| loop_rc | ss_cold_range_1 | 44.1 | cpu_s | 563 |
| loop_rc | tt_range_0 | 83.8 | cpu_s | 897 |
| loop_rc | tt_range_1 | 57.0 | cpu_s | 884 |
| powerdown | ff_hot | 65.8 | analysis time | 70 |
| rccal | ff_hot_range_0 | 1.4 | analysis time | 25 |
| rccal | ff_hot_range_1 | 1.1 | analysis time | 15 |
| rccal | ss_cold_range_0 | 1.5 | analysis time | 25 |
| rccal | ss_cold_range_1 | 0.8 | analysis time | 16 |
| rccal | tt_range_0 | 2.3 | analysis time | 29 |
| rccal | tt_range_0_sample_1 | 1.5 | analysis time | 32 |
| rccal | tt_range_0_sample_2 | 1.5 | analysis time | 31 |
| rccal | tt_range_0_sample_3 | 2.8 | analysis time | 36 |
| rccal | tt_range_0_sample_4 | 1.6 | analysis time | 31 |
| rccal | tt_range_0_sample_5 | 1.4 | analysis time | 37 |
| rccal | tt_range_0_sample_6 | 1.4 | analysis time | 37 |
| rccal | tt_range_0_sample_7 | 2.7 | analysis time | 36 |
| rccal | tt_range_0_sample_8 | 2.7 | analysis time | 37 |
| rccal | tt_range_1 | 1.3 | analysis time | 18 |
| rccal | tt_range_1_sample_1 | 1.8 | analysis time | 29 |
| rccal | tt_range_1_sample_2 | 1.5 | analysis time | 23 |
| rccal | tt_range_1_sample_3 | 2.2 | analysis time | 25 |
| rccal | tt_range_1_sample_4 | 1.2 | analysis time | 25 |
| rccal | tt_range_1_sample_5 | 1.1 | analysis time | 29 |
| rccal | tt_range_1_sample_6 | 0.9 | analysis time | 19 |
| rccal | tt_range_1_sample_7 | 0.8 | analysis time | 25 |
| rccal | tt_range_1_sample_8 | 1.1 | analysis time | 22 |
| startup | ff_hot | 405.3 | analysis time | 409 |
| startup | ss_cold | 411.1 | analysis time | 415 |
| startup | tt | 381.8 | analysis time | 386 |
| tran | tt | 8825.0 | cpu_s | 2416 |
| all | 65 runs | 24921 | | |

The benches of an earlier run of this day with the same decks (commit
82aedf4, 73.8 minutes, 518 CPU minutes) took 10744 s for tran and 2045 to
2413 s for each agree configuration, up to a fifth more CPU than here,
with nothing else started on the machine during it: the CPU of a run
moves with the machine's own load by that much. runs/ci-time.md compares
both with the run without bypass.

# Run of commit 966acbf

A clean clone of commit 966acbf in a folder from mktemp -d (no ../shared,
so the lock check was not applicable), run with `.ci/run` and an empty HOME
on a machine with nothing else running, started at 02:29 on 2026-12-24. It
ended with exit 0 after 57.0 minutes of wall time; signoff gave the spec
check 2888 s and the fault check 469 s. The 155 tests passed. The
modulator's configuration ended SIGNOFF OPEN with every failure on the
pending list, the same as the run of ae7cfc7, and tran printed the same
figures (56.63 dB; records 57.51, 54.64, 57.86 and 57.34 dB; hd3 -59.91
dBc). The comparator, flip-flop and DAC unit configurations each ended
SIGNOFF PASS. CPU per bench was not tabled for this run.

# Run of commit 8e27097

The same check on a clean clone of commit 8e27097 (one shape check of
paired arrays for the measurement functions, README wording), started at
03:35 on 2026-12-24 with nothing else running: exit 0 after 66.0 minutes;
spec check 3432 s, fault check 470 s; 155 tests passed. The verdicts, the
pending failures, the caught and missed faults and the tran figures
(56.63 dB, hd3 -59.91 dBc) were those of the run of 966acbf. CPU per bench
was not tabled.
