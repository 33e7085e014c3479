carrier-lna comparator in the loop: threshold on the replica pair at a held code
.include ../circuits/current_dac.spice
.include ../circuits/replica_pair.spice
.include ../circuits/comparator.spice

* The DAC and the replica pair drive the comparator as in calibration, at a code near the
* balance; a slow ramp in series with va finds where the decisions turn, 0.25 mV a decision.
* loop_offset_mv is the static V(va) - V(vb) less that ramp voltage.
.param code=27 span=4m
.csparam vsupply={vdd}
.csparam span_v={span}
vdd vdd 0 {vdd}
iref vdd iref 10u

* HELD CODE AND CALIBRATION
vb0 b0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vb2 b2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vb3 b3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vb4 b4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vb5 b5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vcal cal_en 0 {vdd}

* CORE AND CASCODE COPIES
* held near their levels in the amplifier
vicore icore 0 0.65
vicas icas 0 1.0

* the switched cascode bias copies' drains sit on vdd: they carry nothing here, and
* ndac sees only their gates, as in the amplifier
xdac iref b0 b1 b2 b3 b4 b5 cal_en icore icas vdd vdd va vb vdd 0 current_dac
xrep va vb 0 replica_pair

* CLOCK
* through a kit buffer, as the loop drives it
vclk clks 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clks clk_in 100
xbuf clk clk_in vdd 0 sg13g2_buf_4

* RAMP IN SERIES WITH VA
vramp va va_ramp pwl(0 {-span} 100n {-span} {100n + 200n*span/0.25m} {span})
xcmp va_ramp vb clk out vdd 0 comparator
cload out 0 5f

.control
let decisions = 2*span_v/0.25m
let tstop = decisions*100n + 200n
tran 0.2n $&tstop
let vhalf = vsupply/2
let dv = v(va) - v(vb)
meas tran dv_static find dv at=99n

* FIRST FALLING DECISION
let ramp_at_flip = 1
let k = 1
while k le decisions
  let t = k*100n + 99n
  meas tran decision find v(out) at=$&t
  if decision lt vhalf
    if ramp_at_flip eq 1
      let ramp_at_flip = -span_v + 0.25m*(k - 1)
    end
  end
  let k = k + 1
end
if ramp_at_flip eq 1
  echo ERROR: no falling decision inside the ramp
end
let loop_offset_mv = (dv_static - ramp_at_flip)*1e3
print dv_static ramp_at_flip loop_offset_mv
.endc
.end
