# SNDR of the ideal loop against the CLK duty cycle

The retiming flip-flop takes the falling CLK edge, so the duty cycle adds to
the loop delay: rho = duty + t_ff/Ts. We solved the loop for 50% and
t_ff = 258 ps (rho 0.5516, 200 MHz) with `pipsa.loop.solve`, then ran
`pipsa.ideal.run` with rho moved by the duty cycle. Ideal loop (model of the
loop alone, no circuit noise, distortion or jitter), 2^14 samples, -4 dBFS,
tones of 37, 101 and 181 cycles per record, start phase 0.3 rad, SNDR over
the band of OSR 32 with noise and distortion counted (`pipsa.sndr.sndr`).
Run on 2026-12-23 from a script outside the project.

| Duty | SNDR, 37 cycles | 101 cycles | 181 cycles |
|---|---|---|---|
| 45% | 58.5 dB | 60.4 dB | 60.3 dB |
| 47% | 59.5 dB | 60.9 dB | 59.5 dB |
| 48% | 60.3 dB | 58.8 dB | 60.3 dB |
| 50% | 59.1 dB | 59.5 dB | 59.1 dB |
| 52% | 59.5 dB | 58.9 dB | 58.7 dB |
| 53% | 58.2 dB | 59.8 dB | 58.5 dB |
| 55% | 58.6 dB | 56.2 dB | 58.3 dB |

A 2^14-sample record scatters by about 1 dB from tone to tone, so only the
55% point stands out (3.3 dB lost on one tone). The ports table states 47 to
53%; the model is to judge SNDR at both ends of that range.
