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
