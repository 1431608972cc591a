# CPU time of the whole modulator

First whole-modulator runs, schematic, tt, 200 MHz, one ngspice thread each,
on this project's 8-core machine.

| Item | Figure |
|---|---|
| Transistors in pipsa_mod2, flattened | 1020, of which 704 are in the sequencer's kit cells |
| Kit resistors and capacitors | 139 |
| CPU per clock period, 600 ns from enable (hold and loop) | 1.75 s (sequencer counting, first front-end cut) |
| CPU per clock period, 300 ns from enable, final front end | 1.2 s |
| CPU per clock period with a 10 ps analysis step (sequencer alone) | 3.3 s |
| KLU instead of Sparse 1.3, 250 ns | 64 s against 58 s, so Sparse is kept |
| Gear against trapezoidal integration, 300 ns, four runs side by side | 89 s against 67 s, the same 30 decisions |
| trtol 15 or reltol 3e-3 | 56 s each, but the decisions differ, so neither is used |
| One 2048-cycle tran record with Gear, machine shared with 15 other ngspice runs | over 64 CPU minutes; the bench hit its 100-minute limit |
| agree at 50 MHz, one input, Gear | about 18 CPU minutes, 3.4 s a period |

The long runs cost more per period than the first short ones: about 1.8 s a
period at 200 MHz and 3.4 s at 50 MHz with Gear. With trapezoidal
integration a tran record is expected near 49 CPU minutes. `minutes` is 105
for tran and agree, because signoff runs benches side by side and the command
benches' ngspice runs wait for one of the machine's simulation slots
(pipsa/ngspice.py), the longest records first.

The CPU time of every bench from a whole CI run is in runs/ci-benches.md: a
tran record took about 36 CPU minutes with trapezoidal integration there.

# Cutting the CPU of a whole CI run

The clean-clone CI run of commit 7de9a68 took 109 minutes of wall time and
776 CPU minutes on 8 cores, so the machine was full throughout and only less
CPU makes it shorter. Measured on 2026-12-24 on the same machine, tt, one
ngspice thread each, decks taken from that run's folder:

| Item | Figure | Taken |
|---|---|---|
| Whole modulator, 600 ns from enable, 200 MHz: trapezoidal with bypass | 87.6 s, 7498 points, 35039 iterations, 5859 equations | as before |
| the same, no bypass | 112.8 s | no |
| the same, Gear; Gear with maxord 2 | 107.7 s; 122.0 s | no |
| the same, largest step 1 ns in place of a twentieth of a period | 82.2 s | no: 6% |
| 250 ns deck, four copies side by side; eight copies | 40 s each; 53 s each | eight slots kept: more done per minute |
| One delay-bench trial, largest step 10 ps; 25 ps; 50 ps | 4.70 s, 1647 points; 2.12 s, 688 points; 1.31 s, 382 points | 50 ps for the trip-point search |
| Delay bench at tt, alone: search at 10 ps over +-0.3 V (before) | 50 trials; 278.6 CPU-s in the CI run, under load | |
| the same, search at 50 ps from +-20 mV about zero, confirmed at 10 ps within 1 mV | 73 trials, 222.8 s: the 50 ps search put each trip point 8 uV off, so the 1 mV confirmation ran in full | no |
| the same, search at 50 ps from +-20 mV about DAC0's step (-44 and +44 mV), confirmed at 10 ps within two resolutions | 50 trials, 126.9 s; trip points -42.760 and 44.938 mV against -42.760 and 44.939 mV before; every printed delay the same | yes |
| Model, 2^16 periods at ss_cold, 200 MHz, three tones: 64 sub-steps a period | 55.68, 54.93, 56.14 dB in 61 s | |
| 32 sub-steps | 55.26, 54.84, 55.86 dB in 45 s; the model's tests pass | yes |
| 16 sub-steps | 55.79, 54.99, 56.34 dB in 35 s, but 59.20 dB against the ideal loop's 58.48 dB in the model's test (0.5 dB allowed) | no |

Besides these, agree's block runs leave out the clock-jitter and .noise runs
whose results its model half never used, tran hands its own .noise densities
to its block runs in place of running them twice, and the model bench runs
its fifteen model records six at a time in place of three. The model bench
at tt, 200 MHz, alone: 3.9 minutes of wall time from its first file to its
last, against 13 minutes under load in the CI run.

# Cutting the CPU of a whole CI run, second pass

The clean-clone run of 47a75ac took 92 minutes and 648 CPU minutes, and the
run of b759c32 87 minutes, against the 80 that CI is allowed. The machine was
full through the spec check, so only less CPU makes it shorter. Measured on
2026-12-24 on the same machine, one ngspice thread each; "alone" means no
other simulation ran, "four side by side" means four copies at once.

