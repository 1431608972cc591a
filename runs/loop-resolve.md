# The loop solved again at the drawn delay

The loop was solved for rho 0.5516 at 200 MHz, from the flip-flop delay
on the schematic. With the comparator, flip-flop and DAC units extracted,
the delay bench of the whole CI run of commit 9381cbc (2026-12-23) gives
rho 0.5803, 0.5989 and 0.5623 at tt, ss_cold and ff_hot, measured from the
CLK pin's rising edge.

We ran `python3 runs/loop_resolve.py` (the ideal loop of `pipsa/ideal.py`,
48 records of 2048 samples at -4 dBFS, 9 cycles a record, SNDR in band (OSR 32, up to f_B) with the noise and
distortion of the ideal loop only) with two loops: as built before (a1
2.0609, a0 0.9845, solved at 0.5516) and with a0 solved again at tt's
0.5803 (a0 1.0442), C1 and so a1 kept. At 50 MHz the same flip-flop delay
gives a smaller rho, and the one R0 gives a0 0.965 per 0.9845 at 200 MHz
(C1, C2 and the period scale by 3.92, 4 and 4).

| Corner | rho, 200 MHz | old a0, dB | new a0, dB | rho, 50 MHz | old a0, dB | new a0, dB |
|---|---|---|---|---|---|---|
| tt | 0.5803 | 60.03 | 60.80 | 0.5201 | 59.93 | 60.40 |
| ss_cold | 0.5989 | 58.97 | 60.16 | 0.5247 | 60.81 | 60.07 |
| ff_hot | 0.5623 | 59.96 | 60.14 | 0.5156 | 61.25 | 60.18 |

The standard error of each figure, from the spread of the 48 records, is
about 0.3 dB. The new a0 gains 1.2 dB at ss_cold at 200 MHz, the range
whose front-end noise leaves the least margin, and loses up to 1.1 dB at
50 MHz, where the front end's noise is about 4 dB lower. Solving a1 again
as well would raise C1 by 1.4%, half of one trim step (about 2.9%, the
nominal over 35 codes' worth), so C1 stays.

R0 is lengthened from l = 18.5 to 19.7 um (w = 1 um), 6.389 to 6.779 kOhm
in an operating-point run at tt of the kit's res_high_po, a factor 1.061
against the 1.0606 that a0 needs. `pipsa/loop.py` now takes the flip-flop
delay as 401.5 ps, so the ideal references of agree and tran and the
frontend bench's expected SNDR use the solved loop at that delay.
