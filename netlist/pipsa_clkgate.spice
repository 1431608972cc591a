* Clock gate and buffer of the decision path
.subckt pipsa_clkgate clk en ckg ck vddd vss

* gate at the first gate, so that a disabled modulator draws no clock power
xgate clk en vss vss vddd vddd ckg sky130_fd_sc_hd__and2_1

* comparator and retiming clock
xckbuf ckg vss vss vddd vddd ck sky130_fd_sc_hd__clkbuf_4   $ drives the comparator and retiming clocks, about 30 fF

.ends
