.include ../circuits/carrier_lna.spice

.param hold=0 held_code=0
.param tclk=100n trel=225n
.param emf_tone=0 f_tone=5g t_tone=1u
.param iref_scale=1
.param gain_low=0 t_step_up=1 t_step_down=2
.param output_off_chip=0

* SUPPLY AND REFERENCE
* The supply reaches the on-chip decoupling through a bond wire and the package, since
* the tank returns its signal current through vdd. The IP's vss is its own node, which
* reaches the board's ground (0) through the downbonds in ports.spice. IREF's source stands on
* the board's supply: from the chip's vdd, the search's transient stopped at 22 ns at typical.
vdd vboard 0 {vdd}
lbond vboard vbond 1n
rbond vbond vdd 0.2
iref vboard iref {10u*iref_scale}

* CLOCK AND RESET
* The drivers are on chip, but their sources stand on the board's ground: on vss, ngspice's
* first step failed at two crossings (the design notes). The two grounds differ by 0.2 mV.
* 10 MHz through 100 ohm of driver; rst_n released between clock edges. With 1 ns edges
* ngspice rejected steps after the logic had run ahead in two mismatch samples, which
* d_cosim cannot undo (time reversal); 2 ns edges avoid it.
vclk clks 0 pulse(0 {vdd} {tclk/2} 2n 2n {tclk/2-2n} {tclk})
rclk clks clk 100
vrst rsts 0 pwl(0 0 {trel} 0 {trel+1n} {vdd})
rrst rsts rst_n 100

* GAIN STEP
* gain_low sets the mode of the operating point and of every analysis; a transient may
* raise it at t_step_up and lower it at t_step_down, 2 ns edges through 100 ohm
vgain gains 0 pwl(0 {vdd*gain_low} {t_step_up} {vdd*gain_low} {t_step_up+2n} {vdd}
+ {t_step_down} {vdd} {t_step_down+2n} {vdd*gain_low})
rgain gains gain_low 100

* PORTS
.include ports.spice

* TEST OUTPUTS: one standard-cell input each, on chip
cdone done vss 5f
ccode0 code0 vss 5f
ccode1 code1 vss 5f
ccode2 code2 vss 5f
ccode3 code3 vss 5f
ccode4 code4 vss 5f
ccode5 code5 vss 5f

xdut rfin p2pad iref clk rst_n gain_low done code0 code1 code2 code3 code4 code5 vdd vss carrier_lna

* RS AT THIS CORNER
* same geometry as the replica's RS, without mismatch
xrsref nrs 0 0 rppd w=20u l=4.7u b=0 mm_ok=0
vrsref nrs 0 0.1
