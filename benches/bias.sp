* Bias generator start-up after enable and after a slow supply ramp
.include reference.spice

* Both cases run side by side. Their events fall together: en rises at 10 us in the first,
* and in the second VDDA, ramped from zero over 10 us with en high, reaches 99% at 9.9 us.

* enable step, supply up
vdd1 vdda1 0 {vdd}
vsup1 supply1 0 {vdd}
ven1 endrv1 0 pwl(0 0 10u 0 10.0001u {vddd})
ren1 endrv1 en1 100
vin1 irefout1 iref1 0
xref1 irefout1 supply1 0 bench_iref
xdut1 en1 iref1 vbn1 vcm1 vbdac1 vbcas1 vdda1 0 pipsa_bias

* slow supply ramp, en high
vdd2 vdda2 0 pwl(0 0 10u {vdd})
vsup2 supply2 0 pwl(0 0 10u {vdd})
ven2 endrv2 0 {vddd}
ren2 endrv2 en2 100
vin2 irefout2 iref2 0
xref2 irefout2 supply2 0 bench_iref
xdut2 en2 iref2 vbn2 vcm2 vbdac2 vbcas2 vdda2 0 pipsa_bias

* tails on vbn
* Gm1's tail reference 4 um and load preset 16 um, Gm2 16 um, Gm3 2 um, CMFB 2 x 8 um, drains at the
* tail node level.
vtail1 tail1 0 0.4
xt1a tail1 vbn1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt1b tail1 vbn1 0 0 sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xt1c tail1 vbn1 0 0 sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xt1d tail1 vbn1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt1e tail1 vbn1 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt1f tail1 vbn1 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cwvbn1 vbn1 0 100f   $ vbn wiring across the core
vtail2 tail2 0 0.4
xt2a tail2 vbn2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt2b tail2 vbn2 0 0 sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xt2c tail2 vbn2 0 0 sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xt2d tail2 vbn2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt2e tail2 vbn2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt2f tail2 vbn2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cwvbn2 vbn2 0 100f   $ vbn wiring across the core

* DAC units on vbdac and vbcas, switched one way, outputs at the integrator level
vdhigh dhigh 0 {vddd}
vdlow dlow 0 0
vdac1 dac1 0 1.1
xdac1_1 dhigh dlow dac1 dac1 vbdac1 vbcas1 0 pipsa_dac_unit
xdac1_2 dhigh dlow dac1 dac1 vbdac1 vbcas1 0 pipsa_dac_unit
xdac1_3 dhigh dlow dac1 dac1 vbdac1 vbcas1 0 pipsa_dac_unit
xdac1_4 dhigh dlow dac1 dac1 vbdac1 vbcas1 0 pipsa_dac_unit
xdac1_5 dhigh dlow dac1 dac1 vbdac1 vbcas1 0 pipsa_dac_unit
xdac1_6 dhigh dlow dac1 dac1 vbdac1 vbcas1 0 pipsa_dac_unit
xdac1_7 dhigh dlow dac1 dac1 vbdac1 vbcas1 0 pipsa_dac_unit
xdac1_8 dhigh dlow dac1 dac1 vbdac1 vbcas1 0 pipsa_dac_unit
xdac1_9 dhigh dlow dac1 dac1 vbdac1 vbcas1 0 pipsa_dac_unit
xdac1_10 dhigh dlow dac1 dac1 vbdac1 vbcas1 0 pipsa_dac_unit
xdac1_11 dhigh dlow dac1 dac1 vbdac1 vbcas1 0 pipsa_dac_unit
xdac1_12 dhigh dlow dac1 dac1 vbdac1 vbcas1 0 pipsa_dac_unit
xdac1_13 dhigh dlow dac1 dac1 vbdac1 vbcas1 0 pipsa_dac_unit
xdac1_14 dhigh dlow dac1 dac1 vbdac1 vbcas1 0 pipsa_dac_unit
xdac1_15 dhigh dlow dac1 dac1 vbdac1 vbcas1 0 pipsa_dac_unit
xdac1_16 dhigh dlow dac1 dac1 vbdac1 vbcas1 0 pipsa_dac_unit
xdac1_17 dhigh dlow dac1 dac1 vbdac1 vbcas1 0 pipsa_dac_unit
xdac1_18 dhigh dlow dac1 dac1 vbdac1 vbcas1 0 pipsa_dac_unit
cwdac1 vbdac1 0 50f   $ vbdac wiring to three DACs
cwcas1 vbcas1 0 50f   $ vbcas wiring to three DACs
vdac2 dac2 0 1.1
xdac2_1 dhigh dlow dac2 dac2 vbdac2 vbcas2 0 pipsa_dac_unit
xdac2_2 dhigh dlow dac2 dac2 vbdac2 vbcas2 0 pipsa_dac_unit
xdac2_3 dhigh dlow dac2 dac2 vbdac2 vbcas2 0 pipsa_dac_unit
xdac2_4 dhigh dlow dac2 dac2 vbdac2 vbcas2 0 pipsa_dac_unit
xdac2_5 dhigh dlow dac2 dac2 vbdac2 vbcas2 0 pipsa_dac_unit
xdac2_6 dhigh dlow dac2 dac2 vbdac2 vbcas2 0 pipsa_dac_unit
xdac2_7 dhigh dlow dac2 dac2 vbdac2 vbcas2 0 pipsa_dac_unit
xdac2_8 dhigh dlow dac2 dac2 vbdac2 vbcas2 0 pipsa_dac_unit
xdac2_9 dhigh dlow dac2 dac2 vbdac2 vbcas2 0 pipsa_dac_unit
xdac2_10 dhigh dlow dac2 dac2 vbdac2 vbcas2 0 pipsa_dac_unit
xdac2_11 dhigh dlow dac2 dac2 vbdac2 vbcas2 0 pipsa_dac_unit
xdac2_12 dhigh dlow dac2 dac2 vbdac2 vbcas2 0 pipsa_dac_unit
xdac2_13 dhigh dlow dac2 dac2 vbdac2 vbcas2 0 pipsa_dac_unit
xdac2_14 dhigh dlow dac2 dac2 vbdac2 vbcas2 0 pipsa_dac_unit
xdac2_15 dhigh dlow dac2 dac2 vbdac2 vbcas2 0 pipsa_dac_unit
xdac2_16 dhigh dlow dac2 dac2 vbdac2 vbcas2 0 pipsa_dac_unit
xdac2_17 dhigh dlow dac2 dac2 vbdac2 vbcas2 0 pipsa_dac_unit
xdac2_18 dhigh dlow dac2 dac2 vbdac2 vbcas2 0 pipsa_dac_unit
cwdac2 vbdac2 0 50f   $ vbdac wiring to three DACs
cwcas2 vbcas2 0 50f   $ vbcas wiring to three DACs

