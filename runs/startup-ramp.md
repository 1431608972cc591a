# Start-up after a supply ramp

Every figure is schematic, with the extracted comparator, flip-flop and DAC
unit, at 200 MHz. The startup_ramp bench ramps VDDA, VDDD and the bandgap
voltage from 0 V in 200 ns and raises EN 100 ns later. IREF comes from the
bandgap voltage over res_high_po through a pfet mirror (w=8 l=4) with 1 pF on
the line, CLK through a kit clock buffer, EN and RANGE through kit buffers,
DOUT loaded with 50 fF and RDY with 10 fF. The input is DC at +0.3 and -0.3
of full scale. startup_ns is the later of bias settling and the end of the
first 64-sample window from which every later window, to 900 ns after
enable, lies within 6% of full scale. "Bench" means `signoff sim
signoff/pipsa.toml startup_ramp`; "deck copy" means the bench's deck, with
more nodes saved, run directly on edited copies of the netlists, stopped
at 600 ns (300 ns after enable) unless it says "full".

## The circuit before the change

Bench at ss_cold, 2026-12-26:

| Input | startup_ns | bias_settle_ns | x1, x2 differential at RDY, mV | x1, x2 CM against VCM at RDY, mV | q differential at RDY, mV |
|---|---|---|---|---|---|
| +0.3 FS | 537.5 | 192.7 | 30.6, 107.6 | +487.4, -283.8 | 156.4 |
| -0.3 FS | 587.5 | 215.2 | 20.4, 108.1 | +488.5, -283.3 | 156.7 |

Deck copies at +0.3 FS showed the same common mode at tt (x1 +127 mV, x2
+56 mV at RDY) and ff_hot (x1 +156 mV, x2 +41 mV), and at ss_cold from a
long power-down (supplies at their value from t = 0, x1 +406 mV, x2
-104 mV, x2 differential -20 mV). In every case the preset's replica sets
the load gates 16 to 54 mV below their final level, so the outputs end the
preset at VDDA. The CMFB amplifier's degenerated sense pairs then give
only the error over 420 kOhm (about 1.4 uA for 0.6 V, by hand), so x1
comes down at 4 to 8 mV/ns and then with a time constant near 50 ns. x1 reaches VCM 150 to 250 ns after
RDY.

## The bench in the whole CI run of 21c1d4e

| Corner | startup_ns (+0.3, -0.3 FS) | x1 differential at RDY, mV | x2 differential, mV | x1 CM against VCM, mV | x2 CM against VCM, mV |
|---|---|---|---|---|---|
| tt | 452.5, 452.5 | +37.3, +14.9 | +6.9, +6.3 | +4.7, +6.7 | -18.8, -18.1 |
| ss_cold | 452.5, 452.5 | +6.4, -48.0 | -19.5, -25.7 | +10.3, +11.8 | -35.8, -36.5 |
| ff_hot | 452.5, 452.5 | -16.2, -31.7 | -5.1, -5.3 | +6.9, +7.2 | -16.3, -17.2 |

That run ended with exit 1 on two other rows, delay_spread_mismatch and
model_tran (`runs/ci-benches.md`).

## Attempts

All deck copies at ss_cold, +0.3 FS.

| # | What was changed | Run | x1, x2 CM against VCM at RDY, mV | x1, x2 differential at RDY, mV | Result |
|---|---|---|---|---|---|
| 1a | nfet w=2 beside the pfet reset switch | deck copy | +480, -304 | -27, -32 | differential smaller, CM as before |
| 1b | as 1a, CMFB sense tails four times their current and degeneration shorted during the hold | deck copy | +56, -966 (ringing between 0.06 and 1.4 V) | +118, -13 | CM loop rings, because the sense pairs' own gm puts the crossover near the mirror poles |
| 1c | as 1b with twice the tail current | deck copy | -343, +136 (ringing) | -14, -25 | rings |
| 1d | as 1a, four times the tail current only | deck copy | +291, -46 | -29, -32 | slews faster, still far from VCM |
| 1e | nfet w=4, four times the tail current, 420 kOhm across each degeneration | deck copy | +17, -21 | +1, -30 | kept |
| 1f | as 1e with 210 kOhm across the degeneration | deck copy | -32, -13 | +77, +17 | settles, x1 differential larger |
| 1g | as 1f with the preset replicas 10% wider | deck copy | -35, -14 | +85, +19 | no gain |
| 1h | as 1f with 105 kOhm | deck copy | +23, +23 | +9, -31 | settles with an overshoot |
| 1i | nfet w=4 and 420 kOhm or 210 kOhm across the degeneration, tail current unchanged | deck copy | +388 or +347, -399 or -420 | +46 or -34, -6 or -12 | the shunt alone gives no slew |

