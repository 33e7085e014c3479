.subckt comparator inp inn clk out vdd vss

* STRONGARM LATCH
* Evaluates while clk is high. There is half a clock period to decide, so the
* input pair and the latch are long and wide for offset, not speed: about
* 1.1 mV sigma, of which the input pair (WL = 64 um2 each) gives 0.8 mV and
* the NMOS latch pair most of the rest.
xtail tail clk vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xinp dp inp tail vss sg13_lv_nmos w=64u l=1u ng=32
xinn dn inn tail vss sg13_lv_nmos w=64u l=1u ng=32
xlnp om op dp vss sg13_lv_nmos w=16u l=0.5u ng=8
xlnn op om dn vss sg13_lv_nmos w=16u l=0.5u ng=8
xlpp om op vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xlpn op om vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4

* INPUT CAPACITORS
* The tail kicks both inputs by about 20 mV at the start of each evaluation.
* Through source impedances that differ by 10 % that became a 2 mV offset;
* matched 3 pF here hold the kick common to both inputs.
xcinp inp vss cap_cmim w=44u l=44u
xcinn inn vss cap_cmim w=44u l=44u

* PRECHARGE
* The inner nodes are precharged too, so no charge left from the last
* decision sits under the latch.
xpom om clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpop op clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpdp dp clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpdn dn clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* BUFFERS
* om and op see only these two equal inverters. Driving the SR latch directly
* put a gate load on each that depended on the latch's state, which gave the
* comparator a memory of its last decision of more than 1 mV.
xbpm sm om vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xbnm sm om vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xbpp rp op vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xbnp rp op vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* SR LATCH
* NOR latch, set when om falls (inp above inn); both inputs low in precharge hold it
xsp1 sn1 sm vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xsp2 qb q sn1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xsn1 qb sm vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsn2 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrp1 rn1 rp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xrp2 q qb rn1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xrn1 q rp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrn2 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* OUTPUT INVERTER
xop out qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xon out qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* WIRE LOADS, ESTIMATED UNTIL DRAWN
cwop op vss 3f
cwom om vss 3f
cwdp dp vss 2f
cwdn dn vss 2f
cwq q vss 2f
cwsm sm vss 1f
cwrp rp vss 1f
cwqb qb vss 2f
cwout out vss 3f
.ends comparator
