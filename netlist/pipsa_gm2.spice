* Second integrator transconductor
.subckt pipsa_gm2 inp inn outp outn vcmfb vbn preset vdda vss

* input pair
* Bodies on the sources in isolated p-wells, as in the first transconductor.
xm1 outn inp sp sp sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58   $ gm/ID 20 at 40 uA, 0.5 uA/um (tt, l=1)
xm2 outp inn sn sn sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58

* degeneration
xr1 sp sn vss sky130_fd_pr__res_high_po w=1.41 l=182   $ about 42 kOhm, Gm2 50.3 uS in the loop at tt (fitted from its pulse response), a1 2% under solved

* tail sources
xt1 sp vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ 4 vbn units, 40 uA
xt2 sn vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* loads
xl1 outp vcmfb vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ gm/ID 6 at 45 uA, 1.8 uA/um (tt, l=2), same gate level as the first stage
xl2 outn vcmfb vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58

* common-mode compensation
* Miller capacitors from each output to the load gates; the bottom plates sit on vcmfb.
xcc1 outp vcmfb sky130_fd_pr__cap_mim_m3_1 w=6.56 l=6.56   $ 90 fF, 12% of C2; CM loop crossover near 6 MHz, margin over 66 deg at every corner
xcc2 outn vcmfb sky130_fd_pr__cap_mim_m3_1 w=6.56 l=6.56
* load preset at start-up
* While preset is high the load gates are tied to a replica load, because the CMFB amplifier
* slews the load gates too slowly to bring the outputs to VCM within the hold after enable.
xpr replica replica vdda vdda sky130_fd_pr__pfet_01v8 w=21.32 l=2 ad=6.183 as=6.183 pd=43.22 ps=43.22   $ 1/1.125 of a load at 40 uA, same density as the loads; 15 ns against the load gates
xps replica preset replicasource vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ about 250 Ohm, 10 mV at 40 uA leaves the tail its headroom at ss_cold
xpt replicasource vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ four vbn units, 40 uA, off after the first eight counts of the hold
xpw vcmfb preset replica vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ load gates near 0.3 to 0.6 V, so an nfet switch is fully on
.ends pipsa_gm2
