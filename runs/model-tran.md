# The model against tran's four records

The transistor figure is tran's at tt, 200 MHz: 57.08 dB, four 2048-cycle
records at -4 dBFS with seeded front-end noise, noise and distortion in
band. It came out the same in the clean-clone CI run of 7de9a68 and in
`signoff sim signoff/pipsa.toml tran --corner tt --samples 0` on commit
d30cec5 (2026-12-24), whose records the model figures below use. The model
takes each record's own noise and the switch nodes' charge (10.78 fF on
DAC1, 0.674 fF on DAC2). Signal and noise powers are summed over every
record and start state.

With d30cec5's parameters, whose pulse fit still took the switch nodes'
loss as leakage as well (G1 7.40 uS):

| x1 start states | Model | Model minus transistors | Each record's model figure |
|---|---|---|---|
| 8, 0 to 350 uV (d30cec5's bench) | 58.13 dB | +1.05 dB | |
| 8, -200 to 150 uV | 58.39 dB | +1.30 dB | 58.81, 58.36, 59.05, 57.49 |
| 32, 1 mV apart, -16 to 15 mV | 57.09 dB | +0.01 dB | 57.76, 57.39, 56.81, 56.51 |
| 16, 2 mV apart, -16 to 14 mV | 57.19 dB | +0.10 dB | 57.64, 57.36, 57.50, 56.37 |
| 16, 5 mV apart, -40 to 35 mV | 56.99 dB | -0.10 dB | 58.24, 56.47, 56.50, 56.96 |

With the parameters of the model bench at tt, 200 MHz, after the fit took
the switch nodes as measured (G1 6.26 uS), the block runs that tran now
makes for itself:

| x1 start states | Model | Model minus transistors | Each record's model figure |
|---|---|---|---|
| 32, 1 mV apart | 57.19 dB | +0.11 dB | 56.94, 57.41, 56.89, 57.57 |
| 16, 2 mV apart (the bench now) | 57.30 dB | +0.21 dB | 56.93, 57.47, 57.49, 57.33 |
| 16, 5 mV apart | 57.57 dB | +0.49 dB | 57.87, 57.83, 57.00, 57.64 |

The transistors' records read 56.86, 59.91, 58.41 and 54.80 dB. From
states 50 uV apart the model fell into two or three trajectories a record
(the per-state figures repeat), so those ensembles are two or three
samples, not eight. States 1 to 5 mV apart give distinct trajectories,
and their sums agree within 0.2 dB.

Record 3 alone, run again on the transistors without its noise, read
56.63 dB; the model read 59.94 dB without the switch nodes and 55.40 dB with
them over eight states 50 uV apart, of which two states read 56.15 dB and
six 55.18 dB.
