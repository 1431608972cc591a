* First integrator transconductor
.subckt pipsa_gm1 inp inn outp outn vcmfb vbn preset vdda vss

* input pair
* Each pair device sits in its own isolated p-well (deep n-well) with its body on its source, and
* the low-threshold device lifts the sources a further 0.1 V, so the degenerated tails below keep
* their headroom at the input's lowest swing.
xm1 outn inp sp sp sky130_fd_pr__nfet_01v8_lvt w=300 l=1 ad=87 as=87 pd=600.58 ps=600.58   $ gm/ID 20 at 150 uA (tt, l=1); sources near 0.6 V at tt, 0.55 V at ss_cold
xm2 outp inn sn sn sky130_fd_pr__nfet_01v8_lvt w=300 l=1 ad=87 as=87 pd=600.58 ps=600.58

* degeneration
xr1 sp sn vss sky130_fd_pr__res_high_po w=2.82 l=80.6   $ about 9.3 kOhm, sets Gm1 200 uS with the low-threshold pair; about four times the area of the first cut against its flicker noise

* tail sources
xt1 sp vbt tsp vss sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58   $ 140 uA at tt, 100 uA at ss_cold; gate kept small so that vbt settles within the hold
xt2 sn vbt tsn vss sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xrt1 tsp vss vss sky130_fd_pr__res_high_po w=4 l=16.41   $ 1.33 kOhm, 0.18 V at tt; cuts the tail's current noise about threefold and leaves 0.27 V of VDS at the lowest input at ss_cold
xrt2 tsn vss vss sky130_fd_pr__res_high_po w=4 l=16.41

* tail reference
* A degenerated copy of one tail at 1/3.75 of its current. Its own noise reaches both tails alike,
* so it leaves the differential output.
xbs bm vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ one vbn unit, 10 uA
xbp bm bm vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbq vbt bm vdda vdda sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58   $ 40 uA, which charges the tail gates in about 40 ns after enable
xbd vbt vbt bsr vss sky130_fd_pr__nfet_01v8 w=21.33 l=1 ad=6.19 as=6.19 pd=43.24 ps=43.24   $ 1/3.75 of a tail
xbr bsr vss vss sky130_fd_pr__res_high_po w=1 l=15.38   $ 3.75 times a tail's resistor, 5 kOhm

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
