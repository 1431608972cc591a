* Trimmed floating integrator capacitor bank
.subckt pipsa_intcap p n range rst t0 t1 t2 t3 vdda vss base=1.5p step=0.05p copybase=1.5p copystep=0.05p

* base and step are the main bank's fixed and trim-step floating capacitance, both halves
* together; copybase and copystep the same for each 50 MHz copy. Their ratio to the untrimmed
* capacitance of the node sets how far the code moves the loop's R*C.

* control inverters
xirp rstb rst vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ drives the reset switch gate in a few ns
xirn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi0p t0b t0 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ drives a trim switch gate
xi0n t0b t0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1p t1b t1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ drives a trim switch gate
xi1n t1b t1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2p t2b t2 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ drives a trim switch gate
xi2n t2b t2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3p t3b t3 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ drives a trim switch gate
xi3n t3b t3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset switch
* A pfet alone fades below VCM at ss_cold (160 kOhm at 0.8 V), where the second integrator can sit
* early in the hold, so an nfet shares the switch.
xsr p rstb n n sky130_fd_pr__pfet_01v8 w={10} l=0.15 ad={0.29*10} as={0.29*10} pd={2*10+0.58} ps={2*10+0.58}   $ 3.2 kOhm at VCM (1.04 V), ss_cold; 13 ns against C1 at 200 MHz
xsrn p rst n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 4.4 kOhm at 0.8 V, ss_cold; small, so C2 barely moves

* main bank, half 1
xcb1 p n sky130_fd_pr__cap_mim_m3_1 w={sqrt(base/2/2e-15)-0.15} l={sqrt(base/2/2e-15)-0.15}   $ half the base
xct10 p h10 sky130_fd_pr__cap_mim_m3_1 w={sqrt(1*step/2/2e-15)-0.15} l={sqrt(1*step/2/2e-15)-0.15}   $ trim bit, half of step times its weight
xct11 p h11 sky130_fd_pr__cap_mim_m3_1 w={sqrt(2*step/2/2e-15)-0.15} l={sqrt(2*step/2/2e-15)-0.15}
xct12 p h12 sky130_fd_pr__cap_mim_m3_1 w={sqrt(4*step/2/2e-15)-0.15} l={sqrt(4*step/2/2e-15)-0.15}
xct13 p h13 sky130_fd_pr__cap_mim_m3_1 w={sqrt(8*step/2/2e-15)-0.15} l={sqrt(8*step/2/2e-15)-0.15}
xst10 h10 t0b n n sky130_fd_pr__pfet_01v8 w={1*step*72e12} l=0.15 ad={0.29*1*step*72e12} as={0.29*1*step*72e12} pd={2*1*step*72e12+0.58} ps={2*1*step*72e12+0.58}   $ off-state capacitance 20% of its capacitor; R*C 230 ps at ss_cold (33 kOhm um), 65 ps at tt, against 5 ns
xst11 h11 t1b n n sky130_fd_pr__pfet_01v8 w={2*step*72e12} l=0.15 ad={0.29*2*step*72e12} as={0.29*2*step*72e12} pd={2*2*step*72e12+0.58} ps={2*2*step*72e12+0.58}
xst12 h12 t2b n n sky130_fd_pr__pfet_01v8 w={4*step*72e12} l=0.15 ad={0.29*4*step*72e12} as={0.29*4*step*72e12} pd={2*4*step*72e12+0.58} ps={2*4*step*72e12+0.58}
xst13 h13 t3b n n sky130_fd_pr__pfet_01v8 w={8*step*72e12} l=0.15 ad={0.29*8*step*72e12} as={0.29*8*step*72e12} pd={2*8*step*72e12+0.58} ps={2*8*step*72e12+0.58}

