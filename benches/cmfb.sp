* Common-mode loop stability of both integrators
.include reference.spice

* supplies and bias
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xref iref vdda 0 bench_iref
xbias en iref vbn vcm vbdac vbcas vdda 0 pipsa_bias

* controls: enable high, reset low, trim code 0110 (nominal at tt)
vrange range 0 {range*vddd}
ven en 0 {vddd}
vrst rst 0 0
vpreset preset 0 0
vt0 t0 0 0
vt1 t1 0 {vddd}
vt2 t2 0 {vddd}
vt3 t3 0 0

* input through 1 kOhm per side
vin in 0 1.1
rinp in inp 1k
rinn in inn 1k

* first integrator
xgm1 inp inn x1p x1n fb1 vbn preset vdda 0 pipsa_gm1
xcm1 x1p x1n vcm fa1 vbn en rst vdda 0 pipsa_cmfb
xc1 x1p x1n range rst t0 t1 t2 t3 vdda 0 pipsa_intcap base=1.1217p step=0.05957p copybase=1.5686p copystep=0.069502p   $ as in pipsa_mod2
xgm3 x2p x2n x1n x1p vbn en vdda 0 pipsa_gm3
cwx1p x1p 0 15f   $ wire estimates of pipsa_mod2
cwx1n x1n 0 15f

* DAC1, 8 units each way as the loop's mean
vdon don 0 {vddd}
xdac1a don 0 x1p x1n vbdac vbcas 0 pipsa_dac_unit
xdac1b don 0 x1p x1n vbdac vbcas 0 pipsa_dac_unit
xdac1c don 0 x1p x1n vbdac vbcas 0 pipsa_dac_unit
xdac1d don 0 x1p x1n vbdac vbcas 0 pipsa_dac_unit
xdac1e don 0 x1p x1n vbdac vbcas 0 pipsa_dac_unit
xdac1f don 0 x1p x1n vbdac vbcas 0 pipsa_dac_unit
xdac1g don 0 x1p x1n vbdac vbcas 0 pipsa_dac_unit
xdac1h don 0 x1p x1n vbdac vbcas 0 pipsa_dac_unit
xdac1i 0 don x1p x1n vbdac vbcas 0 pipsa_dac_unit
xdac1j 0 don x1p x1n vbdac vbcas 0 pipsa_dac_unit
xdac1k 0 don x1p x1n vbdac vbcas 0 pipsa_dac_unit
xdac1l 0 don x1p x1n vbdac vbcas 0 pipsa_dac_unit
xdac1m 0 don x1p x1n vbdac vbcas 0 pipsa_dac_unit
xdac1n 0 don x1p x1n vbdac vbcas 0 pipsa_dac_unit
xdac1o 0 don x1p x1n vbdac vbcas 0 pipsa_dac_unit
xdac1p 0 don x1p x1n vbdac vbcas 0 pipsa_dac_unit

* second integrator
xgm2 x1p x1n x2p x2n fb2 vbn preset vdda 0 pipsa_gm2
xcm2 x2p x2n vcm fa2 vbn en rst vdda 0 pipsa_cmfb
xc2 x2p x2n range rst t0 t1 t2 t3 vdda 0 pipsa_intcap base=0.14574p step=0.011607p copybase=0.2893p copystep=0.013528p   $ as in pipsa_mod2
xr0p x2p qp 0 sky130_fd_pr__res_high_po w=1 l=19.7   $ R0 as in pipsa_mod2
xr0n x2n qn 0 sky130_fd_pr__res_high_po w=1 l=19.7
cwx2p x2p 0 8f   $ wire estimates of pipsa_mod2
cwx2n x2n 0 8f

* comparator at q, clock low
xcmp 0 qp qn cp cn vdda 0 pipsa_comparator

* DAC2 at x2 and DAC0 at q, steered opposite ways so that each side carries one unit
xdac2 don 0 x2p x2n vbdac vbcas 0 pipsa_dac_unit
xdac0 0 don qp qn vbdac vbcas 0 pipsa_dac_unit

* loop probes between each amplifier output and its load gates
vpr1 fb1 fa1 dc 0 ac 0
ipr1 0 fa1 dc 0 ac 0
vpr2 fb2 fa2 dc 0 ac 0
ipr2 0 fa2 dc 0 ac 0

.control
op
let x1cm = (v(x1p)+v(x1n))/2
let x2cm = (v(x2p)+v(x2n))/2
let vcmfb1 = v(fa1)
let vcmfb2 = v(fa2)
let idda_ua = -i(vdda)*1e6
echo "x1_cm = $&x1cm"
echo "x2_cm = $&x2cm"
echo "vcmfb1 = $&vcmfb1"
echo "vcmfb2 = $&vcmfb2"
echo "idda_ua = $&idda_ua"

* Each loop is broken at its vcmfb wire. A voltage run and a current run give the amplifier's gain
* and output impedance and the load side's impedance, so the loop gain keeps the loading at the break.

* stage 1: voltage then current injection
alter vpr1 acmag=1
ac dec 40 1k 10g
alter vpr1 acmag=0
alter ipr1 acmag=1
ac dec 40 1k 10g
alter ipr1 acmag=0
let va1 = ac1.v(fa1)
let vb1 = ac1.v(fb1)
let ia1 = ac1.i(vpr1)
let va2 = v(fa1)
let ia2 = i(vpr1)
let det = va2*ia1 - vb1*(ia2+1)
let gain = (va2*ia1 - va1*(ia2+1))/det
let zout = va2*(va1 - vb1)/det
let zload = -vb1/ia1
let loop = -gain*zload/(zout+zload)
let loopmag = abs(loop)
let loopphase = 180/pi*cph(loop)
meas ac funity when loopmag=1 fall=1
meas ac phase find loopphase at=funity
let pm = 180 + phase
let dcgain_db = db(loopmag[0])
let funity_mhz = funity/1e6
echo "pm_deg = $&pm"
echo "loop1_funity_mhz = $&funity_mhz"
echo "loop1_dcgain_db = $&dcgain_db"

* stage 2: voltage then current injection
alter vpr2 acmag=1
ac dec 40 1k 10g
alter vpr2 acmag=0
alter ipr2 acmag=1
ac dec 40 1k 10g
alter ipr2 acmag=0
let va1 = ac3.v(fa2)
let vb1 = ac3.v(fb2)
let ia1 = ac3.i(vpr2)
let va2 = v(fa2)
let ia2 = i(vpr2)
let det = va2*ia1 - vb1*(ia2+1)
let gain = (va2*ia1 - va1*(ia2+1))/det
let zout = va2*(va1 - vb1)/det
let zload = -vb1/ia1
let loop = -gain*zload/(zout+zload)
let loopmag = abs(loop)
let loopphase = 180/pi*cph(loop)
meas ac funity when loopmag=1 fall=1
meas ac phase find loopphase at=funity
let pm = 180 + phase
let dcgain_db = db(loopmag[0])
let funity_mhz = funity/1e6
echo "pm_deg = $&pm"
echo "loop2_funity_mhz = $&funity_mhz"
echo "loop2_dcgain_db = $&dcgain_db"

* CPU seconds of the analyses, for the run records
rusage time
.endc
.end
