* Second-order continuous-time delta-sigma modulator
.subckt pipsa_mod2 inp inn iref clk en range dout rdy vdda vddd vss

* bias, clock gate and sequencer
xbias en iref vbn vcm vbdac vbcas vdda vss pipsa_bias
xclk clk en ckg ck vddd vss pipsa_clkgate
xseq ckg en calout ck calck rst preset charge encal t0 t1 t2 t3 rdy vddd vss pipsa_seq

* first integrator
xgm1 inp inn x1p x1n vcmfb1 vbn preset vdda vss pipsa_gm1
xcmfb1 x1p x1n vcm vcmfb1 vbn en rst vdda vss pipsa_cmfb
xc1 x1p x1n range rst t0 t1 t2 t3 vdda vss pipsa_intcap base=1.1217p step=0.05957p copybase=1.5686p copystep=0.069502p   $ C1 4.13 and 16.17 pF effective in place at tt and code 6, 35 and 32 codes' worth, so the trim follows the replica's spread; a1 = 2.061 and 2.022 with I2 + I0 = 10 uA

* second integrator
xgm2 x1p x1n x2p x2n vcmfb2 vbn preset vdda vss pipsa_gm2
xcmfb2 x2p x2n vcm vcmfb2 vbn en rst vdda vss pipsa_cmfb
xc2 x2p x2n range rst t0 t1 t2 t3 vdda vss pipsa_intcap base=0.14574p step=0.011607p copybase=0.2893p copystep=0.013528p   $ C2 0.75 and 3.0 pF effective in place at tt and code 6, 32.7 and 30.5 codes' worth; sets x2 swing

* resonator, outputs crossed for negative feedback from x2 into x1
xgm3 x2p x2n x1n x1p vbn en vdda vss pipsa_gm3

* direct path
xr0p x2p qp vss sky130_fd_pr__res_high_po w=1 l=19.7   $ R0 6.78 kOhm, a0 = 1.044 at 200 MHz with I0 = 5 uA, solved at the drawn delay
xr0n x2n qn vss sky130_fd_pr__res_high_po w=1 l=19.7

* comparator and retiming flip-flop
xcmp ck qp qn sp sn vdda vss pipsa_comparator
xretime ck sp sn d db dout vddd vss pipsa_retime

* DAC1, 16 units into x1
xdac1a d db x1p x1n vbdac vbcas vss pipsa_dac_unit
xdac1b d db x1p x1n vbdac vbcas vss pipsa_dac_unit
xdac1c d db x1p x1n vbdac vbcas vss pipsa_dac_unit
xdac1d d db x1p x1n vbdac vbcas vss pipsa_dac_unit
xdac1e d db x1p x1n vbdac vbcas vss pipsa_dac_unit
xdac1f d db x1p x1n vbdac vbcas vss pipsa_dac_unit
xdac1g d db x1p x1n vbdac vbcas vss pipsa_dac_unit
xdac1h d db x1p x1n vbdac vbcas vss pipsa_dac_unit
xdac1i d db x1p x1n vbdac vbcas vss pipsa_dac_unit
xdac1j d db x1p x1n vbdac vbcas vss pipsa_dac_unit
xdac1k d db x1p x1n vbdac vbcas vss pipsa_dac_unit
xdac1l d db x1p x1n vbdac vbcas vss pipsa_dac_unit
xdac1m d db x1p x1n vbdac vbcas vss pipsa_dac_unit
xdac1n d db x1p x1n vbdac vbcas vss pipsa_dac_unit
xdac1o d db x1p x1n vbdac vbcas vss pipsa_dac_unit
xdac1p d db x1p x1n vbdac vbcas vss pipsa_dac_unit

* DAC2 into x2, DAC0 into the comparator input
xdac2 d db x2p x2n vbdac vbcas vss pipsa_dac_unit
xdac0 d db qp qn vbdac vbcas vss pipsa_dac_unit

* RC calibration and its comparator
xrccal encal charge calck range t0 t1 t2 t3 vrep vref calout caloutb vdda vss pipsa_rccal

* estimated wire loads
cwx1p x1p vss 15f   $ x1 runs from Gm1 across C1 to 16 DAC units and Gm2
cwx1n x1n vss 15f
cwx2p x2p vss 8f   $ x2 to C2, R0, Gm3 and DAC2
cwx2n x2n vss 8f
cwqp qp vss 3f   $ R0 to the comparator, short
cwqn qn vss 3f
cwck ck vss 20f   $ clock to the comparator, retiming flip-flop and sequencer
cwd d vss 30f   $ D and DB trunks along the 18 DAC units, about 150 um of met2 each; the delay bench loads both alike
cwdb db vss 30f
cwcal calck vss 5f
.ends
