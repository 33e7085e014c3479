# carrier-lna: 4.8 to 5.2 GHz low-noise amplifier, IHP SG13G2

carrier-lna is the receive front end of a wireless microcontroller. It is an inductively
degenerated cascode (M1, M2 on the kit's RF transistor) with a tapped-capacitor output match to
50 ohm. At power-up its bias is calibrated to a constant-gm point: a replica pair with an rppd
resistor RS, a StrongARM comparator and a 6-bit successive-approximation search set the core
current so that the core's gm times RS is the same at every corner. The input match, gain and
noise figure then hold over process, supply and temperature without trimming. For strong signals
a second mode, selected by the gain_low pin, lowers the gain at the same bias and input match.

Every figure below is simulated, with the IP in its package (Operating conditions). The table
and most curves come from run V, the sign-off that `.ci/run` made on a clean clone at commit
a51c52c, whose commit is also named under the table. The curves against temperature and DAC
code, and the compression and crossings records, come from runs of their own made before the
package frame, which their captions name. Each says whether it was taken
on the extracted core, the behavioural model, the RTL or the routed logic. Nothing here is
measured silicon.

## Pins

| pin | direction | description |
|---|---|---|
| rfin | in | RF input, 50 ohm through the board's Lg and Lp; DC-blocked on chip by Cdc; primary ESD diodes at the pad, a clamp to vss at M1's gate |
| rfout | out | RF output, 50 ohm, the tap of the drain tank; held at ground by about 590 ohm; its load must be on chip, referenced to vss |
| iref | in | bias reference, 10 uA sunk into the pin |
| clk | in | calibration clock, 10 MHz CMOS; needed only until done rises |
| rst_n | in | active-low reset; its release starts a calibration |
| gain_low | in | gain mode, static CMOS; high selects low gain, and it may change during reception |
| done | out | high once the code is found and held |
| code0 to code5 | out | the held DAC code, for test |
| vdd, vss | supply | 1.2 V nominal |

rfin is a package pin and carries the kit's primary diodes, diodevdd_2kv from rfin to vdd and
diodevss_2kv from vss to rfin. Cdc carries the pad's edge onto M1's gate, so the gate has a
secondary clamp to vss, never to vdd: two diodevdd_2kv in series from g to vss and one
diodevss_2kv from vss to g. No ESD rating is given yet. The protection has not been simulated
against a zap, and no supply clamp of the IP's own is built, so every pin is to be handled as
unrated.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.08 | 1.2 | 1.32 | V |
| junction temperature | -40 | 27 | 85 | C |
| reference current into iref | | 10 | | uA |
| calibration clock | | 10 | | MHz |
| band | 4.8 | | 5.2 | GHz |
| source and load impedance | | 50 | | ohm |
| board series coil Lg, from the source to the rfin pin (Q at 5 GHz at least 30) | | 2.75 | | nH |
| board shunt coil Lp, from the rfin pin to ground (Q at 5 GHz at least 30) | | 6 | | nH |

Lg and Lp are low-frequency inductances, as a part's data gives them, and their Q is taken at
5 GHz. The package frame models each coil as that inductance in series with the loss of its Q,
with a capacitance to ground at each end of 1/(2 (2 pi f)^2 L), f being 25 GHz for Lg and 15 GHz
for Lp: 7.4 fF at each end of Lg, and 9.4 fF at Lp's pin end, so that Lp, grounded at its other
end, self-resonates at 21 GHz and is 6.35 nH at 5 GHz. Coils that resonate lower raise S11. With
f at 10 GHz for both (46 fF at each end of Lg, Lp self-resonant at 14 GHz), a run of the extracted
core in the package frame at ff, 85 C, 1.08 V with best-case passives, at its searched code, puts
S11 above its limit.

Every figure is taken with the IP in its package, as the microcontroller carries it:

| path | model in the benches |
|---|---|
| rfin | the board's Lg and Lp (Q 30), then the package pin and bond wire (1 nH, 0.1 ohm), then the pad (50 fF) |
| vss | the IP's vss reaches the board's ground through the exposed pad's downbonds (0.2 nH, 0.05 ohm), shared with the rest of the chip, and through the substrate and die attach (200 ohm) |
| vdd | bond wire and package (1 nH, 0.2 ohm) onto the on-chip decoupling |
| rfout | on chip: the pad (50 fF) and the 50 ohm load, the mixer's input, referenced to vss |
| iref, clk, rst_n, gain_low, done, code | on chip, referenced to vss |

The kit's bondpad model is empty, so the benches put 50 fF on each pad. The on-chip decoupling
is 22 pF, and three more cells of 5.4 pF, each behind 19 ohm, damp the supply wire's ring near
1 GHz.

The protection costs the match its simple form. The pad's 50 fF and the diodes' 54 to 58 fF
leave the chip's input at about 18 ohm in its real part, which no series coil can bring to
50 ohm, so the board's match is an L-section: Lp at the pin takes out the pad's capacitance and
Lg tunes the rest. A shunt coil on chip would do the same at Q 12, but it costs 0.55 dB of noise
figure at slow_hot (the design notes, runs K1 and K2).

rfout's load must be on chip and referenced to the IP's vss. A 50 ohm load on the board, with
rfout's pin and bond wire and a second 0.2 nH downbond beside the shared one for its return,
gives a Rollett K of 0.18 near 10.9 GHz and mu of 0.82 at typical in high gain (K 1.23 and mu
1.015 in low gain), from run O1 (`make offchip` at commit f5f2926 with the
target added). The IP has one ground net, so an output taken off chip shares the downbonds under
M1's source, and it is not unconditionally stable. This is listed in signoff/pending. The corners are
typical (tt, 1.2 V, 27 C), slow_hot (ss, 1.08 V, 85 C, worst-case passives), fast_cold (ff,
1.32 V, -40 C, best-case passives) and slow_cold (ss, 1.08 V, -40 C, worst-case passives).

## Absolute maximum ratings

Stress beyond these ratings may damage the part. They are the kit's limits for the devices that
carrier_lna is built from, applied to its pins, and operation is specified only under the
operating conditions above.

| kit limit | value | kit document and section |
|---|---|---|
| sg13_lv MOS, gate to source | 1.65 V at 125 C | SG13G2 Process Specification, Rev. 1.2, sections 2.1 NMOS and 2.2 PMOS |
| sg13_lv MOS, between any two of gate, drain, source and bulk | 1.6 V | SG13G2_dev model library (PSP 103.6, revision 200310), model parameters of the low-voltage NMOS and PMOS (VGS_MAX, VGD_MAX, VGB_MAX, VDS_MAX, VDB_MAX, VSB_MAX) |
| rppd DC current | 1.2 mA per um of width, for 11 years at 105 C | SG13G2 Process Specification, Rev. 1.2, section 2.8 Rppd (IMRPPD) |
| MIM capacitor breakdown | at least 15 V | SG13G2 Process Specification, Rev. 1.2, section 2.12 MIM Capacitor (BVMIM) |
| device temperature range | -40 to 125 C | SG13G2 Process Specification, Rev. 1.2, section 1.2 Process Control |

| pin or quantity | rating |
|---|---|
| vdd to vss | at most 1.6 V, never reversed |
| iref, clk, rst_n, gain_low to vss | 0 to 1.6 V |
| done, code0 to code5 to vss | 0 to vdd |
| rfout | at most 1.2 mA DC into the pin, about 0.65 V across Rout |
| rfin | within the primary diodes' forward drops of vss and vdd; M1's gate behind Cdc is clamped to vss |
| junction temperature | at most 125 C |

At DC every device sees at most the supply across its gate oxide or its channel, so vdd takes the
lower of the two MOS limits. With a signal M2's drain swings about vdd while its bulk stays on vss,
and transients of the extracted core in the package frame, with a 5 GHz tone, show M2's peaks
passing the kit's 1.6 V: drain to bulk in either gain mode at strong inputs, in high gain well
below the input P1dB, and drain to source in high gain near the input P1dB. The kit gives no limit
for a forward-biased junction, so no pin may go below vss, and the outputs, which are buffer
drains, may not go above vdd. Rout is rppd 1 um wide (540 ohm at its lowest sheet resistance),
which sets the DC rating of rfout. Cdc blocks a DC level on rfin up to its breakdown, but the
signal and any step on the pin reach M1's gate through it, and no input power rating is given in
this version.

## Start-up

The search runs once after rst_n is released. Two clock cycles go to the reset synchroniser and
six to the decisions, so done rises exactly eight cycles (0.8 us at 10 MHz) after the release,
and cal_en falls with it. The comparator's clock is gated off once done is high, so the held
code and the bias stay quiet during reception. Asserting and releasing rst_n again starts a new
search.

## Gain step

With gain_low low the amplifier has its full gain. With gain_low high, three quarters of M1's
signal current is steered into vdd and only a quarter reaches the tank, so S21 falls by about
12.5 dB while the bias, the input match and the held code stay as they were. The transistors'
input P1dB rises by only 3.4 to 4.1 dB (the large-signal table), because in low gain the drain's
swing no longer limits and M1's own compression at its gate sets the point. Low gain's S22 is not
held by a row, and reads at most -10.45 dB at slow_cold in run V.

M2 is twelve cells, one above each M1 cell. Three of them always cascode into the tank with their
gates on vcas, and the other nine are switched. The steering cascode M3 is nine cells of the same
kind with their drains on vdd. In high gain the nine switched M2 cells are on and M3 is off, and
in low gain the reverse. Node x therefore sees the same 192 um of cascode in either mode, so its
voltage, M1's current and the calibration hold in both.

Each switched gate line (vcash for the nine M2 cells, vcasl for M3) has a bias of its own. It is a
diode stack like that of vcas, fed by its own copy of the DAC's cascode current and filtered by a
20 um rppd and a 40 x 40 um cmim. The line is switched at its feed, behind the filter. A pull-down
sinks the feed current through a floor diode, so the off line falls to one VGS above vss and its
cells sit near zero VGS with x as their source. vcas itself is never switched, and an inverter at
the top level makes the complement of gain_low for vcasl's pull-down.

The noise figure in low gain is high by the nature of current steering. The noise of M2 and M3
reaches the drain whole, while M1's signal is divided by four, so low gain is meant for strong
signals, where noise does not set the limit.

gain_low may change during reception. The mode bench raises and lowers it during a 5 GHz tone,
and 500 ns after either edge the output must be within 0.5 dB of its settled level, M1's bias
current within 1 % of its value before the edge, and the held code unchanged. In run V the output
was within 0.014 dB and M1's bias within 0.18 % at the four corners, with the code held (the
mode-change table under Electrical characteristics).

