carrier-lna two-port: search, hold, S-parameters 0.5 to 20 GHz and noise over the band in both gain modes
.include frame.spice

.csparam vsupply={vdd}

.control
* SEARCH
* at reltol 1e-3, which halves the time of this transient; the hold goes back to 1e-4
option reltol=1e-3
tran 0.2n 1.0u
option reltol=1e-4
let vhalf = vsupply/2
meas tran v_code0 find v(code0) at=0.98u
meas tran v_code1 find v(code1) at=0.98u
meas tran v_code2 find v(code2) at=0.98u
meas tran v_code3 find v(code3) at=0.98u
meas tran v_code4 find v(code4) at=0.98u
meas tran v_code5 find v(code5) at=0.98u
let code = (v_code0 gt vhalf) + 2*(v_code1 gt vhalf) + 4*(v_code2 gt vhalf) + 8*(v_code3 gt vhalf) + 16*(v_code4 gt vhalf) + 32*(v_code5 gt vhalf)
print code
set code_found = $&code

* HOLD
* a failed operating point must fail the run, not fall back to a transient one
optran 1 1 1 0 0 0
alterparam hold=1
alterparam held_code=$code_found
reset
op
let vhalf = vsupply/2
let code_held = (v(code0) gt vhalf) + 2*(v(code1) gt vhalf) + 4*(v(code2) gt vhalf) + 8*(v(code3) gt vhalf) + 16*(v(code4) gt vhalf) + 32*(v(code5) gt vhalf)
print code_held
if code_held ne $code_found
  echo ERROR: the held code differs from the searched code
end

* TWO-PORT
set wr_singlescale
set wr_vecnames
alter vs1 acmag=1
alter vs2 acmag=0
ac lin 391 0.5g 20g
wrdata rf_drive1.txt v(p1) v(p2)
alter vs1 acmag=0
alter vs2 acmag=1
ac lin 391 0.5g 20g
wrdata rf_drive2.txt v(p1) v(p2)

* NOISE
alter vs1 acmag=1
alter vs2 acmag=0
noise v(p2) vs1 lin 9 4.8g 5.2g
setplot previous
wrdata rf_noise.txt inoise_spectrum

* LOW GAIN
* the same held code, so the step is taken at one calibration
alterparam gain_low=1
reset
op
let vhalf = vsupply/2
let code_low = (v(code0) gt vhalf) + 2*(v(code1) gt vhalf) + 4*(v(code2) gt vhalf) + 8*(v(code3) gt vhalf) + 16*(v(code4) gt vhalf) + 32*(v(code5) gt vhalf)
print code_low
if code_low ne $code_found
  echo ERROR: the held code differs from the searched code in low gain
end
alter vs1 acmag=1
alter vs2 acmag=0
ac lin 391 0.5g 20g
wrdata rf_drive1_low.txt v(p1) v(p2)
alter vs1 acmag=0
alter vs2 acmag=1
ac lin 391 0.5g 20g
wrdata rf_drive2_low.txt v(p1) v(p2)
alter vs1 acmag=1
alter vs2 acmag=0
noise v(p2) vs1 lin 9 4.8g 5.2g
setplot previous
wrdata rf_noise_low.txt inoise_spectrum
.endc
.end
