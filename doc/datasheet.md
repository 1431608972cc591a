# PIPSA datasheet

PIPSA is a second-order, single-bit, continuous-time delta-sigma modulator on
SKY130 for the link-monitor channel of an optical transceiver. It samples a
differential input at 200 MHz or 50 MHz with an oversampling ratio of 32, so
its signal band is 3.125 MHz or 781 kHz, and it gives valid bits within
0.5 us of enable. A sinc3 decimator by 32 turns the bit stream into 17-bit
words at 6.25 MHz or 1.5625 MHz.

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
C1 and C2 to the resistors, so the coefficients hold over the kit's RC
spread.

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
and the RC calibration picks its trim code. RDY then rises and the loop
starts from a zero state. At tt and 200 MHz RDY rises 133 ns after enable,
and the first 64-sample window that lands within 6% of full scale ends
452.5 ns after it (startup bench, schematic blocks with the extracted
comparator, flip-flop and DAC unit). DAC1's current reaches 1% of its final
value later than RDY, at about 180 to 239 ns (bias bench, `dac_settle_ns`);
the start-up row, which ends at the first good window, is not moved by it.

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
block runs made by the same bench at the same corner: the loop's sampled
pulse response on the whole modulator (schematic blocks, with the extracted
comparator, flip-flop and DAC unit), the delay tables of the extracted core,
Gm1's transfer curve, the front end's .noise and an estimate of the clock
buffer's jitter from .noise. Sign-off labels them "schematic" because the
modulator is not a drawn cell. Every SNDR counts noise and distortion in
band (up to f_B). The front end's noise in the model and in tran is an
estimate from .noise, not a periodic noise analysis.

<!-- results: written by python3 -m pipsa.results from a sign-off run; edit the generator, not the table -->
<!-- end of results -->

Rows not met, and parts not built, stand in `signoff/pending` with their
figures and reasons.

## Curves

![Model spectrum at tt](spectrum_model_tt.png)

![Model spectrum at the worst corner](spectrum_model_worst.png)

![SNDR against input amplitude](sndr_amplitude.png)

![DAC edge delay against comparator input](delay_input.png)

![Start-up at tt](startup.png)

`make plots RUN=build/signoff/pipsa` draws them again from a sign-off run
folder. The spectra and the amplitude sweep come from the model; the delay
curve from the delay tables of the extracted core at tt; the start-up trace
from the startup bench on transistors.

## Layout

The comparator, the retiming flip-flop and the DAC unit are drawn
(`layout/pipsa_core.py`), checked with Magic, netgen and KLayout, and
extracted for every bench.

![Comparator](layout_pipsa_comparator.png)

![Retiming flip-flop](layout_pipsa_retime.png)

![DAC unit](layout_pipsa_dac_unit.png)