| Item | Figure | Taken |
|---|---|---|
| Kit loading under signoff's start-up file (`ng_nomodcheck`, `ngbehavior=hsa`) | 3.5 s a deck; without the file 22 s, but `hsa` is the kit's device mode, so the file stays | as it is |
| agree deck, 200 MHz, 600 ns, four side by side: largest step 0.25 ns (a twentieth of a period); 1 ns | 7495 points, 108.3 s; 7152 points, 104.4 s | taken, then undone: see below |
| agree deck, 50 MHz, 2.4 us, four side by side: largest step 1 ns; 4 ns | 9150 points, 128.1 s; 8221 points, 105.3 s | yes, 18% |
| the same decks: x1 and x2 before the first decision that differs | within 1.0 mV (200 MHz) and 0.25 mV (50 MHz), the size that any tolerance change gives | |
| `chgtol=1e-13` in the 200 MHz deck, eight side by side | 26% less CPU, but x1 88 mV off before the first differing decision | no |
| `reltol` 1.5e-3 or 2e-3, `trtol=10`, `abstol`, `vntol` | 0 to 14% less CPU; the loop's trajectory moves as with the step | no |
| Delay trials at 25 ps and 20 ps steps in place of 10 ps (delay bench at tt and its eight samples) | spread 4.92 and 5.72 ps against 5.75 ps; DAC1 rise against fall 3.32 and 3.96 ps against 3.65 ps | 20 ps for the model's delay tables only; the delay bench keeps 10 ps |
| Clock-jitter block run: the switching point from sweeps at 1 mV then 10 uV (3802 points); at 10 mV, 0.2 mV, then 10 uV (423 points) | 41 s and 8.6 s alone; the same switching point (0.789327 V) and the same noise density | yes |
| Model bench at tt, 50 MHz, with the three changes above | every figure within the run-to-run spread of the CI run of 47a75ac (`pulse_error_pct` 0.147 against 0.181, SNDR 60.09, 57.78, 59.69 dB against 59.46, 57.32, 59.58 dB); 452 CPU-s against 619 under load | |
| agree at tt, 50 MHz: five records against one record of the five inputs in turn, 32 periods to settle | the same means; `tran_error_pct` 2.187 and `model_error_pct` 0.781 against 2.969 and 0.781; 1574 CPU-s against 1818 | yes |
| the same record, windows from 8, 16 and 32 periods after each step | means within one decision (2/256) of each other, on transistors and on the model | 16 periods |
| agree's record: five of 319 periods against one of 1401 | 12% fewer periods | yes |
| startup deck at tt: 1.2 us against 1.0 us (at up to 1 ns), the bias's final value from 0.9 us | startup_ns 452.5 both; bias settled at 115.3 against 114.4 ns; 183 s alone | 1.0 us, at up to 0.25 ns as before |
| tran: RDY awaited until 200 ns in place of 400 ns | RDY rises 133 ns after enable at every corner; 40 periods fewer a record | yes |

Under the faulted flip-flop (retime_on_comparator_edge_startup) the 1.2 us
record settled at 927.5 ns at ss_cold with its last bad window ending at
922.5 ns, inside the 1.0 us record, so that fault still fails the row.

The clean-clone CI run of 4a1a0f6, which took all of these, ran 78.4 minutes
and 534 CPU minutes (bash's `time`), against 92 minutes and 648 CPU minutes
for 47a75ac: the spec check took 4008 s and the fault check 578 s. It failed
on a time-out (doc/failures.rst): agree's six records and tran's four, each
about half an hour, held every simulation slot, and a delay session waited
17 minutes for one. Records of 5 us simulated and more were made to leave the last
slot to shorter runs. That reserve was tried in a clean-clone run of d4baf0b,
stopped after 46 minutes: the reserved slot stood idle while three of agree's
records waited for a slot, so it was taken out, and the benches that wait
for slots got time-outs of at least 45 minutes instead.

In that run, with the largest step of a fifth of a period and the model's
delay tables at 20 ps, the pulse fit's small elements moved at 200 MHz
(tran's and the model bench's block runs at tt): Gm3 6.53 to 5.44 uS, G1
6.26 to 10.22 uS, G2 1.39 to 1.18 uS, and at ss_cold G1 went to -4.0 uS;
a1 and a0 moved by 0.8% and 0.6%. tran_sndr, whose records take the step
but no delay table, read 56.04 dB against 57.08 dB. At 50 MHz a1 and a0
stayed within 0.1%. The 200 MHz decks, startup's among them, keep a
twentieth of a period.

# The model in Verilator

The loop model ran in Icarus, about 50 CPU minutes of vvp in a whole
sign-off. pipsa/model.py now builds it with Verilator (`verilator --binary
--timing`, the C++ at -O3 without fused multiply-adds) once for each content
of its two sources, options and Verilator version, under build/model, and
runs that executable; Icarus stays behind `--simulator icarus`. Measured on
2026-12-26 on this project's 8-core machine, which other simulations kept
nearly full, one run of ours at a time, Verilator 5.046 and Icarus 13.0.
The records are `python3 -m pipsa.model --parameters
model/parameters/tt_200mhz.json`, with and without `--simulator icarus`:
three 2^16-period tones at -4 dBFS with the file's noise records and jitter.

| Item | Figure | Taken |
|---|---|---|
| One tone record in vvp | 11.5, 15.1 and 14.4 CPU s for the three tones; 12.8 to 14.5 s in three more runs of the first | before |
| the same records, Verilator's executable | 0.18 CPU s each, in two runs of the three | yes |
| Verilator's build from an empty build/model, two make jobs | 17.6 CPU s, once for each content of the sources | |
| SNDR of the three tones, noise and distortion in band up to f_B | 58.02, 56.48 and 57.89 dB in both simulators | |

We compared the output files of both simulators byte for byte on the ideal
loop at 200 MHz and 50 MHz and on model/parameters/tt_200mhz.json, each at
4096 and at 2^16 periods: a DC input, a tone as the parameters give it, the
tone without noise and jitter, the tone with noise records, the tone with
30 ps of clock jitter (`$dist_normal`), stepped levels, and forced random
decisions (the q, x1 and x2 lines). All 42 records were identical, as were
the three tones above; at 4096 periods the 21 records were identical with
Debian's Verilator 5.032 as well. The tests compare one short tone with noise
and jitter and one forced record on every run. A sign-off's model records
should now take under a CPU minute beside one build, which no sign-off run
has measured yet.
