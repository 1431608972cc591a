* DAC unit output current crossing after rising and falling decisions
.csparam logic={vddd}
.param vcm=1.1

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* D and DB from 300 ohm drivers with 100 ps edges, D high from 5 to 10 ns
vd ddrive 0 pwl(0 0 4.95n 0 5.05n {vddd} 9.95n {vddd} 10.05n 0)
vdb dbdrive 0 pwl(0 {vddd} 4.95n {vddd} 5.05n 0 9.95n 0 10.05n {vddd})
rd ddrive d 300
rdb dbdrive db 300

* bias as the bias block makes it: 5 uA into a replica of the unit, 10 uA into the cascode's
* The bias block is not drawn, and a row on an undrawn block is not judged on a layout, so its two
* branches are copied here in kit devices. A resize of pipsa_bias must be carried over by hand.
ibdac vdda vbdac 5u
xbdac1 vbdac vbcas bmid 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbdac2 bmid vbdac bsr 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbdac3 bsr 0 0 sky130_fd_pr__res_high_po w=1 l=215.38
ibcas vdda vbcas 10u
xbcas1 vbcas vbcas bcs 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbcas2 bcs 0 0 sky130_fd_pr__res_high_po w=1 l=207.69

xdut d db ip in vbdac vbcas 0 pipsa_dac_unit

* next stage: the first integrator's node with C1, held at the common mode
vip x1p ip 0
vin x1n in 0
vx1 x1drive 0 {vcm}
rx1p x1drive x1p 1k
rx1n x1drive x1n 1k
xc1a x1p x1n sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc1b x1n x1p sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.control
set num_threads=1
tran 2p 14n

* output current crossing against the gate drive's crossing
meas tran rise_gate when v(d)=v(db) cross=1 from=4n
meas tran rise_out when i(vip)=i(vin) cross=1 from=4n
meas tran fall_gate when v(d)=v(db) cross=1 from=9n
meas tran fall_out when i(vip)=i(vin) cross=1 from=9n
meas tran on_current find i(vip) at=9.5n
meas tran off_current find i(vip) at=14n
if on_current < 3u or off_current > 0.5u
  echo "dac_unit.sp: the unit does not steer its current"
  quit 1
end
let rise_ps = (rise_out - rise_gate) * 1e12
let fall_ps = (fall_out - fall_gate) * 1e12
let rise_fall_ps = abs(rise_ps - fall_ps)
let unit_ua = on_current * 1e6
print rise_ps fall_ps unit_ua
print rise_fall_ps
rusage time
.endc
.end