* three 50 MHz copies, half 1
* Each copy is sized apart from the main bank, because the switches' off capacitance
* leaves part of the copies on at 200 MHz and the ratio of the two ranges must be four.
xcx1b1 p e1 sky130_fd_pr__cap_mim_m3_1 w={sqrt(copybase/2/2e-15)-0.15} l={sqrt(copybase/2/2e-15)-0.15}   $ base of one copy
xcx1b2 p e1 sky130_fd_pr__cap_mim_m3_1 w={sqrt(copybase/2/2e-15)-0.15} l={sqrt(copybase/2/2e-15)-0.15}
xcx1b3 p e1 sky130_fd_pr__cap_mim_m3_1 w={sqrt(copybase/2/2e-15)-0.15} l={sqrt(copybase/2/2e-15)-0.15}
xcx1t01 p e10 sky130_fd_pr__cap_mim_m3_1 w={sqrt(1*copystep/2/2e-15)-0.15} l={sqrt(1*copystep/2/2e-15)-0.15}
xcx1t02 p e10 sky130_fd_pr__cap_mim_m3_1 w={sqrt(1*copystep/2/2e-15)-0.15} l={sqrt(1*copystep/2/2e-15)-0.15}
xcx1t03 p e10 sky130_fd_pr__cap_mim_m3_1 w={sqrt(1*copystep/2/2e-15)-0.15} l={sqrt(1*copystep/2/2e-15)-0.15}
xcx1t11 p e11 sky130_fd_pr__cap_mim_m3_1 w={sqrt(2*copystep/2/2e-15)-0.15} l={sqrt(2*copystep/2/2e-15)-0.15}
xcx1t12 p e11 sky130_fd_pr__cap_mim_m3_1 w={sqrt(2*copystep/2/2e-15)-0.15} l={sqrt(2*copystep/2/2e-15)-0.15}
xcx1t13 p e11 sky130_fd_pr__cap_mim_m3_1 w={sqrt(2*copystep/2/2e-15)-0.15} l={sqrt(2*copystep/2/2e-15)-0.15}
xcx1t21 p e12 sky130_fd_pr__cap_mim_m3_1 w={sqrt(4*copystep/2/2e-15)-0.15} l={sqrt(4*copystep/2/2e-15)-0.15}
xcx1t22 p e12 sky130_fd_pr__cap_mim_m3_1 w={sqrt(4*copystep/2/2e-15)-0.15} l={sqrt(4*copystep/2/2e-15)-0.15}
xcx1t23 p e12 sky130_fd_pr__cap_mim_m3_1 w={sqrt(4*copystep/2/2e-15)-0.15} l={sqrt(4*copystep/2/2e-15)-0.15}
xcx1t31 p e13 sky130_fd_pr__cap_mim_m3_1 w={sqrt(8*copystep/2/2e-15)-0.15} l={sqrt(8*copystep/2/2e-15)-0.15}
xcx1t32 p e13 sky130_fd_pr__cap_mim_m3_1 w={sqrt(8*copystep/2/2e-15)-0.15} l={sqrt(8*copystep/2/2e-15)-0.15}
xcx1t33 p e13 sky130_fd_pr__cap_mim_m3_1 w={sqrt(8*copystep/2/2e-15)-0.15} l={sqrt(8*copystep/2/2e-15)-0.15}
xsx10 e10 t0b e1 e1 sky130_fd_pr__pfet_01v8 w={1*copystep*216e12} l=0.15 ad={0.29*1*copystep*216e12} as={0.29*1*copystep*216e12} pd={2*1*copystep*216e12+0.58} ps={2*1*copystep*216e12+0.58}   $ off-state capacitance 20% of its capacitors; R*C 230 ps at ss_cold against 20 ns
xsx11 e11 t1b e1 e1 sky130_fd_pr__pfet_01v8 w={2*copystep*216e12} l=0.15 ad={0.29*2*copystep*216e12} as={0.29*2*copystep*216e12} pd={2*2*copystep*216e12+0.58} ps={2*2*copystep*216e12+0.58}
xsx12 e12 t2b e1 e1 sky130_fd_pr__pfet_01v8 w={4*copystep*216e12} l=0.15 ad={0.29*4*copystep*216e12} as={0.29*4*copystep*216e12} pd={2*4*copystep*216e12+0.58} ps={2*4*copystep*216e12+0.58}
xsx13 e13 t3b e1 e1 sky130_fd_pr__pfet_01v8 w={8*copystep*216e12} l=0.15 ad={0.29*8*copystep*216e12} as={0.29*8*copystep*216e12} pd={2*8*copystep*216e12+0.58} ps={2*8*copystep*216e12+0.58}
xsr1 e1 range n n sky130_fd_pr__pfet_01v8 w={copybase*7.13e13} l=0.15 ad={0.29*copybase*7.13e13} as={0.29*copybase*7.13e13} pd={2*copybase*7.13e13+0.58} ps={2*copybase*7.13e13+0.58}   $ off-state capacitance 5% of its copies; R*C 1.2 ns at ss_cold, 0.33 ns at tt, full code, against 20 ns

