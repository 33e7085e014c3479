.subckt comparator inp inn clk out vdd vss

* STRONGARM LATCH
* Evaluates while clk is high. There is half a clock period to decide, so the
* input pair and the latch are long and wide for offset, not speed: about
* 0.8 to 1.0 mV sigma over the corners, most of it from the input pair
* (WL = 64 um2 each) and the rest from the NMOS latch pair.
xtail tail clk vss vss sg13_lv_nmos w=8u l=0.13u ng=4
* Each input device is two halves in parallel, drawn A B B A.
xinp1 dp inp_gate tail vss sg13_lv_nmos w=32u l=1u ng=16
xinp2 dp inp_gate tail vss sg13_lv_nmos w=32u l=1u ng=16
xinn1 dn inn_gate tail vss sg13_lv_nmos w=32u l=1u ng=16
xinn2 dn inn_gate tail vss sg13_lv_nmos w=32u l=1u ng=16
xlnp om op dp vss sg13_lv_nmos w=16u l=0.5u ng=8
xlnn op om dn vss sg13_lv_nmos w=16u l=0.5u ng=8
xlpp om op vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xlpn op om vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4

* INPUT CAPACITORS
* The tail kicks both inputs by about 20 mV at the start of each evaluation.
* Through source impedances that differ by 10 % that became a 2 mV offset;
* matched 3 pF here hold the kick common to both inputs.
xcinp inp_gate vss cap_cmim w=44u l=44u
xcinn inn_gate vss cap_cmim w=44u l=44u

* INPUT SERIES RESISTORS
* The loop drives inp (va) through about 74 ohm and inn (vb) through 126 ohm at low
* frequency, and the DAC's drain capacitance makes the two alike at the tail's edge. No
* single resistor matched both, and the kick left +2 to +3.5 mV of offset in the loop.
* 2 kohm on each side swamps the difference, while 6 ns with the 3 pF is well inside
* the 50 ns that the inputs have to settle. inp's is 52 ohm longer for RS's share.
xrin inp inp_gate vss rppd w=1u l=7.9u b=0
xrinn inn inn_gate vss rppd w=1u l=7.7u b=0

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

.ends comparator
