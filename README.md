# PIPSA

PIPSA is a second-order, single-bit, continuous-time delta-sigma modulator IP
on SKY130 for the link-monitor channel of an optical transceiver. It runs at
200 MHz or 50 MHz with an oversampling ratio of 32 (signal bands of 3.125 MHz
and 781 kHz), is powered only during monitoring bursts, and gives valid bits
within 0.5 us of enable for DC inputs up to 0.3 of full scale.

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
| IREF | input | 10 uA at tt into the pin, from a bandgap voltage over res_high_po |
| CLK | input | 200 MHz with RANGE high, 50 MHz with RANGE low, VDDD levels, duty cycle 47 to 53% |
| EN | input | asynchronous enable, active high |
| RANGE | input | static while EN is high |
| DOUT | output | 1 for +FS; changes after the falling CLK edge |
| RDY | output | high once the integrators are released |

IREF must track res_high_po, as a bandgap voltage over a res_high_po
resistor does, because the full scale of 0.4 V is DAC1's current over Gm1.
A fixed 10 uA moves the full scale with the resistor corner, and the
start-up row then fails at ss_cold and ff_hot.

The duty cycle of CLK is part of the loop delay, because the retiming
flip-flop takes the falling edge. The loop is solved for 50% at the CLK pin.
On the ideal loop (a model run of the loop alone, 2^14 samples, three tones
at -4 dBFS, `runs/clock-duty.md`) 55% costs 3.3 dB of SNDR in band (up
to f_B, the ideal loop's noise and distortion) on one tone, while 47 to
53% stays within the scatter of the tones, so we state 47 to 53%.

## Results

The table below is written by `python3 -m pipsa.results` from the spec
tables that `signoff run` leaves in each configuration's run folder, and
gives each row's figures at every corner. A cell with several values holds
both ranges, both directions or the mismatch samples that the row names.

The comparator, the retiming flip-flop and the DAC unit are drawn, and every
bench of the modulator simulates their extracted netlists (capacitance
only). The other blocks (bias, transconductors, CMFB, C banks, RC
calibration, clock gate, sequencer) are not drawn yet and run from their
schematics. Sign-off labels every figure of the modulator's configuration
"schematic", since it is not a drawn cell of its own, so the Source column
says schematic there although the three drawn cells were extracted in that
run. The model rows come from the real-number model, fed with block runs
at the same corner, made once in a run for every bench that reads them
(`doc/datasheet.md` says which), so
their Source reads schematic too. The datasheet holds the same table with
its curves.

Two figures need a word. The tran bench adds the front end's noise as
seeded white and 1/f sources sized from the frontend bench's .noise, so its
noise is an estimate from .noise, not a periodic noise analysis; tran_sndr
counts that noise and the circuit's own distortion in band (up to f_B). It is one
figure from four 2048-cycle records: on the ideal loop, such a figure
(in band, with the ideal loop's noise and distortion) scatters with a
standard deviation of 1.4 dB from one set of four records
to the next (40 sets, `runs/ci-time.md`). The frontend_noise row is the
input-referred noise from the first bin of a 2^16-sample record (3.05 kHz
at 200 MHz, 763 Hz at 50 MHz) to f_B, with DAC1 steered all one way.

<!-- results: written by python3 -m pipsa.results from a sign-off run; edit the generator, not the table -->

From the whole CI run of commit 48dec31 on a clean clone, 2026-12-26 (modulator), and the signoff run of each drawn cell's configuration in the same CI run.

`signoff/pipsa.toml`:

| Row | Limit | tt | ss_cold | ff_hot | Source | Sign-off |
|---|---|---|---|---|---|---|
| sndr | at least 56 dB | 56.22 to 59.88 (6 values) | 54.92 to 59.72 (6 values) | 53.9 to 59.59 (6 values) | schematic; model fed with this corner's block runs | missed on the schematic |
| delay_spread | at most 25 ps | 4 to 5.75 (3 values) | 5.15 to 5.98 (3 values) | 2.65 to 10.88 (3 values) | schematic | met on the schematic |
| startup | at most 500 ns | 452.5 | 452.5 | 452.5 | schematic | met on the schematic |
| cmfb_pm | at least 55 deg | 74.29 to 76.65 (4 values) | 74.96 to 77.9 (4 values) | 71.99 to 74.36 (4 values) | schematic | met on the schematic |
| power | at most 1.3 mW | 1.084 | not run | not run | schematic | met on the schematic |
| powerdown | at most 2 uA | not run | not run | 1.231 | schematic | met on the schematic |
| sndr_typical | at least 62 dB | 56.22 to 59.88 (6 values) | not run | not run | schematic; model fed with this corner's block runs | missed on the schematic (stretch) |
| sndr_jitter | at least 56 dB | 54.3 to 58.98 (6 values) | 53.4 to 59.61 (6 values) | 53.25 to 59.01 (6 values) | schematic; model fed with this corner's block runs | missed on the schematic (stretch) |
| tran_sndr | at least 56 dB | 57.14 | not run | not run | schematic | met on the schematic |
| tran_dc | at most 6 %FS | 2.187 | 2.969 | 1.406 to 2.187 (2 values) | schematic | met on the schematic |
| model_agreement | at most 3 %FS | 0.781 | 0.781 to 2.344 (2 values) | 0.781 | schematic; model against transistors | met on the schematic |
| bias_start | at most 500 ns | 0 to 34.47 (2 values) | 0 to 39.74 (2 values) | 0 to 29.83 (2 values) | schematic | met on the schematic |
| delay_spread_mismatch | at most 25 ps | 2.41 to 27.52 (24 values) | not run | not run | schematic, 8 mismatch samples at tt | missed on the schematic |
| sndr_mismatch | at least 56 dB | 53.06 to 59.21 (24 values) | not run | not run | schematic, 8 mismatch samples at tt; model fed with this corner's block runs | missed on the schematic |
| decim_bench | at most 0 words | 0 | not run | not run | logic | met |
| decim_reset | at most 0 bits | 0 | not run | not run | logic | met |
| decim_setup | at least 0 ns | 0.5267 | not run | not run | logic | met |
| decim_hold | at least 0 ns | 0.1547 | not run | not run | logic | met |
| decim_route | at most 0 violations | 0 | not run | not run | logic | met |
| rccal_error | within 3 % | -0.0003916 to -0.000126 (2 values) | -0.6349 to -0.02752 (2 values) | 0.3071 to 0.6656 (2 values) | schematic | met on the schematic |
| dac1_rise_fall | at most 10 ps | 3.65 | 4.68 | 2.54 | schematic | met on the schematic |
| dac1_rise_fall_mismatch | at most 10 ps | 2.07 to 8.43 (8 values) | not run | not run | schematic, 8 mismatch samples at tt | met on the schematic |
| rccal_error_mismatch | within 3 % | -0.2383 to 0.5688 (16 values) | not run | not run | schematic, 8 mismatch samples at tt | met on the schematic |
| loop_rc | within 3 % | 0.18 to 1.085 (4 values) | -0.574 to 1.338 (4 values) | 0.119 to 1.466 (4 values) | schematic | met on the schematic |
| startup_ramp | at most 500 ns | 452.5 | 452.5 | 452.5 | schematic | met on the schematic |
| frontend_noise | at most 100 uV | 68.7 to 106.7 (2 values) | 65.4 to 100.6 (2 values) | 70 to 108.6 (2 values) | schematic | missed on the schematic |
| frontend_hd3 | at most -66 dBc | -92.98 to -86.53 (2 values) | -73.47 to -72.98 (2 values) | -70.53 to -70.52 (2 values) | schematic | met on the schematic |
| model_pulse | at most 2 % | 0.179 to 0.924 (2 values) | 0.76 to 1.412 (2 values) | 0.147 to 1.066 (2 values) | schematic; model fed with this corner's block runs | met on the schematic |
| model_tran | within 1 dB | 0.12 | not run | not run | schematic; model against transistors | met on the schematic |
| sndr_duty | at least 56 dB | 54.86 to 59.99 (12 values) | 54.24 to 60.16 (12 values) | 53.63 to 59.62 (12 values) | schematic; model fed with this corner's block runs | missed on the schematic |
| loop_coefficients | at most 5 % | 3.04 | not run | not run | schematic; fitted from the transistors' pulse response | met on the schematic |

`signoff/pipsa_comparator.toml`:

| Row | Limit | tt | ss_cold | ff_hot | Source | Sign-off |
|---|---|---|---|---|---|---|
| resolution | at most 2200 ps | 867 | 1454 | 700.7 | extracted | met |

`signoff/pipsa_retime.toml`:

| Row | Limit | tt | ss_cold | ff_hot | Source | Sign-off |
|---|---|---|---|---|---|---|
| tff | 200 to 400 ps | 298.9 to 302.1 (2 values) | 368.9 to 373 (2 values) | 250.6 to 253.2 (2 values) | extracted | met |
| rise_fall | at most 10 ps | 3.21 | 4.13 | 2.57 | extracted | met |

`signoff/pipsa_dac_unit.toml`:

| Row | Limit | tt | ss_cold | ff_hot | Source | Sign-off |
|---|---|---|---|---|---|---|
| rise_fall | at most 10 ps | 0.094 | 0.064 | 0.114 | extracted | met |

<!-- end of results -->

The delay bench also prints rho, the DAC pulse's delay from the CLK pin's
rising edge as a fraction of the 200 MHz period. In the whole CI run of
commit 9381cbc (2026-12-23), with the comparator, flip-flop and DAC units extracted, rho is
0.5803, 0.5989 and 0.5623 at tt, ss_cold and ff_hot (0.5771 to 0.5802 over
the mismatch samples at tt). The loop is solved at tt's 0.5803 (a flip-flop
delay of 401.5 ps after the falling edge): R0 is 6.78 kOhm, so a0 is 1.044
at 200 MHz, and C1 stays 1.4% under the solved a1, half of one trim step
(`runs/loop-resolve.md`). At 50 MHz the same delay gives rho 0.5201.

Items not met or not built are listed, with their reasons, in
`signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `netlist/` | one hand-written SPICE subcircuit a block; `pipsa_mod2.spice` is the top |
| `benches/` | ngspice decks and the command benches of the whole modulator |
| `pipsa/` | gm/ID tables, loop solver, ideal loop, model driver and characterisation, SNDR, start-up and delay measurements, plots |
| `model/` | the real-number SystemVerilog model of the loop, its small top, and the parameters of one tt run |
| `rtl/` | the sinc3 decimator and its Icarus bench |
| `flow/` | the OpenROAD flow's design configuration and constraints for the decimator |
| `tests/` | tests of the measurement code; `tests/faults/` holds planted faults |
| `signoff/` | the modulator's sign-off configuration, one for each drawn cell, the locked limits and the pending list |
| `layout/` | the gdstk script of the drawn cells and the script of their pictures |
| `doc/` | datasheet, block ports, design review, design failures, plots and pictures of the drawn cells |
| `runs/` | records of long runs and CPU time |

`doc/blocks.rst` gives the ports, levels and currents of every block.

## Tools

The project needs ngspice, Icarus Verilog, Verilator 5 (for `--timing`), Yosys, OpenROAD with
OpenROAD-flow-scripts under `FLOW_HOME`, the SKY130 kit under `PDK_ROOT`,
Python 3 with the packages in `requirements.txt`, and the sign-off command `signoff`, which is
installed on the machine and is the project's sign-off. Only a last line of
SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that all that
failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make test` | installs the Python packages and runs the tests (`python3 -m pytest -q tests`) |
| `make tables` | rebuilds the gm/ID and delay tables under `build/tables` from ngspice sweeps |
| `make sim` | the main job: the whole modulator at -4 dBFS at the typical corner on transistors, four 2048-cycle records side by side and the model beside them, printing its figures and writing `doc/spectrum_tran.png`; about 40 minutes of wall time on a machine with four free cores |
| `make model` | the model at tt, 200 MHz, three tones at -4 dBFS, from `model/parameters/tt_200mhz.json`; under a second of Verilator after its build of about 17 CPU s under `build/model`, which is made once for each content of the model's sources; `python3 -m pipsa.model --simulator icarus` runs the same records in Icarus |
| `make plots` | the datasheet's plots from a sign-off run folder (`RUN=build/signoff/pipsa`) |
| `make layout` | draws the comparator, flip-flop and DAC unit into `build/gds/CELL.gds` |
| `make pictures` | redraws `doc/layout_CELL.png` from those GDS files with KLayout |
| `make signoff` | `signoff run signoff/pipsa.toml`, every bench at every corner |
| `bash .ci/run` | what CI runs: `make test`, `make layout`, then `signoff run` on the modulator and on each drawn cell, then prints `signoff/pending`; 68.4 minutes and 423.0 CPU minutes on this project's 8-core machine in the last clean-clone run (c999147; 54.7 to 68.4 minutes in three runs of the same benches), within the 80 that CI is to stay under there; on a 2-core machine the CPU alone would take about three hours (`runs/ci-benches.md`, `signoff/pending`) |

The test command of the project is `make test`.
