* Enable synchroniser, hold counter and calibration register
.subckt pipsa_seq ckg en cmp ck calck rst preset charge encal t0 t1 t2 t3 rdy vddd vss

* tie cell
xtie vss vss vddd vddd high low sky130_fd_sc_hd__conb_1

* sequencer clock, stopped once ready
xcksgate ckg nrdy vss vss vddd vddd cks sky130_fd_sc_hd__dlclkp_1

* enable synchroniser
xsync1 cks high en vss vss vddd vddd sync sky130_fd_sc_hd__dfrtp_1
xsync2 cks sync en vss vss vddd vddd run sky130_fd_sc_hd__dfrtp_1

* hold counter, stops at 24
xcount0 cks next0 en vss vss vddd vddd c0 sky130_fd_sc_hd__dfrtp_1
xcount1 cks next1 en vss vss vddd vddd c1 sky130_fd_sc_hd__dfrtp_1
xcount2 cks next2 en vss vss vddd vddd c2 sky130_fd_sc_hd__dfrtp_1
xcount3 cks next3 en vss vss vddd vddd c3 sky130_fd_sc_hd__dfrtp_1
xcount4 cks next4 en vss vss vddd vddd c4 sky130_fd_sc_hd__dfrtp_1
xdone c4 c3 vss vss vddd vddd done sky130_fd_sc_hd__and2_1
xinc done run vss vss vddd vddd inc sky130_fd_sc_hd__and2b_1
xcarry1 inc c0 vss vss vddd vddd carry1 sky130_fd_sc_hd__and2_1
xcarry2 carry1 c1 vss vss vddd vddd carry2 sky130_fd_sc_hd__and2_1
xcarry3 carry2 c2 vss vss vddd vddd carry3 sky130_fd_sc_hd__and2_1
xcarry4 carry3 c3 vss vss vddd vddd carry4 sky130_fd_sc_hd__and2_1
xnext0 c0 inc vss vss vddd vddd next0 sky130_fd_sc_hd__xor2_1
xnext1 c1 carry1 vss vss vddd vddd next1 sky130_fd_sc_hd__xor2_1
xnext2 c2 carry2 vss vss vddd vddd next2 sky130_fd_sc_hd__xor2_1
xnext3 c3 carry3 vss vss vddd vddd next3 sky130_fd_sc_hd__xor2_1
xnext4 c4 carry4 vss vss vddd vddd next4 sky130_fd_sc_hd__xor2_1

* ready, one cycle after the count reaches 24
xready cks done en vss vss vddd vddd ready sky130_fd_sc_hd__dfrtp_1
xnready ready vss vss vddd vddd nrdy sky130_fd_sc_hd__inv_1
xrst nrdy vss vss vddd vddd rst sky130_fd_sc_hd__buf_4   $ both banks' reset switches and the 12 CMFB hold switches, 26 um of gate
xrdy ready vss vss vddd vddd rdy sky130_fd_sc_hd__buf_2   $ output pin

* load preset of the transconductors, from enable until the count reaches 8
* Gated by en because in power-down the CMFB clamps the load gates to vss, which the
* replica load would fight.
xbelow8 c4 c3 vss vss vddd vddd below8 sky130_fd_sc_hd__nor2_1
xpreset en below8 vss vss vddd vddd preset sky130_fd_sc_hd__and2_1

* calibration passes at counts 4 to 19, four cycles each
xinv2 c2 vss vss vddd vddd nc2 sky130_fd_sc_hd__inv_1
xinv3 c3 vss vss vddd vddd nc3 sky130_fd_sc_hd__inv_1
xinv4 c4 vss vss vddd vddd nc4 sky130_fd_sc_hd__inv_1
xpass0 c4 c3 nc2 vss vss vddd vddd trial3 sky130_fd_sc_hd__nor3_1
xpass1 c4 nc3 c2 vss vss vddd vddd trial2 sky130_fd_sc_hd__nor3_1
xpass2 c4 nc3 nc2 vss vss vddd vddd trial1 sky130_fd_sc_hd__nor3_1
xpass3 nc4 c3 c2 vss vss vddd vddd trial0 sky130_fd_sc_hd__nor3_1
xpass4 nc4 c3 nc2 vss vss vddd vddd last sky130_fd_sc_hd__nor3_1
xlow c4 c3 c2 vss vss vddd vddd early sky130_fd_sc_hd__nor3_1
xupper c3 c2 vss vss vddd vddd upper sky130_fd_sc_hd__or2_1
xlate c4 upper vss vss vddd vddd late sky130_fd_sc_hd__and2_1
xcal early late vss vss vddd vddd cal sky130_fd_sc_hd__nor2_1
xphase c1 c0 vss vss vddd vddd first sky130_fd_sc_hd__nor2_1

* replica charge for the last three cycles of a pass
* The charge control is registered because a decoded one can glitch low between
* two counts and partly discharge the replica.
xfinal c1 c0 vss vss vddd vddd notfinal sky130_fd_sc_hd__nand2_1
xcharged cal notfinal vss vss vddd vddd chargenext sky130_fd_sc_hd__and2_1
xcharge cks chargenext en vss vss vddd vddd charge sky130_fd_sc_hd__dfrtp_1
xencal inc vss vss vddd vddd encal sky130_fd_sc_hd__buf_1

* comparator copy clocked during the hold only
xcalgate ck inc vss vss vddd vddd calck sky130_fd_sc_hd__dlclkp_1

* successive approximation: each decision is taken on the falling edge after the
* comparator copy has decided on the rising edge that ended its pass
xdecide3 trial2 first vss vss vddd vddd decide3 sky130_fd_sc_hd__and2_1
xdecide2 trial1 first vss vss vddd vddd decide2 sky130_fd_sc_hd__and2_1
xdecide1 trial0 first vss vss vddd vddd decide1 sky130_fd_sc_hd__and2_1
xdecide0 last first vss vss vddd vddd decide0 sky130_fd_sc_hd__and2_1
xselect3 bit3 cmp decide3 vss vss vddd vddd keep3 sky130_fd_sc_hd__mux2_1
xselect2 bit2 cmp decide2 vss vss vddd vddd keep2 sky130_fd_sc_hd__mux2_1
xselect1 bit1 cmp decide1 vss vss vddd vddd keep1 sky130_fd_sc_hd__mux2_1
xselect0 bit0 cmp decide0 vss vss vddd vddd keep0 sky130_fd_sc_hd__mux2_1
xbit3 cks keep3 en vss vss vddd vddd bit3 sky130_fd_sc_hd__dfrtn_1
xbit2 cks keep2 en vss vss vddd vddd bit2 sky130_fd_sc_hd__dfrtn_1
xbit1 cks keep1 en vss vss vddd vddd bit1 sky130_fd_sc_hd__dfrtn_1
xbit0 cks keep0 en vss vss vddd vddd bit0 sky130_fd_sc_hd__dfrtn_1

* trim code, the trial bit during its pass
xcode3 bit3 trial3 vss vss vddd vddd t3 sky130_fd_sc_hd__or2_1
xcode2 bit2 trial2 vss vss vddd vddd t2 sky130_fd_sc_hd__or2_1
xcode1 bit1 trial1 vss vss vddd vddd t1 sky130_fd_sc_hd__or2_1
xcode0 bit0 trial0 vss vss vddd vddd t0 sky130_fd_sc_hd__or2_1
.ends
