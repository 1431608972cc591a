* RC calibration replica, switch code and residual RC error
.param code=0
.param period={range > 0.5 ? 5n : 20n}
.param early=190p
.csparam window={3 * period}

* replica time constant in windows at code 6.5, tt, by range
.csparam tau_nominal={range > 0.5 ? 1.08197 : 1.08448}
.csparam supply={vdd}
.csparam logic={vddd}

vdd vdda 0 {vdd}

* controls, 100 ohm drivers with 100 ps edges
vencal encaldrive 0 pwl(0 0 1n 0 1.1n {vddd})
vcharge chargedrive 0 pulse(0 {vddd} 40n 100p 100p {3 * period - 100p} 1)
vrange rangedrive 0 {vddd * range}
vt0 t0drive 0 {vddd * (floor(code) - 2 * floor(code / 2))}
vt1 t1drive 0 {vddd * (floor(code / 2) - 2 * floor(code / 4))}
vt2 t2drive 0 {vddd * (floor(code / 4) - 2 * floor(code / 8))}
vt3 t3drive 0 {vddd * floor(code / 8)}
rencal encaldrive encal 100
rcharge chargedrive charge 100
rrange rangedrive range 100
rt0 t0drive t0 100
rt1 t1drive t1 100
rt2 t2drive t2 100
rt3 t3drive t3 100

xdut encal charge clk range t0 t1 t2 t3 vrep vref above below vdda 0 pipsa_rccal

* sequencer clock, every period as in the modulator, for the discharge
* In the modulator the sequencer's register ends the charge 190 ps after the clock's edge at tt.
* The comparator is clocked inside the block when the charge ends.
vclk clockdrive 0 pulse(0 {vddd} {40n - early} 100p 100p {period / 2 - 100p} {period})
rclk clockdrive clk 100
cwrep vrep 0 5f   $ wiring
cwref vref 0 5f   $ wiring

.control
let difference = vector(16)
let tau = vector(16)
let levels = vector(3)
let decided = vector(16)
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$c
  reset
  let stop = 42n + window
  let half = logic / 2
  tran 20p $&stop
  meas tran start when v(charge)=$&half rise=1
  meas tran supply_off avg i(vdd) from=0.2n to=0.9n
  meas tran supply_cal avg i(vdd) from=35n to=39n
  let midsupply = supply / 2
  let charged = start + window - 1n
  meas tran decision when v(xdut.ckcal)=$&midsupply rise=1 td=$&charged
  if decision < start + window or decision > start + window + 0.3n
    echo "rccal.sp: the comparator's clock did not rise as the charge ended"
    quit 1
  end
  meas tran rep find v(vrep) at=decision
  meas tran ref find v(vref) at=decision
  let settled = decision + 1.5n
  meas tran latch find v(above) at=settled
  let const.difference[$c] = rep - ref
  let const.decided[$c] = latch gt half
  let const.tau[$c] = 1 / ln(supply / (supply - rep))
  let const.levels[0] = -supply_off
  let const.levels[1] = -supply_cal
  let const.levels[2] = ref
end
setplot const

* code held by the successive-approximation register
* A bit is kept while the comparator finds the replica above vref. The difference must fall
* with the code, and the decisions must switch once, from above to below. Kickback on vref
* and the comparator's offset move the switch point, which the residual error below shows.
let monotonic = vecmax(difference[1, 15] - difference[0, 14])
let switches = vecmax(decided[1, 15] - decided[0, 14])
if monotonic > 0 or switches > 0
  echo "rccal.sp: replica voltage does not fall with the code, or the decisions switch back"
  print difference decided
  quit 1
end
let code = 0
if decided[8] > 0
  let code = code + 8
end
if decided[code + 4] > 0
  let code = code + 4
end
if decided[code + 2] > 0
  let code = code + 2
end
if decided[code + 1] > 0
  let code = code + 1
end
print code

* crossing between codes, where the replica spans vref
let above = difference gt 0
if above[0] * (1 - above[15]) > 0
  let edge = mean(above) * 16 - 1
  let code_crossing = edge + difference[edge] / (difference[edge] - difference[edge + 1])
  print code_crossing
else
  echo "rccal.sp: vref lies outside the trim range"
end

* residual error of the trimmed loop
* The replica is built half a code below the loop's banks, so that the truncating search
* rounds; the loop at the latched code matches the replica half a code above it. The target
* is the replica's time constant, in windows, at code 6.5 at tt, where the loop is nominal.
let tau_target = tau_nominal
let lower = code
if code > 14
  let lower = 14
end
let upper = lower + 1
let tau_latched = tau[lower] + (code + 0.5 - lower) * (tau[upper] - tau[lower])
let rc_error_pct = (tau_latched / tau_target - 1) * 100
print rc_error_pct tau_latched tau_target

* divider current with encal high and low, and vref
let idd_cal_ua = levels[1] * 1e6
let idd_off_na = levels[0] * 1e9
let vref = levels[2]
print idd_cal_ua idd_off_na vref
print difference decided tau

* CPU seconds of the analyses, for the run records
rusage time
.endc
.end