The behavioural model covers low gain with parameters of its own. Its low-gain input P1dB lies
0.28 to 0.78 dB before the transistors' in run V (row model_p1db_error_low, within 1 dB), and the
low-gain P1dB row (input_p1db_low) is judged on the transistors' own tone bursts.

## Electrical characteristics

Every figure in the table below is run V's own.

<!-- figures: begin (generated by doc/datasheet.py) -->

| parameter | limit | unit | typical | slow_hot | fast_cold | slow_cold | status | figure from |
|---|---|---|---|---|---|---|---|---|
| S21, lowest from 4.8 to 5.2 GHz | at least 11 | dB | 13.77 | 12.70 | 14.62 | 13.51 | met | extracted core |
| noise figure, highest from 4.8 to 5.2 GHz | at most 4 | dB | 1.569 | 1.966 | 1.214 | 1.286 | met | extracted core |
| S11, highest from 4.8 to 5.2 GHz | at most -8 | dB | -12.31 | -10.95 | -12.14 | -12.56 | met | extracted core |
| Rollett K, lowest from 0.5 to 20 GHz | at least 1 |  | 3.309 | 3.445 | 3.285 | 3.484 | met | extracted core |
| mu (Edwards-Sinsky), lowest from 0.5 to 20 GHz | at least 1 |  | 1.044 | 1.041 | 1.048 | 1.039 | met | extracted core |
| gm·RS against typical, mismatch included, worst of 8 samples | at least -15, at most 15 | % | -4.140 | -6.505 | -3.437 | 2.997 | met | extracted core |
| gm·RS against typical, typical corner without mismatch | at least -1, at most 1 | % | 0.002572 |  |  |  | met | extracted core |
| input P1dB at 5 GHz | at least -22 | dBm | -14.12 | -14.02 | -14.28 | -14.57 | met | model, parameters from the extracted core |
| supply power after calibration | at most 10 | mW | 5.327 |  |  |  | met | extracted core |
| model S21 at 5 GHz minus transistor S21 | at least -1, at most 1 | dB | -0.04649 | -0.08162 | -0.01614 | -0.07484 | met | model, parameters from the extracted core |
| noise figure, highest from 4.8 to 5.2 GHz | at most 3 | dB | 1.569 |  |  |  | met, stretch goal | extracted core |
| gain of a 5 GHz tone after calibration, transient | at least 11 | dB | 14.39 |  |  |  | met | extracted core |
| searched code with done asserted | at least 1, at most 62 |  | 29 | 30 | 27 | 26 | met | extracted core |
| clock cycles from reset release to done | at most 8 | cycles | 8 | 8 | 8 | 8 | met | extracted core |
| search logic bench and reset test, failures | at most 0 |  | 0 |  |  |  | met | RTL in Icarus |
| setup slack, worst of slow and fast | at least 0 | ns | 3.454 |  |  |  | met | routed layout (OpenROAD) |
| hold slack, worst of slow and fast | at least 0 | ns | 0.1296 |  |  |  | met | routed layout (OpenROAD) |
| violations after detailed routing | at most 0 |  | 0 |  |  |  | met | routed layout (OpenROAD) |
| model input P1dB at 5 GHz minus the transistors' | at least -1, at most 1 | dB | 0.3802 | 0.5911 | 0.1290 | 0.4675 | met | model, parameters from the extracted core |
| input P1dB at 5 GHz in low gain, transistors | at least -12 | dBm | -10.39 | -11.24 | -10.45 | -11.17 | met | extracted core, tone bursts in the model bench |
| model input P1dB at 5 GHz minus the transistors', low gain | at least -1, at most 1 | dB | -0.5924 | -0.7071 | -0.2823 | -0.7772 | met | model, parameters from the extracted core |
| output 500 ns after gain_low rises, against settled low gain | at least -0.5, at most 0.5 | dB | -0.0004223 | 0.01304 | 0.0002937 | -0.001310 | met | extracted core |
| output 500 ns after gain_low falls, against high gain before the rise | at least -0.5, at most 0.5 | dB | 0.0003733 | -0.002427 | 0.005962 | -0.01017 | met | extracted core |
| M1 bias current 494 ns after gain_low rises | at least -1, at most 1 | % | 0.07733 | -0.06576 | 0.08482 | -0.1790 | met | extracted core |
| M1 bias current 494 ns after gain_low falls | at least -1, at most 1 | % | -0.06072 | -0.06806 | -0.04664 | -0.03998 | met | extracted core |
| held code's change over both mode changes | at least 0, at most 0 |  | 0 | 0 | 0 | 0 | met | extracted core |
| S22, highest from 4.8 to 5.2 GHz | at most -10 | dB | -14.26 | -10.85 | -10.41 | -10.38 | met | extracted core |
| gain step, S21 high minus low gain, smallest from 4.8 to 5.2 GHz | at least 10 | dB | 12.35 | 12.31 | 12.45 | 12.49 | met | extracted core |
| gain step, S21 high minus low gain, largest from 4.8 to 5.2 GHz | at most 14 | dB | 12.78 | 12.65 | 12.86 | 12.81 | met | extracted core |
| S11 in low gain, highest from 4.8 to 5.2 GHz | at most -8 | dB | -10.42 | -10.64 | -9.945 | -10.01 | met | extracted core |
| noise figure in low gain, highest from 4.8 to 5.2 GHz | at most 7.5 | dB | 6.109 | 7.049 | 5.153 | 5.281 | met | extracted core |
| Rollett K in low gain, lowest from 0.5 to 20 GHz | at least 1 |  | 26.12 | 27.02 | 25.34 | 25.90 | met | extracted core |
| mu in low gain, lowest from 0.5 to 20 GHz | at least 1 |  | 1.057 | 1.052 | 1.064 | 1.051 | met | extracted core |
| N+ in PWell beyond 20 um of a tie, lna_core | at most 0 | um2 | 0 |  |  |  | met | drawn layout (layout/lu_b.py) |
| N+ in PWell beyond 20 um of a tie, replica_pair | at most 0 | um2 | 0 |  |  |  | met | drawn layout (layout/lu_b.py) |
| N+ in PWell beyond 20 um of a tie, comparator | at most 0 | um2 | 0 |  |  |  | met | drawn layout (layout/lu_b.py) |
| gate clamp alone, g to vss at 25 mA into g | at most 3 | V | 2.306 | 2.199 | 2.420 | 2.420 | met | schematic, the kit's ESD diodes alone |
| gate clamp alone, vss to g at 25 mA out of g | at most 3 | V | 1.104 | 1.047 | 1.166 | 1.166 | met | schematic, the kit's ESD diodes alone |
| gate clamp alone, leakage at 0.78 V and 85 C | at most 10 | nA | 8.365 | 8.365 | 8.365 | 8.365 | met | schematic, the kit's ESD diodes alone |
| comparator input offset (sigma of 30 samples) | at most 3 | mV | 1.174 |  |  |  | met | extracted layout, signoff/comparator.toml |
| comparator input offset (sigma of 30 samples) | at most 3 | mV |  | 1.295 | 1.054 | 1.068 | met | extracted layout, signoff/comparator.toml |
| lna_core M1 to MB current ratio at the typical code | at least 5.82, at most 6.18 |  | 6.077 | 6.075 | 6.056 | 6.050 | met | extracted layout, signoff/lna_core.toml |
| replica_pair balance code, equal branch currents | at least 1, at most 62 | code | 29.34 | 30.84 | 27.89 | 26.22 | met | extracted layout, signoff/replica_pair.toml |

