* First integrator transconductor
.subckt pipsa_gm1 inp inn outp outn vcmfb vbn preset vdda vss

* input pair
* Each pair device sits in its own isolated p-well (deep n-well) with its body on its source, which
* lifts the sources by about 80 mV and keeps the tails out of their curved region.
xm1 outn inp sp sp sky130_fd_pr__nfet_01v8 w=300 l=1 ad=87 as=87 pd=600.58 ps=600.58   $ gm/ID 20 at 150 uA, 0.5 uA/um (tt, l=1), lowest vgs for tail headroom
xm2 outp inn sn sn sky130_fd_pr__nfet_01v8 w=300 l=1 ad=87 as=87 pd=600.58 ps=600.58

* degeneration
xr1 sp sn vss sky130_fd_pr__res_high_po w=1.41 l=42.5   $ about 9.8 kOhm, sets Gm1 200 uS with the pair's 3 mS

* tail sources
xt1 sp vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58   $ 15 vbn units, 150 uA
xt2 sn vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58

* loads
xl1 outp vcmfb vdda vdda sky130_fd_pr__pfet_01v8 w=107 l=2 ad=31.03 as=31.03 pd=214.58 ps=214.58   $ gm/ID 6 at 192 uA, 1.8 uA/um (tt, l=2), vdsat 0.27 V for low noise
xl2 outn vcmfb vdda vdda sky130_fd_pr__pfet_01v8 w=107 l=2 ad=31.03 as=31.03 pd=214.58 ps=214.58

* common-mode compensation
* Miller capacitors from each output to the load gates; the bottom plates sit on vcmfb.
xcc1 outp vcmfb sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51   $ 150 fF; CM loop crossover near 3.5 MHz, margin over 70 deg at every corner
xcc2 outn vcmfb sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
* load preset at start-up
* While preset is high the load gates are tied to a replica load, because the CMFB amplifier
* slews the load gates too slowly to bring the outputs to VCM within the hold after enable.
xpr replica replica vdda vdda sky130_fd_pr__pfet_01v8 w=22.24 l=2 ad=6.450 as=6.450 pd=45.06 ps=45.06   $ 1/4.8 of a load at 40 uA, same density as the loads; 15 ns against the load gates
xps replica preset replicasource vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ about 250 Ohm, 10 mV at 40 uA leaves the tail its headroom at ss_cold
xpt replicasource vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ four vbn units, 40 uA, off after the first eight counts of the hold
xpw vcmfb preset replica vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ load gates near 0.3 to 0.6 V, so an nfet switch is fully on
.ends pipsa_gm1
