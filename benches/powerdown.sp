* Power-down current, EN low, clock running
.include netlist/pipsa_mod2.spice
.include benches/reference.spice

* supplies, reference, clock
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
* the reference has its own supply so that its pin current is counted once
vrefsupply refsupply 0 {vdd}
xref irefsrc refsupply 0 bench_iref
viref irefsrc iref 0
vclk sclk 0 pulse(0 {vddd} 2.5n 100p 100p 2.4n 5n)
rclk sclk clk 100
ven en 0 0
vrange range 0 {vddd}

* inputs at common mode through 1 kOhm
vinp sinp 0 dc 1.1
vinn sinn 0 dc 1.1
rinp sinp inp 1k
rinn sinn inn 1k

xdut inp inn iref clk en range dout rdy vdda vddd 0 pipsa_mod2
cdout dout 0 20f

* The currents are taken from a transient because a failed operating point would
* pass silently into one and could leave a latch undecided.
.options method=gear
.control
save i(vdda) i(vddd) i(viref)
tran 0.5n 600n
meas tran ia avg i(vdda) from=300n to=600n
meas tran id avg i(vddd) from=300n to=600n
meas tran ir avg i(viref) from=300n to=600n
let idd = -ia - id + ir
let idd_ua = idd * 1e6
let vdda_ua = -ia * 1e6
let vddd_ua = -id * 1e6
let iref_ua = ir * 1e6
print idd_ua vdda_ua vddd_ua iref_ua

* CPU seconds of the analyses, for the run records
rusage time
.endc
.end
