.subckt replica_pair va vb vss
* MA: M1/2 (24 fingers of 2 um) at half M1's current, so it sits at M1's current density
* split into six four-finger instances for the common-centroid array
xma1 va va vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xma2 va va vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xma3 va va vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xma4 va va vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xma5 va va vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xma6 va va vss vss sg13_lv_nmos w=8u l=0.13u ng=4

* MR: four times MA, twenty-four four-finger instances
xmr1 vb vb rs vss sg13_lv_nmos w=8u l=0.13u ng=4
xmr2 vb vb rs vss sg13_lv_nmos w=8u l=0.13u ng=4
xmr3 vb vb rs vss sg13_lv_nmos w=8u l=0.13u ng=4
xmr4 vb vb rs vss sg13_lv_nmos w=8u l=0.13u ng=4
xmr5 vb vb rs vss sg13_lv_nmos w=8u l=0.13u ng=4
xmr6 vb vb rs vss sg13_lv_nmos w=8u l=0.13u ng=4
xmr7 vb vb rs vss sg13_lv_nmos w=8u l=0.13u ng=4
xmr8 vb vb rs vss sg13_lv_nmos w=8u l=0.13u ng=4
xmr9 vb vb rs vss sg13_lv_nmos w=8u l=0.13u ng=4
xmr10 vb vb rs vss sg13_lv_nmos w=8u l=0.13u ng=4
xmr11 vb vb rs vss sg13_lv_nmos w=8u l=0.13u ng=4
xmr12 vb vb rs vss sg13_lv_nmos w=8u l=0.13u ng=4
xmr13 vb vb rs vss sg13_lv_nmos w=8u l=0.13u ng=4
xmr14 vb vb rs vss sg13_lv_nmos w=8u l=0.13u ng=4
xmr15 vb vb rs vss sg13_lv_nmos w=8u l=0.13u ng=4
xmr16 vb vb rs vss sg13_lv_nmos w=8u l=0.13u ng=4
xmr17 vb vb rs vss sg13_lv_nmos w=8u l=0.13u ng=4
xmr18 vb vb rs vss sg13_lv_nmos w=8u l=0.13u ng=4
xmr19 vb vb rs vss sg13_lv_nmos w=8u l=0.13u ng=4
xmr20 vb vb rs vss sg13_lv_nmos w=8u l=0.13u ng=4
xmr21 vb vb rs vss sg13_lv_nmos w=8u l=0.13u ng=4
xmr22 vb vb rs vss sg13_lv_nmos w=8u l=0.13u ng=4
xmr23 vb vb rs vss sg13_lv_nmos w=8u l=0.13u ng=4
xmr24 vb vb rs vss sg13_lv_nmos w=8u l=0.13u ng=4

* RS: wide rppd for low mismatch; sets gm(MA) = 1/RS at balance
* l = 4.7 um sets the core near 3.3 mA at typical, for S21 margin on the RF model
xrs rs vss vss rppd w=20u l=4.7u b=0
.ends replica_pair
