# PIPSA

PIPSA is a second-order, single-bit, continuous-time delta-sigma modulator IP
on SKY130 for the link-monitor channel of an optical transceiver. It runs at
200 MHz or 50 MHz with an oversampling ratio of 32 (signal bands of 3.125 MHz
and 781 kHz), is powered only during monitoring bursts, and gives valid bits
within 0.5 us of enable.

Its loop is a gm-C filter. What sets it apart is the retiming flip-flop: the
StrongARM comparator decides on the rising clock edge, but it never drives a
DAC. A differential sense-amplifier flip-flop clocked on the falling edge
does, so the loop delay is half a period plus one fixed flip-flop delay,
whatever the comparator input. That delay is compensated exactly in the loop
coefficients, which are solved from the continuous-to-discrete mapping of a
delayed NRZ pulse, instead of turning into signal-dependent jitter.

```
            RANGE ─────────────┬──────────────────┐
                               │                  │
 INP ─┐   ┌─────┐  x1   ┌─────┴┐  x2     R0  q   │
      ├──►│ Gm1 ├──┬───►│ Gm2  ├──┬─────/\/\──┬──┼──► StrongARM ──► SR ──► retime FF ──┬──► DOUT
 INN ─┘   └─────┘  │    └──────┘  │           │  │    (CLK rise)          (CLK fall)  │
            C1 bank┤      C2 bank ┤           │  │                                    │
          CMFB1 ───┤      CMFB2 ──┤           │  │                      DAC drivers ◄─┘
          DAC1 ────┤      DAC2 ───┘   DAC0 ───┘  │                        │
            Gm3 ◄──┴── x2 (resonator)            │                        │
            ▲               ▲           ▲        │                        │
            └───────────────┴───────────┴────────┴────── D, DB ───────────┘
 IREF ─► DAC bias     bias (beta multiplier + start-up)     EN, CLK ─► sequencer ─► RDY
                      RC calibration (replica R and C bank) ─► TRIM[3:0] to C1, C2
```

## Ports

| Port | Direction | Description |
|---|---|---|
| VDDA | supply | analog, 1.71 to 1.89 V |
| VDDD | supply | retiming flip-flop, DAC drivers, clock and sequencer, 1.71 to 1.89 V |
| VSS | ground | |
| INP, INN | input | 0.4 V peak differential full scale, common mode 1.1 V |
| IREF | input | 10 uA into the pin |
| CLK | input | 200 MHz with RANGE high, 50 MHz with RANGE low, VDDD levels, duty cycle 47 to 53% |
| EN | input | asynchronous enable, active high |
| RANGE | input | static while EN is high |
| DOUT | output | 1 for +FS; changes after the falling CLK edge |
| RDY | output | high once the integrators are released |

The duty cycle of CLK is part of the loop delay, because the retiming
flip-flop takes the falling edge. The loop is solved for 50% at the CLK pin.
On the ideal loop (a model run of the loop alone, 2^14 samples, three tones
at -4 dBFS, `runs/clock-duty.md`) 55% costs 3.3 dB on one tone, while 47 to
53% stays within the scatter of the tones, so we state 47 to 53%.

## Results

Every figure below names the run that made it. Most come from the
schematic (transistor-level netlists with estimated wire loads). The
comparator, the retiming flip-flop and the DAC unit are drawn, and the rows
marked extracted were run on their extracted netlists; the model does not
exist yet.

