* IREF source model: a bandgap voltage over res_high_po, mirrored into the pin
.subckt bench_iref out vdda vss

* bandgap over the reference resistor
vbg bg vss dc 1.2
xr bg vss vss sky130_fd_pr__res_high_po w=1 l=368.25   $ 120 kOhm at tt, 10 uA

* mirror with compliance
* The output current fades within about 0.2 V of vdda, so an open pin settles near vdda with no current.
bout vdda out i = -i(vbg) * tanh(max(v(vdda) - v(out), 0) / 0.05)

.ends bench_iref

* IREF source with a transistor mirror, for supply ramps: the bandgap voltage comes in on bg
.subckt bench_iref_mirror out bg vdda vss
vsense bg top 0
xr top vss vss sky130_fd_pr__res_high_po w=1 l=368.25   $ 120 kOhm at tt, 10 uA
fsink diode vss vsense 1
xmd diode diode vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ long, for a high output resistance
xmo out diode vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
cline out vss 1p   $ IREF line across the chip
.ends bench_iref_mirror
