# Front-end noise and HD3 attempts

Every figure is schematic. noise_uv is the frontend bench's input-referred
in-band noise with DAC1 all one way, at 200 MHz (3.05 kHz to 3.125 MHz); split
is the same with the units 8 each way. HD3 is Gm1's at -4 dBFS with x1
swinging 0.3 V peak differential, at 200 MHz. Figures are given as tt /
ss_cold / ff_hot. "Bench" means `signoff sim signoff/pipsa.toml frontend`;
"bench copy" means the same decks written by benches/frontend.py and run
directly on edited copies of the netlists, which is how the intermediate
steps were tried.

| # | What was changed | Run | noise_uv, uV | split, uV | HD3, dBc | Other figures |
|---|---|---|---|---|---|---|
| 0 | first cut | bench, both ranges | 315.7 / 328.6 / 303.2 (50 MHz: 248.4 / 264.4 / 236.1) | 237.4 / 238.3 / 236.0 | -69.8 / -71.0 / -66.7 | VDDA 560 uA at tt in the bench |
| 1 | Gm1's tails w=120 l=2 over 1.33 kOhm, biased from a like-degenerated reference in Gm1; DAC sources and their replicas over 50 kOhm, cascode bias 115 kOhm; PMOS IREF switch | bench copy | 115.3 / 109.9 / 113.6 | 87.7 / 82.6 / 87.3 | -49.5 / -60.6 / -38.3 | HD3 lost: tails leave saturation at the input's negative peaks |
| 2 | as 1 with a low-threshold input pair (sources 0.11 V higher), tails w=240 l=2, degeneration resistor of twice the width and length | bench copy | 114.7 / 108.9 / 116.1 | 86.6 / 81.1 / 88.7 | -82.4 / -75.8 / -69.9 | |
| 3 | as 2 with DAC sources over 70 kOhm, cascode bias 135 kOhm, low-threshold loads w=250 over 2 kOhm, degeneration 9.3 kOhm for Gm1 = 200 uS | bench, both ranges | 89.2 / 83.1 / 91.3 (50 MHz: 53.9 / 50.7 / 55.0) | 64.4 / 58.8 / 67.1 | -81.5 / -74.0 / -71.0 | cmfb_pm 66.5 to 77.1 deg; startup missed at tt (1177.5 ns, tails off for 200 ns, x1 held at 1.41 V); DAC current within 1% 230 ns after enable |
| 4 | as 3 with tails w=80 l=1 and a 40 uA tail reference, cascodes w=2, a 10 uA cascode bias branch, loads w=125 | bench copy | 94.3 / 88.4 / 96.5 | 71.5 / 66.1 / 74.2 | -84.4 / -72.6 / -71.3 | startup missed at tt and ss_cold (1177.5 ns): the degenerated loads hold x1 above the CMFB's input range after enable; a stronger preset replica did not fix it in time |
| 5 | as 4 with the first cut's loads and preset replica | bench copy | 106.6 / 100.7 / 108.6 | 87.1 / 81.8 / 89.4 | -86.5 / -73.0 / -70.5 | kept; final figures below |

## Final figures of attempt 5

Bench runs on the schematic after the change (`signoff sim` of each bench at
each corner, both ranges where the bench has them).

| Bench | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| frontend, 200 MHz | noise_uv (3.05 kHz to 3.125 MHz, DAC1 all one way) | 106.6 | 100.6 | 108.6 |
| frontend, 200 MHz | noise_split_uv (same band, 8 units each way) | 87.1 | 81.7 | 89.4 |
| frontend, 200 MHz | noise_100k_uv and noise_split_100k_uv (100 kHz to 3.125 MHz) | 99.3, 80.7 | 93.5, 75.7 | 101.1, 82.6 |
| frontend, 50 MHz | noise_uv (763 Hz to 781 kHz) | 68.7 | 65.4 | 70.0 |
| frontend, 200 and 50 MHz | hd3_dbc | -86.5, -92.8 | -73.0, -73.4 | -70.5, -70.5 |
| frontend, 200 and 50 MHz | gm1_us | 198.1 | 178.6 | 225.8 |
| frontend, 200 and 50 MHz | sndr_expected_db (ideal loop with noise_uv and hd3_dbc added, an estimate) | 57.14, 58.57 | 57.48, 57.56 | 57.66, 58.07 |
| cmfb, both ranges | pm_deg, both loops | 72.6 to 76.1 | 77.0 to 79.6 | 66.6 to 71.4 |
| bias | settle_ns after enable, and after the ramp | 34.5, 0 | 39.7, 0 | 29.8, 0 |
| bias | dac_settle_ns, DAC current within 1% after enable | 205.5 | 238.7 | 180.3 |
| startup, 200 MHz | startup_ns (bias_settle_ns, ready_ns) | 452.5 (100.6, 133.2) | 452.5 (119.7, 133.5) | not rerun |

The first cut's DAC current settled 74.9 ns after enable in the same bias
bench. The frontend bench's VDDA current at tt rose from 560.0 to 572.7 uA
(0.023 mW); the tran bench, which gives the power row, was not rerun.

The tran bench's new noise sources were checked once at tt outside signoff on
a shortened record (one start phase, 256 decisions after RDY and 64 settling
periods, the bench's own .noise runs and seed 101): the deck ran, the
modulator decided normally, VDDA averaged 1.064 mW over the record and the
peak differential swings were 0.245 V on x1 and 0.136 V on x2. No full tran
record was run; sndr_db and hd3_dbc of the tran bench are not measured yet.
