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

All figures are after calibration, from run J of doc/design_notes.md: `make signoff` at commit
8182c98, which ended SIGNOFF PASS for all four configurations. Outside the model bench its
figures are those of run G (`.ci/run` at cd30e28 on a clean clone), to the printed digit. lna_core is
simulated from Magic's extraction with each drawn RF cell restored as one instance
(layout/merge_rf.py), replica_pair and the comparator from their extraction, and current_dac as
a schematic. Each corner is run without mismatch, and the calibration again with eight mismatch
samples a corner. The supply comes in through a bond wire of 1 nH and 0.2 ohm.

High gain (gain_low low), the specification's rows and the project's own:

| figure | limit | typical | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|---|
| searched code | 1 to 62 | 29 | 30 | 27 | 26 |
| cycles from reset release to done | at most 8 | 8 | 8 | 8 | 8 |
| S21, lowest in band (dB) | at least 11 | 13.36 | 12.47 | 14.04 | 12.99 |
| S11, highest in band (dB) | at most -8 | -13.06 | -13.41 | -12.14 | -12.99 |
| S22, highest in band (dB) | at most -10 (own row) | -13.95 | -10.45 | -10.59 | -10.30 |
| NF, highest in band (dB) | at most 4.0 | 1.53 | 1.88 | 1.19 | 1.26 |
| Rollett K, lowest 0.5 to 20 GHz | above 1 | 3.92 | 4.07 | 3.91 | 4.18 |
| mu, lowest 0.5 to 20 GHz | above 1 | 1.044 | 1.041 | 1.048 | 1.038 |
| gm·RS against typical, 8 mismatch samples | within 15 % | -4.1 to +2.8 % | -6.3 to -0.7 % | -3.4 to +2.8 % | -2.7 to +3.1 % |
| supply power (mW) | at most 10 at typical | 5.29 |  |  |  |
| 5 GHz tone gain, transient (dB) | at least 11 at typical | 13.92 |  |  |  |
| S12, highest in band (dB) |  | -32.04 | -31.97 | -32.38 | -32.72 |
| input P1dB at 5 GHz, model (dBm) | at least -22 | -13.7 | -13.6 | -13.7 | -14.0 |
| input P1dB at 5 GHz, transistors in 4 ns bursts (dBm) |  | -14.0 | -14.3 | -13.9 | -14.6 |
| model P1dB minus the transistors' (dB) | within 1 (own row) | +0.37 | +0.62 | +0.12 | +0.56 |
| input IP3 at 5 GHz, model, two tones (dBm) |  | -0.7 | -1.5 | -0.5 | -2.3 |
| model S21 minus transistors' at 5 GHz (dB) | within 1 | -0.05 | -0.12 | +0.03 | -0.07 |

Low gain (gain_low high) at the same held code, and gain_low changed during a -20 dBm tone at
5 GHz, all rows of the project's own:

| figure | limit | typical | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|---|
| S21 step, high minus low gain, in band (dB) | 10 to 14 (own rows) | 12.39 to 12.64 | 12.35 to 12.59 | 12.45 to 12.64 | 12.52 to 12.68 |
| S21, lowest in band, low gain (dB) |  | 0.97 | 0.13 | 1.59 | 0.47 |
| S11, highest in band, low gain (dB) | at most -8 (own row) | -14.33 | -13.65 | -15.02 | -14.66 |
| S22, highest in band, low gain (dB) |  | -13.62 | -10.34 | -11.14 | -9.97 |
| NF, highest in band, low gain (dB) | at most 7.5 (own row) | 6.37 | 7.17 | 5.49 | 5.57 |
| K, lowest, low gain | above 1 (own row) | 27.6 | 26.2 | 29.0 | 25.6 |
| mu, lowest, low gain | above 1 (own row) | 1.057 | 1.052 | 1.063 | 1.051 |
| input P1dB, low gain, transistors (dBm) | at least -12 (own row) | -10.0 | -10.9 | -10.1 | -10.8 |
| input P1dB, low gain, model (dBm) |  | -10.5 | -11.5 | -10.4 | -11.6 |
| model minus transistors, low gain (dB) | within 1 (own row) | -0.55 | -0.62 | -0.37 | -0.84 |
| output 500 ns after gain_low rises / falls (dB) | within 0.5 (own rows) | +0.004 / +0.001 | +0.001 / -0.003 | -0.001 / +0.002 | +0.001 / -0.006 |
| M1's bias 494 ns after the rise / fall (%) | within 1 (own rows) | +0.08 / -0.06 | -0.05 / -0.07 | +0.09 / -0.05 | -0.16 / -0.04 |

The search logic passes its Icarus bench with no failure, and the kit's OpenROAD flow routes it
with no violation, 3.45 ns of setup slack and 0.13 ns of hold slack, the worse of the slow and
fast corners with a 5 % derate. doc/datasheet.md holds every row with its curves and the layout.

gain_low high selects a second mode for strong signals: nine of M2's twelve cells hand their
current to a steering cascode M3 into vdd, so a quarter of M1's signal current reaches the tank
while x, M1's current, the input match and the held code stay as they were. The second table
gives that mode's rows, all of the project's own. The low-gain NF is high by the nature of
current steering, and the low-gain P1dB is set by M1's own compression, 3.4 to 4.1 dB above the
high-gain one.

The comparator's offset sigma, the drawn-block rows and the crossings of process, supply,
temperature, passives and IREF are in doc/design_notes.md and doc/crossings.md; the crossings
(run X) were run before the gain step. Input P1dB comes from the behavioural model, whose
compression follows M1's own DC law against its gate and source voltages and the drain's knee,
all fitted at each corner, and whose drain takes its share of M1's current past the cascode in
either mode. The model bench also drives the transistors in 4 ns tone bursts at the held code.
The model's P1dB is +0.12 to +0.62 dB from theirs in high gain and -0.37 to -0.84 dB in low gain,
within the 1 dB of rows model_p1db_error and model_p1db_error_low; slow_cold's low-gain figure
keeps 0.16 dB of margin. signoff/pending holds only the two kit-rule items.
doc/design_review.rst holds the review of the plan, of the first build, of the drawn core and
of the gain step.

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
| rfin | in | 50 ohm through the board's Lg (2.75 nH) and shunt Lp (6 nH), Q 30; DC-blocked on chip; the kit's ESD diodes at the pad and a clamp to vss at the gate |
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