* vcm loads
cwvcm1 vcm1 0 200f   $ two CMFB input gates and wiring
cwvcm2 vcm2 0 200f   $ two CMFB input gates and wiring

* Gear integration, since the trapezoidal rule rings in the supply current at the 1% level
.options method=gear
.tran 0.1n 12u 0 0.5n

.control
save vbn1 vcm1 vbdac1 vbcas1 xdac1_1.source xdac1_1.sr i(vdd1) i(vtail1) i(vdac1) i(vin1) xdut1.start
save vbn2 i(vtail2)
run

* settling of the tail current
* Each final value is held to a sane range and to the other case, so a dead core cannot pass.
let last = length(time) - 1
let final1 = mean(-i(vtail1)[last - 20, last])
let final2 = mean(-i(vtail2)[last - 20, last])
if final1 < 80u or final1 > 1m or abs(final2 / final1 - 1) > 0.02
  echo "bias.sp: tail current out of range, or the two cases disagree"
  print final1 final2
  quit 1
end
let outside1 = (abs(-i(vtail1) / final1 - 1) gt 0.01) * (time gt 10u)
let outside2 = (abs(-i(vtail2) / final2 - 1) gt 0.01) * (time gt 9.9u)
let last1 = vecmax(time * outside1)
let last2 = vecmax(time * outside2)
if last1 < 10u
  echo "bias.sp: tail current never left the band after en rose"
  quit 1
end
let settle_ns = (last1 - 10u) * 1e9
print settle_ns
let settle_ns = ((last2 - 9.9u) + abs(last2 - 9.9u)) / 2 * 1e9
print settle_ns

* settling of DAC1's current, logged beside the tail current's
let dacfinal = mean(-i(vdac1)[last - 20, last])
let dacoutside = (abs(-i(vdac1) / dacfinal - 1) gt 0.01) * (time gt 10u)
let dac_settle_ns = (vecmax(time * dacoutside) - 10u) * 1e9
print dac_settle_ns

* currents and levels, disabled at 9.9 us and enabled at 11.9 us
meas tran supply_on avg i(vdd1) from=11.5u to=11.9u
meas tran supply_off avg i(vdd1) from=9.5u to=9.9u
meas tran pin_off find i(vin1) at=9.9u
meas tran pin_on find i(vin1) at=11.9u
meas tran tail_on find i(vtail1) at=11.9u
meas tran dac_on find i(vdac1) at=11.9u
meas tran vbn_on find v(vbn1) at=11.9u
meas tran vcm_on find v(vcm1) at=11.9u
meas tran vbdac_on find v(vbdac1) at=11.9u
meas tran vbcas_on find v(vbcas1) at=11.9u
meas tran start_on find v(xdut1.start) at=11.9u
meas tran mid_on find v(xdac1_1.source) at=11.9u
meas tran degeneration_on find v(xdac1_1.sr) at=11.9u
meas tran vbn_off find v(vbn1) at=9.9u
meas tran vbdac_off find v(vbdac1) at=9.9u
meas tran vbcas_off find v(vbcas1) at=9.9u
meas tran vcm_off find v(vcm1) at=9.9u
let idd_ua = -supply_on * 1e6
let idd_off_na = -supply_off * 1e9
let iref_ua = pin_on * 1e6
let iref_off_na = pin_off * 1e9
let itail_ua = -tail_on * 1e6
let idac_unit_ua = -dac_on * 1e6 / 18
let vbn = vbn_on
let vcm = vcm_on
let vbdac = vbdac_on
let vbcas = vbcas_on
let vstart = start_on
* The DAC unit is drawn, and its extracted devices carry no vdsat, so the source's VDS is printed.
let vdac_vds = mid_on - degeneration_on
let voff_sum_mv = (abs(vbn_off) + abs(vbdac_off) + abs(vbcas_off) + abs(vcm_off)) * 1e3
print idd_ua idd_off_na iref_ua iref_off_na itail_ua idac_unit_ua
print vbn vcm vbdac vbcas vstart vdac_vds voff_sum_mv

* CPU seconds of the analyses, for the run records
rusage time
.endc
.end
