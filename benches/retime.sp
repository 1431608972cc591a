* Retiming flip-flop clock-to-D delay for both decisions
.csparam logic={vddd}
.param vcm=1.1

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* clock, 100 ohm driver with 100 ps edges, falling at 5, 10, 15 and 20 ns
vclk clockdrive 0 pulse(0 {vddd} 2.45n 100p 100p 2.4n 5n)
rclk clockdrive clk 100

* comparator decisions 1, 0, 1, 0, settled 1 ns after each rising edge, through 2 kOhm
vinp inpdrive 0 pwl(0 0 3.45n 0 3.55n {vddd} 8.45n {vddd} 8.55n 0 13.45n 0 13.55n {vddd} 18.45n {vddd} 18.55n 0)
vinn inndrive 0 pwl(0 {vddd} 3.45n {vddd} 3.55n 0 8.45n 0 8.55n {vddd} 13.45n {vddd} 13.55n 0 18.45n 0 18.55n {vddd})
rinp inpdrive inp 2k
rinn inndrive inn 2k

xdut clk inp inn d db dout vddd 0 pipsa_retime

* next stage: D trunk, the 18 DAC units and the output pin
cwd d 0 30f
cwdb db 0 30f
cwdout dout 0 50f
ibdac vdda vbdac 5u
xbdac vbdac vbdac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibcas vdda vbcas 5u
xbcas vbcas vbcas 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
vx1 x1drive 0 {vcm}
rx1p x1drive x1p 1k
rx1n x1drive x1n 1k
xc1a x1p x1n sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc1b x1n x1p sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xu1 d db x1p x1n vbdac vbcas 0 pipsa_dac_unit
xu2 d db x1p x1n vbdac vbcas 0 pipsa_dac_unit
xu3 d db x1p x1n vbdac vbcas 0 pipsa_dac_unit
xu4 d db x1p x1n vbdac vbcas 0 pipsa_dac_unit
xu5 d db x1p x1n vbdac vbcas 0 pipsa_dac_unit
xu6 d db x1p x1n vbdac vbcas 0 pipsa_dac_unit
xu7 d db x1p x1n vbdac vbcas 0 pipsa_dac_unit
xu8 d db x1p x1n vbdac vbcas 0 pipsa_dac_unit
xu9 d db x1p x1n vbdac vbcas 0 pipsa_dac_unit
xu10 d db x1p x1n vbdac vbcas 0 pipsa_dac_unit
xu11 d db x1p x1n vbdac vbcas 0 pipsa_dac_unit
xu12 d db x1p x1n vbdac vbcas 0 pipsa_dac_unit
xu13 d db x1p x1n vbdac vbcas 0 pipsa_dac_unit
xu14 d db x1p x1n vbdac vbcas 0 pipsa_dac_unit
xu15 d db x1p x1n vbdac vbcas 0 pipsa_dac_unit
xu16 d db x1p x1n vbdac vbcas 0 pipsa_dac_unit
xu17 d db x1p x1n vbdac vbcas 0 pipsa_dac_unit
xu18 d db x1p x1n vbdac vbcas 0 pipsa_dac_unit

* Hold the output latch decided in the operating point, so that the units start with their bias.
.ic v(d)=0 v(db)={vddd}

.control
set num_threads=1
let half = logic / 2
tran 5p 21n

* falling edges at 15 ns (a 1) and 20 ns (a 0), D and DB crossing
meas tran rise_edge when v(clk)=$&half fall=3
meas tran rise_cross when v(d)=v(db) cross=1 from=14.9n
meas tran fall_edge when v(clk)=$&half fall=4
meas tran fall_cross when v(d)=v(db) cross=1 from=19.9n
meas tran d_high find v(d) at=17.4n
meas tran d_low find v(d) at=20.9n
if d_high < half or d_low > half
  echo "retime.sp: the flip-flop did not take the decisions 1 and 0"
  quit 1
end
let tff_rise_ps = (rise_cross - rise_edge) * 1e12
let tff_fall_ps = (fall_cross - fall_edge) * 1e12
let tff_ps = tff_rise_ps
print tff_ps
let tff_ps = tff_fall_ps
print tff_ps
let rise_fall_ps = abs(tff_rise_ps - tff_fall_ps)
print rise_fall_ps
rusage time
.endc
.end
