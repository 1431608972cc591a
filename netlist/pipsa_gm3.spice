* Resonator transconductor
.subckt pipsa_gm3 inp inn outp outn vbn en vdda vss

* input pair
xm1 outn inp sp sp sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ gm/ID 22 at 2.5 uA (tt, l=1), body on source as in the other stages
xm2 outp inn sn sn sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* degeneration
xr1 sp sn vss sky130_fd_pr__res_high_po w=0.35 l=212   $ about 200 kOhm, sets Gm3 8 uS

* tail sources
xt1 sp vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ quarter vbn unit, nominally 2.5 uA
xt2 sn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pipsa_gm3
