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
