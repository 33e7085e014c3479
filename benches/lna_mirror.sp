carrier-lna core: M1 to MB bias mirror ratio
.include ../circuits/lna_core.spice
.include ../circuits/coils.spice

* 5 x 2.5 uA x (16 + 29), the DAC's core copy at the typical code; each cascode bias
* feed is half the DAC current
.param icore_a=562.5u
.param icas_a=56.25u
.csparam icore_ref={icore_a}

vdd vdd 0 {vdd}
iicore vdd icore {icore_a}
vdrain vdd d 0
* vcas from the level above's two-diode stack, as vcash's own copy inside the core
icas vdd ncas {icas_a}
xcasd2 ncas ncas nmid 0 sg13_lv_nmos w=8u l=0.13u ng=4
xcasd1 nmid nmid 0 0 sg13_lv_nmos w=8u l=0.13u ng=4
rcas ncas vcas 1k

* M1's source returns through the amplifier's own Ls, with its DC resistance and the route's
xls s 0 0 coil l=0.62n q=12 rfeed=0.45

* high gain: the switched M2 cells' bias is fed as the DAC's copy feeds it, M3's is pulled down
iish vdd ish {icas_a}
iisl vdd isl {icas_a}
vgl gain_low 0 0
vgh gain_high 0 {vdd}

xdut g s d vcas icore ish isl gain_low gain_high vdd 0 lna_core

.control
op
let mirror_ratio = i(vdrain)/icore_ref
print mirror_ratio
.endc
.end
