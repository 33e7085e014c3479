# carrier-lna

carrier-lna is a 4.8 to 5.2 GHz low-noise amplifier for IHP SG13G2, the receive front end of a
wireless microcontroller. It is an inductively degenerated cascode with a tapped-capacitor output
match, built from sg13_lv devices for 1.08 to 1.32 V and -40 to 85 C. At power-up a 6-bit
successive-approximation search sets the core current so that a replica pair (widths 1 and 4,
with an rppd resistor RS in the wide side) sits at its constant-gm point. The core gm then tracks
1/RS, which holds the input match and the noise figure over process and temperature.

```
              board  |  package  |  on chip
 50 ohm --- Lg ---+--+- 1 nH ----+- rfin - Cdc -+- g   lna_core   d -+- C1 -+- rfout
                  Lp               ESD diodes   |   M1, M2, M3      |      |  50 ohm load
                  |                to vdd, vss  clamp, RB  MB, MBc  Ld Q12 C2 (on chip)
                 gnd                            |   s     vcas      | Rdq  |
                                              icore |      |        vdd    vss -- downbonds
                                                ^   Ls Q12 cascode bias
  iref 10 uA -> current_dac --------------+
                 ^   | va, vb branches
       code[5:0] |   v
       cal_en    |  replica_pair (1 : 4, RS) -- va, vb --> comparator (StrongARM, SR latch)
                 |                                                   | cmp
                 +----------------- sar_search <---------------------+
                                      ^ clk, rst_n
```

## Results

All figures are after calibration, from run V of doc/design_notes.md: `.ci/run` on a clean clone
at commit a51c52c, which ended SIGNOFF PASS for all four configurations. Every bench holds the
IP in its package: rfin is fed through the board's Lg and shunt Lp, the package pin and a 1 nH
bond wire, vss reaches the board through 0.2 nH of downbonds, vdd through 1 nH, and rfout's
50 ohm load sits on chip. lna_core is simulated from Magic's extraction with each drawn RF cell
restored as one instance (layout/merge_rf.py), replica_pair and the comparator from their
extraction, and current_dac as a schematic. Each corner is run without mismatch, and the
calibration again with eight mismatch samples a corner.

High gain (gain_low low), the specification's rows and the project's own:

| figure | limit | typical | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|---|
| searched code | 1 to 62 | 29 | 30 | 27 | 26 |
| cycles from reset release to done | at most 8 | 8 | 8 | 8 | 8 |
| S21, lowest in band (dB) | at least 11 | 13.77 | 12.70 | 14.62 | 13.51 |
| S11, highest in band (dB) | at most -8 | -12.31 | -10.95 | -12.14 | -12.56 |
| S22, highest in band (dB) | at most -10 (own row) | -14.26 | -10.85 | -10.41 | -10.38 |
| NF, highest in band (dB) | at most 4.0 | 1.57 | 1.97 | 1.21 | 1.29 |
| Rollett K, lowest 0.5 to 20 GHz | above 1 | 3.31 | 3.45 | 3.29 | 3.48 |
| mu, lowest 0.5 to 20 GHz | above 1 | 1.044 | 1.041 | 1.048 | 1.039 |
| gm·RS against typical, 8 mismatch samples | within 15 % | -4.1 to +2.7 % | -6.5 to -1.0 % | -3.4 to +2.8 % | -2.9 to +3.0 % |
| supply power (mW) | at most 10 at typical | 5.33 |  |  |  |
| 5 GHz tone gain, transient (dB) | at least 11 at typical | 14.39 |  |  |  |
| input P1dB at 5 GHz, model (dBm) | at least -22 | -14.1 | -14.0 | -14.3 | -14.6 |
| model P1dB minus the transistors' (dB) | within 1 (own row) | +0.38 | +0.59 | +0.13 | +0.47 |
| model S21 minus transistors' at 5 GHz (dB) | within 1 | -0.05 | -0.08 | -0.02 | -0.07 |

Low gain (gain_low high) at the same held code, and gain_low changed during a -20 dBm tone at
5 GHz, all rows of the project's own:

