# Design notes

These notes keep what the first transistor-level build of carrier-lna measured, and every design
failure met on the way with its cause and fix. All figures here come from the schematic (no block
is drawn yet) and name the `signoff sim` run that made them. The two runs behind the tables are:

- run A: `signoff sim signoff/carrier_lna.toml cal --corner typical,slow_hot,fast_cold,slow_cold`
  (the cal bench at each corner without mismatch, then eight mismatch samples a corner)
- run B: `signoff sim signoff/carrier_lna.toml rf tone comparator_ramp --corner typical,slow_hot,fast_cold,slow_cold`

## Calibration over corners, without mismatch

From run A. The typical-corner constant of the cal bench is gm·RS = 1.7962, taken from the
typical run itself.

| corner | code | gm (mS) | gm·RS | deviation from typical | power (mW) |
|---|---|---|---|---|---|
| typical | 18 | 23.43 | 1.796 | 0.0 % | 4.04 |
| slow_hot | 19 | 20.77 | 1.758 | -2.1 % | 3.41 |
| fast_cold | 17 | 26.87 | 1.852 | +3.1 % | 4.83 |
| slow_cold | 16 | 21.64 | 1.805 | +0.5 % | 2.95 |

The systematic drift of gm·RS over the four corners is -2.1 % to +3.1 %, a spread of 5.2 %,
which is about the 5 % that the plan left for it. The codes span only 16 to 19, well inside the
11 to 38 that the plan expected, because the kit's corners move the constant-gm current less than
the square-law estimate did.

The typical balance sits in the middle of a DAC step. With the comparator and the search taken
out (current DAC and replica pair alone, code forced, cal_en high, an .op sweep at typical in a
deck that is not kept in the project), V(va) - V(vb) changes by about 2 mV per code. Interpolating between sweeps with RS at
l = 5.62 and 5.64 um, l = 5.63 um puts its zero crossing near code 18.5.

## Calibration with mismatch

From run A, eight samples a corner at the sign-off's fixed seeds.

| corner | codes | gm·RS deviation, range | sigma |
|---|---|---|---|
| typical | 17 to 21 | -2.2 to +4.6 % | 2.2 % |
| slow_hot | 17 to 22 | -4.6 to +2.2 % | 2.3 % |
| fast_cold | 16 to 20 | +0.8 to +7.8 % | 2.3 % |
| slow_cold | 14 to 18 | -3.6 to +4.5 % | 2.8 % |

All 32 samples hold the specification's 15 %, the worst at +7.8 % (fast_cold). The random part
was split by block at typical with 32 samples, each time in a copy of the project where every
device outside one block had mm_ok=0 (`signoff sim signoff/carrier_lna.toml cal --corner typical --samples 32`
in each copy). Before M1 and MB were split into four-finger instances the shares were:

| block with mismatch | gm·RS sigma |
|---|---|
| all | 3.7 % |
| comparator only | 1.0 % |
| replica_pair only | 1.7 % |
| lna_core only | 2.0 % (1.5 % after the split) |
| current_dac only | 0.7 % |

The largest share left is the bias mirror (MB against M1) and then the replica pair's MA, whose
threshold mismatch over six instances is about 1.6 mV against I·RS near 100 mV. Both can still be
enlarged, at the cost of mirror current or replica current during calibration.

The comparator's offset is 1.11 mV sigma (-2.5 to +2.5 mV) over 64 mismatch samples at typical,
from `signoff sim signoff/carrier_lna.toml comparator_ramp --corner typical --samples 64 --at span=0.01`
(a 10 mV span at 0.5 mV resolution; the bench's own 2 mV span leaves 5 of the 64 samples'
thresholds outside it). Its split into about 0.8 mV from the input pair and 0.6 mV from the NMOS
latch pair comes from an earlier run whose command was not recorded.

## Other figures at the four corners

From run B, after calibration:

| figure | typical | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|
| S21 minimum in band (dB) | 13.32 | 12.63 | 13.83 | 12.82 |
| S21 at 5 GHz (dB) | 13.70 | 13.20 | 14.06 | 13.40 |
| S11 maximum in band (dB) | -11.39 | -10.79 | -11.53 | -11.45 |
| S22 maximum in band (dB) | -12.36 | -11.59 | -8.69 | -12.17 |
| NF maximum in band (dB) | 1.25 | 1.55 | 0.93 | 1.03 |
| K minimum, 0.5 to 20 GHz | 3.83 | 4.01 | 3.90 | 4.83 |
| mu minimum, 0.5 to 20 GHz | 1.008 | 1.007 | 1.009 | 1.007 |
| 5 GHz tone gain, transient (dB) | 13.68 | 13.12 | 14.01 | 13.40 |

