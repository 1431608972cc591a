# Front-end noise contributors, first cut

The front end as the frontend bench builds it, at tt and 200 MHz (band from
3.05 kHz, the first bin of a 2^16-sample record, to 3.125 MHz), with the
netlists of the first cut. Each group was replaced in a copy of the bench by
a noiseless stand-in of the same DC current (ideal current sources for the
tails and DAC sources, linear controlled sources for the loads, a noiseless
resistor for the degeneration, an ideal 10 uA into the IREF pin), and its
share taken as the difference of the squared totals. All figures are
schematic, from ngspice .noise; they are estimates, since ngspice has no
periodic noise analysis.

| Contributor | Share, uV rms | How it was found |
|---|---|---|
| whole front end, DAC1 all one way | 315.7 | frontend bench, noise_uv |
| whole front end, DAC1 8 units each way | 237.4 | frontend bench, noise_split_uv |
| DAC bias line shared by the 16 units | 209 | all one way against split |
| Gm1's two tails | 212 | tails as ideal 150 uA sources |
| DAC units' own sources | 71 | sources as ideal 5 uA, split |
| Gm1's loads | 57 | loads as controlled sources |
| degeneration resistor (mostly flicker) | 55 | noiseless 9.8 kOhm |
| input pair, second stage, resonator, CMFB, source resistors | 28 | everything above noiseless |
| bench IREF reference | 26 | ideal 10 uA, all one way |

The same split after the changes of attempt 1 (runs/frontend-attempts.md),
at tt, 200 MHz, same band: all one way 115.6 uV, split 87.5 uV, shared DAC
line 75 uV, loads 61 uV, tails 39 uV, degeneration resistor 33 uV and DAC
units' own sources 25 uV. The loads and the shared line were then the two
largest, which set the order of the last steps.
