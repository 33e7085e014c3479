carrier-lna comparator: threshold and hysteresis from a slow input ramp
.include ../circuits/comparator.spice

* 10 MHz clock as in the loop. A coarse ramp over +-6 mV, 1 mV a decision,
* finds the threshold even 5 sigma out (sigma about 1 mV); a fine ramp at
* 0.25 mV a decision then goes up and back down through it. Ramping the whole
* span at the fine rate would take three times as long.
.param vcm=0.63 span=6m coarse=1m fine=0.25m below=2m above=0.5m
.param start=-6m stop=6m ramp=1.2u
.csparam vsupply={vdd}
.csparam span_v={span}
.csparam coarse_v={coarse}
.csparam fine_v={fine}
.csparam below_v={below}
.csparam above_v={above}
vdd vdd 0 {vdd}
* the loop's clock comes from a kit buffer with edges near 50 ps, which kick harder than 1 ns
vclk clks 0 pulse(0 {vdd} 50n 50p 50p 50n 100n)
rclk clks clk 100

* INPUTS
* In calibration the loop drives va through about 74 ohm and vb through 126 ohm
* (typical corner), the difference being the replica's RS. The DAC's PMOS drains put
* about 1.1 pF on each node, read from the replica's impedance at 1 GHz.
vp sp 0 pwl(0 {vcm+start} 200n {vcm+start} {200n+ramp} {vcm+stop} {200n+2*ramp} {vcm+start})
vn sn 0 {vcm}
rp sp inp 74
rn sn inn 126
cpa inp 0 1.1p
cpn inn 0 1.1p

xcmp inp inn clk out vdd 0 comparator
cload out 0 5f

.control
* Vectors made before the first tran live in the const plot and so are
* still seen after the second one.
let vhalf = vsupply/2
let low = -span_v
let high = span_v
let length = 100n*2*span_v/coarse_v
let tstop = 200n + length
let decisions = floor(length/100n + 0.5)
let rate = 2*span_v/length
let coarse_found = 0
let coarse_threshold = 0
let threshold_up_mv = 1e3
let threshold_down_mv = -1e3
let k = 2
let t = 0
let dv = 0

* COARSE RAMP
* Only its rising half is simulated. Each output is read as the logic reads
* it, just before the next rising edge.
alterparam start = $&low
alterparam stop = $&high
alterparam ramp = $&length
reset
tran 5n $&tstop
while k lt 2 + decisions
  let t = k*100n + 99n
  let decision = -1
  meas tran decision find v(out) at=$&t
  if decision lt 0
    echo ERROR: no output read at $&t s
  end
  if decision gt vhalf
    if coarse_found eq 0
      let coarse_found = 1
      let coarse_threshold = low + rate*(k*100n + 50n - 200n)
    end
  end
  let k = k + 1
end
if coarse_found eq 0
  echo ERROR: no rising decision inside the span
end

* FINE RAMP
if coarse_found eq 1
  let low = coarse_threshold - below_v
  let high = coarse_threshold + above_v
  let length = 100n*(high - low)/fine_v
  let tstop = 200n + 2*length
  let decisions = floor(length/100n + 0.5)
  let rate = (high - low)/length
  alterparam start = $&low
  alterparam stop = $&high
  alterparam ramp = $&length
  reset
  tran 5n $&tstop
  let k = 2
  while k lt 2 + 2*decisions
    let t = k*100n + 99n
    let decision = -1
    meas tran decision find v(out) at=$&t
    if decision lt 0
      echo ERROR: no output read at $&t s
    end
    if k lt 2 + decisions
      let dv = low + rate*(k*100n + 50n - 200n)
      if decision gt vhalf
        if threshold_up_mv eq 1e3
          let threshold_up_mv = dv*1e3
        end
      end
    else
      let dv = high - rate*(k*100n + 50n - 200n - length)
      if decision lt vhalf
        if threshold_down_mv eq -1e3
          let threshold_down_mv = dv*1e3
        end
      end
    end
    let k = k + 1
  end
  if threshold_up_mv eq 1e3
    echo ERROR: no rising decision inside the fine ramp
  end
  if threshold_down_mv eq -1e3
    echo ERROR: no falling decision inside the fine ramp
  end
end

setplot const
let offset_mv = (threshold_up_mv + threshold_down_mv)/2
let hysteresis_mv = threshold_up_mv - threshold_down_mv
print threshold_up_mv threshold_down_mv offset_mv hysteresis_mv
.endc
.end
