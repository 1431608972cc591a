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
* Gm1 split tails 60 + 60 um, Gm2 16 um, Gm3 2 um, CMFB 2 x 8 um, drains at the tail node level.
vtail1 tail1 0 0.4
xt1a tail1 vbn1 0 0 sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xt1b tail1 vbn1 0 0 sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xt1c tail1 vbn1 0 0 sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xt1d tail1 vbn1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt1e tail1 vbn1 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt1f tail1 vbn1 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cwvbn1 vbn1 0 100f   $ vbn wiring across the core
vtail2 tail2 0 0.4
xt2a tail2 vbn2 0 0 sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xt2b tail2 vbn2 0 0 sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xt2c tail2 vbn2 0 0 sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xt2d tail2 vbn2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt2e tail2 vbn2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt2f tail2 vbn2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cwvbn2 vbn2 0 100f   $ vbn wiring across the core

* DAC units on vbdac and vbcas, drains at the switch pair's source level
vdac1 dac1 0 0.9
xdc1_1 dac1 vbcas1 dmid1_1 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xds1_1 dmid1_1 vbdac1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdc1_2 dac1 vbcas1 dmid1_2 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xds1_2 dmid1_2 vbdac1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdc1_3 dac1 vbcas1 dmid1_3 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xds1_3 dmid1_3 vbdac1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdc1_4 dac1 vbcas1 dmid1_4 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xds1_4 dmid1_4 vbdac1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdc1_5 dac1 vbcas1 dmid1_5 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xds1_5 dmid1_5 vbdac1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdc1_6 dac1 vbcas1 dmid1_6 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xds1_6 dmid1_6 vbdac1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdc1_7 dac1 vbcas1 dmid1_7 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xds1_7 dmid1_7 vbdac1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdc1_8 dac1 vbcas1 dmid1_8 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xds1_8 dmid1_8 vbdac1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdc1_9 dac1 vbcas1 dmid1_9 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xds1_9 dmid1_9 vbdac1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdc1_10 dac1 vbcas1 dmid1_10 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xds1_10 dmid1_10 vbdac1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdc1_11 dac1 vbcas1 dmid1_11 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xds1_11 dmid1_11 vbdac1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdc1_12 dac1 vbcas1 dmid1_12 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xds1_12 dmid1_12 vbdac1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdc1_13 dac1 vbcas1 dmid1_13 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xds1_13 dmid1_13 vbdac1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdc1_14 dac1 vbcas1 dmid1_14 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xds1_14 dmid1_14 vbdac1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdc1_15 dac1 vbcas1 dmid1_15 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xds1_15 dmid1_15 vbdac1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdc1_16 dac1 vbcas1 dmid1_16 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xds1_16 dmid1_16 vbdac1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdc1_17 dac1 vbcas1 dmid1_17 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xds1_17 dmid1_17 vbdac1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdc1_18 dac1 vbcas1 dmid1_18 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xds1_18 dmid1_18 vbdac1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwdac1 vbdac1 0 50f   $ vbdac wiring to three DACs
cwcas1 vbcas1 0 50f   $ vbcas wiring to three DACs
vdac2 dac2 0 0.9
xdc2_1 dac2 vbcas2 dmid2_1 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xds2_1 dmid2_1 vbdac2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdc2_2 dac2 vbcas2 dmid2_2 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xds2_2 dmid2_2 vbdac2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdc2_3 dac2 vbcas2 dmid2_3 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xds2_3 dmid2_3 vbdac2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdc2_4 dac2 vbcas2 dmid2_4 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xds2_4 dmid2_4 vbdac2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdc2_5 dac2 vbcas2 dmid2_5 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xds2_5 dmid2_5 vbdac2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdc2_6 dac2 vbcas2 dmid2_6 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xds2_6 dmid2_6 vbdac2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdc2_7 dac2 vbcas2 dmid2_7 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xds2_7 dmid2_7 vbdac2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdc2_8 dac2 vbcas2 dmid2_8 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xds2_8 dmid2_8 vbdac2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdc2_9 dac2 vbcas2 dmid2_9 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xds2_9 dmid2_9 vbdac2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdc2_10 dac2 vbcas2 dmid2_10 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xds2_10 dmid2_10 vbdac2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdc2_11 dac2 vbcas2 dmid2_11 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xds2_11 dmid2_11 vbdac2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdc2_12 dac2 vbcas2 dmid2_12 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xds2_12 dmid2_12 vbdac2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdc2_13 dac2 vbcas2 dmid2_13 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xds2_13 dmid2_13 vbdac2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdc2_14 dac2 vbcas2 dmid2_14 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xds2_14 dmid2_14 vbdac2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdc2_15 dac2 vbcas2 dmid2_15 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xds2_15 dmid2_15 vbdac2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdc2_16 dac2 vbcas2 dmid2_16 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xds2_16 dmid2_16 vbdac2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdc2_17 dac2 vbcas2 dmid2_17 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xds2_17 dmid2_17 vbdac2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdc2_18 dac2 vbcas2 dmid2_18 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xds2_18 dmid2_18 vbdac2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwdac2 vbdac2 0 50f   $ vbdac wiring to three DACs
cwcas2 vbcas2 0 50f   $ vbcas wiring to three DACs

* vcm loads
cwvcm1 vcm1 0 200f   $ two CMFB input gates and wiring
cwvcm2 vcm2 0 200f   $ two CMFB input gates and wiring

* Gear integration, since the trapezoidal rule rings in the supply current at the 1% level
.options method=gear
.tran 0.1n 12u 0 0.5n

.control
save vbn1 vcm1 vbdac1 vbcas1 dmid1_1 i(vdd1) i(vtail1) i(vdac1) i(vin1) xdut1.start
save vbn2 i(vtail2)
save @m.xds1_1.msky130_fd_pr__nfet_01v8[vdsat]
run

* settling of the tail current
* Each final value is held to a sane range and to the other case, so a dead core cannot pass.
let last = length(time) - 1
let final1 = mean(-i(vtail1)[last - 20, last])
let final2 = mean(-i(vtail2)[last - 20, last])
if final1 < 150u or final1 > 1m or abs(final2 / final1 - 1) > 0.02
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
meas tran mid_on find v(dmid1_1) at=11.9u
meas tran vbn_off find v(vbn1) at=9.9u
meas tran vbdac_off find v(vbdac1) at=9.9u
meas tran vbcas_off find v(vbcas1) at=9.9u
meas tran vcm_off find v(vcm1) at=9.9u
meas tran vdsat_on find @m.xds1_1.msky130_fd_pr__nfet_01v8[vdsat] at=11.9u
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
let vdac_margin = mid_on - vdsat_on
let voff_sum_mv = (abs(vbn_off) + abs(vbdac_off) + abs(vbcas_off) + abs(vcm_off)) * 1e3
print idd_ua idd_off_na iref_ua iref_off_na itail_ua idac_unit_ua
print vbn vcm vbdac vbcas vstart vdac_margin voff_sum_mv

* CPU seconds of the analyses, for the run records
rusage time
.endc
.end