| figure | limit | typical | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|---|
| S21 step, high minus low gain, in band (dB) | 10 to 14 (own rows) | 12.35 to 12.78 | 12.31 to 12.65 | 12.45 to 12.86 | 12.49 to 12.81 |
| S11, highest in band, low gain (dB) | at most -8 (own row) | -10.42 | -10.64 | -9.94 | -10.01 |
| NF, highest in band, low gain (dB) | at most 7.5 (own row) | 6.11 | 7.05 | 5.15 | 5.28 |
| K, lowest, low gain | above 1 (own row) | 26.1 | 27.0 | 25.3 | 25.9 |
| mu, lowest, low gain | above 1 (own row) | 1.057 | 1.052 | 1.064 | 1.051 |
| input P1dB, low gain, transistors (dBm) | at least -12 (own row) | -10.4 | -11.2 | -10.5 | -11.2 |
| model minus transistors, low gain (dB) | within 1 (own row) | -0.59 | -0.71 | -0.28 | -0.78 |
| output 500 ns after gain_low rises / falls (dB) | within 0.5 (own rows) | -0.000 / +0.000 | +0.013 / -0.002 | +0.000 / +0.006 | -0.001 / -0.010 |
| M1's bias 494 ns after the rise / fall (%) | within 1 (own rows) | +0.08 / -0.06 | -0.07 / -0.07 | +0.08 / -0.05 | -0.18 / -0.04 |

rfin carries the kit's diodevdd_2kv and diodevss_2kv, and M1's gate a clamp to vss of the kit's
ESD diodes, measured alone (rows of the project's own):

| figure | limit | typical | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|---|
| gate clamp, g to vss at 25 mA into g (V) | under 3 (own row) | 2.31 | 2.20 | 2.42 | 2.42 |
| gate clamp, vss to g at 25 mA out of g (V) | under 3 (own row) | 1.10 | 1.05 | 1.17 | 1.17 |
| gate clamp leakage at 0.78 V, 85 C (nA) | under 10 (own row) | 8.4 | 8.4 | 8.4 | 8.4 |

The search logic passes its Icarus bench with no failure, and the kit's OpenROAD flow routes it
with no violation. doc/datasheet.md holds every row with its curves, the package frame and the
layout.

gain_low high selects a second mode for strong signals: nine of M2's twelve cells hand their
current to a steering cascode M3 into vdd, so a quarter of M1's signal current reaches the tank
while x, M1's current, the input match and the held code stay as they were.

The protection's capacitance (about 55 fF at the pad and 50 fF at the gate) leaves the chip's
input with too small a real part for a series coil to match, so the board's match is an
L-section, Lg of 2.75 nH and a shunt Lp of 6 nH at the pin. rfout's load must be on chip: with the
load on the board, K falls to 0.18 at typical (run O1, `make offchip`). No ESD rating is given,
since the zap bench and a supply clamp of the IP's own are not built yet.

signoff/pending lists what is not met: the off-chip output's stability, MBC's 50 mV of headroom
at every crossing (three recorded attempts in doc/attempts/), the rf run of the crossing
tt, 1.08 V that the co-simulator voided, and the two kit-rule items. The crossings of process,
supply, temperature, passives and IREF in the package frame are in doc/crossings.md (run Y).
doc/design_review.rst holds the review of the plan, of the first build, of the drawn core, of
the gain step and of the package plan.

## Blocks

| file | content |
|---|---|
| circuits/lna_core.spice | M1 and its cascode M2 (three fixed and nine switched cells), the steering cascode M3 for low gain, the two switched cascode biases, the bias mirror MB (two RF cells of M1's kind, each with a source resistor) with its cascode copy, RB and CB |
| circuits/current_dac.spice | 6-bit current DAC on a 16-unit base, PMOS copies to the core, the three cascode biases and the two replica branches |
| circuits/replica_pair.spice | MA and MR (1 : 4) with RS |
| circuits/comparator.spice | StrongARM latch with 2 kohm input resistors and 3 pF input capacitors, SR latch, output inverter |
| circuits/sar_interface.spice | cosimulation of the search logic, its bridges and kit-cell drivers |
| circuits/carrier_lna.spice | the level above: rfin's ESD diodes, the gate clamp, Cdc, Ls, Ld, Rdq, C1, C2, Rout, the cascode bias stack, gain_low's inverter, damped decoupling |
| circuits/gate_clamp.spice | M1's gate clamp to vss: two of the kit's ESD diodes in series from g to vss and one from vss to g |
| circuits/coils.spice | lumped coil model: series L and R for Q at 5 GHz, shunt C for self-resonance |
| rtl/sar_search.sv | reset synchroniser and successive-approximation search |
| model/carrier_lna_model.va | Verilog-A model of the calibrated amplifier in either gain mode: input match, M1's gm and the drain's share of it past the cascode, the tank and tap, noise, compression by M1's DC law against its gate and source voltages and a one-sided clamp at the drain's knee |
| flow/ | the search logic through OpenROAD-flow-scripts on ihp-sg13g2, timed at the slow and fast corners with a 5 % derate |
| layout/ | the klayout.db script that draws lna_core, replica_pair and the comparator, its notes, the LU.b measure, and merge_rf.py, which restores lna_core's RF cells in Magic's extraction |
| benches/ | cal, rf (both gain modes), tone and mode (gain_low raised and lowered during a tone) decks, the rf bench's post (figures and a Touchstone file for each mode), comparator_ramp (the comparator alone), comparator_loop (the comparator on the replica pair), lna_mirror, replica_balance, the model bench (model.py, with the transistors' tone bursts), the logic's testbench (sar_bench.sv), the gate clamp's DC bench (clamp.sp), the package frame (frame.spice, ports.spice), the off-chip output's configuration (offchip.toml), the crossings configuration with its table script, and the characterisation configuration (temperature, supply current against code) with its table script |
| doc/ | the datasheet and its generator, the design notes, the review, the crossings table |
| measure/ | S-parameters, Rollett K, mu and noise figure from the simulator's output; tone phasors by DFT over whole periods, compression and intercept points |

## Drawn blocks

| cell | size (um) | sign-off | row of its own |
|---|---|---|---|
| lna_core | 208.3 x 41.8 | signoff/lna_core.toml | M1 to MB current ratio at the typical code, 5.82 to 6.18 |
| replica_pair | 29.2 x 54.8 | signoff/replica_pair.toml | code at which the pair balances on the DAC's own replica copies, 1 to 62 |
| comparator | 123.4 x 51.0 | signoff/comparator.toml | input offset sigma at most 3 mV over 30 samples, at every corner |

Each is DRC clean and LVS matched in CI, and its extraction stands in the amplifier's sign-off;
for lna_core that is the merged netlist that `make merged` writes into build/merged/.
current_dac stays a schematic. layout/README.md has the estimates that a capacitance-only
extraction leaves out.

## Pins

| pin | direction | note |
|---|---|---|
| rfin | in | 50 ohm through the board's Lg (2.75 nH) and shunt Lp (6 nH), low-frequency inductances with Q 30 at 5 GHz, whose self-resonance the datasheet's Operating conditions give; DC-blocked on chip; the kit's ESD diodes at the pad and a clamp to vss at the gate |
| rfout | out | 50 ohm, tap of the drain tank, about 590 ohm to ground; its load must be on chip, referenced to vss |
| iref | in | 10 uA into the pin |
| clk | in | 10 MHz CMOS, needed only while calibrating |
| rst_n | in | active low; its release starts calibration |
| gain_low | in | static CMOS, high selects the low-gain mode; may change during reception |
| done | out | high once the code is held |
| code0 to code5 | out | held code, for test |
| vdd, vss | supply | 1.08 to 1.32 V |

## Running

Every target makes its own Python venv in build/venv from requirements.txt and draws the layout
into build/gds/ first, and lna_core's merged netlist into build/merged/. The calibrated amplifier at typical (search, hold, gm and power,
S-parameters and noise, then a 5 GHz tone), printing its figures, in a few minutes:

    make typical

