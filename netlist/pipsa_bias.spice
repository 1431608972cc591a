* Bias generator
.subckt pipsa_bias en iref vbn vcm vbdac vbcas vdda vss

* enable inverter
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ drives switch gates only, l=0.5 for leakage
xinvp enb en vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* beta multiplier
xm1 core core vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 5 uA, 2.5 uA/um and gm/ID 12.5 (tt, l=1), the density of the vbn device
xm2 vpb core source vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ K = 8, weak inversion edge keeps the core current within -23/+33% over the corners
xrs source vss vss sky130_fd_pr__res_high_po w=1 l=64   $ 21 kOhm sets 5 uA at tt
xp1 vpb vpb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 1.25 uA/um, VSG 1.18 V at ss_cold leaves xm2 0.44 V; small gate keeps vpb fast
xp2 core vpb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vbn reference branch
xp3 vbn vpb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ two units make 10 uA
xp4 vbn vpb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 10 uA, every tail is a copy at l=1

* start-up
xps start enb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ 1.0 to 1.9 uA pull-up over the corners
xns start vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ copy of the vbn device, trips at about 14% of its current
xnk vpb start vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ kick, weak enough to hold the tail current overshoot to 2.4 times
xnd start enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down of the core
xpd1 vpb en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd2 core enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd3 vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vcm divider
xpcm vtop enb vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ about 1 kOhm against 140 kOhm; l=0.5 for leakage at ff_hot
xrt1 vtop t1 vss sky130_fd_pr__res_high_po w=1 l=60.3   $ 20 kOhm units, 7 over 11 gives 1.1 V at 1.8 V
xrt2 t1 t2 vss sky130_fd_pr__res_high_po w=1 l=60.3
xrt3 t2 t3 vss sky130_fd_pr__res_high_po w=1 l=60.3
xrt4 t3 t4 vss sky130_fd_pr__res_high_po w=1 l=60.3
xrt5 t4 t5 vss sky130_fd_pr__res_high_po w=1 l=60.3
xrt6 t5 t6 vss sky130_fd_pr__res_high_po w=1 l=60.3
xrt7 t6 vcm vss sky130_fd_pr__res_high_po w=1 l=60.3
xrb1 vcm b1 vss sky130_fd_pr__res_high_po w=1 l=60.3
xrb2 b1 b2 vss sky130_fd_pr__res_high_po w=1 l=60.3
xrb3 b2 b3 vss sky130_fd_pr__res_high_po w=1 l=60.3
xrb4 b3 b4 vss sky130_fd_pr__res_high_po w=1 l=60.3
xrb5 b4 b5 vss sky130_fd_pr__res_high_po w=1 l=60.3
xrb6 b5 b6 vss sky130_fd_pr__res_high_po w=1 l=60.3
xrb7 b6 b7 vss sky130_fd_pr__res_high_po w=1 l=60.3
xrb8 b7 b8 vss sky130_fd_pr__res_high_po w=1 l=60.3
xrb9 b8 b9 vss sky130_fd_pr__res_high_po w=1 l=60.3
xrb10 b9 b10 vss sky130_fd_pr__res_high_po w=1 l=60.3
xrb11 b10 vss vss sky130_fd_pr__res_high_po w=1 l=60.3

* IREF input switch
xsw iref enb vbdac vdda sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ a pfet, because the degenerated replicas hold the pin near 1.2 V, where an nfet switch has no overdrive

* IREF replica units
xc1 vbdac vbcas mid1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ DAC unit cascode
xs1 mid1 vbdac sr1 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ DAC unit source, 5 uA
xrs1 sr1 vss vss sky130_fd_pr__res_high_po w=1 l=215.38   $ DAC unit degeneration
xc2 vbdac vbcas mid2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2 mid2 vbdac sr2 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs2 sr2 vss vss sky130_fd_pr__res_high_po w=1 l=215.38

* cascode bias
xs3 dpc vbdac sr3 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 5 uA copy of IREF/2
xrs3 sr3 vss vss sky130_fd_pr__res_high_po w=1 l=215.38
xpc1 dpc dpc vdda vdda sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58   $ 0.16 uA/um, weak inversion keeps dpc high enough for xs3 over its resistor at ss_cold
xpc2 vbcas dpc vdda vdda sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58   $ 10 uA, twice the branch, to charge the cascode gates within the hold
xc3 vbcas vbcas cs vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ replica of the DAC cascode at twice its current
xrc cs vss vss sky130_fd_pr__res_high_po w=1 l=207.69   $ 67.5 kOhm, 0.68 V at IREF whatever the corner; leaves the DAC source about 0.3 V of VDS over its resistor

* power-down of the DAC bias
xpd4 vbdac enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd5 vbcas enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd6 dpc en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends pipsa_bias
