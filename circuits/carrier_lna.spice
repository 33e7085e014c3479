.include lna_core.spice
.include current_dac.spice
.include replica_pair.spice
.include comparator.spice
.include sar_interface.spice
.include coils.spice

.subckt carrier_lna rfin rfout iref clk rst_n done code0 code1 code2 code3 code4 code5 vdd vss

* INPUT
* Cdc 2 pF: 16 ohm at 5 GHz, tuned out by the off-chip Lg. The bottom plate
* (second node) is on rfin, where its substrate load adds to the pad's, never on the gate.
xcdc g rfin vss cap_rfcmim w=36u l=36u
* Ls sets Re(Zin) = wT Ls. The drawn core's gate ring adds about 50 fF at the gate, which
* lowers wT, so Ls is 0.7 nH; 3 pH of it is M1's drawn source route, so the coil is 0.697 nH.
xls s vss coil l=0.697n q=12
xcore g s d vcas icore vss lna_core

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
xld vdd d coil l=2.4n q=12
* Rdq (2.4 kohm) and Ld's loss (900 ohm) with the tap give about 250 ohm at the drain,
* a loaded Q near 3.3, so the cap corners move the band edges by under 1 dB
xrdq vdd d vss rppd w=1u l=9u b=0
* C1 : C2 taps the 50 ohm load up to about 400 ohm at the drain and centres the tank at 5 GHz
xc1 d rfout vss cap_rfcmim w=14.5u l=14.5u  $ bottom plate on the 50 ohm side
xc2 rfout vss vss cap_rfcmim w=19.7u l=19.7u
* 2 kohm gives rfout a DC level and the port some loss below the band, where
* the tap alone reflects almost everything and mu sat within 0.1 % of 1
xrout rfout vss vss rppd w=1u l=7.7u b=0

* BIAS CALIBRATION
xdac iref code0 code1 code2 code3 code4 code5 cal_en icore ncas va vb vdd vss current_dac
xrep va vb vss replica_pair
xcmp va vb cmp_clk cmp vdd vss comparator
xsar clk rst_n cmp cmp_clk code0 code1 code2 code3 code4 code5 cal_en done vdd vss sar_interface

* SUPPLY DECOUPLING
xcdec1 vdd vss cap_cmim w=60u l=60u
xcdec2 vdd vss cap_cmim w=60u l=60u
xcdec3 vdd vss cap_cmim w=60u l=60u
xcdec4 vdd vss cap_cmim w=60u l=60u
.ends carrier_lna
