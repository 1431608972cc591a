* RC calibration replica and reference divider

* One trimmed bank, 0.805 pF + code * 33 fF, drawn like the loop's banks
.subckt pipsa_rccal_bank top bottom t0 t1 t2 t3 vss wsw0=0.5 wsw1=1 wsw2=2 wsw3=4

* fixed part
xcf top bottom sky130_fd_pr__cap_mim_m3_1 w=19.91 l=19.91   $ 0.805 pF, 24.5 codes' worth with the fixed load on vrep, half a code below the loop's share so that the truncating search rounds; one square plate for each value, as in pipsa_intcap, so the edge term tracks

* trim bit 0
xc0 top b0 sky130_fd_pr__cap_mim_m3_1 w=3.932 l=3.932   $ 33 fF times the bit weight
xs0 b0 t0 bottom vss sky130_fd_pr__nfet_01v8 w={wsw0} l=0.15 ad={0.29*wsw0} as={0.29*wsw0} pd={2*wsw0+0.58} ps={2*wsw0+0.58}   $ 0.5 um per 33 fF, R*C of each branch about 60 ps

* trim bit 1
xc1 top b1 sky130_fd_pr__cap_mim_m3_1 w=5.624 l=5.624
xs1 b1 t1 bottom vss sky130_fd_pr__nfet_01v8 w={wsw1} l=0.15 ad={0.29*wsw1} as={0.29*wsw1} pd={2*wsw1+0.58} ps={2*wsw1+0.58}

* trim bit 2
xc2 top b2 sky130_fd_pr__cap_mim_m3_1 w=8.015 l=8.015
xs2 b2 t2 bottom vss sky130_fd_pr__nfet_01v8 w={wsw2} l=0.15 ad={0.29*wsw2} as={0.29*wsw2} pd={2*wsw2+0.58} ps={2*wsw2+0.58}

* trim bit 3
xc3 top b3 sky130_fd_pr__cap_mim_m3_1 w=11.397 l=11.397
xs3 b3 t3 bottom vss sky130_fd_pr__nfet_01v8 w={wsw3} l=0.15 ad={0.29*wsw3} as={0.29*wsw3} pd={2*wsw3+0.58} ps={2*wsw3+0.58}

.ends pipsa_rccal_bank

* Calibration comparator, the main comparator's circuit with larger devices for offset
.subckt pipsa_rccal_comparator clk inp inn outp outn vdda vss

* tail
xm0 tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ half the pair's width, no static current with clk low

* input pair
xm1 xn inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 2 um2, about 2.4 mV offset sigma; its kickback on vref is tuned out at tt
xm2 xp inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled latch
xm3 sn sp xn vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ longer than the main comparator's, since a third of a code is 7 mV
xm4 sp sn xp vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5 sn sp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6 sp sn vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset
xm7 sn clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm8 sp clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm9 xn clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm10 xp clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sense node buffers
xm11 snb sn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm12 snb sn vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm13 spb sp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm14 spb sp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SR latch
xm15 outp spb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm16 outp outn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm17 resetp spb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm18 outp outn resetp vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm19 outn snb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm20 outn outp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm21 resetn snb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm22 outn outp resetn vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends pipsa_rccal_comparator

.subckt pipsa_rccal encal charge clk range t0 t1 t2 t3 vrep vref out outb vdda vss

* control inverters
xinvcn chargeb charge vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ about 40 ps into the charge switch gate
xinvcp chargeb charge vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinvrn rangeb range vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ static, l=0.5 for leakage
xinvrp rangeb range vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* charge path
* The switch sits on the supply side, so its junction never loads vrep. Its 290 ohm at tt
* is 2% of the replica resistance and is part of the target, as is the fixed load on vrep.
xpch top chargeb vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ l=0.25 leaks 2 pA/um at ff_hot against 47 nA/um at l=0.15
xrrep top vrep vss sky130_fd_pr__res_high_po w=1 l=45.77   $ 15.2 kOhm; at tt the decision flips near code 6.56 in both ranges, so the latched code is 6, where C1 and C2 are nominal
xndis vrep dump vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 200 ohm, 0.8 ns on the 4 pF bank against a period of low charge

