carrier-lna supply current against the held DAC code, after calibration
.include frame.spice

.csparam vsupply={vdd}
.csparam iref_value={10u*iref_scale}

.control
* a failed operating point must fail the run, not fall back to a transient one
optran 1 1 1 0 0 0
alterparam hold=1

* ONE OPERATING POINT A CODE
* The counter is a shell variable, because each op opens a new plot that a vector would not
* follow. The held code is read back from the pins, so a failed op, which leaves the last
* plot current, shows up as a repeated code.
set code = 0
while $code lt 64
  alterparam held_code=$code
  reset
  op
  let vhalf = vsupply/2
  let code_held = (v(code0) gt vhalf) + 2*(v(code1) gt vhalf) + 4*(v(code2) gt vhalf) + 8*(v(code3) gt vhalf) + 16*(v(code4) gt vhalf) + 32*(v(code5) gt vhalf)
  let supply_ma = (-i(vdd) - iref_value)*1e3
  print code_held supply_ma
  if code_held ne $code
    echo ERROR: the operating point holds another code
  end
  let next = $code + 1
  set code = $&next
end
.endc
.end