Figures from the extracted core were simulated with comparator, lna_core and replica_pair from their extracted layout with wiring capacitance (Magic), and with current_dac and the kit's logic cells of the search interface (sg13g2_buf_1, sg13g2_buf_2, sg13g2_buf_4, sg13g2_nor2b_1) from their SPICE netlists. In lna_core every drawn RF cell is restored from Magic's one-finger devices to one instance of its drawn width and finger count (layout/merge_rf.py), with every wiring capacitance kept. The sign-off marks these rows as on the schematic, because those cells have no extracted layout.

A row with mismatch samples shows the sample nearest its limit at each corner.

In band, 4.8 to 5.2 GHz, at each corner after its own search (extracted core):

| S-parameter | unit | typical | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|---|
| S11, highest | dB | -12.31 | -10.95 | -12.14 | -12.56 |
| S21, lowest | dB | 13.77 | 12.70 | 14.62 | 13.51 |
| S21, highest | dB | 14.69 | 14.06 | 15.07 | 14.62 |
| S21 at 5 GHz | dB | 14.50 | 13.62 | 15.06 | 14.33 |
| S12, highest | dB | -31.16 | -31.14 | -31.40 | -31.75 |
| S22, highest | dB | -14.26 | -10.85 | -10.41 | -10.38 |

