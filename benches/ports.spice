* THE PACKAGE AND THE PORTS
* The IP as a wireless microcontroller carries it (the plan's Package and ESD): rfin is a
* package pin, every ground of the IP returns through the exposed pad's downbonds, and
* rfout feeds an on-chip mixer. Node 0 is the board's ground, vss the IP's.

* GROUND: the exposed pad's downbonds, shared with the rest of the chip
ldown vss vdown 0.2n
rdown vdown 0 0.05
* the substrate's own path to the exposed pad through the die attach, a few hundred ohms.
* Without it nothing damps the package's ring at tens of GHz, and the search's transient
* stalled at 11 ns at typical once Lp was in (the design notes).
rsub vss 0 200
* as little as ngspice needs at the first steps from an operating point; under 0.001 dB of gain
csub vss 0 10f

* PORT 1: 50 ohm on the board, the board's match (series Lg and a shunt Lp at the pin, both
* Q 30), the package pin and bond wire, the pad. Lp takes out the pad's and the ESD diodes'
* capacitance, which a series Lg alone cannot match (the design notes, run K1).
vs1 e1 0 dc 0 ac 0 sin(0 {emf_tone} {f_tone} {t_tone})
rs1 e1 p1 50 noisy=0
xlg p1 pin 0 coil l=2.75n q=30
xlp pin 0 0 coil l=6n q=30 fsr=15g
lbondin pin bondin 1n
rbondin bondin rfin 0.1
cpad1 rfin vss 50f

.if (output_off_chip == 0)
* PORT 2: on chip, the pad and the mixer's 50 ohm input, both referenced to the IP's vss
cpad2 p2pad vss 50f
rs2 p2pad e2 50 noisy=0
vs2 e2 vss dc 0 ac 0
* p2 reads port 2's voltage against the IP's vss, for every bench and the noise analysis
ep2 p2 0 p2pad vss 1
.else
* PORT 2 OFF CHIP: rfout's pad, pin and bond wire, the 50 ohm load on the board, and a
* downbond of its own beside the shared one for the output's return
cpad2 p2pad vss 50f
lbondout p2pad bondout 1n
rbondout bondout p2pin 0.1
rs2 p2pin e2 50 noisy=0
vs2 e2 0 dc 0 ac 0
ldownout vss vdownout 0.2n
rdownout vdownout 0 0.05
ep2 p2 0 p2pin 0 1
.endif
