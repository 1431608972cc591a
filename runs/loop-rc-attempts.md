# Loop R*C over the corners: attempts

The row loop_rc holds the loop's R*C1 and R*C2 within 3% of nominal at the trim
code that the whole modulator's own start-up latches, at every corner and in
both ranges. Nominal is C1 = 4.124 pF and C2 = 0.75 pF at 200 MHz (16.174 pF
and 3.0 pF at 50 MHz), effective differential capacitance in place, with R0's
res_high_po at tt. Every figure below is from the schematic (transistor-level
netlists with estimated wire loads), run with `signoff sim signoff/pipsa.toml
loop_rc` on 2026-12-23 unless another bench is named. "Sweep" means the same
bench with `LOOP_RC_SWEEP=1`, which measures C1 and C2 at all 16 codes without
a start-up, so its codes are the ones that the start-up gave in that attempt.

Each cell gives the latched code, then the C1 and C2 errors in percent.

| Attempt | What was changed | tt 50 / 200 MHz | ss_cold 50 / 200 MHz | ff_hot 50 / 200 MHz | Met |
|---|---|---|---|---|---|
| 0, as found | banks at cnom (0.75 + code/30), replica 97.5% bank, loop solved at 150 ps; R*C against the old nominal (4.08 and 0.75 pF, R0 of l = 17.8) | not run / 8: +3.28, +2.82 (sweep, code from the startup bench) | not run / 1: +4.09, +8.39 (sweep) | not run / 14: -5.18, -9.17 (sweep) | no |
| 1 | both banks sized from their node's trimmed share, 31.5 codes to nominal with code 6 at tt; replica with the same share less half a code (fixed plate 0.805 pF); R0 l = 18.5 and C1 4.124 pF for rho 0.5516 | rccal bench codes 6, 0 and 15 at tt, ss_cold and ff_hot; sweep at 200 MHz: 6: -0.05, -0.16 | 0: -2.23, -1.37 (sweep, 200 MHz) | 15: +2.98, +0.91 (sweep, 200 MHz) | margin of 0.02% at ff_hot; the replica spread wider than C1 |
| 2 | C1 sized to 35 codes and C2 to 32.7 codes to follow the rccal bench's replica spread | 5: -2.75, -3.05 / 5: -2.78, -3.10 | not run | not run | no; the modulator's start-up latched 5 where the rccal bench gave 6 |
| 3 | replica resistor l = 43.18 for the sequencer's window, 190 ps short of three periods (the rccal bench now has it too) | 7: +2.97, +3.07 / 6: 0.00, -0.10 | not run | not run | no; the decisions near the switch point depended on a race (below) |
| 4 | discharge of the replica held while the copy's clock is high (NOR of charge and clk); balance plate 256 fF | 6: +0.11, +0.01 / 7: +2.86, +2.95 | not run | not run | no |
| 5 | replica resistor l = 44.2, balance plate 163 fF | 6: +0.11, +0.01 / 6: 0.00, -0.11 | 0: +1.39, +0.94 / 1: +3.77, +3.58 | 14: -3.18, -3.74 / 14: -1.49, -1.99 | no |
| 6 | C1 sized to 31 codes (32 at 50 MHz) and C2 to 30 (30.5), from the modulator's own code spread in attempt 5 | 6: -0.05, -0.04 / 6: +0.16, +0.16 | 0: -0.79, -0.79 / 1: +1.68, +2.20 | 14: -1.62, -2.42 / 14: +1.00, -0.05 | yes |
| 7 | own calibration comparator in pipsa_rccal (2 um2 input pair); C1 at 200 MHz back to 35 codes' worth and C2 to 32.7, 50 MHz kept at 32 and 30.5 | 6: -0.04, -0.02 / 6: +0.25, +0.12 | 0: -0.82, -0.80 / 0: +0.40, -0.32 | 15: +0.79, -0.06 / 15: +1.06, +0.50 | yes |
| 8 | calibration comparator clocked inside pipsa_rccal when the charge switch opens, so it compares a held replica over a window of exactly three periods; replica resistor l = 45.77, balance plate 105 fF; loop banks as in attempt 7 | 6: -0.04, -0.03 / 6: +0.22, +0.12 | 0: -0.83, -0.80 / 0: +0.34, -0.32 | 15: +0.71, -0.07 / 15: +0.73, +0.48 | yes |