The same in low gain (gain_low high) at the same held code, with the step from high gain (extracted core):

| S-parameter | unit | typical | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|---|
| S11, highest | dB | -10.42 | -10.64 | -9.94 | -10.01 |
| S21, lowest | dB | 1.43 | 0.40 | 1.93 | 1.02 |
| S21, highest | dB | 2.01 | 1.41 | 2.41 | 1.84 |
| S21 at 5 GHz | dB | 1.97 | 1.19 | 2.40 | 1.69 |
| S12, highest | dB | -36.59 | -36.51 | -36.60 | -36.53 |
| S22, highest | dB | -14.49 | -10.88 | -10.52 | -10.45 |
| S21 step, high minus low gain, smallest | dB | 12.35 | 12.31 | 12.45 | 12.49 |
| S21 step, high minus low gain, largest | dB | 12.78 | 12.65 | 12.86 | 12.81 |

Gain changes during reception, from the mode bench at each corner after its own search (extracted core).
The bench applies a -20 dBm tone at 5 GHz, raises gain_low at 1.1 us and lowers it at 1.7 us.
Each output reading is taken 500 ns after its edge, and M1's bias current 494 ns after it, where
the tone is off:

| figure | unit | typical | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|---|
| output 500 ns after gain_low rises, against settled low gain | dB | -0.000 | +0.013 | +0.000 | -0.001 |
| output 500 ns after gain_low falls, against high gain | dB | +0.000 | -0.002 | +0.006 | -0.010 |
| gain step of the tone, high minus low | dB | 12.61 | 12.56 | 12.69 | 12.67 |
| M1 bias current after the rise | % | +0.077 | -0.066 | +0.085 | -0.179 |
| M1 bias current after the fall | % | -0.061 | -0.068 | -0.047 | -0.040 |
| M1 mean current with the tone, after the rise | % | +1.34 | +1.11 | +1.28 | +1.34 |
| M1 mean current with the tone, after the fall | % | -1.48 | -1.32 | -1.43 | -1.64 |
| M1 bias current in high gain | mA | 3.508 | 3.292 | 3.676 | 2.802 |
| change of the held code |  | 0 | 0 | 0 | 0 |

