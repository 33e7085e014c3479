carrier-lna gate clamp: voltage at 25 mA each way, leakage at M1's gate-source voltage
.include ../circuits/gate_clamp.spice

* M1's highest VGS at 85 C is 0.744 V, at cal's hold point at ss_hot_low (0.743 V with IREF
* 10 % high), so 0.78 V leaves 36 mV for mismatch. The leakage doubles about every 50 mV here.
.param vgs_m1=0.78

vdd vdd 0 {vdd}

* DRIVEN BY CURRENT
ig 0 g 0
xclamp g vdd 0 gate_clamp

* HELD AT VGS
vgate gate 0 {vgs_m1}
xleak gate vdd 0 gate_clamp

.control
* FORWARD AND REVERSE AT THE CORNER'S TEMPERATURE
alter ig dc=25m
op
let forward_v = v(g)
print forward_v
alter ig dc=-25m
op
let reverse_v = -v(g)
print reverse_v

* LEAKAGE AT 85 C
* option temp overrides the corner's .temp for the analyses that follow
option temp=85
op
let leakage_na = -i(vgate)*1e9
print leakage_na
.endc
.end
