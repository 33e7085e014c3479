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

All figures are from the schematic (no block is drawn yet), after calibration. The calibration
rows come from `signoff sim signoff/carrier_lna.toml cal --corner typical,slow_hot,fast_cold,slow_cold`
(each corner without mismatch, then eight mismatch samples a corner), the others from
`signoff sim signoff/carrier_lna.toml rf tone --corner typical,slow_hot,fast_cold,slow_cold`.

| figure | limit | typical | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|---|
| searched code | 1 to 62 | 18 | 19 | 17 | 16 |
| cycles from reset release to done | at most 8 | 8 | 8 | 8 | 8 |
| S21, lowest in band (dB) | at least 11 | 13.32 | 12.63 | 13.83 | 12.82 |
| S11, highest in band (dB) | at most -8 | -11.39 | -10.79 | -11.53 | -11.45 |
| NF, highest in band (dB) | at most 4.0 | 1.25 | 1.55 | 0.93 | 1.03 |
| Rollett K, lowest 0.5 to 20 GHz | above 1 | 3.83 | 4.01 | 3.90 | 4.83 |
| mu, lowest 0.5 to 20 GHz | above 1 | 1.008 | 1.007 | 1.009 | 1.007 |
| gm·RS against typical, no mismatch | | 0.0 % | -2.1 % | +3.1 % | +0.5 % |
| gm·RS against typical, 8 mismatch samples | within 15 % | -2.2 to +4.6 % | -4.6 to +2.2 % | +0.8 to +7.8 % | -3.6 to +4.5 % |
| supply power (mW) | at most 10 at typical | 4.04 | 3.41 | 4.83 | 2.95 |
| 5 GHz tone gain, transient (dB) | at least 11 at typical | 13.68 | 13.12 | 14.01 | 13.40 |

Input P1dB and the model's agreement with the transistors come from the behavioural model,
which is not built yet. The rows and parts still open are listed in signoff/pending.
doc/design_notes.md has the measurements behind this table and doc/design_review.rst the review
of the plan.

## Blocks

| file | content |
|---|---|
| circuits/lna_core.spice | M1 and its cascode M2, the bias mirror MB with its cascode copy, RB and CB |
| circuits/current_dac.spice | 6-bit current DAC on a 16-unit base, PMOS copies to the core and the two replica branches |
| circuits/replica_pair.spice | MA and MR (1 : 4) with RS |
| circuits/comparator.spice | StrongARM latch, SR latch, output inverter |
| circuits/sar_interface.spice | cosimulation of the search logic, its bridges and kit-cell drivers |
| circuits/carrier_lna.spice | the level above: Cdc, Ls, Ld, Rdq, C1, C2, cascode bias, decoupling |
| circuits/coils.spice | lumped coil model: series L and R for Q at 5 GHz, shunt C for self-resonance |
| rtl/sar_search.sv | reset synchroniser and successive-approximation search |
| benches/ | cal, rf and tone decks, the rf bench's post, and comparator_ramp (threshold and hysteresis of the comparator alone) |
| measure/ | S-parameters, Rollett K, mu and noise figure from the simulator's output |

## Pins

| pin | direction | note |
|---|---|---|
| rfin | in | 50 ohm through the off-chip Lg, DC-blocked on chip |
| rfout | out | 50 ohm, tap of the drain tank |
| iref | in | 10 uA into the pin |
| clk | in | 10 MHz CMOS, needed only while calibrating |
| rst_n | in | active low; its release starts calibration |
| done | out | high once the code is held |
| code0 to code5 | out | held code, for test |
| vdd, vss | supply | 1.08 to 1.32 V |

## Running

The benches need the Python packages of requirements.txt in the python3 that PATH finds
(`python3 -m pip install -r requirements.txt`, best in a venv). The calibrated amplifier at
typical (search, hold, gm and power, S-parameters and noise, then a 5 GHz tone), printing its
figures, in about a minute:

    make typical

The tests, as CI runs them (the measurement code's pytest suite, then `signoff run` on every
configuration in signoff/):

    make test

`.ci/run` installs what the tests need on a fresh machine and then runs `make test`.

## Tools

The project needs ngspice with XSPICE and d_cosim, Icarus Verilog, the IHP SG13G2 kit under
PDK_ROOT, Python 3 with the packages in requirements.txt (NumPy, SciPy, scikit-rf, pytest), and
`signoff`, the sign-off command installed on the machine. `signoff` judges every row of the
specification. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF
OPEN means that everything that failed is on the list of open items in signoff/pending. Every
package named by the specification was served, so nothing stands in for one.
