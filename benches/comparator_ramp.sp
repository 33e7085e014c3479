carrier-lna comparator: threshold and hysteresis from a slow input ramp
.include ../circuits/comparator.spice

* 10 MHz clock as in the loop; the input moves 0.1 mV a decision. With mismatch
* the threshold can fall outside 2 mV: run those with --at span=0.01 (0.5 mV a decision).
.param vcm=0.63 span=2m
.csparam vsupply={vdd}
.csparam span_v={span}
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clks clk 100

* INPUTS
* both sides through 100 ohm, about the replica pair's output resistance
vp sp 0 pwl(0 {vcm-span} 200n {vcm-span} 4.2u {vcm+span} 8.2u {vcm-span})
vn sn 0 {vcm}
rp sp inp 100
rn sn inn 100

xcmp inp inn clk out vdd 0 comparator
cload out 0 5f

.control
tran 0.5n 8.2u
let vhalf = vsupply/2
let rate = 2*span_v/4u

* DECISIONS
* each output is read as the logic reads it, just before the next rising edge
let threshold_up_mv = 1e3
let threshold_down_mv = -1e3
let k = 2
while k lt 82
  let t = k*100n + 99n
  meas tran decision find v(out) at=$&t
  if k lt 42
    let dv = -span_v + rate*(t - 50n - 200n)
    if decision gt vhalf
      if threshold_up_mv eq 1e3
        let threshold_up_mv = dv*1e3
      end
    end
  else
    let dv = span_v - rate*(t - 50n - 4.2u)
    if decision lt vhalf
      if threshold_down_mv eq -1e3
        let threshold_down_mv = dv*1e3
      end
    end
  end
  let k = k + 1
end
if threshold_up_mv eq 1e3
  echo ERROR: no rising decision inside the span
end
if threshold_down_mv eq -1e3
  echo ERROR: no falling decision inside the span
end
let offset_mv = (threshold_up_mv + threshold_down_mv)/2
let hysteresis_mv = threshold_up_mv - threshold_down_mv
print threshold_up_mv threshold_down_mv offset_mv hysteresis_mv
.endc
.end
