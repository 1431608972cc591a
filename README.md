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

The table below is written by `python3 -m pipsa.results` from the spec
tables that `signoff run` leaves in each configuration's run folder, and
gives each row's figures at every corner. A cell with several values holds
both ranges, both directions or the mismatch samples that the row names.

The comparator, the retiming flip-flop and the DAC unit are drawn, and every
bench of the modulator simulates their extracted netlists (capacitance
only). The other blocks (bias, transconductors, CMFB, C banks, RC
calibration, clock gate, sequencer) are not drawn yet, so sign-off holds
each modulator row to its schematic item, and the row itself stands in
`signoff/pending`. The Source column says "extracted" where a drawn cell
was in the run. The model does not exist yet, so its rows are not run.

Two figures need a word. The tran bench adds the front end's noise as
seeded white and 1/f sources sized from the frontend bench's .noise, so its
noise is an estimate from .noise, not a periodic noise analysis; tran_sndr
counts that noise and the circuit's own distortion in band. The
frontend_noise row is the input-referred noise from the first bin of a
2^16-sample record (3.05 kHz at 200 MHz, 763 Hz at 50 MHz) to f_B, with
DAC1 steered all one way.

<!-- results: written by python3 -m pipsa.results from a sign-off run; edit the generator, not the table -->
<!-- end of results -->

The whole CI run of commit 9381cbc (clean clone, 2026-12-23) was still
running when this table was written, so the generated table is not here
yet. The figures below were read by hand from that run's logs, rows whose
benches had finished; the others are from the runs named, and
`signoff/pending` lists every row with its reason. Extracted means that the
comparator, flip-flop and DAC units were extracted and the other blocks
simulated from their schematics.

| Row | Limit | Figure | Run and source |
|---|---|---|---|
| delay_spread | at most 25 ps | 4.00 to 5.76, 5.16 to 6.00 and 2.65 to 10.87 ps at tt, ss_cold and ff_hot (three DACs) | CI run of 9381cbc, delay bench, extracted |
| delay_spread_mismatch | at most 25 ps | 16.95 ps worst of 8 seeded samples at tt | CI run of 9381cbc, extracted |
| dac1_rise_fall (project row) | at most 10 ps | 3.65, 4.68 and 2.54 ps at tt, ss_cold and ff_hot | CI run of 9381cbc, extracted |
| dac1_rise_fall_mismatch (project row) | at most 10 ps | 6.83 ps worst of 8 seeded samples at tt | CI run of 9381cbc, extracted |
| startup | at most 500 ns | 452.5 ns at tt, ss_cold and ff_hot | CI run of 9381cbc, extracted |
| bias_start | at most 500 ns | 34.5, 39.7 and 29.8 ns after enable at tt, ss_cold and ff_hot, 0 after a 10 us ramp | CI run of 9381cbc, bias bench, extracted DAC units |
| cmfb_pm | at least 55 deg | 69.6 to 77.1 deg, both loops and ranges, three corners | CI run of 9381cbc, extracted DAC units |
| powerdown | at most 2 uA | 1.23 uA at ff_hot | CI run of 9381cbc, extracted |
| power | at most 1.3 mW | 1.084 mW at tt, -4 dBFS, 200 MHz | CI run of 9381cbc, tran bench, extracted |
| tran_sndr | at least 56 dB | 57.84 dB at tt (records 56.12, 59.60, 61.38 and 56.37), noise from the .noise estimate and distortion counted; ideal loop 60.82 dB; HD3 -60.0 dBc | CI run of 9381cbc, tran bench, extracted |
| tran_dc | at most 6 %FS | 1.41 at ff_hot, 2.19 at tt and ss_cold, 50 MHz; 200 MHz not finished when written | CI run of 9381cbc, agree bench, extracted |
| frontend_noise (own row) | at most 100 uV | 106.7 uV at tt at 200 MHz (missed), 68.7 uV at 50 MHz; first bin of a 2^16-sample record to f_B, DAC1 all one way; 100.6 and 108.6 uV at ss_cold and ff_hot on the schematic earlier | `signoff sim` frontend at tt with the DAC units extracted, 2026-12-23; other corners from `runs/frontend-attempts.md` |
| frontend_hd3 (own row) | at most -66 dBc | -86.5 and -92.9 dBc at tt; -73.0 and -70.5 dBc at ss_cold and ff_hot on the schematic earlier | as above |
| loop_rc (own row) | within 3% | 0.10 to 1.04% at tt, both ranges, code 6 | `signoff sim` loop_rc at tt, extracted, 2026-12-23; other corners in `runs/loop-rc-attempts.md` |
| rccal_error, rccal_error_mismatch (own rows) | within 3% | -0.63 to +0.67% over the corners, -0.24 to +0.57% over 8 samples | `runs/loop-rc-attempts.md`, schematic |
| resolution (comparator's own row) | at most 2200 ps | 867, 1454 and 701 ps at tt, ss_cold and ff_hot | `signoff run signoff/pipsa_comparator.toml`, extracted |
| tff (flip-flop's own row) | 200 to 400 ps | 298.9 to 302.1, 368.9 to 373.0 and 250.6 to 253.2 ps | `signoff run signoff/pipsa_retime.toml`, extracted with drawn DAC units |
| rise_fall (DAC unit's own row) | at most 10 ps | 0.094, 0.064 and 0.114 ps | `signoff run signoff/pipsa_dac_unit.toml`, extracted |
| sndr, sndr_mismatch, model_agreement, stretch rows | see the specification | not measured | the model is not built yet |
| decim rows | see the specification | not measured | the decimator is not built yet |

The delay bench also prints rho, the DAC pulse's delay from the CLK pin's
rising edge as a fraction of the 200 MHz period. The loop is solved for
0.5516, from the flip-flop delay measured on the schematic before the
layout work. In the whole CI run of 2026-12-23, with the comparator,
flip-flop and DAC units extracted, rho is 0.5803, 0.5989 and 0.5623 at tt,
ss_cold and ff_hot (0.5771 to 0.5802 over the mismatch samples at tt), so
the loop is to be solved again at the drawn delay (`signoff/pending`,
loop-resolve).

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
