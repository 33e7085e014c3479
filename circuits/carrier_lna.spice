.include lna_core.spice
.include current_dac.spice
.include replica_pair.spice
.include comparator.spice
.include sar_interface.spice
.include coils.spice
.include gate_clamp.spice

.subckt carrier_lna rfin rfout iref clk rst_n gain_low done code0 code1 code2 code3 code4 code5 vdd vss

* ESD AT RFIN
* rfin is a package pin: the kit's primary diodes at the pad, positive zaps into vdd and
* negative ones from vss. Together about 55 fF on the pad, which the match takes in.
xesdp vdd rfin vss diodevdd_2kv  $ rfin to vdd
xesdn vdd rfin vss diodevss_2kv  $ vss to rfin
* secondary clamp at the gate, about 50 fF on g
xclamp g vdd vss gate_clamp

* INPUT
* Cdc 2 pF: 16 ohm at 5 GHz, tuned out by the off-chip Lg. The bottom plate
* (second node) is on rfin, where its substrate load adds to the pad's, never on the gate.
xcdc g rfin vss cap_rfcmim w=36u l=36u
* Ls sets Re(Zin) = wT Ls with the downbonds' 0.2 nH in series; 0.62 nH with the protection
* and the board's match. rfeed is M1's drawn source route (0.45 ohm); its 3 pH is left out.
xls s vss vss coil l=0.62n q=12 rfeed=0.45
xcore g s d vcas icore icash icasl gain_low gain_high vdd vss lna_core

* CASCODE BIAS
* Two diodes below the current density of MB and MBC, so MBC keeps about 0.25 V across
* it at any supply and MB sees M1's drain voltage. At low supply the stack asks for more
* than the supply and its PMOS feed clips, which leaves vcas near vdd.
xcasd2 ncas ncas nmid vss sg13_lv_nmos w=8u l=0.13u ng=4
xcasd1 nmid nmid vss vss sg13_lv_nmos w=8u l=0.13u ng=4
* filter, corner near 6 MHz
xrcas ncas vcas vss rppd w=0.5u l=20u b=0
xccas vcas vss cap_cmim w=40u l=40u

* DRAIN TANK AND TAPPED OUTPUT
* The MIM corners move the tank by about 3 % either way, so S22 holds -10 dB over the
* band only at a low loaded Q. Rdq (1.7 kohm) and Ld's loss (1.1 kohm) load the drain,
* and Rout loads the port side.
xld vdd d vss coil l=2.75n q=12
xrdq vdd d vss rppd w=1u l=6.2u b=0
* C1 : C2 taps the 50 ohm load up to the drain and centres the tank at 5 GHz
xc1 d rfout vss cap_rfcmim w=13.4u l=13.4u  $ bottom plate on the 50 ohm side
xc2 rfout vss vss cap_rfcmim w=11.5u l=11.5u
* 590 ohm gives rfout a DC level and lowers the output Q for S22 at the cap corners,
* at about 0.4 dB of gain; it also keeps mu clear of 1 below the band
xrout rfout vss vss rppd w=1u l=2u b=0

* GAIN STEP
* gain_low high steers nine of M2's twelve cells' current into M3 (lna_core); the
* complement drives the pull-down of M3's gate line, and a load of two pull-downs is light
xinvgp gain_high gain_low vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinvgn gain_high gain_low vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* BIAS CALIBRATION
xdac iref code0 code1 code2 code3 code4 code5 cal_en icore ncas icash icasl va vb vdd vss current_dac
xrep va vb vss replica_pair
xcmp va vb cmp_clk cmp vdd vss comparator
xsar clk rst_n cmp cmp_clk code0 code1 code2 code3 code4 code5 cal_en done vdd vss sar_interface

* SUPPLY DECOUPLING
* 22 pF holds vdd at the tank's frequency. With the bond wire it rings near 1 GHz, so
* three more cells, each behind 19 ohm (about sqrt(L/C) for the whole bank), damp it.
xcdec1 vdd vss cap_cmim w=60u l=60u
xcdec2 vdd vss cap_cmim w=60u l=60u
xcdec3 vdd vss cap_cmim w=60u l=60u
xcdec4 vdd vss cap_cmim w=60u l=60u
xrdamp1 vdd damp1 vss rppd w=12u l=0.6u b=0
xcdamp1 damp1 vss cap_cmim w=60u l=60u
xrdamp2 vdd damp2 vss rppd w=12u l=0.6u b=0
xcdamp2 damp2 vss cap_cmim w=60u l=60u
xrdamp3 vdd damp3 vss rppd w=12u l=0.6u b=0
xcdamp3 damp3 vss cap_cmim w=60u l=60u
.ends carrier_lna
