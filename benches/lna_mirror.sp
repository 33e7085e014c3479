carrier-lna core: M1 to MB bias mirror ratio
.include ../circuits/lna_core.spice
.include ../circuits/coils.spice

* 5 x 2.5 uA x (16 + 29), the DAC's core copy at the typical code
.param icore_a=562.5u
* stands in for the cascode bias of the level above, which gives 1.05 V at typical
.param vcas_v=1.05
.csparam icore_ref={icore_a}

vdd vdd 0 {vdd}
iicore vdd icore {icore_a}
vdrain vdd d 0
vcas ncas 0 {vcas_v}
rcas ncas vcas 1k

* M1's source returns through the amplifier's own Ls, with its DC resistance and the route's
xls s 0 coil l=0.74n q=12 rfeed=0.45

xdut g s d vcas icore 0 lna_core

.control
op
let mirror_ratio = i(vdrain)/icore_ref
print mirror_ratio
.endc
.end