* main bank, half 2
xcb2 n p sky130_fd_pr__cap_mim_m3_1 w={sqrt(base/2/2e-15)-0.15} l={sqrt(base/2/2e-15)-0.15}   $ half the base
xct20 n h20 sky130_fd_pr__cap_mim_m3_1 w={sqrt(1*step/2/2e-15)-0.15} l={sqrt(1*step/2/2e-15)-0.15}   $ trim bit, half of step times its weight
xct21 n h21 sky130_fd_pr__cap_mim_m3_1 w={sqrt(2*step/2/2e-15)-0.15} l={sqrt(2*step/2/2e-15)-0.15}
xct22 n h22 sky130_fd_pr__cap_mim_m3_1 w={sqrt(4*step/2/2e-15)-0.15} l={sqrt(4*step/2/2e-15)-0.15}
xct23 n h23 sky130_fd_pr__cap_mim_m3_1 w={sqrt(8*step/2/2e-15)-0.15} l={sqrt(8*step/2/2e-15)-0.15}
xst20 h20 t0b p p sky130_fd_pr__pfet_01v8 w={1*step*72e12} l=0.15 ad={0.29*1*step*72e12} as={0.29*1*step*72e12} pd={2*1*step*72e12+0.58} ps={2*1*step*72e12+0.58}   $ off-state capacitance 20% of its capacitor; R*C 230 ps at ss_cold (33 kOhm um), 65 ps at tt, against 5 ns
xst21 h21 t1b p p sky130_fd_pr__pfet_01v8 w={2*step*72e12} l=0.15 ad={0.29*2*step*72e12} as={0.29*2*step*72e12} pd={2*2*step*72e12+0.58} ps={2*2*step*72e12+0.58}
xst22 h22 t2b p p sky130_fd_pr__pfet_01v8 w={4*step*72e12} l=0.15 ad={0.29*4*step*72e12} as={0.29*4*step*72e12} pd={2*4*step*72e12+0.58} ps={2*4*step*72e12+0.58}
xst23 h23 t3b p p sky130_fd_pr__pfet_01v8 w={8*step*72e12} l=0.15 ad={0.29*8*step*72e12} as={0.29*8*step*72e12} pd={2*8*step*72e12+0.58} ps={2*8*step*72e12+0.58}