* discharge while the sequencer's clock is low
* The charge ends in the clock's high phase, so vrep is held through that phase while the
* comparator decides and is discharged in the low phase. A discharge that followed the charge at
* once pulled vrep down before a difference of a few mV was resolved. After RDY clk stays low.
xnorp1 stack charge vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ NOR of charge and clk
xnorp2 dump clk stack vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnorn1 dump charge vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnorn2 dump clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica banks, three more with range low
xbank0 vrep vss t0 t1 t2 t3 vss pipsa_rccal_bank
xbank1 vrep ground1 t0 t1 t2 t3 vss pipsa_rccal_bank wsw0=0.42 wsw1=0.42 wsw2=0.42 wsw3=0.42   $ minimum trim switches, at 50 MHz four times the time is allowed
xbank2 vrep ground2 t0 t1 t2 t3 vss pipsa_rccal_bank wsw0=0.42 wsw1=0.42 wsw2=0.42 wsw3=0.42
xbank3 vrep ground3 t0 t1 t2 t3 vss pipsa_rccal_bank wsw0=0.42 wsw1=0.42 wsw2=0.42 wsw3=0.42
xnr1 ground1 rangeb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ small, since its junction loads vrep while range is high; 1 kOhm adds under 0.1% at 50 MHz
xnr2 ground2 rangeb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnr3 ground3 rangeb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* range balance
* With range high the fixed load on vrep (comparator, discharge switch, floating copies) is about
* 2.5% of the bank. This plate, switched in with range low, puts the 50 MHz decision at the
* same code as the 200 MHz one.
xcx vrep ground1 sky130_fd_pr__cap_mim_m3_1 w=7.13 l=7.13   $ 105 fF, sets the 50 MHz decision at code 6.56 too

* reference divider
xrd1 vdda d1 vss sky130_fd_pr__res_high_po w=1 l=14.2   $ 5 kOhm units, 11 of 18 under vref gives 1.1 V at 1.8 V
xrd2 d1 d2 vss sky130_fd_pr__res_high_po w=1 l=14.2
xrd3 d2 d3 vss sky130_fd_pr__res_high_po w=1 l=14.2
xrd4 d3 d4 vss sky130_fd_pr__res_high_po w=1 l=14.2
xrd5 d4 d5 vss sky130_fd_pr__res_high_po w=1 l=14.2
xrd6 d5 d6 vss sky130_fd_pr__res_high_po w=1 l=14.2
xrd7 d6 vref vss sky130_fd_pr__res_high_po w=1 l=14.2
xrd8 vref d7 vss sky130_fd_pr__res_high_po w=1 l=14.2
xrd9 d7 d8 vss sky130_fd_pr__res_high_po w=1 l=14.2
xrd10 d8 d9 vss sky130_fd_pr__res_high_po w=1 l=14.2
xrd11 d9 d10 vss sky130_fd_pr__res_high_po w=1 l=14.2
xrd12 d10 d11 vss sky130_fd_pr__res_high_po w=1 l=14.2
xrd13 d11 d12 vss sky130_fd_pr__res_high_po w=1 l=14.2
xrd14 d12 d13 vss sky130_fd_pr__res_high_po w=1 l=14.2
xrd15 d13 d14 vss sky130_fd_pr__res_high_po w=1 l=14.2
xrd16 d14 d15 vss sky130_fd_pr__res_high_po w=1 l=14.2
xrd17 d15 d16 vss sky130_fd_pr__res_high_po w=1 l=14.2
xrd18 d16 enable vss sky130_fd_pr__res_high_po w=1 l=14.2
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85   $ 200 fF holds vref against the comparator's kickback; 4.3 ns with the divider
xnen enable encal vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ 240 ohm under 55 kOhm


* comparator clock, the charge switch's own gate drive delayed by two inverters
* The comparator evaluates once the switch is off, so it compares a held replica and the window
* is the charge register's three periods at every corner. With the sequencer's clock it decided
* while the replica still rose, and how late it sampled moved with corner and offset.
xckan1 ckcalb chargeb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xckap1 ckcalb chargeb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xckan2 ckcal ckcalb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ drives the tail and four reset gates, about 8 fF
xckap2 ckcal ckcalb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* comparator, deciding when the charge ends
xcompare ckcal vrep vref out outb vdda vss pipsa_rccal_comparator

.ends pipsa_rccal