One code is about 3.2% of R*C, so the row holds only while the decision lands
in its bin. In attempt 7 the neighbouring codes from the sweeps of that
attempt give at tt 5: -2.63, -2.96% and 7: +3.11, +3.18% (200 MHz), at ss_cold
1: +3.97, +3.76% (200 MHz) and at ff_hot 14: -1.15, -1.68% (200 MHz) and
-1.57, -2.38% (50 MHz). In the modulator at tt (start-up deck rerun with vrep
and vref saved) the copy found code 7 below with the replica 5.7 mV (50 MHz)
and -2.7 mV (200 MHz) from vref 0.2 ns after its edge, and code 6 above with
27 and 22 mV, so the switch point lies within about one code's 21 mV; how far
from code 7 it lies is not measured. The bench's CPU time was 50 to 74 s a run (start-up
deck and AC deck together), on two cores shared with the other run.

## Why attempts 2 to 5 failed, and attempt 7

The comparator copy decides on the clock edge that ends the charge, but the
sequencer's register ends the charge 0.2 to 0.35 ns later, so at 200 MHz the
replica still rises by about 57 mV/ns while the copy evaluates. In attempts 2
and 3 the discharge switch followed the charge at once and pulled vrep down
within a few hundred ps, before the copy had resolved a difference of a few
mV, so the code depended on which came first. Holding the discharge until the
copy's clock falls (attempts 4 and 5) made the decisions repeatable, but the copy
samples vrep later at ss_cold (about 0.5 ns after the edge) than at ff_hot
(under 0.1 ns), which moves the 200 MHz code by about one step between the
two. Attempt 6 sizes the loop's banks to the spread that the modulator's own
calibration shows, rather than the rccal bench's. Attempt 7 gives the
calibration its own comparator for the mismatch row (below); its copy decides
sooner and kicks vref harder, which widened the 200 MHz code spread again, so
the 200 MHz banks went back to the sizes of attempt 2.

## Attempt 8: the comparator decides when the charge ends

In attempt 8 the calibration comparator is no longer clocked by the
sequencer's clock. Inside pipsa_rccal the charge switch's own gate drive,
delayed by two inverters, clocks it, so it starts to evaluate about 190 ps
after the charge register's output falls, once the switch is off (rccal
bench, tt). It therefore compares a held replica, and the window is the
charge register's three periods at every corner, since the same register
starts and ends the charge. The sequencer's clock now only times the
discharge, which still waits for its low phase. No port changed. The
comparator is clocked once a pass instead of every period, so vref carries
less kickback, and the replica resistor (l = 45.77) and the range balance
plate (105 fF) were set again so that the decision flips near code 6.56 at
tt in both ranges. The rccal bench takes vrep when the comparator's clock
rises, and its target is again the replica's own time constant at code 6.5
at tt, now 1.08448 and 1.08197 windows of three periods (50 and 200 MHz).

We placed the switch points with a copy of the rccal deck that adds a
capacitor of 0 to one code's worth (33 fF at 200 MHz, 132 fF at 50 MHz) on
vrep in eighths at a fixed code and reads the comparator's decision; the
run folders are not kept. An eighth of a code is about 2.6 mV of replica
voltage. Without mismatch the comparator still decides for the replica
about 17 to 18 mV before the held difference between vrep and vref reaches
zero (interpolated from the bench's differences at the two codes around
the switch point). Its kickback into vref, whose 200 fF is far smaller than
the replica bank, is the likely cause. That offset is systematic, and the
replica's sizing centres it.

| Run (schematic, tt) | Switch point, 50 MHz | Switch point, 200 MHz |
|---|---|---|
| attempt 8 circuit, replica l = 44.2 and 163 fF plate as in attempt 7 | 7.125 to 7.25 | 7.625 to 7.75 |
| attempt 8, nominal | 6.5 to 6.625 | 6.5 to 6.625 |
| attempt 8, seeded samples 1 to 8 | 6.375 to 6.5, 6.625 to 6.75, 6.375 to 6.5, 6.625 to 6.75, 6.125 to 6.25, 6.25 to 6.375, 6.125 to 6.25, 6.625 to 6.75 | the same as at 50 MHz, sample for sample |

So with the row's eight samples the switch point stays between 6.125 and
6.75, at least an eighth of a code inside code 6's bin at the low side and
a quarter at the high side. Two further draws of eight (`--seed 2` and
`--seed 3`, tt, both ranges) also latched code 6 in all 32 runs, -0.33 to
+0.55%, but their switch points at 200 MHz spread wider, from 6.0 to 6.125
(one sample) up to 6.875 to 7.0 (one sample). The margin over the row's
eight samples is therefore thin. The 24 samples put the switch point's
spread near 0.2 code for one sigma, which would leave one or two runs in a
hundred outside code 6 at tt; that is an estimate, not a run.