At 5 GHz, from the model bench at each corner (the model's parameters come from block
simulations of the extracted core at the searched code, and the transistors are the extracted
core in 4 ns tone bursts at that code; IP3 from two tones at 4.95 and 5.05 GHz, -30 dBm each):

| figure | gain | unit | typical | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|---|---|
| input P1dB, model | high | dBm | -14.1 | -14.0 | -14.3 | -14.6 |
| input P1dB, transistors | high | dBm | -14.5 | -14.6 | -14.4 | -15.0 |
| P1dB, model minus transistors | high | dB | +0.38 | +0.59 | +0.13 | +0.47 |
| input IP3, model | high | dBm | -1.2 | -2.1 | -1.0 | -2.8 |
| S21, model minus transistors | high | dB | -0.05 | -0.08 | -0.02 | -0.07 |
| input P1dB, model | low | dBm | -11.0 | -12.0 | -10.7 | -11.9 |
| input P1dB, transistors | low | dBm | -10.4 | -11.2 | -10.5 | -11.2 |
| P1dB, model minus transistors | low | dB | -0.59 | -0.71 | -0.28 | -0.78 |
| input IP3, model | low | dBm | -2.4 | -3.0 | -2.2 | -3.7 |
| S21, model minus transistors | low | dB | +0.61 | +0.48 | +0.75 | +0.49 |

