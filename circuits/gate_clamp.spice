.subckt gate_clamp g vdd vss
* Secondary protection of M1's gate, tied to vss, M1's own source side, and never to vdd,
* which an unpowered chip lets rise in a zap (the plan's Package and ESD). Cdc carries the
* pad's edge onto g, about 25 mA at 2 ns rise, so the clamp holds g within 3 V of vss at
* 25 mA either way. The kit's antenna diodes are modelled for reverse bias only, so the
* clamp uses the kit's smallest ESD diodes.
* FORWARD STRING, g to vss: two p+ in n-well diodes, each in its own well. Two stay off at
* M1's VGS at 85 C (about 0.37 V each) and carry 25 mA at about 1.2 V each with their
* 8.3 ohm; three would pass 3 V at 25 mA in the cold, one conducts at M1's VGS
xf1 nf g vss diodevdd_2kv
xf2 vss nf vss diodevdd_2kv  $ its well on vss, so its well diode is shorted
* REVERSE: one n+ in p-substrate diode, vss to g, for negative zaps; its guard well on vdd
xr vdd g vss diodevss_2kv
.ends gate_clamp
