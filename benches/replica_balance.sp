carrier-lna replica pair: branch current at balance, as a DAC code
.include ../circuits/replica_pair.spice

* The DAC gives each replica branch 37.5 uA per code step over a base of
* 16 steps. The sweep runs well past codes 0 and 63, so a corner that
* balances outside the range still prints its code.
.param istep=37.5u
.csparam istep_a={istep}

* BRANCH CURRENTS
* the source into vb copies the swept source into va exactly
ia 0 na dc 1m
vsense na va 0
fb 0 vb vsense 1
xdut va vb 0 replica_pair

.control
dc ia 0.2m 5m 2u
let vdiff = v(va) - v(vb)
let last = length(vdiff) - 1
let low_end = vdiff[0]
let high_end = vdiff[last]

* BALANCE
* va is above vb at low current and below it once I*RS takes over
if (low_end gt 0) & (high_end lt 0)
  meas dc i_balance when vdiff=0
  let balance_code = i_balance/istep_a - 16
  print balance_code
else
  echo ERROR: V(va) and V(vb) do not cross between 0.2 mA and 5 mA
end
.endc
.end
