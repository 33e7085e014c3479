carrier-lna replica pair: DAC code at which the replica branches balance
.include ../circuits/current_dac.spice
.include ../circuits/replica_pair.spice

.csparam vsupply={vdd}
vdd vdd 0 {vdd}
iref vdd iref 10u

* CODE AND CALIBRATION INPUTS
* each driven like a logic output of about 1 kohm
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
vbit4 bit4 0 0
vbit5 bit5 0 0
rbit0 bit0 b0 1k
rbit1 bit1 b1 1k
rbit2 bit2 b2 1k
rbit3 bit3 b3 1k
rbit4 bit4 b4 1k
rbit5 bit5 b5 1k
vcal cal 0 {vdd}
rcal cal cal_en 1k

* CORE AND CASCODE LOADS
* icore sees MB as two diode-connected units without MBC, which sets about the same gate
* voltage; ncas sees the amplifier's own two stacked diodes
xmb1 icore icore 0 0 sg13_lv_nmos w=8u l=0.13u ng=4
xmb2 icore icore 0 0 sg13_lv_nmos w=8u l=0.13u ng=4
xcasd2 ncas ncas nmid 0 sg13_lv_nmos w=8u l=0.13u ng=4
xcasd1 nmid nmid 0 0 sg13_lv_nmos w=8u l=0.13u ng=4

* the switched cascode bias copies' drains sit on vdd: they carry nothing here, and
* ndac sees only their gates, as in the amplifier
xdac iref b0 b1 b2 b3 b4 b5 cal_en icore ncas vdd vdd va vb vdd 0 current_dac
xdut va vb 0 replica_pair

.save v(va) v(vb)

.control
* CODE SWEEP
* the vectors are made before the first op, in the constants plot, so every op plot sees them
let vdiff = vector(64)
let code = 0
while code le 63
  foreach bit 0 1 2 3 4 5
    let weight = 2^$bit
    let level = vsupply*(floor(code/weight) - 2*floor(code/(2*weight)))
    alter vbit$bit dc = $&level
  end
  op
  let vdiff[code] = v(va) - v(vb)
  let code = code + 1
end

* BALANCE
* va is above vb at low current and below it once I*RS takes over
let crossing = -1
let step = 0
while step le 62
  if crossing lt 0
    if (vdiff[step] gt 0) & (vdiff[step + 1] le 0)
      let crossing = step
    end
  end
  let step = step + 1
end
if crossing lt 0
  echo ERROR: V(va) - V(vb) does not change sign between codes 0 and 63
else
  let before = vdiff[crossing]
  let after = vdiff[crossing + 1]
  let balance_code = crossing + before/(before - after)
  print balance_code
end
.endc
.end