Sign-off run at commit a51c52c: carrier_lna PASS, comparator PASS, lna_core PASS, replica_pair PASS.

<!-- figures: end -->

## Curves

S-parameters after calibration at the four corners, 0.5 to 20 GHz (extracted core, run V):

![S-parameters](plots/sparams.png)

The same over the band, with S12 and the limits of the sign-off's rows (extracted core, run V).
The in-band tables under Electrical characteristics give their extremes at each corner.

![S-parameters in band](plots/sparams_band.png)

The same two in low gain, drawn from the rf bench's carrier_lna_low.s2p at each corner (extracted
core, run V). Of the four S-parameters only S11 has a row in low gain.

![S-parameters in low gain](plots/sparams_low.png)

![S-parameters in band, low gain](plots/sparams_band_low.png)

Noise figure over the band in both modes, from .noise after calibration (extracted core, run V):

![Noise figure](plots/noise_figure.png)

Searched code and gm·RS against its typical value at each corner, without mismatch and for each
of eight mismatch samples (extracted core, run V):

![Calibration](plots/calibration.png)

Gain compression at 5 GHz at each corner's searched code, through the behavioural model (lines,
with its input P1dB marked) and through the transistors of the extracted core (crosses), both in
4 ns bursts from the bias (run V). The first plot is high gain and the second low gain.

