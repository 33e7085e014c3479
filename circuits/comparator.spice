.subckt comparator inp inn clk out vdd vss

* STRONGARM LATCH
* Evaluates while clk is high. The input pair is long and wide for an offset
* sigma near 1.2 mV (WL = 20 um2 each); there is half a clock period to decide,
* so its speed costs nothing.
xtail tail clk vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xinp dp inp tail vss sg13_lv_nmos w=20u l=1u ng=10
xinn dn inn tail vss sg13_lv_nmos w=20u l=1u ng=10
xlnp om op dp vss sg13_lv_nmos w=4u l=0.2u ng=2
xlnn op om dn vss sg13_lv_nmos w=4u l=0.2u ng=2
xlpp om op vdd vdd sg13_lv_pmos w=4u l=0.2u ng=2
xlpn op om vdd vdd sg13_lv_pmos w=4u l=0.2u ng=2

* PRECHARGE
* The inner nodes are precharged too, so no charge left from the last
* decision sits under the latch.
xpom om clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpop op clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpdp dp clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpdn dn clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* SR LATCH
* om falls when inp is above inn and sets q; both sides high in precharge hold it.
xsp1 q om vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xsp2 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xsn1 q om sn1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xsn2 sn1 qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xrp1 qb op vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xrp2 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xrn1 qb op rn1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xrn2 rn1 q vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* OUTPUT INVERTER
xop out qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xon out qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* WIRE LOADS, ESTIMATED UNTIL DRAWN
cwop op vss 3f
cwom om vss 3f
cwdp dp vss 2f
cwdn dn vss 2f
cwq q vss 2f
cwqb qb vss 2f
cwout out vss 3f
.ends comparator
