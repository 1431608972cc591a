* Comparator resolution time at 0.1 mV from its trip point
.param preset=-0.25
.param test=0
.csparam logic={vddd}
.param vcm=1.1

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* clock, 100 ohm driver with 100 ps edges, rising at 2.5, 7.5 and 12.5 ns
vclk clockdrive 0 pulse(0 {vddd} 2.45n 100p 100p 2.4n 5n)
rclk clockdrive clk 100

* x2 at the preset for two cycles, then at the test value; C2 and R0 as in the loop
vx2p x2drivep 0 pwl(0 {vcm + preset / 2} 8n {vcm + preset / 2} 8.02n {vcm + test / 2})
vx2n x2driven 0 pwl(0 {vcm - preset / 2} 8n {vcm - preset / 2} 8.02n {vcm - test / 2})
rx2p x2drivep x2p 1k
rx2n x2driven x2n 1k
xc2a x2p x2n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc2b x2n x2p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xr0p x2p qp 0 sky130_fd_pr__res_high_po w=1.41 l=25.7
xr0n x2n qn 0 sky130_fd_pr__res_high_po w=1.41 l=25.7

xdut clk qp qn outp outn vdda 0 pipsa_comparator

* next stage: the retiming flip-flop with its D trunk and pin loads
xret clk outp outn d db dout vddd 0 pipsa_retime
cwd d 0 65f
cwdb db 0 65f
cwdout dout 0 50f

.control
set num_threads=1
let half = logic / 2
let trip = vector(2)
let resolution = vector(2)
let index = 0
let decision = 0
let delay = 0

* trip point after a 0 and after a 1, by bisection to 10 uV
* Every run leaves its plot, so the search's vectors are kept in const.
foreach preset -0.25 0.25
  alterparam preset = $preset
  let low = -20m
  let high = 20m
  let bound = 0
  while bound lt 2
    let probe = low
    if bound gt 0
      let probe = high
    end
    alterparam test = $&probe
    reset
    tran 10p 14.8n
    meas tran outp_end find v(outp) at=14.7n
    meas tran outn_end find v(outn) at=14.7n
    let const.decision[0] = outp_end gt outn_end
    setplot const
    destroy all
    if decision ne (bound gt 0)
      echo "comparator.sp: the bracket of plus and minus 20 mV does not hold the trip point"
      quit 1
    end
    let bound = bound + 1
  end
  while high - low gt 10u
    let middle = (low + high) / 2
    alterparam test = $&middle
    reset
    tran 10p 14.8n
    meas tran outp_end find v(outp) at=14.7n
    meas tran outn_end find v(outn) at=14.7n
    let const.decision[0] = outp_end gt outn_end
    setplot const
    destroy all
    if decision
      let high = middle
    else
      let low = middle
    end
  end
  let trip[index] = (low + high) / 2

  * 0.1 mV beyond the trip point, against the preset's decision
  let value = trip[index] + 0.1m
  if $preset > 0
    let value = trip[index] - 0.1m
  end
  alterparam test = $&value
  reset
  tran 10p 14.8n
  meas tran edge when v(clk)=$&const.half rise=3
  meas tran decided when v(outp)=v(outn) cross=1 from=12.4n
  let const.delay[0] = decided - edge
  setplot const
  destroy all
  let resolution[index] = delay
  let index = index + 1
end

let trip_after_zero_mv = trip[0] * 1e3
let trip_after_one_mv = trip[1] * 1e3
let resolution_ps = vecmax(resolution) * 1e12
print trip_after_zero_mv trip_after_one_mv
print resolution_ps
rusage time
.endc
.end