![Compression](plots/compression.png)

![Compression in low gain](plots/compression_low.png)

The high-gain S-parameters of each corner are in Touchstone files, written by the rf bench's post:
sparams/carrier_lna_typical.s2p, sparams/carrier_lna_slow_hot.s2p,
sparams/carrier_lna_fast_cold.s2p and sparams/carrier_lna_slow_cold.s2p.

## Temperature and supply current

Gain and noise figure at typical process and 1.2 V, at -40, 27 and 85 C, each after its own
search, from `make temperature` at commit bb4be3a on the extracted core. doc/temperature.md
holds the figures and the sign-off's verdict at these temperatures.

![Gain and noise figure against temperature](plots/temperature.png)

Supply current at every held code at the typical corner with calibration over, from
`make supply_code` at commit bb4be3a on the extracted core. doc/supply_code.md holds the
figures.

![Supply current against the DAC code](plots/supply_code.png)

Both runs predate the gain step of commit a8cccc2. They show the core before M3 and the switched
cascode biases were added, with Ld at 2.82 nH, and so in high gain only.

## Behavioural model

model/carrier_lna_model.va is a Verilog-A model of the calibrated amplifier between rfin and
rfout, compiled with OpenVAF. It is written as the small-signal circuit of the amplifier:

- the input network: Cdc with its loss and substrate load, the gate resistance Rg, Cgs, the gate's
  capacitance to the substrate, Cgd and Ls with its loss
- M1's current gm·vgs, lagging vgs by the channel delay, and the body effect gmb. The current
  leaves the source whole, and the drain takes a share of it (steer, near 1 in high gain and near a
  quarter in low gain) through the pole of the cascode node x, while the rest returns to the AC
  ground. x's voltage follows the current through a pole of its own, the same in both modes
- the drain tank (Ld with its loss, Rdq, the drain's capacitance) and the tap C1, C2 into rfout
- thermal noise of every resistance, the channel noise 4kT·gamma·gm, and in low gain the noise
  that the cascodes add at the drain
- compression from three laws, all fitted at each corner to DC sweeps of the core at the held
  bias. M1's current against its gate voltage is I = i_spec f^2 / (1 + theta f^2),
  with f = 2 n phi_t ln(1 + exp((v - v_t) / (2 n phi_t))), fitted within 0.45 V of the bias and
  scaled about the bias to the 5 GHz gm. At 5 GHz M1's source swings on Ls and x falls as the
  current rises, so M1's current also follows its source voltage: it is taken at v_gs - eta v_s
  and scaled by T(v_x - v_s) / T(v_x), T(v) = 1 - exp(-(v - v_01) / v_k1), with
  v_x = x_b - k_x (sqrt(i) - sqrt(i_bias)), fitted to sweeps of the core's current and x
  against its source from -0.15 to 0.15 V at fixed gate-source voltages. A one-sided clamp at the drain,
  1 - exp(-(vd - v_0) / v_k), takes the whole current down as the drain nears its knee, and v_k
  grows with the current as (i / i_bias)^k_slope, fitted to drain sweeps at the bias and 0.1 and
  0.2 V above it. v_0 is where the drain's current crosses zero, 43 to 57 mV in high gain and
  354 to 398 mV in low gain in run G, where M3 holds x and the drain's current reverses.

The model bench (benches/model.py) searches the code on the transistors at each corner, holds it,
and simulates the blocks at that code: the core as a three-port at 5 GHz with its drain noise,
its drain current against its gate voltage, against its drain voltage and against its source
voltage at fixed gate-source voltages, and each passive of the
top level as a two-port at 5 GHz. The model's parameters come from these simulations, and a change
in the netlist (the tap capacitor fault, for example) moves them. The bench then prints the
model's S21 at 5 GHz against the transistors', its input P1dB from 4 ns bursts of a 5 GHz tone
from -40 to 0 dBm, and its input IP3 from two tones at 4.95 and 5.05 GHz, -30 dBm each. Last it
sends the same bursts through the transistors at the held code, at -40 dBm and at 1 dB steps
around their P1dB, and prints their P1dB beside the model's. The fundamental is taken by DFT
over the last ten periods of each burst (measure/tone.py).

The bench then repeats all of this in low gain at the same code and prints the same figures with
the suffix _low. The passives, the drain's admittance and its knee are taken again from the
core's blocks with gain_low high, and M1's parameters and x's pole are kept from high gain. The low-gain
model then has the drain's share of M1's current and the cascodes' added noise of its own.

The model holds at 5 GHz only, since its elements are fitted at that frequency. Its compression
is static and leaves out the nonlinear charge of M1, M2 and M3. Its input P1dB lies 0.12 to
0.62 dB after the transistors' in high gain and 0.37 to 0.84 dB before theirs in low gain
(the large-signal table). The low-gain compression is soft, so a small error in the curve moves
the 1 dB point far, and the model's low-gain S21 is also 0.5 to 0.8 dB above the transistors'. A burst of 4 ns is short next to the gate's bias network (RB with Cdc,
about 50 ns), so the gate's mean voltage has not settled when the fundamental is taken, and a
tone held for microseconds was not simulated. doc/compression.md records the whole high-gain sweep of `make compression` at the
four corners at commit babdde9, before the gain step.

