# PIPSA datasheet

PIPSA is a second-order, single-bit, continuous-time delta-sigma modulator on
SKY130 for the link-monitor channel of an optical transceiver. It samples a
differential input at 200 MHz or 50 MHz with an oversampling ratio of 32, so
its signal band is 3.125 MHz or 781 kHz, and it gives valid bits within
0.5 us of enable for DC inputs up to 0.3 of full scale. A sinc3 decimator
by 32 turns the bit stream into 17-bit words at 6.25 MHz or 1.5625 MHz.

The loop is a gm-C filter: Gm1 integrates the input on C1, Gm2 integrates x1
on C2, a small resonator Gm3 feeds x2 back into x1 to move the two noise
zeros to plus and minus f_B/sqrt(3), and R0 with DAC0 makes the direct path
at the comparator input. A StrongARM comparator decides on the rising CLK
edge. It never drives the DACs: a differential sense-amplifier flip-flop
clocked on the falling edge does, so the loop delay is half a period plus
one fixed flip-flop delay, whatever the comparator input. We compensate that
delay in the loop coefficients, which are solved from the
continuous-to-discrete mapping of a delayed NRZ pulse (J. A. Cherry and
W. M. Snelgrove, "Loop Delay and Jitter in Continuous-Time Delta Sigma
Modulators", Sections II and III). At every enable an RC calibration trims
C1 and C2 to the resistors, so the coefficients hold at the sign-off
corners. The trim's range ends at their codes, so slow transistors when
hot, fast transistors when cold and the passive crossings run out of
codes, and there the coefficients move with R times C.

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

The duty cycle of CLK adds to the loop delay, because the retiming
flip-flop takes the falling edge. The loop is solved for 50%, and the model
judges SNDR at 47% and at 53% (row sndr_duty).

## Operating range

| Item | Range |
|---|---|
| Supplies | 1.71 to 1.89 V, VDDA and VDDD at the same value |
| Temperature | -40 to 85 C |
| Sign-off corners | tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -40 C, high R and C), ff_hot (ff, 1.89 V, 85 C, low R and C) |

## Sequence

With EN low the bias is off, the integrator capacitors are shorted, CLK is
gated at its first gate, and both supplies draw leakage only. When EN rises
the bias starts, CLK is ungated, EN passes a two-flop synchroniser, and a
counter holds the integrators in reset for 24 cycles while the bias settles
and the RC calibration picks its trim code. Through the hold both CM
loops run with boosted sense current, so the integrator outputs reach VCM
before RDY. The loop then starts with x1 and x2 within about 40 mV of VCM,
x1 within 50 mV and x2 within 30 mV of zero differential, after a supply
ramp as well as after a long power-down (schematic, `runs/startup-ramp.md`).
At tt and 200 MHz RDY rises 133 ns after enable. We have run EN 100 ns
after the supplies reach their value, and no shorter wait.
The start-up row ends at the first 64-sample window from which every
window lies within 6% of full scale, and that window ends 452.5 ns after
enable at a DC input of +0.3 of full scale (0.12 V differential), with
IREF from a bandgap voltage over res_high_po (startup bench, schematic
blocks with the extracted comparator, flip-flop and DAC unit, whole CI run
of commit 47a75ac). After a 200 ns ramp of both supplies and the bandgap
voltage, with EN 100 ns later and IREF through a pfet mirror with 1 pF on
its line, the same window ends 452.5 ns after enable at +0.3 and -0.3 of
full scale at tt, ss_cold and ff_hot (startup_ramp bench, the same
schematic and extracted blocks, whole CI runs of commits 21c1d4e and
48dec31, `runs/startup-ramp.md`). The start-up
time holds for DC inputs up to 0.3 of full scale. At 0.75 of full scale the
row fails at every corner, because the settled error and the 64-sample mean's own steps leave no room in the 6%
band, and capacitance on the IREF line, which delays DAC1's current, makes
it later. With no capacitance on the IREF line, DAC1's current settles to
within 1% of its final value at about 180 to 239 ns after enable, later
than RDY (bias bench, `dac_settle_ns`, schematic, the final runs of the
fifth front-end attempt in `runs/frontend-attempts.md`).

## Decimator

`rtl/pipsa_sinc3.sv` is a sinc3 filter by 32 on the bit stream, with
integrators at the bit rate cut into two pipelined halves and combs at the
output rate. Bit 1 counts as +1 and bit 0 as -1, so a stream of all ones
gives +32768 and all zeros -32768.

| Port | Direction | Description |
|---|---|---|
| clk | input | bit clock, 200 MHz at most |
| reset | input | synchronous, active high |
| in_valid | input | marks in_bit as a bit to take |
| in_bit | input | modulator bit (DOUT), 1 for +FS |
| out_valid | output | one-clock strobe with each word |
| out_data[16:0] | output | signed word, +32768 and -32768 at full scale |

A word leaves 12 clocks after the edge that takes its 32nd valid bit. The
input bit is registered first, because DOUT changes after the falling edge
and leaves only half a period. The stock OpenROAD flow on sky130hd places
and routes it at 200 MHz with the slow and fast corners and a 5% derate
(flow bench).

## Results

Every row of the specification and the project's own rows, at every corner.
A cell with several values holds both ranges, several tones or the mismatch
samples that the row names. The model rows (sndr, sndr_typical,
sndr_jitter, sndr_mismatch, sndr_duty, model_pulse, model_agreement and
model_tran) come from the real-number model (`model/pipsa_mod2.sv`) fed with
block runs at the same corner: the loop's sampled
pulse response on the whole modulator (schematic blocks, with the extracted
comparator, flip-flop and DAC unit), the delay tables of the extracted core,
Gm1's transfer curve, the capacitance of the DAC switch nodes (which take
charge from x1 and x2 at each DAC edge, in proportion to the integrator's
voltage), the front end's .noise and an estimate of the clock buffer's
jitter from .noise. In one sign-off run each block run is made once for
equal cells, corner and range and read by every bench that needs it (the
delay tables and Gm1's curve once for both ranges), so the model, agree and
tran benches at one corner feed their models the same runs. Sign-off labels
them "schematic" because the
modulator is not a drawn cell. Every SNDR counts noise and distortion in
band (up to f_B). The front end's noise in the model and in tran is an
estimate from .noise, not a periodic noise analysis.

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

Rows not met, and parts not built, stand in `signoff/pending` with their
figures and reasons.

## Curves

![Model spectrum at tt](spectrum_model_tt.png)

![Model spectrum at the worst corner](spectrum_model_worst.png)

![SNDR against input amplitude](sndr_amplitude.png)

![DAC edge delay against comparator input](delay_input.png)

![Start-up at tt](startup.png)

These are from the whole CI run of commit 47a75ac on a clean clone
(2026-12-24); `make plots RUN=build/signoff/pipsa` draws them again from a
sign-off run folder. The spectra and the amplitude sweep come from the model; the delay
curve from the delay tables of the extracted core at tt; the start-up trace
from the startup bench on transistors.

## Layout

The comparator, the retiming flip-flop and the DAC unit are drawn
(`layout/pipsa_core.py`), checked with Magic, netgen and KLayout, and
extracted for every bench.

![Comparator](layout_pipsa_comparator.png)

![Retiming flip-flop](layout_pipsa_retime.png)

![DAC unit](layout_pipsa_dac_unit.png)
