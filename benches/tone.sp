carrier-lna main function: search, then a -30 dBm 5 GHz tone through the calibrated amplifier
.include frame.spice

* -30 dBm available from 50 ohm is 20 mV peak EMF; the burst starts after done
.param emf_tone=20m t_tone=1.0u
.csparam vsupply={vdd}
.csparam emf={emf_tone}
.csparam t_start={t_tone}

.control
tran 0.2n 1.01u
let vhalf = vsupply/2
meas tran v_code0 find v(code0) at=0.99u
meas tran v_code1 find v(code1) at=0.99u
meas tran v_code2 find v(code2) at=0.99u
meas tran v_code3 find v(code3) at=0.99u
meas tran v_code4 find v(code4) at=0.99u
meas tran v_code5 find v(code5) at=0.99u
let code = (v_code0 gt vhalf) + 2*(v_code1 gt vhalf) + 4*(v_code2 gt vhalf) + 8*(v_code3 gt vhalf) + 16*(v_code4 gt vhalf) + 32*(v_code5 gt vhalf)
* code on the DAC switch gates at the end of the burst
meas tran h_code0 find v(code0) at=1.0099u
meas tran h_code1 find v(code1) at=1.0099u
meas tran h_code2 find v(code2) at=1.0099u
meas tran h_code3 find v(code3) at=1.0099u
meas tran h_code4 find v(code4) at=1.0099u
meas tran h_code5 find v(code5) at=1.0099u
let code_held = (h_code0 gt vhalf) + 2*(h_code1 gt vhalf) + 4*(h_code2 gt vhalf) + 8*(h_code3 gt vhalf) + 16*(h_code4 gt vhalf) + 32*(h_code5 gt vhalf)
if code_held ne code
  echo ERROR: the code moved during the tone
end

* last 2 ns of the 10 ns burst, ten periods
meas tran out_pp pp v(p2) from=1.008u to=1.01u
let gain_db = 20*log10(out_pp/emf)
print code code_held gain_db
.endc
.end