The tests, as CI runs them (the pytest suite, then `signoff run` on every configuration in
signoff/, side by side, each into build/logs/NAME.log):

    make test

The shortest bench of each block at the crossings, outside CI, which regenerates
doc/crossings.md:

    make crossings

The comparator on the DAC and the replica pair at a held code, as the loop drives it, at the
four corners, outside CI since it holds no row:

    make comparator_loop

The model bench at the four corners, the model's whole power sweep beside the transistors'
bursts, recorded in doc/compression.md:

    make compression

Gain and noise figure at -40, 27 and 85 C at typical process and supply, and the supply current
at every held code, recorded in doc/temperature.md and doc/supply_code.md with their plots:

    make temperature
    make supply_code

The rf bench at typical with rfout's 50 ohm load on the board instead of on chip, for the
datasheet's K and mu of an output taken off chip:

    make offchip

The datasheet's table, plots and Touchstone files, from the runs that `make signoff` (the second
half of `make test`) leaves in build/signoff:

    make datasheet

`.ci/run` installs what the tests need on a fresh machine and then runs `make test`.

## Tools

The project needs ngspice with XSPICE and d_cosim, Icarus Verilog, OpenVAF, OpenROAD with
Yosys and OpenROAD-flow-scripts in FLOW_HOME, the IHP SG13G2 kit under PDK_ROOT, Python 3 with
the packages in requirements.txt (NumPy, SciPy, scikit-rf, matplotlib, pytest), a Python with
KLayout's klayout module named by PYTHON_EXE (for the layout and its pictures), and
`signoff`, the sign-off command installed on the machine. `signoff` judges every row of the
specification. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF
OPEN means that everything that failed is on the list of open items in signoff/pending. Every
package named by the specification was served, so nothing stands in for one.
