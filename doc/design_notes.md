# Design notes

These notes keep what the first transistor-level build of carrier-lna measured, and every design
failure met on the way with its cause and fix. All figures here come from the schematic (no block
is drawn yet). Each names the `signoff sim` run that made it.

## Calibration over corners, without mismatch

Run: `signoff sim signoff/carrier_lna.toml cal rf --corner typical,slow_hot,fast_cold,slow_cold --samples 0`.
The typical-corner constant of the cal bench is gm·RS = 1.8193, taken from the typical run.

| corner | code | gm (mS) | gm·RS | deviation from typical | power (mW) |
|---|---|---|---|---|---|
| typical | 19 | 23.86 | 1.819 | 0.0 % | 4.14 |
| slow_hot | 24 | 22.32 | 1.880 | +3.4 % | 3.85 |
| fast_cold | 19 | 27.79 | 1.906 | +4.7 % | 5.08 |
| slow_cold | 16 | 21.66 | 1.797 | -1.2 % | 2.96 |

The systematic drift of gm·RS over the four corners is therefore -1.2 % to +4.7 %, a spread of
5.9 %. The plan left about 5 % for it beside the random part, so fast_cold is already slightly
over that share. The codes span only 16 to 24, far inside the 11 to 38 that the plan expected,
because the kit's corners move the constant-gm current less than the square-law estimate did.

The typical balance has not yet been placed in the middle of a DAC step. Code 19 is found at
typical; where the balance lies inside that step was not measured.

## Calibration with mismatch

Run: `signoff sim signoff/carrier_lna.toml cal --corner typical,slow_hot,fast_cold,slow_cold`
(eight samples a corner, the sign-off's fixed seed).

| corner | codes | gm·RS deviation, range | sigma |
|---|---|---|---|
| typical | 17 to 24 | -3.8 to +9.2 % | 5.6 % |
| slow_hot | 19 to 24 | -5.1 to +4.6 % | 3.8 % |
| fast_cold | 16 to 24 | +0.1 to +13.9 % | 5.4 % |
| slow_cold | 15 to 19 | -5.6 to +5.3 % | 4.1 % |

All 32 samples hold the specification's 15 %, but the worst sample at fast_cold is at +13.9 %,
1.1 % inside the limit. The random sigma is 4 to 5.6 %, well above the 3.2 % of the plan's
budget. Which contributor dominates has not been measured yet. This margin is the first thing to
work on when the corners and mismatch are closed.

## Other figures at the four corners

From the same run without mismatch, after calibration:

| figure | typical | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|
| S21 minimum in band (dB) | 13.25 | 13.52 | 13.41 | 13.13 |
| S21 at 5 GHz (dB) | 13.66 | 13.86 | 13.84 | 13.47 |
| S11 maximum in band (dB) | -9.96 | -9.67 | -9.38 | -9.91 |
| S22 maximum in band (dB) | -6.66 | -8.54 | -5.22 | -8.00 |
| NF maximum in band (dB) | 1.21 | 1.45 | 0.90 | 1.01 |
| K minimum, 0.5 to 20 GHz | 3.91 | 3.99 | 3.96 | 4.97 |
| mu minimum, 0.5 to 20 GHz | 1.0011 | 1.0014 | 1.0009 | 1.0014 |

mu stays above 1 but only just. Its minimum is at 0.5 GHz, where both ports reflect almost
everything: the output sees a nearly lossless C1, C2 and Ld network and the input a nearly
lossless Lg and Cdc. The margin is that of a passive network, not of a gain path close to
oscillation (K is near 4), but a little low-frequency loss at either port would make it plain.

The noise figure is well under the 2.7 dB of the plan's budget. M1's fT at 3 mA in the kit's
models is near 41 GHz rather than the 23 GHz assumed, which lowers its channel-noise share.
A check deck showed that the kit's rppd gives its thermal noise in .noise (a 10 kOhm rppd gave
the expected 13 nV per root hertz), so RB and Rdq are counted.

The 5 GHz tone gains 13.62 dB in the tone bench at typical, against 13.66 dB of S21 at 5 GHz
from the rf bench.

## Time of one cal run

One cal run (search, hold, .op, .ac) takes about 26 s of CPU at typical. The run with mismatch
above (36 runs) took 15.5 CPU minutes and 2.2 minutes on eight cores.

## Bias mirror

At typical with code 19 held, M1 carries 2.771 mA and MB 460 uA, a ratio of 6.02 against the
drawn 6. MB's current is 5 % above five times the DAC current, because the PMOS core copy sits
at a lower source-drain voltage than the DAC's diode. Both errors are systematic and enter the
typical constant.

## Failures and their fixes

- **The search logic restarted in every analysis after the search.** d_cosim starts its
  co-simulator again at each new analysis, and Icarus can't run twice in one process, so the
  .op and .ac after the search printed "mismatched XSPICE/co-simulator input counts", which
  voids the run. The hold already set every output bridge to its calibrated level, so the
  logic instance is now left out of the netlist by `.if (hold == 0)`, which ngspice evaluates
  again at the reset that follows `alterparam hold=1`.
- **The rf post found no column v(p2).** The measurement code reads the two ports as p1 and p2,
  while the bench named port 2 after the pin, rfout. Port 2 is now the bench node p2.
- **The rf post could not import scikit-rf.** The post runs under the python3 on PATH, which
  had no scikit-rf. `.ci/run` installs requirements.txt into that interpreter.
- **The DAC's PMOS copies settled too slowly at slow_cold.** Units of L = 0.3 um took about 60 ns
  to settle to a quarter step, longer than the 50 ns that the comparator waits. They are now
  L = 0.2 um.
- **The comparator remembered its last decision.** In the loop at typical the search kept bit 0
  at code 19, where V(va) - V(vb) was -0.43 mV. The comparator_ramp bench (a slow ramp up and
  down through the threshold, at typical) showed thresholds of +3.5 and -3.5 mV, a hysteresis of
  7.0 mV. om and op drove the NAND SR latch directly, and the gate load that each presented
  depended on the latch's state, so the side that had lost last time fell more slowly. om and op
  now drive two equal inverters, which set a NOR latch, and the same bench gives thresholds of
  +0.05 and -0.05 mV, its own resolution. The random spread of gm·RS at typical fell from 5.6 %
  to 2.9 % sigma over the same eight samples.
- **Kickback turned impedance differences into offset.** The tail's falling edge kicks both
  inputs by about 20 mV through the large input pair. With 90 and 100 ohm behind the two inputs
  the comparator_ramp bench (10 mV span, 0.5 mV resolution) gave an offset of -1.5 mV. Matched
  3 pF cmim capacitors on the comparator's inputs hold the kick common to both, and the same
  bench then gives no offset within its resolution.
- **mu sat within 0.1 % of 1 below the band.** At 0.5 GHz the tap network, Ld and the pads are
  almost lossless, so |S22| is close to 1 and mu close to 1/|S22|. A 2 kohm rppd from rfout to
  ground gives the port some loss there and the pin a DC level, for 0.1 dB of S21.
