.subckt current_dac iref b0 b1 b2 b3 b4 b5 cal_en icore icas icash icasl irepa irepb vdd vss

* REFERENCE AND UNIT SINKS
* A unit sink is 1 um x 6 um. The long channel keeps it in strong inversion at 2.5 uA, for
* about 1.6 mV threshold sigma, and gives the 64-code steps a wide margin on monotonicity.
xmref iref iref vss vss sg13_lv_nmos w=4u l=6u ng=4  $ four units, Iu = IREF/4
xmbase nbase iref vss vss sg13_lv_nmos w=16u l=6u ng=16  $ base, 16 Iu
xmbit0 nbit0 iref vss vss sg13_lv_nmos w=1u l=6u ng=1
xmbit1 nbit1 iref vss vss sg13_lv_nmos w=2u l=6u ng=2
xmbit2 nbit2 iref vss vss sg13_lv_nmos w=4u l=6u ng=4
xmbit3 nbit3 iref vss vss sg13_lv_nmos w=8u l=6u ng=8
xmbit4 nbit4 iref vss vss sg13_lv_nmos w=16u l=6u ng=16
xmbit5 nbit5 iref vss vss sg13_lv_nmos w=32u l=6u ng=32

* STEERING
* A bit's current goes to ndac or is dumped to vdd, so its sink never turns off. The base has
* an always-on switch so that its drain sits where the bits' drains sit.
xsbase ndac vdd nbase vss sg13_lv_nmos w=4u l=0.13u ng=1
xson0 ndac b0 nbit0 vss sg13_lv_nmos w=1u l=0.13u ng=1
xsdump0 vdd b0n nbit0 vss sg13_lv_nmos w=1u l=0.13u ng=1
xson1 ndac b1 nbit1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xsdump1 vdd b1n nbit1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xson2 ndac b2 nbit2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xsdump2 vdd b2n nbit2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xson3 ndac b3 nbit3 vss sg13_lv_nmos w=2u l=0.13u ng=1
xsdump3 vdd b3n nbit3 vss sg13_lv_nmos w=2u l=0.13u ng=1
xson4 ndac b4 nbit4 vss sg13_lv_nmos w=4u l=0.13u ng=1
xsdump4 vdd b4n nbit4 vss sg13_lv_nmos w=4u l=0.13u ng=1
xson5 ndac b5 nbit5 vss sg13_lv_nmos w=8u l=0.13u ng=1
xsdump5 vdd b5n nbit5 vss sg13_lv_nmos w=8u l=0.13u ng=1

* COMPLEMENTS
xinvp0 b0n b0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinvn0 b0n b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvp1 b1n b1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinvn1 b1n b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvp2 b2n b2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinvn2 b2n b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvp3 b3n b3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinvn3 b3n b3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvp4 b4n b4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinvn4 b4n b4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvp5 b5n b5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinvn5 b5n b5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvpc cal_enn cal_en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xinvnc cal_enn cal_en vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* PMOS MIRROR
* Every copy is made of 28 um units (14 fingers of 2 um at L = 0.2 um), one instance each, so the
* 2 nm length error drawn per instance averages over 30 units in each replica copy. At code 63 and
* slow_hot a unit carries 90 uA at about 0.13 V overdrive. Units of L = 0.3 um settled too slowly
* at slow_cold (about 60 ns to a quarter step).
xmdiode1 ndac ndac vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmdiode2 ndac ndac vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14

* core copy, 5 I_dac
xmcore1 icore ndac vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmcore2 icore ndac vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmcore3 icore ndac vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmcore4 icore ndac vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmcore5 icore ndac vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmcore6 icore ndac vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmcore7 icore ndac vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmcore8 icore ndac vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmcore9 icore ndac vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmcore10 icore ndac vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14

* cascode bias copy, I_dac/2
xmcas icas ndac vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
* switched cascode bias copies, I_dac/2 each; always on, so a mode change leaves ndac alone
xmcash icash ndac vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmcasl icasl ndac vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14

* replica copies, 15 I_dac each
xmrepa1 irepa nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepa2 irepa nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepa3 irepa nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepa4 irepa nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepa5 irepa nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepa6 irepa nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepa7 irepa nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepa8 irepa nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepa9 irepa nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepa10 irepa nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepa11 irepa nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepa12 irepa nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepa13 irepa nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepa14 irepa nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepa15 irepa nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepa16 irepa nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepa17 irepa nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepa18 irepa nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepa19 irepa nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepa20 irepa nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepa21 irepa nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepa22 irepa nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepa23 irepa nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepa24 irepa nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepa25 irepa nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepa26 irepa nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepa27 irepa nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepa28 irepa nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepa29 irepa nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepa30 irepa nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14

xmrepb1 irepb nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepb2 irepb nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepb3 irepb nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepb4 irepb nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepb5 irepb nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepb6 irepb nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepb7 irepb nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepb8 irepb nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepb9 irepb nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepb10 irepb nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepb11 irepb nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepb12 irepb nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepb13 irepb nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepb14 irepb nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepb15 irepb nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepb16 irepb nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepb17 irepb nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepb18 irepb nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepb19 irepb nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepb20 irepb nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepb21 irepb nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepb22 irepb nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepb23 irepb nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepb24 irepb nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepb25 irepb nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepb26 irepb nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepb27 irepb nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepb28 irepb nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepb29 irepb nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14
xmrepb30 irepb nrep vdd vdd sg13_lv_pmos w=28u l=0.2u ng=14

* REPLICA GATE SWITCH
* The replica copies have their own gate line, cut from ndac and pulled to vdd while cal_en is low.
* The transmission gate passes a mid-rail level, where at slow_cold both of its devices are barely
* on, so it is made wide enough to keep the gate line's settling near that of ndac.
xtgn ndac cal_en nrep vss sg13_lv_nmos w=160u l=0.13u ng=80
xtgp ndac cal_enn nrep vdd sg13_lv_pmos w=160u l=0.13u ng=80
xoff nrep cal_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* WIRE LOADS, ESTIMATED UNTIL DRAWN
cwdac ndac vss 30f
cwrep nrep vss 30f
cwref iref vss 5f
.ends current_dac
