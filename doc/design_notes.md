# Design notes

These notes keep what carrier-lna measures and every design failure met on the way, with its
cause and fix. Each figure names the run that made it and says which netlist it comes from.
"Extracted" means that lna_core, replica_pair and the comparator are simulated from Magic's
extraction of their layout (capacitance only), while current_dac and the kit's logic cells stay
schematics; the sign-off prints such rows as "met on the schematic" because some cells have no
layout. The runs are:

- run E: `signoff run signoff/carrier_lna.toml` at commit dee930f, extracted. Each of the four
  corners without mismatch, then eight mismatch samples a corner for the calibration.
- run S: `signoff sim signoff/carrier_lna.toml rf --corner typical,slow_hot,fast_cold,slow_cold`
  at commit a0f9b10, the schematic retuned on the RF model before any block was drawn.
- run C: `signoff run signoff/comparator.toml` and
  `signoff sim signoff/carrier_lna.toml comparator_loop`, extracted.
- run X: `make crossings`, extracted; its table is generated into doc/crossings.md.

## Calibration over corners, without mismatch

From run E. The typical-corner constant of the cal bench is gm·RS = 1.7095, taken from the
typical run itself on the extracted core.

| corner | code | gm (mS) | gm·RS | deviation from typical | power (mW) | vcas (V) |
|---|---|---|---|---|---|---|
| typical | 29 | 26.48 | 1.710 | 0.0 % | 5.00 | 1.049 |
| slow_hot | 30 | 23.36 | 1.664 | -2.7 % | 4.23 | 1.031 |
| fast_cold | 27 | 29.28 | 1.702 | -0.4 % | 5.75 | 1.028 |
| slow_cold | 26 | 24.64 | 1.731 | +1.2 % | 3.61 | 1.070 |

The systematic drift over the four corners is -2.7 % to +1.2 %, a spread of 3.9 %, against
5.2 % in the first build. The core current rose by about 20 % in the retune (RS from l = 5.63
to 4.7 um), which moved the typical code from 18 to 29.

With the comparator's offset near zero in the loop (see below), the search keeps the largest
code at which V(va) is still above V(vb). At typical that difference is +0.55 mV at code 29 and
about -1.0 mV at code 30 (DAC and replica alone, code held, from a scratch deck that is not
kept), so the typical balance sits about a third of the way into its DAC step rather than at
its middle.

## Calibration with mismatch

From run E, eight samples a corner at the sign-off's fixed seeds.

| corner | codes | gm·RS deviation, range |
|---|---|---|
| typical | 27 to 31 | -3.1 to +3.1 % |
| slow_hot | 28 to 33 | -5.1 to +1.1 % |
| fast_cold | 25 to 30 | -2.9 to +3.2 % |
| slow_cold | 23 to 28 | -3.0 to +4.6 % |

All 32 samples hold the specification's 15 %, the worst at -5.1 % (slow_hot). The split of the
random part by block was measured on the first build's schematic and is not repeated here.

## RF figures at the four corners

From run E (extracted) and run S (schematic before drawing), after calibration.

| figure | typical | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|
| S21 minimum in band (dB), extracted | 13.45 | 13.09 | 12.80 | 13.53 |
| S21 at 5 GHz (dB), extracted | 14.09 | 13.73 | 13.81 | 14.15 |
| S11 maximum in band (dB), extracted | -11.74 | -11.79 | -11.81 | -12.31 |
| S22 maximum in band (dB), extracted | -7.36 | -10.35 | -4.66 | -10.78 |
| NF maximum in band (dB), extracted | 1.35 | 1.67 | 1.05 | 1.12 |
| K minimum, 0.5 to 20 GHz, extracted | 3.50 | 3.66 | 3.44 | 3.83 |
| mu minimum, 0.5 to 20 GHz, extracted | 1.020 | 1.020 | 1.019 | 1.020 |
| 5 GHz tone gain, transient (dB), extracted | 14.06 | | | |
| S21 minimum in band (dB), schematic, run S | 13.42 | 13.26 | 13.07 | 13.62 |
| S11 maximum in band (dB), schematic, run S | -12.80 | -12.43 | -12.59 | -13.16 |
| NF maximum in band (dB), schematic, run S | 1.47 | 1.79 | 1.14 | 1.20 |

Run S met the schematic targets that were set before drawing (S11 at most -10 dB and S21 at
least 12.5 dB at every corner). The extracted core was then retuned (Ls, Lg, C1 and C2), and
the design as it now stands is judged on its extraction. S22 is worst at fast_cold, where the
bcs capacitors move the tank up, and no row holds it. mu's minimum is at 20 GHz, where both ports
reflect almost all that they receive through the pads and C2.

