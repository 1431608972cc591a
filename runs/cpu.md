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

The long benches are budgeted from 1.2 s a period: one 2048-cycle tran record
is about 45 CPU minutes, an agree input about 6 (200 MHz) CPU minutes, and a
startup run about 5. `minutes` is set to 100 for tran and 80 for agree because
signoff runs benches side by side and the command benches start several
ngspice processes each, so the machine is shared.

CPU time of every bench in the CI run is recorded in `runs/ci-benches.md`.