Attempt 1e is the change: `pipsa_intcap`'s reset switch gains an nfet
(w=4 l=0.15, gate on `rst`), and `pipsa_cmfb` gains a `hold` port, tied to
`rst`, which switches in three more quarter-unit tails beside each sense
tail and a second 420 kOhm across each degeneration.

Full deck copies of 1e:

| Corner | Input | startup_ns | bias_settle_ns | x1, x2 differential at RDY, mV | x1, x2 CM against VCM at RDY, mV |
|---|---|---|---|---|---|
| ss_cold | +0.3 FS | 452.5 | 187.6 | +7, -19 | +9, -36 |
| ss_cold | -0.3 FS | 452.5 | 181.4 | -48, -26 | +11, -37 |
| tt | +0.3 FS | 452.5 | 171.0 | +37, +7 | +7, -20 |
| tt | -0.3 FS | 452.5 | 173.3 | +15, +6 | +5, -19 |
| ff_hot | +0.3 FS | 452.5 | 165.0 | -16, -5 | +10, -19 |
| ff_hot | -0.3 FS | 452.5 | 167.1 | -32, -5 | +9, -20 |

452.5 ns is the earliest figure that the reading gives with RDY 133 ns after
enable, because the first window after RDY is already good.

The CM loops with `rst` high (cmfb bench deck with its reset source at
VDDD, range 1): loop 1 crosses unity at 6.4, 7.8 and 9.9 MHz with 74.9,
70.0 and 63.7 degrees of margin at ss_cold, tt and ff_hot, loop 2 at 11.3,
14.1 and 18.7 MHz with 75.4, 69.2 and 60.7 degrees. With `rst` low the
bench at ss_cold reads 75.0 to 77.9 degrees, as before the change.

The CM loops with `rst` low cross unity at 2.7 and 4.7 MHz at ss_cold.

Deck copies of 1e from a long power-down (supplies at their value from
t = 0, EN at 300 ns, +0.3 FS, stopped at 600 ns), read at 434 ns, just after
RDY: at ss_cold x1 and x2 CM +25 and -18 mV against VCM, x1 and x2
differential +49 and +12 mV; at tt -17 and -30 mV, -29 and -28 mV.

Benches after the change at one corner each (`signoff sim`, 2026-12-26):

| Bench | Corner | Figures |
|---|---|---|
| startup_ramp | ff_hot | startup_ns 452.5 at +0.3 and -0.3 FS; bias_settle_ns 165.7, 167.6; at RDY x1 differential -16.2, -31.7 mV, x2 differential -5.1, -5.3 mV, x1 CM +6.9, +7.2 mV and x2 CM -16.3, -17.2 mV against VCM |
| startup (from a long power-down) | ss_cold | startup_ns 452.5, bias_settle_ns 182.8 |
| cmfb | ss_cold | pm_deg 74.96 to 77.90 (before the change 73.26 to 77.11 in the CI run of 47a75ac) |
| powerdown | ff_hot | idd_ua 1.2313 |
| frontend | ff_hot | noise_uv 108.6 at 200 MHz (3.05 kHz to 3.125 MHz), 70.0 at 50 MHz (763 Hz to 781 kHz), hd3_dbc -70.53 and -70.52, as before the change |
| loop_rc | ss_cold | rc_error_pct -0.574 to 1.338 (before -0.653 to 1.259) |
