.subckt lna_core g s d vcas icore vss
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
* cascode: twice M1, one eight-finger RF cell above each M1 cell
xm2_1 d vcas x vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
xm2_2 d vcas x vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
xm2_3 d vcas x vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
xm2_4 d vcas x vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
xm2_5 d vcas x vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
xm2_6 d vcas x vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
xm2_7 d vcas x vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
xm2_8 d vcas x vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
xm2_9 d vcas x vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
xm2_10 d vcas x vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
xm2_11 d vcas x vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
xm2_12 d vcas x vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1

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

.ends lna_core