* three 50 MHz copies, half 2
xcx2b1 n e2 sky130_fd_pr__cap_mim_m3_1 w={sqrt(copybase/2/2e-15)-0.15} l={sqrt(copybase/2/2e-15)-0.15}   $ base of one copy
xcx2b2 n e2 sky130_fd_pr__cap_mim_m3_1 w={sqrt(copybase/2/2e-15)-0.15} l={sqrt(copybase/2/2e-15)-0.15}
xcx2b3 n e2 sky130_fd_pr__cap_mim_m3_1 w={sqrt(copybase/2/2e-15)-0.15} l={sqrt(copybase/2/2e-15)-0.15}
xcx2t01 n e20 sky130_fd_pr__cap_mim_m3_1 w={sqrt(1*copystep/2/2e-15)-0.15} l={sqrt(1*copystep/2/2e-15)-0.15}
xcx2t02 n e20 sky130_fd_pr__cap_mim_m3_1 w={sqrt(1*copystep/2/2e-15)-0.15} l={sqrt(1*copystep/2/2e-15)-0.15}
xcx2t03 n e20 sky130_fd_pr__cap_mim_m3_1 w={sqrt(1*copystep/2/2e-15)-0.15} l={sqrt(1*copystep/2/2e-15)-0.15}
xcx2t11 n e21 sky130_fd_pr__cap_mim_m3_1 w={sqrt(2*copystep/2/2e-15)-0.15} l={sqrt(2*copystep/2/2e-15)-0.15}
xcx2t12 n e21 sky130_fd_pr__cap_mim_m3_1 w={sqrt(2*copystep/2/2e-15)-0.15} l={sqrt(2*copystep/2/2e-15)-0.15}
xcx2t13 n e21 sky130_fd_pr__cap_mim_m3_1 w={sqrt(2*copystep/2/2e-15)-0.15} l={sqrt(2*copystep/2/2e-15)-0.15}
xcx2t21 n e22 sky130_fd_pr__cap_mim_m3_1 w={sqrt(4*copystep/2/2e-15)-0.15} l={sqrt(4*copystep/2/2e-15)-0.15}
xcx2t22 n e22 sky130_fd_pr__cap_mim_m3_1 w={sqrt(4*copystep/2/2e-15)-0.15} l={sqrt(4*copystep/2/2e-15)-0.15}
xcx2t23 n e22 sky130_fd_pr__cap_mim_m3_1 w={sqrt(4*copystep/2/2e-15)-0.15} l={sqrt(4*copystep/2/2e-15)-0.15}
xcx2t31 n e23 sky130_fd_pr__cap_mim_m3_1 w={sqrt(8*copystep/2/2e-15)-0.15} l={sqrt(8*copystep/2/2e-15)-0.15}
xcx2t32 n e23 sky130_fd_pr__cap_mim_m3_1 w={sqrt(8*copystep/2/2e-15)-0.15} l={sqrt(8*copystep/2/2e-15)-0.15}
xcx2t33 n e23 sky130_fd_pr__cap_mim_m3_1 w={sqrt(8*copystep/2/2e-15)-0.15} l={sqrt(8*copystep/2/2e-15)-0.15}
xsx20 e20 t0b e2 e2 sky130_fd_pr__pfet_01v8 w={1*copystep*216e12} l=0.15 ad={0.29*1*copystep*216e12} as={0.29*1*copystep*216e12} pd={2*1*copystep*216e12+0.58} ps={2*1*copystep*216e12+0.58}   $ off-state capacitance 20% of its capacitors; R*C 230 ps at ss_cold against 20 ns
xsx21 e21 t1b e2 e2 sky130_fd_pr__pfet_01v8 w={2*copystep*216e12} l=0.15 ad={0.29*2*copystep*216e12} as={0.29*2*copystep*216e12} pd={2*2*copystep*216e12+0.58} ps={2*2*copystep*216e12+0.58}
xsx22 e22 t2b e2 e2 sky130_fd_pr__pfet_01v8 w={4*copystep*216e12} l=0.15 ad={0.29*4*copystep*216e12} as={0.29*4*copystep*216e12} pd={2*4*copystep*216e12+0.58} ps={2*4*copystep*216e12+0.58}
xsx23 e23 t3b e2 e2 sky130_fd_pr__pfet_01v8 w={8*copystep*216e12} l=0.15 ad={0.29*8*copystep*216e12} as={0.29*8*copystep*216e12} pd={2*8*copystep*216e12+0.58} ps={2*8*copystep*216e12+0.58}
xsr2 e2 range p p sky130_fd_pr__pfet_01v8 w={copybase*7.13e13} l=0.15 ad={0.29*copybase*7.13e13} as={0.29*copybase*7.13e13} pd={2*copybase*7.13e13+0.58} ps={2*copybase*7.13e13+0.58}   $ off-state capacitance 5% of its copies; R*C 1.2 ns at ss_cold, 0.33 ns at tt, full code, against 20 ns

* bottom-plate parasitics
* The kit's MIM model has no bottom-plate capacitance, so an estimated 2% of each capacitor is
* placed from its bottom plate (metal 3) to the substrate.
cbb1 n vss {0.02*base/2}
cbt10 h10 vss {0.02*1*step/2}
cbt11 h11 vss {0.02*2*step/2}
cbt12 h12 vss {0.02*4*step/2}
cbt13 h13 vss {0.02*8*step/2}
cbx1 e1 vss {0.02*3*copybase/2}
cbx10 e10 vss {0.02*3*1*copystep/2}
cbx11 e11 vss {0.02*3*2*copystep/2}
cbx12 e12 vss {0.02*3*4*copystep/2}
cbx13 e13 vss {0.02*3*8*copystep/2}
cbb2 p vss {0.02*base/2}
cbt20 h20 vss {0.02*1*step/2}
cbt21 h21 vss {0.02*2*step/2}
cbt22 h22 vss {0.02*4*step/2}
cbt23 h23 vss {0.02*8*step/2}
cbx2 e2 vss {0.02*3*copybase/2}
cbx20 e20 vss {0.02*3*1*copystep/2}
cbx21 e21 vss {0.02*3*2*copystep/2}
cbx22 e22 vss {0.02*3*4*copystep/2}
cbx23 e23 vss {0.02*3*8*copystep/2}
.ends pipsa_intcap