## Search logic

rtl/sar_search.sv is the search: a two-flop reset synchroniser and a one-hot trial register. Its
testbench (benches/sar_bench.sv, in Icarus) runs the search against a loop model that decides as
the comparator does, at the falling edge of clk while cal_en is high, and settles its output a
seeded 1 to 30 ns later. It runs three targets for every code from 0 to 63 (0.05, 0.5 and
0.95 LSB above the code), a reset in the middle of a search, a stopped clock, and a check of
every output for unknown or floating values from time zero. flow/run.sh takes the logic through
OpenROAD-flow-scripts on ihp-sg13g2 with the slow and fast libraries and a 5 % derate, and times
the routed design at each corner. The logic uses 52 cells after synthesis on a 96 x 95 um die,
whose size is set by the platform's power grid.

## Layout

The three leaves of the core are drawn by layout/core.py with the kit's PCells, are DRC clean and
LVS matched, and are simulated from their extraction in the figures above. In lna_core M3's row
of twelve cells (nine M3 and three dummies) stands above M2's, so every M1 column steers into the
cell right above it, and each switched gate line has its bias and its 40 x 40 um cmim at one end
of its bus (layout/README.md). Magic extracts each finger of an RF transistor as a device of its
own, so lna_core is simulated from that extraction with every drawn RF cell made one instance
again of its drawn width and finger count (layout/merge_rf.py), with all of Magic's wiring
capacitance kept. current_dac and the kit cells
of the search interface are simulated from their schematics.

| cell | size (um) |
|---|---|
| lna_core (M1, M2, the steering cascode M3, the bias mirror, RB, CB, the biases of the two switched gate lines) | 208.3 x 41.8 |
| replica_pair (MA, MR, RS) | 29.2 x 54.8 |
| comparator | 123.4 x 51.0 |

![lna_core](plots/layout_lna_core.png)

![replica_pair](plots/layout_replica_pair.png)

![comparator](plots/layout_comparator.png)

## Regenerating

`make signoff` runs every configuration and records its commit, and `make datasheet` then
remakes the table above, the plots and the Touchstone files from that run. `make compression`
records the model's whole power sweep at the four corners in doc/compression.md. Outside CI,
`make temperature` and `make supply_code` remake doc/temperature.md and doc/supply_code.md with
their plots, each from a run of its own that records its commit.
