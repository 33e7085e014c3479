carrier-lna gain step: search, then a -20 dBm 5 GHz tone while gain_low is raised and lowered
.include frame.spice

* gain_low rises at 1.1 us and falls at 1.7 us
.param t_step_up=1.1u t_step_down=1.7u
.csparam vsupply={vdd}

* TONE IN WINDOWS
* A continuous tone over the 1.1 us of both edges took about 2 s of CPU a nanosecond, so the
* tone is on across each edge and again for each reading 500 ns later, each time from 4 ns
* before the reading. It comes in as the Norton equivalent of port 1's source: -20 dBm
* available is 63.2 mV peak EMF behind the port's own 50 ohm.
vwindow window 0 pwl(0 0 1.092u 0 1.0925u 1 1.101u 1 1.1015u 0
+ 1.596u 0 1.5965u 1 1.602u 1 1.6025u 0
+ 1.692u 0 1.6925u 1 1.701u 1 1.7015u 0
+ 2.196u 0 2.1965u 1 2.202u 1 2.2025u 0)
btone 0 p1 i = 63.2m/50*sin(6.283185307*5g*time)*v(window)

.save v(p2) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) i(l.xdut.xls.l1)

.control
* the windows' readings are taken against one another, so reltol 1e-3 and Gear's damping
* of the tone serve. With trapezoidal integration the search's rejected steps once reached
* back past the logic's last event (time reversal in the co-simulator) at slow_hot.
option reltol=1e-3
tran 0.2n 2.203u
let vhalf = vsupply/2
meas tran v_code0 find v(code0) at=1.05u
meas tran v_code1 find v(code1) at=1.05u
meas tran v_code2 find v(code2) at=1.05u
meas tran v_code3 find v(code3) at=1.05u
meas tran v_code4 find v(code4) at=1.05u
meas tran v_code5 find v(code5) at=1.05u
let code = (v_code0 gt vhalf) + 2*(v_code1 gt vhalf) + 4*(v_code2 gt vhalf) + 8*(v_code3 gt vhalf) + 16*(v_code4 gt vhalf) + 32*(v_code5 gt vhalf)
meas tran e_code0 find v(code0) at=2.203u
meas tran e_code1 find v(code1) at=2.203u
meas tran e_code2 find v(code2) at=2.203u
meas tran e_code3 find v(code3) at=2.203u
meas tran e_code4 find v(code4) at=2.203u
meas tran e_code5 find v(code5) at=2.203u
let code_end = (e_code0 gt vhalf) + 2*(e_code1 gt vhalf) + 4*(e_code2 gt vhalf) + 8*(e_code3 gt vhalf) + 16*(e_code4 gt vhalf) + 32*(e_code5 gt vhalf)
let code_moved = code_end - code

* OUTPUT LEVEL
* ten periods each: high gain before the rise, 500 ns after the rise, low gain before the
* fall, and 500 ns after the fall
meas tran out_high pp v(p2) from=1.096u to=1.098u
meas tran out_rise pp v(p2) from=1.600u to=1.602u
meas tran out_low pp v(p2) from=1.696u to=1.698u
meas tran out_fall pp v(p2) from=2.200u to=2.202u
let settle_rise_db = 20*log10(out_rise/out_low)
let settle_fall_db = 20*log10(out_fall/out_high)
let step_db = 20*log10(out_high/out_low)

* M1'S CURRENT
* the current in Ls over the 2 ns before each window, where no tone is on: with the tone,
* high gain's drain swing clips M1's peaks and lowers its mean by about 1.4 % at typical,
* which is the signal's own effect and no shift of the bias; with the tone, for the notes
meas tran i_high avg i(l.xdut.xls.l1) from=1.090u to=1.092u
meas tran i_rise avg i(l.xdut.xls.l1) from=1.594u to=1.596u
meas tran i_low avg i(l.xdut.xls.l1) from=1.690u to=1.692u
meas tran i_fall avg i(l.xdut.xls.l1) from=2.194u to=2.196u
let current_rise_pct = 100*(i_rise/i_high - 1)
let current_fall_pct = 100*(i_fall/i_low - 1)
let m1_ma = 1e3*i_high
meas tran i_high_tone avg i(l.xdut.xls.l1) from=1.096u to=1.098u
meas tran i_rise_tone avg i(l.xdut.xls.l1) from=1.600u to=1.602u
meas tran i_low_tone avg i(l.xdut.xls.l1) from=1.696u to=1.698u
meas tran i_fall_tone avg i(l.xdut.xls.l1) from=2.200u to=2.202u
let tone_rise_pct = 100*(i_rise_tone/i_high_tone - 1)
let tone_fall_pct = 100*(i_fall_tone/i_low_tone - 1)

print code code_end code_moved
print settle_rise_db settle_fall_db step_db
print current_rise_pct current_fall_pct m1_ma tone_rise_pct tone_fall_pct
.endc
.end
