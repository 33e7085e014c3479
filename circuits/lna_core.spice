.subckt lna_core g s d vcas icore ish isl gain_low gain_high vdd vss
* SIGNAL PATH
* input device: 48 x 2 um at 0.13 um, gm about 26 mS at 3.3 mA after calibration
* M1 and MB are drawn as instances of four fingers so that the kit's length
* mismatch, drawn once per instance, averages as it does in one finger row
xm1_1 x g s vss sg13_lv_nmos w=8u l=0.13u ng=4 rfmode=1
xm1_2 x g s vss sg13_lv_nmos w=8u l=0.13u ng=4 rfmode=1
xm1_3 x g s vss sg13_lv_nmos w=8u l=0.13u ng=4 rfmode=1
xm1_4 x g s vss sg13_lv_nmos w=8u l=0.13u ng=4 rfmode=1
xm1_5 x g s vss sg13_lv_nmos w=8u l=0.13u ng=4 rfmode=1
xm1_6 x g s vss sg13_lv_nmos w=8u l=0.13u ng=4 rfmode=1
xm1_7 x g s vss sg13_lv_nmos w=8u l=0.13u ng=4 rfmode=1
xm1_8 x g s vss sg13_lv_nmos w=8u l=0.13u ng=4 rfmode=1
xm1_9 x g s vss sg13_lv_nmos w=8u l=0.13u ng=4 rfmode=1
xm1_10 x g s vss sg13_lv_nmos w=8u l=0.13u ng=4 rfmode=1
xm1_11 x g s vss sg13_lv_nmos w=8u l=0.13u ng=4 rfmode=1
xm1_12 x g s vss sg13_lv_nmos w=8u l=0.13u ng=4 rfmode=1
* cascode: twice M1, one eight-finger RF cell above each M1 cell. Three cells always
* cascode into the tank; nine are switched off in low gain, where M3 takes their current
xm2_1 d vcash x vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
xm2_2 d vcas x vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
xm2_3 d vcash x vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
xm2_4 d vcash x vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
xm2_5 d vcash x vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
xm2_6 d vcash x vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
xm2_7 d vcas x vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
xm2_8 d vcash x vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
xm2_9 d vcash x vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
xm2_10 d vcash x vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
xm2_11 d vcas x vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
xm2_12 d vcash x vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
* steering cascode: nine cells of M2's kind, drain on vdd, on in low gain only. With
* the switched M2 cells it makes x see 192 um of cascode in either mode, so x, M1's
* current and the calibration hold, and the tank gets a quarter of the signal current
xm3_1 vdd vcasl x vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
xm3_2 vdd vcasl x vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
xm3_3 vdd vcasl x vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
xm3_4 vdd vcasl x vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
xm3_5 vdd vcasl x vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
xm3_6 vdd vcasl x vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
xm3_7 vdd vcasl x vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
xm3_8 vdd vcasl x vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
xm3_9 vdd vcasl x vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1

* BIAS MIRROR
* MB is M1/6: two cells of M1's kind, one at each end of M1's row, so that both
* share M1's centroid and each cell carries one M1 cell's current. MBC is M2/6 on
* the same vcas, so MB sees M1's drain voltage.
xmb_1 xb1 icore sb1 vss sg13_lv_nmos w=8u l=0.13u ng=4 rfmode=1
xmb_2 xb2 icore sb2 vss sg13_lv_nmos w=8u l=0.13u ng=4 rfmode=1
xmbc_1 icore vcas xb1 vss sg13_lv_nmos w=16u l=0.13u ng=8
xmbc_2 icore vcas xb2 vss sg13_lv_nmos w=16u l=0.13u ng=8
* RSB is 12 times Ls's DC resistance (1.94 ohm), and each MB cell's route matches an
* M1 cell's, so MB's source drops what M1's does and the ratio does not hang on the coil
xrsb_1 sb1 vss vss rppd w=10u l=0.625u b=0
xrsb_2 sb2 vss vss rppd w=10u l=0.625u b=0
* RB 25 kohm: its noise against the 50 + j176 ohm gate source costs about 0.03 of F - 1
xrb icore g vss rppd w=0.5u l=48u b=0
* CB shunts the mirror's noise at icore, near 500 MHz against 1/gm of MB; RB with
* the gate's 2 pF of Cdc adds a pole near 3 MHz
xcb icore vss cap_cmim w=30u l=30u

* SWITCHED CASCODE BIASES
* Each switched gate line has a bias of its own, a copy of the vcas stack of the level
* above fed by its own copy of the DAC's cascode current, so vcas is never switched and
* a mode change draws nothing from it. The switch sits at the feed, behind the filter:
* a pull-down sinks the feed current through one diode, so the line falls to one VGS,
* which leaves the off cascode at about zero VGS. Pulled to vss, the off cells' RF
* model (NQS on) held ngspice's transient steps near 0.1 ps at slow_cold.
* vcash, the switched M2 cells' gates, on in high gain
xdh2 ish ish ishm vss sg13_lv_nmos w=8u l=0.13u ng=4
xdh1 ishm ishm vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xfloorh ish ish offh vss sg13_lv_nmos w=8u l=0.13u ng=4  $ one more diode of the stack's kind
xoffh offh gain_low vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ about 0.5 kohm, 30 mV at the feed's 60 uA
xrh ish vcash vss rppd w=0.5u l=20u b=0  $ with the cmim, a corner near 6 MHz as vcas has
xch vcash vss cap_cmim w=40u l=40u  $ 2.4 pF, 13 ohm at 5 GHz: the gate line's bypass
* vcasl, M3's gates, on in low gain
xdl2 isl isl islm vss sg13_lv_nmos w=8u l=0.13u ng=4
xdl1 islm islm vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xfloorl isl isl offl vss sg13_lv_nmos w=8u l=0.13u ng=4
xoffl offl gain_high vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xrl isl vcasl vss rppd w=0.5u l=20u b=0
xcl vcasl vss cap_cmim w=40u l=40u

.ends lna_core