## Supply and the cascode bias

vcas comes from two diode-connected NMOS devices in series, fed by a PMOS copy of half the DAC
current. Their current density is below that of MB and MBC, so MBC keeps about 0.25 V. At low
supply the stack asks for more than the supply, the PMOS feed leaves saturation, and vcas stays
near vdd. The crossings run gives gm·RS at tt, 27 C for 1.08 and 1.32 V (doc/crossings.md).

In the hold, cal prints vds - vdsat of one DAC sink and one PMOS copy from the model, and for
M1, M2, MB and MBC the drain-source voltage less 2·Id/gm, M1's overdrive from its measured
current and gm at 10 MHz. The drawn devices are renumbered by extraction, so the model's vdsat
cannot be probed there, and 2·Id/gm overstates the overdrive in moderate inversion. M2's and
MBC's margins are taken against M1's overdrive although they run at half its current density,
so their printed margins are lower than their real ones. MBC's printed margin is the smallest,
16 mV at fast_cold in run E.

## Comparator

In the loop the comparator now decides within one ramp step of zero. `signoff sim
signoff/carrier_lna.toml comparator_loop` (the comparator on the DAC and the replica pair at a
held code, clocked through a kit buffer as in the loop, 0.25 mV a decision) gives
loop_offset_mv of -0.01 at typical, +0.12 at fast_cold and -0.12 at slow_cold at code 27, and
+0.15 at slow_hot at code 29. With a single 52 ohm resistor on inp instead, a scratch form of
the same bench gave +2.0 to +3.5 mV (see the failures below).

The offset sigma from comparator_ramp on the extracted comparator, 30 samples at each corner
(run C, `signoff run signoff/comparator.toml`), is 1.17 mV at typical, 1.30 mV at slow_hot,
1.05 mV at fast_cold and 1.07 mV at slow_cold, against the specification's 3 mV. The largest
sample offsets are -2.5 and +2.25 mV. Before the 2 kohm resistors, with 52 ohm on inp and 1 ns
clock edges in the bench, the same row gave 0.69 to 0.93 mV. Which of the two changes (the
narrow rppd's mismatch, which gives the two inputs unequal time constants for the kick, or the
faster clock edges) adds the difference was not run apart. The plan's gm budget assumed
1.5 mV.


## Drawn blocks on their own

Extracted, from `signoff sim signoff/lna_core.toml lna_mirror --corner typical,slow_hot,fast_cold,slow_cold`
(562.5 uA into icore, the typical code 29, vcas at 1.05 V) and from
`signoff run signoff/replica_pair.toml`.

| block | row | typical | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|---|
| lna_core | M1 to MB current ratio at the typical code (5.82 to 6.18) | 5.918 | 5.909 | 5.908 | 5.853 |
| replica_pair | code at which the pair balances with equal branch currents (1 to 62) | 30.98 | 28.59 | 33.97 | 21.66 |

The mirror ratio reads about 1.5 % under 6 mainly because the bench returns M1's source through
the 1 ohm of Ls, about 3.4 mV at 3.3 mA, while MB's source is on vss.

The replica's balance code comes from ideal equal currents and the nominal 37.5 uA a code
step, so it reads about two codes above the loop's, whose DAC copies deliver about 6 % more
than nominal (a scratch DC check of the DAC at code 18, typical, gave 1.351 mA against
1.275 mA).

## Crossings

From run X, in doc/crossings.md. Every crossing calibrates in eight cycles, and the codes span
13 (ff, -40 C, 1.32 V, wcs passives, IREF 10 % high) to 55 (ss, 85 C, 1.08 V, bcs passives,
IREF 10 % low), inside 1 to 62. The worst S21 is 12.50 dB (ff, 85 C, 1.08 V, bcs), the worst
S11 -10.74 dB, the worst NF 1.58 dB, and every RF row of the specification holds. gm·RS at tt,
27 C is -0.6 % at 1.08 V and -0.4 % at 1.32 V against the typical constant, 0.2 % apart, where
the first build gave 3.3 % (R13). The hot crossings with bcs passives sit 6.4 to 6.6 % below
the typical constant without mismatch, which leaves about 8 % for mismatch there (the worst
sample in run E moved 2.5 % from its corner). The smallest printed headroom is at ff, 85 C,
1.08 V: M1's margin is 0.05 V and MBC's 0.00 V against the overdrive estimate 2·Id/gm, which
overstates the overdrive in moderate inversion. gm·RS there (-6.5 %) is close to that at ss,
85 C (-6.4 %), where both margins are larger, so the loop shows no sign of either device leaving
saturation.
No crossing missed a row, so none is listed in signoff/pending.