mu stays above 1 by less than 1 %. Its minimum is at 20 GHz, where both ports reflect almost all
that they receive (|S11| and |S22| near 0.99, S21 near -32 dB) through the pads and C2, so the
margin is that of a nearly lossless passive network, not of a gain path close to oscillation.
K is near 4 everywhere.

The noise figure is well under the 2.7 dB of the plan's budget. M1's fT at 3 mA in the kit's
models is near 41 GHz rather than the 23 GHz assumed, which lowers its channel-noise share. A
check deck showed that the kit's rppd gives its thermal noise in .noise (a 10 kOhm rppd gave the
expected 13 nV per root hertz), so RB and Rdq are counted.

## Time of one cal run

One cal run (search, hold, .op, .ac) takes 31 s of CPU at typical, run alone. Run A (36 runs)
took 21 CPU minutes and 3 minutes on eight cores.

## Bias mirror

In the first build, at typical with code 19 held, M1 carried 2.771 mA and MB 460 uA, a
ratio of 6.02 against the drawn 6. The run that printed these two currents is not recorded;
they stand until the mirror-ratio row on the drawn lna_core measures the ratio. MB's current is 5 % above five times the DAC current, because
the PMOS core copy sits at a lower source-drain voltage than the DAC's diode. Both errors are
systematic and enter the typical constant.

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
  had no scikit-rf. `.ci/run` now makes a venv in build/venv, installs requirements.txt there
  and puts the venv first on PATH.
- **The DAC's PMOS copies settled too slowly at slow_cold.** A first cut with units of
  L = 0.3 um took about 60 ns to settle to a quarter step, longer than the 50 ns that the
  comparator waits. The units are now L = 0.2 um.
- **The comparator remembered its last decision.** In the loop at typical the search kept bit 0
  at code 19, where V(va) - V(vb) was -0.43 mV. The comparator_ramp bench (a slow ramp up and
  down through the threshold) showed thresholds of +3.5 and -3.5 mV, a hysteresis of 7.0 mV.
  om and op drove the NAND SR latch directly, and the gate load that each presented depended on
  the latch's state, so the side that had lost last time fell more slowly. om and op now drive
  two equal inverters, which set a NOR latch, and the bench gives thresholds of +0.05 and
  -0.05 mV, its own resolution, at all four corners. The random spread of gm·RS at typical fell
  from 5.6 % to 2.9 % sigma over eight samples. The added devices change the order of the
  random draws, so these are not the same eight samples.
- **Kickback turned impedance differences into offset.** The tail's falling edge kicks both
  inputs by about 20 mV through the large input pair. With 90 and 100 ohm behind the two inputs
  the comparator_ramp bench (10 mV span, 0.5 mV resolution) gave an offset of -1.5 mV. Matched
  3 pF cmim capacitors on the comparator's inputs hold the kick common to both, and the same
  bench then gives no offset within its resolution.
- **The comparator's offset was twice its budget.** With the latch pair at 4 um by 0.2 um and the
  input pair at 20 um by 1 um the offset was 2.0 mV sigma over 64 seeds, against the 1.5 mV of the
  plan's gm budget. The input pair is now 64 um by 1 um and the NMOS latch pair 16 um by 0.5 um,
  for 1.1 mV.
- **mu sat within 0.1 % of 1 below the band.** At 0.5 GHz the tap network, Ld and the pads were
  almost lossless, so |S22| was close to 1 and mu close to 1/|S22|. A 2 kohm rppd from rfout to
  ground gives the port some loss there and the pin a DC level, for 0.1 dB of S21.
- **Splitting M1 moved the input match.** Drawing M1 as twelve instances of four fingers adds
  diffusion at each instance's ends, which lowered the input resonance, and S11 rose to -7.9 dB
  at fast_cold. Ls went from 0.3 to 0.35 nH and the off-chip Lg from 5 to 4.7 nH, and the tank
  was recentred (C1 20 um, C2 22 um, Rdq l = 3 um), which gives S11 at most -10.8 dB and S21 at
  least 12.6 dB over the corners.
