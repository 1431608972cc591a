* Start-up from enable, 200 MHz, DC input +0.3 FS
.include netlist/pipsa_mod2.spice
.include benches/reference.spice

* supplies, reference, clock
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xref iref vdda 0 bench_iref
vclk sclk 0 pulse(0 {vddd} 2.5n 100p 100p 2.4n 5n)
rclk sclk clk 100
ven en 0 pwl(0 0 10n 0 10.1n {vddd})
vrange range 0 {vddd}

* input +0.3 FS through 1 kOhm
vinp sinp 0 dc 1.16
vinn sinn 0 dc 1.04
rinp sinp inp 1k
rinn sinn inn 1k

xdut inp inn iref clk en range dout rdy vdda vddd 0 pipsa_mod2
cdout dout 0 20f

* bias probe: one more tail copy, as Gm1's tails see the bias
xprobe probe xdut.vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vprobe vprobe probe 0
rprobe vdda vprobe 10k

* bypass: about a fifth less CPU; KLU: a third less than Sparse 1.3 (runs/ci-time.md)
.options method=trap bypass=1 klu
.control
set wr_singlescale
save v(dout) v(rdy) i(vprobe) v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3)
tran 0.25n 1.0u
wrdata wave.txt v(dout) v(rdy) i(vprobe) v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3)

* CPU seconds of the analyses, for the run records
rusage time
.endc
.end