## Behavioural model

The model bench was brought up with `signoff sim signoff/carrier_lna.toml model --corner
typical,slow_hot,fast_cold,slow_cold` on the sources of e696444 (extracted core). At the codes
29, 30, 27 and 26 the transistors give S21 at 5 GHz of 14.09, 13.73, 13.81 and 14.15 dB and the
model 13.71, 13.35, 13.37 and 13.58 dB, so the model reads 0.38 to 0.57 dB low. Its input P1dB is
-16.9, -17.5, -15.7 and -17.3 dBm against the -22 dBm limit.

- The core's parameters at typical are gm 26.3 mS, Cgs 137 fF, 74 fF from the gate to the
  substrate, Rg 7.6 ohm, a channel delay of 8.2 ps (gm lags by 14.5 degrees at 5 GHz), gmb
  5.4 mS and 264 fF from the source to the substrate (M1's source junction and the drawn source
  route). gamma comes out between 0.65 and 0.74.
- The swing limit is taken where the core's current has fallen by 10 % as its drain is pulled
  down: 0.31 V at typical, 0.87 V below the drain's bias. The drain sees 315 ohm at 5 GHz, so
  the signal current is limited near 2.8 mA, under the 3.5 mA bias.
- The model leaves out the input transistor's own gm compression. To see what that costs, the
  tone bench was run on the transistors at typical at four powers (`signoff sim
  signoff/carrier_lna.toml tone --corner typical --samples 0 --at
  emf_tone=0.0356,0.0632,0.0893,0.1262` at e696444, extracted core): the gain, from the peak to
  peak output over the last 2 ns of the 10 ns burst, is 14.04, 13.95, 13.76 and 13.03 dB at
  -25, -20, -17 and -14 dBm, against 14.06 dB at -30 dBm. The transistors lose 1 dB near
  -14 dBm, where the model puts P1dB at -16.9 dBm, so the drain-swing law reads about 3 dB
  pessimistic at typical. Only typical was run.
- Negative shunt parts of the fit are clipped to zero: the gate's top-plate shunt (a few fF) and
  the drain's conductance, where the cascode's output reads -55 uS at 5 GHz.
- With the tap capacitor fault applied to a copy of the sources (`signoff sim
  signoff/carrier_lna.toml rf model --corner slow_hot` there), C1 falls from 351 to 242 fF, the
  transistors' lowest S21 in band from 13.09 to 10.09 dB, the model's S21 at 5 GHz from 13.35 to
  11.28 dB and its P1dB from -17.5 to -18.0 dBm; s21_band catches it.

## Search logic

The bench and the flow were run with `signoff sim` on copies of the configuration before the
bench entries were added (benches in Icarus 13 and OpenROAD-flow-scripts on ihp-sg13g2).
sar_bench gives 0 failures on the design and 2025 with the bit order reversed. The flow gives
3.45 ns of setup slack (slow corner, the outputs against their 95 ns output delay), 0.13 ns of
hold slack (fast corner, register to register) and no routing violation, in about a minute. The
logic is 52 cells after synthesis and 70 after the flow's repairs; the platform's power grid sets
the core at 57 um, as the grid needs about 54 um.

## Time of one run

With the extracted core one cal run spends 83 s of CPU in the search transient at reltol 1e-4,
against 31 s for the whole run on the first build's schematic, because Magic extracts every
finger as its own device (about 600 MOS devices in all). The search's transient now runs at
reltol 1e-3, which takes 41 s; the codes and gm·RS of the four corners and of eight samples
each at typical and fast_cold came out identical to the last digit printed. Run E, still at
1e-4, took 22 minutes on eight cores (144 CPU minutes).

## Failures and their fixes

The first build's failures come first, then those of the RF model, the layout and the loop.

- **The search logic restarted in every analysis after the search.** d_cosim starts its
  co-simulator again at each new analysis, and Icarus can't run twice in one process, so the
  .op and .ac after the search printed "mismatched XSPICE/co-simulator input counts", which
  voids the run. The hold already set every output bridge to its calibrated level, so the
  logic instance is now left out of the netlist by `.if (hold == 0)`, which ngspice evaluates
  again at the reset that follows `alterparam hold=1`.
- **The rf post found no column v(p2).** The measurement code reads the two ports as p1 and p2,
  while the bench named port 2 after the pin, rfout. Port 2 is now the bench node p2.
