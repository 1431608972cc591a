* Common-mode feedback amplifier for one integrator
.subckt pipsa_cmfb outp outn vcm vcmfb vbn en hold vdda vss

* sense pairs, outp and outn each against vcm
xma1 dx outp sa1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ gm/ID 20 at 2.5 uA (tt, l=1); body on vss lowers the sources for drain headroom
xma2 dy vcm sa2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb1 dx outn sb1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb2 dy vcm sb2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xra sa1 sa2 vss sky130_fd_pr__res_high_po w=0.35 l=450   $ about 420 kOhm; linear over 0.15 V of output swing, and a sense gm near 9 uS sets the loop crossover
xrb sb1 sb2 vss sky130_fd_pr__res_high_po w=0.35 l=450

* tail sources
xta1 sa1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ quarter vbn unit, nominally 2.5 uA
xta2 sa2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtb1 sb1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtb2 sb2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold boost
* While hold is high the sense tails carry four times their current and the degeneration is halved,
* so that the loop slews the outputs from the preset to VCM and settles before the hold ends.
xha1 sa1 vbn ka1 vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ three more quarter units
xka1 ka1 hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xha2 sa2 vbn ka2 vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xka2 ka2 hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhb1 sb1 vbn kb1 vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkb1 kb1 hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhb2 sb2 vbn kb2 vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xkb2 kb2 hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa sa1 hold ga vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrga ga sa2 vss sky130_fd_pr__res_high_po w=0.35 l=450   $ a second 420 kOhm across the degeneration; a full short rang
xsb sb1 hold gb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrgb gb sb2 vss sky130_fd_pr__res_high_po w=0.35 l=450

* mirrors to the output
xpx dx dx vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ 0.13 uA/um at l=1; weak inversion keeps dx near 0.58 V at ss_cold
xpy dy dy vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpo vcmfb dx vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpm nm dy vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xnm nm nm vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ 0.8 uA/um, vdsat 0.06 V so vcmfb can reach 0.25 V
xno vcmfb nm vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* power-down
* The load gates are parked at vss, not vdda: the outputs then rest at vdda with no path to
* ground, and the replica preset in the transconductor pulls the gates up quickly after enable.
xpdi enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ enable inverter, drives one gate
xpdp enb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpd vcmfb enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ pulls the load gates to vss while en is low
.ends pipsa_cmfb
