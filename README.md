# carrier-lna

carrier-lna is a 4.8 to 5.2 GHz low-noise amplifier for IHP SG13G2, the receive front end of a
wireless microcontroller. It is an inductively degenerated cascode with a tapped-capacitor output
match, built from sg13_lv devices for 1.08 to 1.32 V and -40 to 85 C. At power-up a 6-bit
successive-approximation search sets the core current so that a replica pair (widths 1 and 4,
with an rppd resistor RS in the wide side) sits at its constant-gm point. The core gm then tracks
1/RS, which holds the input match and the noise figure over process and temperature.

```
                 off chip  |  on chip
 50 ohm port --- Lg Q30 ---+- rfin - Cdc -+- g   lna_core   d -+- C1 -+- rfout
                                          |   M1, M2          |      |
                                          RB  MB, MBc         Ld Q12 C2
                                          |   s     vcas      | Rdq  |
                                        icore |      |        vdd    vss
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

All figures are after calibration, from run N of doc/design_notes.md: `make signoff` at commit
babdde9, every configuration SIGNOFF PASS. lna_core is simulated from Magic's extraction with
each drawn RF cell restored as one instance (layout/merge_rf.py), replica_pair and the
comparator from their extraction, and current_dac as a schematic. Each corner is run without
mismatch, and the calibration again with eight mismatch samples a corner. The supply comes in
through a bond wire of 1 nH and 0.2 ohm.

| figure | limit | typical | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|---|
| searched code | 1 to 62 | 29 | 30 | 27 | 26 |
| cycles from reset release to done | at most 8 | 8 | 8 | 8 | 8 |
| S21, lowest in band (dB) | at least 11 | 13.43 | 12.67 | 13.96 | 13.10 |
| S11, highest in band (dB) | at most -8 | -11.59 | -11.85 | -10.89 | -11.63 |
| S22, highest in band (dB) | at most -10 (own row) | -14.71 | -10.99 | -10.67 | -10.85 |
| NF, highest in band (dB) | at most 4.0 | 1.42 | 1.73 | 1.11 | 1.16 |
| Rollett K, lowest 0.5 to 20 GHz | above 1 | 3.46 | 3.55 | 3.49 | 3.69 |
| mu, lowest 0.5 to 20 GHz | above 1 | 1.045 | 1.041 | 1.050 | 1.039 |
| gm·RS against typical, no mismatch | | 0.0 % | -2.9 % | -0.4 % | +1.3 % |
| gm·RS against typical, 8 mismatch samples | within 15 % | -4.5 to +4.5 % | -5.5 to +0.8 % | -3.9 to +4.5 % | -3.3 to +5.8 % |
| supply power (mW) | at most 10 at typical | 5.16 | 4.36 | 5.94 | 3.72 |
| 5 GHz tone gain, transient (dB) | at least 11 at typical | 13.99 | | | |
| S12, highest in band (dB) | | -31.13 | -31.05 | -31.48 | -31.83 |
| input P1dB at 5 GHz, model (dBm) | at least -22 | -13.5 | -13.6 | -13.6 | -13.8 |
| input P1dB at 5 GHz, transistors in 4 ns bursts (dBm) | | -14.0 | -14.3 | -13.8 | -14.6 |
| model P1dB minus the transistors' (dB) | within 1 (own row) | +0.43 | +0.70 | +0.18 | +0.78 |
| input IP3 at 5 GHz, model, two tones (dBm) | | -0.4 | -1.3 | 0.0 | -1.9 |
| model S21 minus transistors' at 5 GHz (dB) | within 1 | +0.04 | -0.08 | +0.19 | -0.04 |

The search logic passes its Icarus bench with no failure, and the kit's OpenROAD flow routes it
with no violation, 3.45 ns of setup slack and 0.13 ns of hold slack, the worse of the slow and
fast corners with a 5 % derate. doc/datasheet.md holds every row with its curves and the layout.

The comparator's offset sigma, the drawn-block rows and the crossings of process, supply,
temperature, passives and IREF are in doc/design_notes.md and doc/crossings.md; every row and
s22_band hold at every crossing (run X). Input P1dB comes from the behavioural model, whose
compression follows M1's own DC law and the drain's knee, both fitted at each corner. The model
bench also drives the transistors in 4 ns tone bursts at the held code, and the model loses its
1 dB 0.2 to 0.8 dB after them (row model_p1db_error holds it within 1 dB). Only the two kit-rule
items remain in signoff/pending, and doc/design_review.rst holds the review of the plan, of the
first build and of the drawn core.

## Blocks

| file | content |
|---|---|
| circuits/lna_core.spice | M1 and its cascode M2, the bias mirror MB (two RF cells of M1's kind, each with a source resistor) with its cascode copy, RB and CB |
| circuits/current_dac.spice | 6-bit current DAC on a 16-unit base, PMOS copies to the core and the two replica branches |
| circuits/replica_pair.spice | MA and MR (1 : 4) with RS |
| circuits/comparator.spice | StrongARM latch with 2 kohm input resistors and 3 pF input capacitors, SR latch, output inverter |
| circuits/sar_interface.spice | cosimulation of the search logic, its bridges and kit-cell drivers |
| circuits/carrier_lna.spice | the level above: Cdc, Ls, Ld, Rdq, C1, C2, Rout, the cascode bias stack, damped decoupling |
| circuits/coils.spice | lumped coil model: series L and R for Q at 5 GHz, shunt C for self-resonance |
| rtl/sar_search.sv | reset synchroniser and successive-approximation search |
| model/carrier_lna_model.va | Verilog-A model of the calibrated amplifier: input match, gm into the tank and tap, noise, compression by M1's DC law and a one-sided clamp at the drain's knee |
| flow/ | the search logic through OpenROAD-flow-scripts on ihp-sg13g2, timed at the slow and fast corners with a 5 % derate |
| layout/ | the klayout.db script that draws lna_core, replica_pair and the comparator, its notes, the LU.b measure, and merge_rf.py, which restores lna_core's RF cells in Magic's extraction |
| benches/ | cal, rf and tone decks, the rf bench's post (figures and a Touchstone file), comparator_ramp (the comparator alone), comparator_loop (the comparator on the replica pair), lna_mirror, replica_balance, the model bench (model.py, with the transistors' tone bursts), the logic's testbench (sar_bench.sv), the crossings configuration with its table script, and the characterisation configuration (temperature, supply current against code) with its table script |
| doc/ | the datasheet and its generator, the design notes, the review, the crossings table |
| measure/ | S-parameters, Rollett K, mu and noise figure from the simulator's output; tone phasors by DFT over whole periods, compression and intercept points |

## Drawn blocks

| cell | size (um) | sign-off | row of its own |
|---|---|---|---|
| lna_core | 100.4 x 31.2 | signoff/lna_core.toml | M1 to MB current ratio at the typical code, 5.82 to 6.18 |
| replica_pair | 29.2 x 54.8 | signoff/replica_pair.toml | code at which the pair balances on the DAC's own replica copies, 1 to 62 |
| comparator | 123.4 x 51.0 | signoff/comparator.toml | input offset sigma at most 3 mV over 30 samples, at every corner |

Each is DRC clean and LVS matched in CI, and its extraction stands in the amplifier's sign-off;
for lna_core that is the merged netlist that `make merged` writes into build/merged/.
current_dac stays a schematic. layout/README.md has the estimates that a capacitance-only
extraction leaves out.

## Pins

| pin | direction | note |
|---|---|---|
| rfin | in | 50 ohm through the off-chip Lg (4.8 nH, Q 30), DC-blocked on chip |
| rfout | out | 50 ohm, tap of the drain tank, about 590 ohm to ground |
| iref | in | 10 uA into the pin |
| clk | in | 10 MHz CMOS, needed only while calibrating |
| rst_n | in | active low; its release starts calibration |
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