Three variants did not narrow the spread and were not kept (200 MHz, row's
samples): sense-node buffers of w=2 and 4 at l=0.5 with reset devices of w=2
l=0.3 (one sample latched code 7, +2.91%, not traced further), latch
devices of w=4 l=0.5 (switch points 6.25 to 6.875, nominal 6.625 to 6.75),
and an 8 um2 input pair of w=8 l=1 (7.0 to 7.625, nominal
7.25 to 7.375, with the pair's kickback moving the switch point about two
codes from the held crossing). So neither the input pair nor the latch
devices set most of the spread, and the buffers' and reset devices' share
is not known; the replica and divider move the held
crossing by about 0.07 to 0.1 code for one sigma (the bench's
code_crossing), and the rest was not traced.

## Calibration rows

| Row | Attempt | Run | Figures | Met |
|---|---|---|---|---|
| rccal_error | 6 | rccal bench, three corners, both ranges | codes 6, 0, 15 in both ranges; +1.35 and +1.42% at tt, +1.71 and +1.15% at ss_cold, +1.31 and +1.87% at ff_hot (50 and 200 MHz), against the time constant that reaches vref | yes |
| rccal_error_mismatch | 6 | rccal bench, tt, 8 seeded samples, both ranges | codes 4 to 7; -5.07 to +5.17%, 6 of 16 runs outside | no |
| rccal_error | 7 | rccal bench, three corners, both ranges | codes 6, 0, 15 (50 MHz) and 6, 0, 14 (200 MHz); 0.00 and 0.00% at tt, +0.39 and -0.19% at ss_cold, -0.03 and -2.08% at ff_hot | yes |
| rccal_error_mismatch | 7 | rccal bench, tt, 8 seeded samples, both ranges | codes 6 at 50 MHz, 5 or 6 at 200 MHz; -3.23 to +0.58%, 3 of 16 runs outside (all at 200 MHz, code 5) | no |
| rccal_error | 8 | rccal bench, three corners, both ranges | codes 6, 0, 15 in both ranges; 0.00 and 0.00% at tt, -0.03 and -0.63% at ss_cold, +0.31 and +0.67% at ff_hot | yes |
| rccal_error_mismatch | 8 | rccal bench, tt, 8 seeded samples, both ranges | code 6 in all 16 runs; -0.24 to +0.57% | yes |

In attempt 7 the rccal bench clocks the comparator every period, as the
sequencer does, and its error is the replica at the latched code plus half a
code against the replica's own time constant at code 6.5 at tt, where the
loop is nominal. In attempt 6 the target was the time constant that reaches
vref, which read +1.4% at tt because that bench's copy sampled the replica
earlier than the modulator's. The signoff runs of the mismatch row start the
eight samples side by side; we ran them under `taskset` on two cores.

## Start-up after the change

| Attempt | Run | Figures | Met |
|---|---|---|---|
| 6 | startup bench, tt and ss_cold, 200 MHz | 452.5 ns at both (bias 91.6 and 111.5 ns, RDY 133.2 and 133.5 ns), codes 6 and 1; 233 and 243 s of ngspice analysis time | yes |
| 7 | startup bench, tt and ss_cold, 200 MHz | 452.5 ns at both (bias 91.6 and 80.9 ns, RDY 133.2 and 133.5 ns), codes 6 and 0; 230 and 245 s of ngspice analysis time, one core each | yes |
| 8 | startup bench, tt and ss_cold, 200 MHz | 452.5 ns at both (bias 91.5 and 79.6 ns, RDY 133.2 and 133.6 ns), codes 6 and 0; 264 and 271 s of ngspice analysis time, one core each | yes |

The power-down bench at ff_hot after attempt 7 gave 1.15 uA (VDDA 0.50,
VDDD 0.65, IREF pin under 0.001), as before. Run again with `signoff sim` on
the merged circuit of attempt 7 just before attempt 8, it gave 14.51 uA
(VDDA 0.50, VDDD 14.01 uA), the same in two runs, against 2 uA. Its deck,
rerun with VDDD's current and some nodes saved, shows VDDD's current
growing from 1.2 uA at 60 ns after power-up to 22 uA at 350 ns and 71 uA
at 420 ns, then back at 0.77 uA from 450 ns on. The calibration
comparator, held in reset there, ended power-down with its output low in
that rerun and high in another rerun that saved other nodes, so its SR
latch keeps whatever the start happened to leave. We have not found which
devices drew the growing current. After attempt 8 the comparator sits
deciding while the charge is low, with vrep discharged and vref pulled to
VDDA in power-down, so its output stays low, and in the same kind of rerun
VDDD drew a steady 0.77 uA from 50 ns on. The bench gave 1.29 uA (VDDA
0.51, VDDD 0.78, IREF pin under 0.001), the same in two runs.