| Row | Limit | Figure | Run (schematic) |
|---|---|---|---|
| startup | at most 500 ns | 452.5 ns at tt, ss_cold and ff_hot; 452.5 ns at tt and ss_cold again after each calibration change (codes 6 and 0); 452.5 ns at tt after the third layout pass's resizes, on the schematic and with the extracted comparator and flip-flop | startup bench, 200 MHz, +0.3 FS |
| bias_start | at most 500 ns | 48.0 to 62.0 ns after enable, 0 after a 10 us ramp | bias bench, three corners |
| cmfb_pm | at least 55 deg | 66.6 to 80.0 deg, both loops and ranges | cmfb bench, three corners |
| powerdown | at most 2 uA | 1.29 uA at ff_hot (VDDA 0.51, VDDD 0.78, IREF pin under 0.001) | powerdown bench, after the comparator was clocked at the end of the charge, 2026-12-23 |
| power | at most 1.3 mW | 1.040 mW at tt, -4 dBFS, 200 MHz, first cut; the front-end changes add about 13 uA at tt in the frontend bench (about 1.063 mW), not yet rerun in the tran bench | tran bench, tt |
| tran_sndr | at least 56 dB | 58.19 dB (records 57.35, 56.32, 62.80, 58.62), first cut with 11 cycles a record and no injected noise; not yet rerun with the 9-cycle tone and the noise sources | tran bench, tt, four 2048-cycle records |
| frontend_noise (own row) | at most 100 uV | 106.6, 100.6 and 108.6 uV at 200 MHz (missed), 68.7, 65.4 and 70.0 uV at 50 MHz, at tt, ss_cold and ff_hot; DAC1 all one way, first bin of a 2^16-sample record to f_B | frontend bench, .noise |
| frontend_hd3 (own row) | at most -66 dBc | -86.5, -73.0 and -70.5 dBc at 200 MHz, -92.8, -73.4 and -70.5 dBc at 50 MHz, at tt, ss_cold and ff_hot | frontend bench |
| tran_dc | at most 6 %FS | 1.41 at tt, ss_cold and ff_hot in both ranges | agree bench, whole CI run of 2026-12-23 |
| delay_spread | at most 25 ps | 1.12, 0.84 and 3.73 ps at tt, ss_cold and ff_hot | delay bench, schematic, after the third layout pass's resizes |
| delay_spread_mismatch | at most 25 ps | 22.6 ps worst of 8 seeded samples | delay bench, tt, schematic before the third layout pass (not rerun) |
| rccal_error (own row) | within 3% | 0.00 and 0.00% at tt, -0.03 and -0.63% at ss_cold, +0.31 and +0.67% at ff_hot (50 and 200 MHz) | rccal bench, three corners, 2026-12-23 |
| rccal_error_mismatch (own row) | within 3% | -0.24 to +0.57% over 8 seeded samples at tt, code 6 in all 16 runs | rccal bench, tt, 8 samples, both ranges, 2026-12-23 |
| loop_rc (own row) | within 3% | -0.83 to +0.73% over tt, ss_cold and ff_hot in both ranges; latched codes 6, 0 and 15 | loop_rc bench, three corners, both ranges, `runs/loop-rc-attempts.md` |
| delay_spread | at most 25 ps | 6.12, 6.36 and 10.07 ps at tt, ss_cold and ff_hot | delay bench, extracted comparator and flip-flop with the DAC unit's schematic, `runs/layout-2026-12-23.md` (third pass) |
| delay_spread_mismatch | at most 25 ps | 19.1 ps worst of 8 seeded samples | delay bench, tt, extracted comparator and flip-flop |
| dac1_rise_fall (project row) | at most 10 ps | 3.75, 5.35 and 1.83 ps at tt, ss_cold and ff_hot | delay bench, extracted comparator and flip-flop |
| dac1_rise_fall_mismatch (project row) | at most 10 ps | 6.4 ps worst of 8 seeded samples | delay bench, tt, extracted comparator and flip-flop |
| resolution (comparator's own row) | at most 2200 ps | 867, 1454 and 701 ps at tt, ss_cold and ff_hot | comparator bench, extracted |
| tff (flip-flop's own row) | 200 to 400 ps | 291.5 to 294.8, 360.3 to 364.4 and 244.1 to 246.7 ps | retime bench, extracted flip-flop with the DAC unit's schematic as load (schematic: 180, 222 and 147 ps) |
| rise_fall (DAC unit's own row) | at most 10 ps | 0.10, 0.11 and 0.11 ps | dac_unit bench, extracted |
| sndr, sndr_mismatch, model_agreement, stretch rows | see the specification | not measured | the model is not built yet |
| decim_bench, decim_reset, decim_setup, decim_hold, decim_route | see the specification | not measured | the decimator is not built yet |

The runs are listed in `runs/schematic-2026-12-22.md`. A whole CI run on a
clean clone (`runs/ci-benches.md`, 2026-12-23) gave the same figures for every
other row; for tran_dc the table gives that run's, which differ from the
earlier record by one output bit (0.78 %FS) at two corners. The calibration
rows and loop_rc come from the runs in `runs/loop-rc-attempts.md`, made after
the trim was resized and the loop solved at the measured flip-flop delay, and
after the calibration comparator was clocked at the end of the charge, as
were the startup and powerdown figures; the tran, agree, cmfb, bias and delay
figures predate those changes and were not rerun. Beside its own figure,
the tran bench prints the ideal loop's SNDR on the same four inputs
(58.82 dB) and the peak differential swings between samples (x1 0.302 V,
x2 0.198 V). `doc/spectrum_tran.png` is the mean spectrum of the four
transistor records of that run.

Items not met or not built are listed, with their reasons, in
`signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `netlist/` | one hand-written SPICE subcircuit a block; `pipsa_mod2.spice` is the top |
| `benches/` | ngspice decks and the command benches of the whole modulator |
| `pipsa/` | gm/ID tables, loop solver, ideal loop, SNDR, start-up and delay measurements |
| `tests/` | tests of the measurement code; `tests/faults/` holds planted faults |
| `signoff/` | the modulator's sign-off configuration, one for each drawn cell, the locked limits and the pending list |
| `layout/` | the gdstk script of the drawn cells and the script of their pictures |
| `doc/` | block ports, design review, design failures, pictures of the drawn cells |
| `runs/` | records of long runs and CPU time |

`doc/blocks.rst` gives the ports, levels and currents of every block.

## Tools

The project needs ngspice, the SKY130 kit under `PDK_ROOT`, Python 3 with the
packages in `requirements.txt`, and the sign-off command `signoff`, which is
installed on the machine and is the project's sign-off. Only a last line of
SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that all that
failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make test` | installs the Python packages and runs the tests (`python3 -m pytest -q tests`) |
| `make tables` | rebuilds the gm/ID and delay tables under `build/tables` from ngspice sweeps |
| `make sim` | the main job: the whole modulator at -4 dBFS at the typical corner, printing its figures and writing `doc/spectrum_tran.png` |
| `make layout` | draws the comparator, flip-flop and DAC unit into `build/gds/CELL.gds` |
| `make pictures` | redraws `doc/layout_CELL.png` from those GDS files with KLayout |
| `make signoff` | `signoff run signoff/pipsa.toml`, every bench at every corner |
| `bash .ci/run` | what CI runs: `make test`, `make layout`, then `signoff run` on the modulator and on each drawn cell, then prints `signoff/pending` |

The test command of the project is `make test`.
