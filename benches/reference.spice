* IREF source model: a bandgap voltage over res_high_po, mirrored into the pin
.subckt bench_iref out vdda vss

* bandgap over the reference resistor
vbg bg vss dc 1.2
xr bg vss vss sky130_fd_pr__res_high_po w=1 l=368.25   $ 120 kOhm at tt, 10 uA

* mirror with compliance
* The output current fades within about 0.2 V of vdda, so an open pin settles near vdda with no current.
bout vdda out i = -i(vbg) * tanh(max(v(vdda) - v(out), 0) / 0.05)

.ends bench_iref
