* DAC unit, cascoded 5 uA sink with a switch pair
.subckt pipsa_dac_unit d db outp outn vbdac vbcas vss

* current source and cascode
xm1 source vbdac sr vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 2.5 uA/um, gm/ID 9.8 (tt, l=2); the gate area keeps its flicker noise below the resistor's
xr1 sr vss vss sky130_fd_pr__res_high_po w=1 l=215.38   $ 70 kOhm, 0.35 V at 5 uA; cuts the source's current noise, and the shared bias line's, about threefold
xm2 common vbcas source vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ gm/gds 101 (tt, l=0.5) at 2.5 uA/um; a small gate, so that vbcas charges within the hold

* switch pair
xm3 outp d common vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ pair mismatch sets one unit's rise-fall difference; common node keeps xm1 and xm2 saturated at ss_cold
xm4 outn db common vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ mirror of xm3

.ends