- **The rf post could not import scikit-rf.** The post runs under the python3 on PATH, which
  had no scikit-rf. make now builds a venv in build/venv from requirements.txt and puts it first
  on PATH for the benches.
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
- **The signal path was simulated on the kit's plain transistor model.** With rfmode=1 on M1
  and M2 the first build gave S11 near -6.6 dB and S21 10.8 dB at slow_hot (design review
  R12). M1 and M2 are now the kit's RF transistor in the schematic and in the layout. The
  retune on the schematic raised the core current by about 20 % (RS l from 5.63 to 4.7 um),
  moved Ld to 2.4 nH with Rdq at l = 9 um for more drain resistance, and set Lg 4.2 nH, Ls
  0.5 nH, C1 14 um and C2 19 um. Run S has the figures.
- **rfcmim detuned the tank.** Making Cdc, C1 and C2 rfcmim (R14) added their feed inductance
  and substrate network. S11 went from -10.8 to -8.5 dB and S21 from 12.0 to 11.3 dB at
  typical, with the tank's peak at 4.75 GHz. The retune above takes them in.
- **MBC left saturation at high supply.** vcas sat at the supply, so at 1.32 V MBC had 51 mV
  across it and gm·RS moved by +3.4 % against 1.08 V (R13). vcas now comes from a stack of two
  NMOS diodes fed by a PMOS copy of the DAC current, which clips at low supply.
- **The drawn core carried four to seven times the estimated wire load.** The extraction of
  lna_core gives 58.6 fF on g, 55.7 fF on s, 99.1 fF on x and 69.3 fF on d, against the 8 to
  15 fF estimates. On the extracted core at the schematic's tuning S11 rose to -7.7 dB at
  fast_cold, with Zin near 27 + j13 ohm at 5 GHz, because the gate ring's 25 fF to the guard
  ring and the gate to source wiring lower wT. Ls went to 0.7 nH (0.697 nH of coil), Lg to
  3.9 nH, C1 to 14.5 um and C2 to 19.7 um, tuned on the extracted core.
- **A single equalising resistor did not remove the kick offset in the loop.** A 52 ohm rppd in
  series with inp matched the loop's 74 and 126 ohm at low frequency and gave no offset in
  comparator_ramp with 1 ns clock edges. In the loop, where the kit buffer drives the clock
  with edges near 50 ps and the DAC's drains put about 1.1 pF on va and vb, the search at
  typical kept code 27 where V(va) - V(vb) was still +2.2 mV at code 28. A scratch deck that
  ramped an offset in series with va, on the replica and DAC at a held code (the form that
  benches/comparator_loop.sp now keeps), put the comparator's threshold at +2.9, +2.1, +3.5 and
  +2.0 mV at typical, slow_hot, fast_cold and slow_cold on that netlist, which was never
  committed. Both inputs now have a 2 kohm rppd (inp's 52 ohm longer), which swamps the
  difference between the two sources while keeping the settling time near 6 ns, and
  comparator_ramp now drives through 74 and 126 ohm with 1.1 pF and 50 ps clock edges.
- **The locked offset row draws its samples at the typical corner alone.** A row with samples
  and no corners list runs at typical. comparator.toml holds the same limit in a row of its own
  at the other three corners.

- **The model's coils gave a wrong answer in AC as state nodes.** Written as a current node
  (the coil's current as a voltage, with its own equation), the model read S21 0.6 dB lower and
  19 degrees apart from a nodal solution of the same element values in numpy, while the branch
  form V(branch) <+ L·ddt(I(branch)) agreed with it to 0.01 dB. The branch form with the coil's
  loss as a separate current branch stopped every transient after the first at 0.1 ns with
  'timestep too small' on the loss node. Each coil is now one named branch carrying L and its
  series R as voltage contributions, which agrees in AC and runs the tone sweep.
- **All of the gate's capacitance was first put from gate to source.** The core's y11 gives 213 fF
  at the gate, but driving the source shows only 137 fF between gate and source; the rest goes to
  the substrate (the gate ring and routing). With all of it as Cgs and the source's substrate
  load taken from the same three-port, the model read 1.4 dB low. Cgs now comes from the
  source-driven column and the remainder is a gate-to-substrate capacitor.
- **The model's noise ran at 27 C at every corner.** Its deck had no .temp, so the cold corners
  read 0.3 dB more noise figure than the transistors. The deck now takes the corner's
  temperature.
- **Icarus reads any concatenation as unknown in $isunknown.** Icarus 12 and 13 return 1 for
  $isunknown({a, b}) even with every bit known, so the logic bench tests each output on its own.
- **The flow's first floorplan was too small for the power grid.** A 37 um core stopped the flow
  with PDN-0185; the platform's grid needs about 54 um, so the core is 57 um square.
