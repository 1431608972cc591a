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

## Results

Every figure below names the run that made it. All of them come from the
schematic (transistor-level netlists with estimated wire loads); nothing is
drawn or extracted yet, and the model does not exist yet.

RESULTS_TABLE

Items not met or not built are listed, with their reasons, in
`signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `netlist/` | one hand-written SPICE subcircuit a block; `pipsa_mod2.spice` is the top |
| `benches/` | ngspice decks and the command benches of the whole modulator |
| `pipsa/` | gm/ID tables, loop solver, ideal loop, SNDR, start-up and delay measurements |
| `tests/` | tests of the measurement code; `tests/faults/` holds planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | block ports, design review, design failures |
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
| `make signoff` | `signoff run signoff/pipsa.toml`, every bench at every corner |
| `bash .ci/run` | what CI runs: `make test`, then `signoff run`, then prints `signoff/pending` |

The test command of the project is `make test`.
