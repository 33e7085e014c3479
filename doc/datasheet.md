# carrier-lna: 4.8 to 5.2 GHz low-noise amplifier, IHP SG13G2

carrier-lna is the receive front end of a wireless microcontroller. It is an inductively
degenerated cascode (M1, M2 on the kit's RF transistor) with a tapped-capacitor output match to
50 ohm. At power-up its bias is calibrated to a constant-gm point: a replica pair with an rppd
resistor RS, a StrongARM comparator and a 6-bit successive-approximation search set the core
current so that the core's gm times RS is the same at every corner. The input match, gain and
noise figure then hold over process, supply and temperature without trimming.

Every figure below is simulated. The table and most curves come from the sign-off run named under
the table, and the curves against temperature and DAC code come from runs of their own, which
their captions name. Each says whether it was taken on the extracted core, the behavioural model,
the RTL or the routed logic. Nothing here is measured silicon.

## Pins

| pin | direction | description |
|---|---|---|
| rfin | in | RF input, 50 ohm through the off-chip Lg; DC-blocked on chip by Cdc; no ESD protection device |
| rfout | out | RF output, 50 ohm, the tap of the drain tank; held at ground by about 590 ohm |
| iref | in | bias reference, 10 uA sunk into the pin |
| clk | in | calibration clock, 10 MHz CMOS; needed only until done rises |
| rst_n | in | active-low reset; its release starts a calibration |
| done | out | high once the code is found and held |
| code0 to code5 | out | the held DAC code, for test |
| vdd, vss | supply | 1.2 V nominal |

carrier_lna contains no ESD protection device in this version, and no ESD rating is given for any
pin. rfin is a bare pad behind the off-chip Lg, DC-blocked on chip by Cdc with M1's gate directly
behind it, so the pin must be protected on the board or handled as an unprotected input.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.08 | 1.2 | 1.32 | V |
| junction temperature | -40 | 27 | 85 | C |
| reference current into iref | | 10 | | uA |
| calibration clock | | 10 | | MHz |
| band | 4.8 | | 5.2 | GHz |
| source and load impedance | | 50 | | ohm |
| off-chip gate coil Lg (Q at 5 GHz at least 30) | | 4.8 | | nH |

The benches put 50 fF on each pad, because the kit's bondpad model is empty, and feed vdd through
a bond wire and package of 1 nH and 0.2 ohm onto the on-chip decoupling (22 pF, and three more cells
of 5.4 pF, each behind 19 ohm, that damp the wire's ring near 1 GHz). The corners are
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
| iref, clk, rst_n to vss | 0 to 1.6 V |
| done, code0 to code5 to vss | 0 to vdd |
| rfout | at most 1.2 mA DC into the pin, about 0.65 V across Rout |
| rfin | M1's gate, behind Cdc, within 1.6 V of vss |
| junction temperature | at most 125 C |

Every device sees the supply across its gate oxide or its channel, so vdd takes the lower of the
two MOS limits. The kit gives no limit for a forward-biased junction, so no pin may go below vss,
and the outputs, which are buffer drains, may not go above vdd. Rout is rppd 1 um wide (540 ohm
at its lowest sheet resistance), which sets the DC rating of rfout. Cdc blocks a DC level on
rfin up to its breakdown, but the signal and any step on the pin reach M1's gate through it, and
no input power rating is given in this version.

## Start-up

The search runs once after rst_n is released. Two clock cycles go to the reset synchroniser and
six to the decisions, so done rises exactly eight cycles (0.8 us at 10 MHz) after the release,
and cal_en falls with it. The comparator's clock is gated off once done is high, so the held
code and the bias stay quiet during reception. Asserting and releasing rst_n again starts a new
search.

## Electrical characteristics

<!-- figures: begin (generated by doc/datasheet.py) -->

| parameter | limit | unit | typical | slow_hot | fast_cold | slow_cold | status | figure from |
|---|---|---|---|---|---|---|---|---|
| S21, lowest from 4.8 to 5.2 GHz | at least 11 | dB | 13.43 | 12.67 | 13.96 | 13.10 | met | extracted core |
| noise figure, highest from 4.8 to 5.2 GHz | at most 4 | dB | 1.422 | 1.732 | 1.112 | 1.159 | met | extracted core |
| S11, highest from 4.8 to 5.2 GHz | at most -8 | dB | -11.59 | -11.85 | -10.89 | -11.63 | met | extracted core |
| Rollett K, lowest from 0.5 to 20 GHz | at least 1 |  | 3.461 | 3.550 | 3.490 | 3.694 | met | extracted core |
| mu (Edwards-Sinsky), lowest from 0.5 to 20 GHz | at least 1 |  | 1.045 | 1.041 | 1.050 | 1.039 | met | extracted core |
| gm·RS against typical, mismatch included, worst of 8 samples | at least -15, at most 15 | % | -4.518 | -5.532 | 4.493 | 5.752 | met | extracted core |
| gm·RS against typical, typical corner without mismatch | at least -1, at most 1 | % | 0.002757 |  |  |  | met | extracted core |
| input P1dB at 5 GHz | at least -22 | dBm | -13.53 | -13.56 | -13.58 | -13.78 | met | model, parameters from the extracted core |
| supply power after calibration | at most 10 | mW | 5.158 |  |  |  | met | extracted core |
| model S21 at 5 GHz minus transistor S21 | at least -1, at most 1 | dB | 0.03524 | -0.08594 | 0.1928 | -0.03680 | met | model, parameters from the extracted core |
| noise figure, highest from 4.8 to 5.2 GHz | at most 3 | dB | 1.422 |  |  |  | met, stretch goal | extracted core |
| gain of a 5 GHz tone after calibration, transient | at least 11 | dB | 13.99 |  |  |  | met | extracted core |
| searched code with done asserted | at least 1, at most 62 |  | 29 | 30 | 27 | 26 | met | extracted core |
| clock cycles from reset release to done | at most 8 | cycles | 8 | 8 | 8 | 8 | met | extracted core |
| search logic bench and reset test, failures | at most 0 |  | 0 |  |  |  | met | RTL in Icarus |
| setup slack, worst of slow and fast | at least 0 | ns | 3.454 |  |  |  | met | routed layout (OpenROAD) |
| hold slack, worst of slow and fast | at least 0 | ns | 0.1296 |  |  |  | met | routed layout (OpenROAD) |
| violations after detailed routing | at most 0 |  | 0 |  |  |  | met | routed layout (OpenROAD) |
| S22, highest from 4.8 to 5.2 GHz | at most -10 | dB | -14.71 | -10.99 | -10.67 | -10.85 | met | extracted core |
| N+ in PWell beyond 20 um of a tie, lna_core | at most 0 | um2 | 0 |  |  |  | met | drawn layout (layout/lu_b.py) |
| N+ in PWell beyond 20 um of a tie, replica_pair | at most 0 | um2 | 0 |  |  |  | met | drawn layout (layout/lu_b.py) |
| N+ in PWell beyond 20 um of a tie, comparator | at most 0 | um2 | 0 |  |  |  | met | drawn layout (layout/lu_b.py) |
| model input P1dB at 5 GHz minus the transistors' | at least -1, at most 1 | dB | 0.4311 | 0.7021 | 0.1814 | 0.7829 | met | model, parameters from the extracted core |
| comparator input offset (sigma of 30 samples) | at most 3 | mV | 1.174 |  |  |  | met | extracted layout, signoff/comparator.toml |
| comparator input offset (sigma of 30 samples) | at most 3 | mV |  | 1.295 | 1.054 | 1.068 | met | extracted layout, signoff/comparator.toml |
| lna_core M1 to MB current ratio at the typical code | at least 5.82, at most 6.18 |  | 6.019 | 6.022 | 5.995 | 5.990 | met | extracted layout, signoff/lna_core.toml |
| replica_pair balance code, equal branch currents | at least 1, at most 62 | code | 29.34 | 30.84 | 27.89 | 26.22 | met | extracted layout, signoff/replica_pair.toml |

Figures from the extracted core were simulated with comparator, lna_core and replica_pair from their extracted layout with wiring capacitance (Magic), and with current_dac and the kit's logic cells of the search interface (sg13g2_buf_1, sg13g2_buf_2, sg13g2_buf_4, sg13g2_nor2b_1) from their SPICE netlists. In lna_core every drawn RF cell is restored from Magic's one-finger devices to one instance of its drawn width and finger count (layout/merge_rf.py), with every wiring capacitance kept. The sign-off marks these rows as on the schematic, because those cells have no extracted layout.

A row with mismatch samples shows the sample nearest its limit at each corner.

In band, 4.8 to 5.2 GHz, at each corner after its own search (extracted core):

| S-parameter | unit | typical | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|---|
| S11, highest | dB | -11.59 | -11.85 | -10.89 | -11.63 |
| S21, lowest | dB | 13.43 | 12.67 | 13.96 | 13.10 |
| S21, highest | dB | 14.39 | 13.97 | 14.48 | 14.41 |
| S21 at 5 GHz | dB | 14.12 | 13.50 | 14.43 | 13.94 |
| S12, highest | dB | -31.13 | -31.05 | -31.48 | -31.83 |
| S22, highest | dB | -14.71 | -10.99 | -10.67 | -10.85 |

At 5 GHz, from the model bench at each corner (the model's parameters come from block
simulations of the extracted core at the searched code, and the transistors are the extracted
core in 4 ns tone bursts at that code; IP3 from two tones at 4.95 and 5.05 GHz, -30 dBm each):

| figure | unit | typical | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|---|
| input P1dB, model | dBm | -13.5 | -13.6 | -13.6 | -13.8 |
| input P1dB, transistors | dBm | -14.0 | -14.3 | -13.8 | -14.6 |
| model minus transistors | dB | +0.43 | +0.70 | +0.18 | +0.78 |
| input IP3, model | dBm | -0.4 | -1.3 | 0.0 | -1.9 |

Sign-off run at commit babdde9: carrier_lna PASS, comparator PASS, lna_core PASS, replica_pair PASS.

<!-- figures: end -->

## Curves

S-parameters after calibration at the four corners, 0.5 to 20 GHz (extracted core):

![S-parameters](plots/sparams.png)

The same over the band, with S12 and the limits of the sign-off's rows (extracted core). The
in-band table under Electrical characteristics gives their extremes at each corner.

![S-parameters in band](plots/sparams_band.png)

Noise figure over the band, from .noise after calibration (extracted core):

![Noise figure](plots/noise_figure.png)

Searched code and gm·RS against its typical value at each corner, without mismatch and for each
of eight mismatch samples (extracted core):

![Calibration](plots/calibration.png)

Gain compression at 5 GHz at each corner's searched code, through the behavioural model (lines,
with its input P1dB marked) and through the transistors of the extracted core (crosses), both in
4 ns bursts from the bias, from the sign-off run named under the table:

![Compression](plots/compression.png)

The S-parameters of each corner are in Touchstone files, written by the rf bench's post:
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

## Behavioural model

model/carrier_lna_model.va is a Verilog-A model of the calibrated amplifier between rfin and
rfout, compiled with OpenVAF. It is written as the small-signal circuit of the amplifier:

- the input network: Cdc with its loss and substrate load, the gate resistance Rg, Cgs, the gate's
  capacitance to the substrate, Cgd and Ls with its loss
- the drain current gm·vgs, lagging vgs by the channel delay, and the body effect gmb
- the drain tank (Ld with its loss, Rdq, the drain's capacitance) and the tap C1, C2 into rfout
- thermal noise of every resistance and the channel noise 4kT·gamma·gm
- compression from two laws, both fitted at each corner to DC sweeps of the core at the held
  bias. M1's current against its gate voltage is I = i_spec f^2 / (1 + theta f^2),
  with f = 2 n phi_t ln(1 + exp((v - v_t) / (2 n phi_t))), fitted within 0.45 V of the bias and
  scaled about the bias to the 5 GHz gm. A one-sided clamp at the drain, 1 - exp(-vd / v_k),
  takes the whole current down as the drain nears its knee, and v_k grows with the current as
  (i / i_bias)^k_slope, fitted to drain sweeps at the bias and 0.1 and 0.2 V above it.

The model bench (benches/model.py) searches the code on the transistors at each corner, holds it,
and simulates the blocks at that code: the core as a three-port at 5 GHz with its drain noise,
its drain current against its gate voltage and against its drain voltage, and each passive of the
top level as a two-port at 5 GHz. The model's parameters come from these simulations, and a change
in the netlist (the tap capacitor fault, for example) moves them. The bench then prints the
model's S21 at 5 GHz against the transistors', its input P1dB from 4 ns bursts of a 5 GHz tone
from -40 to 0 dBm, and its input IP3 from two tones at 4.95 and 5.05 GHz, -30 dBm each. Last it
sends the same bursts through the transistors at the held code, at -40 dBm and at 1 dB steps
around their P1dB, and prints their P1dB beside the model's. The fundamental is taken by DFT
over the last ten periods of each burst (measure/tone.py).

The model holds at 5 GHz only, since its elements are fitted at that frequency. Its compression
is static: it leaves out the nonlinear charge of M1 and M2, and the transistors lose their 1 dB
0.2 to 0.8 dB earlier than the model (the table above). A burst of 4 ns is short next to the
gate's bias network (RB with Cdc, about 50 ns), so the gate's mean voltage has not settled when
the fundamental is taken; a tone held for microseconds was not simulated. doc/compression.md
records the whole sweep of `make compression` at the four corners.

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
LVS matched, and are simulated from their extraction in the figures above. Magic extracts each
finger of an RF transistor as a device of its own, so lna_core is simulated from that extraction
with every drawn RF cell made one instance again of its drawn width and finger count
(layout/merge_rf.py), with all of Magic's wiring capacitance kept. current_dac and the kit cells
of the search interface are simulated from their schematics.

| cell | size (um) |
|---|---|
| lna_core (M1, M2, the bias mirror, RB, CB) | 100.4 x 31.2 |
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
