* header probe
vdd vdda 0 {vdd}
r1 vdda 0 {1k+range}
.control
op
print v(vdda)
.endc
.end
