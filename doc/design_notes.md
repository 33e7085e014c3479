# Design notes

These notes keep what carrier-lna measures and every design failure met on the way, with its
cause and fix. Each figure names the run that made it and says which netlist it comes from.
"Extracted" means that lna_core, replica_pair and the comparator are simulated from Magic's
extraction of their layout (capacitance only), while current_dac and the kit's logic cells stay
schematics; the sign-off prints such rows as "met on the schematic" because some cells have no
layout. Since run M, lna_core's extraction is the merged netlist: Magic's extraction with each
drawn RF cell made one instance again of its drawn width and finger count by layout/merge_rf.py
(see the failures below for why). The runs are:

- run M: `make signoff` at commit d9e3446, from an empty build/. Every configuration in signoff/, side by side, on
  the merged netlist: carrier_lna at each of the four corners without mismatch, then eight
  mismatch samples a corner for the calibration; comparator, lna_core and replica_pair on their
  own extractions. All four ended SIGNOFF PASS, in 17 min 56 s on eight cores.
- run S: `signoff sim signoff/carrier_lna.toml rf --corner typical,slow_hot,fast_cold,slow_cold`
  at commit a0f9b10, the schematic retuned on the RF model before any block was drawn.
- run E: `signoff run signoff/carrier_lna.toml` at commit dee930f, on the first extraction, in
  which each RF cell was simulated finger by finger. Its figures stand only where a section or a
  failure below quotes it by name.
- run X: `make crossings` at commit d9e3446, on the merged netlist; its table is generated into doc/crossings.md.
- run N: `make signoff` at commit babdde9, as `.ci/run` ran it on a clean clone with an empty
  HOME, from an empty build/, with the model's compression law, the transistors' tone bursts and
  the clocked logic bench. Every configuration ended
  SIGNOFF PASS, and every row that run M holds came out the same to the printed digit, so the
  figures quoted from run M stand for run N as well.
- run P: `make compression` at commit babdde9, the model bench at the four corners on the merged
  netlist; its tables are generated into doc/compression.md.
- run T: `make temperature` at commit bb4be3a, the rf bench at tt and 1.2 V at -40, 27 and 85 C;
  its table is generated into doc/temperature.md.
- run C: `make supply_code` at commit bb4be3a, the supply current at every held code at typical;
  its table is generated into doc/supply_code.md.
- run G: `.ci/run` at commit cd30e28 on a clean clone with an empty HOME, from an empty build/,
  with the gain step: the split cascode, M3 and the switched biases drawn, the rf bench in both
  modes, the mode bench and the low-gain model. Runs M, N, P, T, C and X are of the design before
  the gain step; where a section quotes them, its figures are those of that design.
- run H: `make signoff` at commit 06c53b6, from an empty build/signoff, with M1's current in
  the model following its source voltage. Every configuration ended SIGNOFF PASS. Its figures
  stand only where the failures quote it.
- run J: `make signoff` at commit 8182c98, from an empty build/signoff, with x's own pole in
  the model as well. Every configuration ended SIGNOFF PASS, carrier_lna with 35 of 35 rows
  and 4 of 4 faults. Only the model bench changed after run G: against a clean-clone `.ci/run`
  of 2dfbeaf (run G's design, with documents added), every row of carrier_lna's values.csv
  outside the model's four (input_p1db, model_agreement, model_p1db_error,
  model_p1db_error_low) is the same to the printed digit, so run G's figures stand for run J
  outside the model bench.

## Calibration over corners, without mismatch

From run M. The typical-corner constant of the cal bench is gm·RS = 1.7415, taken from the
typical run itself on the merged netlist.

| corner | code | gm (mS) | gm·RS | deviation from typical | power (mW) | vcas (V) |
|---|---|---|---|---|---|---|
| typical | 29 | 26.97 | 1.742 | 0.0 % | 5.16 | 1.049 |
| slow_hot | 30 | 23.74 | 1.691 | -2.9 % | 4.36 | 1.031 |
| fast_cold | 27 | 29.84 | 1.735 | -0.4 % | 5.94 | 1.028 |
| slow_cold | 26 | 25.11 | 1.764 | +1.3 % | 3.72 | 1.069 |

The systematic drift over the four corners is -2.9 % to +1.3 %, a spread of 4.2 %, against
5.2 % in the first build. The core current rose by about 20 % in the RF retune (RS from l = 5.63
to 4.7 um), which moved the typical code from 18 to 29.

With the comparator's offset near zero in the loop (see below), the search keeps the largest
code at which V(va) is still above V(vb). At typical that difference is +0.55 mV at code 29
(comparator_loop, code held), and replica_balance puts the balance at code 29.34, so the typical
balance sits about a third of the way into its DAC step rather than at its middle.

## Calibration with mismatch

From run M, eight samples a corner at the sign-off's fixed seeds.

| corner | codes | gm·RS deviation, range |
|---|---|---|
| typical | 26 to 31 | -4.5 to +4.5 % |
| slow_hot | 28 to 32 | -5.5 to +0.8 % |
| fast_cold | 25 to 30 | -3.9 to +4.5 % |
| slow_cold | 23 to 28 | -3.3 to +5.8 % |

All 32 samples hold the specification's 15 %, the worst at +5.8 % (slow_cold). In run E the
same seeds gave -3.1 to +3.1 % at typical; the redrawn replica pair and the mirror's new source
resistors change the devices and with them the order of the random draws, so these are not the
same samples. The split of the random part by block was measured on the first build's schematic
and is not repeated here.

## RF figures at the four corners

From run M (merged netlist) and run S (schematic before drawing), after calibration. The supply
comes through a bond wire of 1 nH and 0.2 ohm from run M on.

| figure | typical | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|
| S21 minimum in band (dB), run M | 13.43 | 12.67 | 13.96 | 13.10 |
| S21 at 5 GHz (dB), run M | 14.12 | 13.50 | 14.43 | 13.94 |
| S11 maximum in band (dB), run M | -11.59 | -11.85 | -10.89 | -11.63 |
| S22 maximum in band (dB), run M | -14.71 | -10.99 | -10.67 | -10.85 |
| S12 maximum in band (dB), run M | -31.13 | -31.05 | -31.48 | -31.83 |
| NF maximum in band (dB), run M | 1.42 | 1.73 | 1.11 | 1.16 |
| NF at 5 GHz (dB), run M | 1.36 | 1.66 | 1.06 | 1.11 |
| K minimum, 0.5 to 20 GHz, run M | 3.46 | 3.55 | 3.49 | 3.69 |
| mu minimum, 0.5 to 20 GHz, run M | 1.045 | 1.041 | 1.050 | 1.039 |
| 5 GHz tone gain, transient (dB), run M | 13.99 | | | |
| S21 minimum in band (dB), schematic, run S | 13.42 | 13.26 | 13.07 | 13.62 |
| S11 maximum in band (dB), schematic, run S | -12.80 | -12.43 | -12.59 | -13.16 |
| NF maximum in band (dB), schematic, run S | 1.47 | 1.79 | 1.14 | 1.20 |

Lg (4.8 nH), Ls (0.74 nH with the route's 0.45 ohm), Ld (2.82 nH), Rdq (rppd l = 6.2 um), C1
(13.4 um), C2 (11.5 um) and Rout (rppd l = 2 um, about 590 ohm) were tuned on the merged
netlist with the bond wire in place. The issue's targets for that netlist, S11 at most -10 dB,
S21 at least 12.5 dB and S22 at most -10 dB in band at every corner, hold with 0.89, 0.17 and
0.67 dB to spare; S21 at slow_hot is the nearest. The gain peaks near 4.6 GHz, below the band,
because the tank was pulled low to hold S22 at fast_cold, where the best-case MIM capacitors
move the tank up. mu's minimum is at 20 GHz, where both ports reflect almost all that they
receive through the pads and C2.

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
19 mV at fast_cold in run M.

The bond wire and the 22 pF of on-chip decoupling ring near 1 GHz. Three more cmim cells of
5.4 pF, each behind 19 ohm of rppd (about the square root of L over C for the bank), damp it.

## Gain step

gain_low high selects the low-gain mode. Three of M2's twelve cells always cascode into the
tank, and the other nine are on in high gain only. M3, nine cells of M2's kind with their drains
on vdd, is on in low gain only, each above the M1 cell whose current it takes. x sees the same
twelve cells in both modes, so x, M1's current and the calibration hold, and in low gain a
quarter of M1's signal current reaches the tank. The three fixed cells are columns 1, 6 and 10
of the twelve.

Each switched gate line has its own bias: vcash for the nine M2 cells and vcasl for M3, each a
two-diode stack like vcas's, fed by its own PMOS copy of the DAC's cascode current (half the
DAC current), with its own rppd (20 um by 0.5 um) and 40 x 40 um cmim. By hand estimate the
farthest gate sees 11.7 ohm to vss at 5 GHz on vcash and 11.6 ohm on vcasl (layout notes). The
switch sits at the feed, behind the filter: a 1 um pull-down sinks the feed through a floor
diode, so the off line sits at one VGS and the off cells at about zero VGS (see the failures).
The PMOS copies stay on in both modes, so a mode change leaves ndac and vcas alone. The two
copies add 0.13 mW at typical (5.29 mW in run G against 5.16 mW in run N).

Low gain's NF is high by the nature of current steering. M2's and M3's own noise reaches the
drain whole, while the signal is divided by four, so NF sits near 6 dB at typical and 7.2 dB
at slow_hot, under the 7.5 dB row.

Run G, after one search at each corner (extracted core):

| figure | typical | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|
| S21 lowest in band, high gain (dB) | 13.36 | 12.47 | 14.04 | 12.99 |
| S21 lowest in band, low gain (dB) | 0.97 | 0.13 | 1.59 | 0.47 |
| step, smallest in band (dB) | 12.39 | 12.35 | 12.45 | 12.52 |
| step, largest in band (dB) | 12.64 | 12.59 | 12.64 | 12.68 |
| S11 highest in band, high gain (dB) | -13.06 | -13.41 | -12.14 | -12.99 |
| S11 highest in band, low gain (dB) | -14.33 | -13.65 | -15.02 | -14.66 |
| S22 highest in band, high gain (dB) | -13.95 | -10.45 | -10.59 | -10.30 |
| S22 highest in band, low gain (dB) | -13.62 | -10.34 | -11.14 | -9.97 |
| NF highest in band, high gain (dB) | 1.53 | 1.88 | 1.19 | 1.26 |
| NF highest in band, low gain (dB) | 6.37 | 7.17 | 5.49 | 5.57 |
| K lowest, high gain | 3.92 | 4.07 | 3.91 | 4.18 |
| K lowest, low gain | 27.6 | 26.2 | 29.0 | 25.6 |
| mu lowest, high gain | 1.044 | 1.041 | 1.048 | 1.038 |
| mu lowest, low gain | 1.057 | 1.052 | 1.063 | 1.051 |
| S12 highest in band, low gain (dB) | -37.21 | -37.08 | -37.32 | -37.14 |

The mode bench searches, then raises gain_low at 1.1 us and lowers it at 1.7 us, with a -20 dBm
tone at 5 GHz on across each edge and again for the reading 500 ns later (see the failures for
why the tone is not held throughout). It reads the output's peak-to-peak over ten periods and
M1's current in Ls over the 2 ns before each tone window.

Run G (extracted core):

| figure | typical | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|
| output 500 ns after the rise, against low gain's level (dB) | +0.004 | +0.001 | -0.001 | +0.001 |
| output 500 ns after the fall, against high gain's level (dB) | +0.001 | -0.003 | +0.002 | -0.006 |
| step of the tone's level (dB) | 12.62 | 12.57 | 12.63 | 12.66 |
| M1's bias 494 ns after the rise (%) | +0.08 | -0.05 | +0.09 | -0.16 |
| M1's bias 494 ns after the fall (%) | -0.06 | -0.07 | -0.05 | -0.04 |
| M1's mean current with the tone, after the rise (%) | +1.26 | +0.99 | +1.28 | +1.22 |
| M1's mean current with the tone, after the fall (%) | -1.33 | -1.36 | -1.33 | -1.53 |
| M1's bias in high gain (mA) | 3.475 | 3.266 | 3.638 | 2.777 |
| code moved | 0 | 0 | 0 | 0 |

The model bench takes the low-gain model from the core's low-gain blocks at the same bias: M1,
its law against its source voltage, x's pole and the gate network from high gain, the drain's
admittance, knee and share of M1's current from low gain, and the cascodes' own drain noise as
what the drain's noise adds to the share of M1's. The drain's knee starts where its current
crosses zero (see the failures).

Run J, at 5 GHz (the transistors are the extracted core in 4 ns bursts; their figures are run
G's as well):

| figure | typical | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|
| S21 at 5 GHz, transistors, low gain (dB) | 1.55 | 0.85 | 1.94 | 1.23 |
| S21 at 5 GHz, model minus transistors, low gain (dB) | +0.63 | +0.49 | +0.79 | +0.51 |
| NF at 5 GHz, transistors, low gain (dB) | 6.11 | 6.90 | 5.26 | 5.31 |
| NF at 5 GHz, model, low gain (dB) | 5.99 | 6.82 | 5.09 | 5.21 |
| input P1dB, transistors, low gain (dBm) | -10.0 | -10.9 | -10.1 | -10.8 |
| input P1dB, model, low gain (dBm) | -10.5 | -11.5 | -10.4 | -11.6 |
| input P1dB, model minus transistors, low gain (dB) | -0.55 | -0.62 | -0.37 | -0.84 |
| input IP3, model, low gain (dBm) | -1.9 | -2.5 | -1.9 | -3.3 |
| input P1dB, transistors, high gain (dBm) | -14.0 | -14.3 | -13.9 | -14.6 |
| input P1dB, model, high gain (dBm) | -13.7 | -13.6 | -13.7 | -14.0 |
| input P1dB, model minus transistors, high gain (dB) | +0.37 | +0.62 | +0.12 | +0.56 |
| S21 at 5 GHz, model minus transistors, high gain (dB) | -0.05 | -0.12 | +0.03 | -0.07 |
| input IP3, model, high gain (dBm) | -0.7 | -1.5 | -0.5 | -2.3 |

## Comparator

In the loop the comparator decides within one ramp step of zero. `make comparator_loop` (the
comparator on the DAC and the replica pair at a held code, clocked through a kit buffer as in
the loop, 0.25 mV a decision), run at commit d9e3446, gives loop_offset_mv of +0.05 at typical (code 29), +0.09 at slow_hot (code 30),
+0.12 at fast_cold (code 27) and +0.08 at slow_cold (code 26), on the merged netlist. V(va) -
V(vb) at those codes is +0.55, +1.34, +1.37 and +0.33 mV, positive as the search needs, and each
code is the integer part of replica_balance's balance code in run M. With a single 52 ohm
resistor on inp instead, a scratch form of the same bench gave +2.0 to +3.5 mV (see the failures
below).

The offset sigma from comparator_ramp on the extracted comparator, 30 samples at each corner
(run M, signoff/comparator.toml), is 1.17 mV at typical, 1.30 mV at slow_hot, 1.05 mV at
fast_cold and 1.07 mV at slow_cold, against the specification's 3 mV. Before the 2 kohm
resistors, with 52 ohm on inp and 1 ns clock edges in the bench, the same row gave 0.69 to
0.93 mV. Which of the two changes (the narrow rppd's mismatch, which gives the two inputs unequal
time constants for the kick, or the faster clock edges) adds the difference was not run apart.
The plan's gm budget assumed 1.5 mV.

## Drawn blocks on their own

Extracted: signoff/lna_core.toml from run G (the merged netlist of the core with the gain
step, 562.5 uA into icore, the typical code 29, vcas and the switched M2 cells' gates each from
a two-diode stack fed with half the DAC current, M3's line pulled down, M1's source through the
amplifier's own Ls line) and signoff/replica_pair.toml from run M (the current_dac schematic
stepped through every code). lna_core's ratio reads the same to the third decimal in both runs.

| block | row | typical | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|---|
| lna_core | M1 to MB current ratio at the typical code (5.82 to 6.18), run G | 6.019 | 6.022 | 5.995 | 5.990 |
| replica_pair | code at which the pair balances on the DAC's own copies (1 to 62) | 29.34 | 30.84 | 27.89 | 26.22 |

Each MB cell has a source resistor of twelve times the coil's DC resistance, so the ratio no
longer hangs on Ls; it reads within 0.4 % of 6 at every corner, where the old bench, with MB's
source on vss and M1's through 1 ohm, gave 5.85 to 5.92. M1's and MB's centroids coincide in the
GDS (layout notes).

The replica's balance code now comes from the DAC's own replica copies at the corner, so it
lands where the loop's search does: 29.34 against the searched 29 at typical, 30.84 against 30,
27.89 against 27 and 26.22 against 26. The search keeps the largest code at which V(va) is still
above V(vb), which is the integer part of the balance.

## Crossings

From run Y, in doc/crossings.md, on the merged netlist in the package frame. Every crossing
calibrates in eight cycles, and the codes span 13 (ff, -40 C, 1.32 V, wcs passives, IREF 10 %
high) to 55 (ss, 85 C, 1.08 V, bcs passives, IREF 10 % low), inside 1 to 62. Over the nine
crossings whose rf run finished, the worst S21 is 13.48 dB and the worst S11 -10.29 dB, both at
ff, 85 C, 1.08 V, bcs passives, the worst S22 -10.93 dB (ff, -40 C, 1.32 V, wcs passives) and
the worst NF 1.86 dB (ff, 85 C, 1.08 V); K is at least 3.24 and mu at least 1.036. The rf run at
tt, 27 C, 1.08 V stopped on the co-simulator's time reversal (the failures below), so that
crossing has no RF figures, and the sign-off's verdict in doc/crossings.md reads "not measured"
for every row for that reason. gm·RS spans -7.6 to +2.5 % against the typical constant. The
smallest printed headroom is at ff, 85 C, 1.08 V, M1's margin 0.04 V and MBC's 0.00 V against
the overdrive estimate 2·Id/gm, and MBC's is 0.02 V at the fast, cold, high-supply crossings and
at tt, 1.32 V. signoff/pending holds MBC's margin and the failed crossing.

## Package and rfin's protection

Since issue 16 every bench holds the IP as a microcontroller carries it (benches/ports.spice).
Node 0 is the board's ground and vss is the IP's own, joined by the exposed pad's downbonds
(0.2 nH, 0.05 ohm) and by the substrate's path through the die attach (200 ohm). rfin is fed
through the board's match, the package pin and a bond wire of 1 nH and 0.1 ohm, and rfout's
50 ohm load, its pad and every logic pin sit on chip, referenced to vss. rfin carries the
kit's diodevdd_2kv and diodevss_2kv, and M1's gate has a clamp to vss (circuits/gate_clamp.spice,
two diodevdd_2kv in series from g to vss and one diodevss_2kv from vss to g).

- run F: `.ci/run` at commit f46234a on a clean clone with an empty HOME, from an empty build/.
  Its model bench stopped at every corner on an undefined parameter (the failures below), so
  carrier_lna ended SIGNOFF FAIL with 33 of 38 rows met and 5 of 5 faults caught.
- run V: `.ci/run` at commit a51c52c on a clean clone with an empty HOME, from an empty build/,
  run F's design with the model deck mended. Every configuration ended SIGNOFF PASS, carrier_lna
  with 38 of 38 rows and 5 of 5 faults, in 23 min 9 s. The datasheet and README come from it.
- run Y: `make crossings` at commit 6a2da02, the crossings in the package frame before IREF's
  source moved to the board's supply and the 10 fF went in; its table is generated into
  doc/crossings.md.
- run K1: sweeps of the input network at the held codes (29, 30, 27 and 26 at typical,
  slow_hot, fast_cold and slow_cold), AC and noise on the rf bench's flattened netlist of commit
  cf11d56 with the values substituted, scratch decks not kept.
- run K2: `signoff sim signoff/carrier_lna.toml rf` at the four corners at commit f5f2926, the
  match as built, on the merged netlist.
- run O1: `make offchip` at commit f5f2926 with the target added (committed as 846de30).

| figure, run K2 | typical | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|
| S21 minimum in band (dB) | 13.77 | 12.70 | 14.63 | 13.51 |
| S11 maximum in band (dB) | -12.32 | -10.96 | -12.13 | -12.56 |
| S22 maximum in band (dB) | -14.26 | -10.85 | -10.41 | -10.38 |
| NF maximum in band (dB) | 1.57 | 1.97 | 1.21 | 1.29 |
| K minimum, 0.5 to 20 GHz | 3.31 | 3.45 | 3.29 | 3.48 |
| mu minimum, 0.5 to 20 GHz | 1.044 | 1.041 | 1.048 | 1.039 |
| low gain: S11 maximum (dB) | -10.41 | -10.63 | -9.94 | -10.01 |
| low gain: NF maximum (dB) | 6.11 | 7.05 | 5.15 | 5.28 |

The issue's targets (S11 at most -10 dB, S21 at least 12.5 dB, S22 at most -10 dB and NF at
most 2.3 dB in band at every corner) hold with 0.96, 0.20, 0.38 and 0.33 dB to spare. The
match is a series Lg of 2.75 nH and a shunt Lp of 6 nH at the package pin on the board (both
Q 30), Ls 0.62 nH on chip and Ld 2.75 nH. The downbonds sit in series with Ls in the input loop
and are tuned in. The 0.2 ohm of the substrate path at 5 GHz and Lp's loss cost about
0.1 dB of NF against the lossless case (run K1).

The gate clamp is measured alone (benches/clamp.sp) with 25 mA driven into g and drawn out of
it at each corner's temperature. In run V the forward string of two diodevdd_2kv reads at most
2.42 V, in the cold, and the reverse diodevss_2kv at most 1.17 V, both under 3 V. The leakage is
judged at 85 C with g held at 0.78 V, 36 mV above M1's highest VGS (0.744 V at cal's hold point
at ss_hot_low, a scratch print of the first cut), and reads 8.4 nA against 10 nA at every
corner, since the kit's ESD diode models do not change with the process corner. The string
leaves little room. Its leakage doubles about every 50 mV (10.7 nA at 0.80 V), and a third
diode would take the forward voltage to about 3.6 V in the cold, so a higher VGS would need
another device rather than another diode of the kit's ESD set. The planted fault
(tests/faults/clamp_string_one_diode_short.patch) leaves one forward diode and leaks 0.76 mA.

The model bench runs the behavioural model in the same frame. The model has a vss terminal, and
every internal shunt, Ls and the drain tank return to it, under the same downbonds as the
transistors. rfin's diodes and the gate clamp are measured whole at their bias in the blocks
deck: their capacitance (about 55 fF at rfin and 50 fF at g at typical) joins c_in and c_g, and
their loss (about 10 uS at each node) becomes g_in and g_g with thermal noise. The model's S11
reads 2 to 3 dB lower than the transistors' in high gain: seen from rfin its input resistance is
about 3.5 ohm higher, because the model drops the real part of the core's y_gd and has no path
from the drain back to M1's source. No row judges the model's S11.

## Behavioural model

This section describes the model of runs M and N, before the gain step, and then what changed.
Since run G, M1's gm is taken from the current that leaves its source, and the drain takes a
share of it through a pole (the cascode node), the rest going to the AC ground; the drain's
clamp starts where its current crosses zero; and the source's shunt leaves out the part of M1's
current that the model itself returns to ground. Since run J, M1's current also follows its
source voltage, x has a pole of its own, and tau_x takes effect in the compiled model (last
item below). The Gain step section and the failures give the reasons and the figures.

The model bench runs in every sign-off of carrier_lna. In run N, at the codes 29, 30, 27 and 26,
the transistors give S21 at 5 GHz of 14.12, 13.50, 14.43 and 13.94 dB, and the model reads
+0.04, -0.09, +0.19 and -0.04 dB from them.

| corner | input P1dB, model (dBm) | input P1dB, transistors (dBm) | model minus transistors (dB) | input IP3, model (dBm) |
|---|---|---|---|---|
| typical | -13.5 | -14.0 | +0.43 | -0.4 |
| slow_hot | -13.6 | -14.3 | +0.70 | -1.3 |
| fast_cold | -13.6 | -13.8 | +0.18 | 0.0 |
| slow_cold | -13.8 | -14.6 | +0.78 | -1.9 |

- The small-signal part is as before. At typical gm is 27.6 mS, Cgs 105 fF, 72 fF from the gate
  to the substrate, Rg 9.3 ohm, a channel delay of 6.3 ps, gmb 5.5 mS and 213 fF from the source
  to the substrate. gamma is 0.75.
- M1's law is fitted to the core's current against its gate voltage, 0.45 V either side of the
  bias, with the source grounded and the drain held at its bias. At typical v_t is 0.487 V, n
  1.92 and theta 2.25 V^-2, with an rms error of 1.0 % against the current plus 30 % of the bias
  current. The law's own slope at the bias is 29.6 mS against the 27.6 mS taken at 5 GHz, so the
  swing about the bias is scaled by their ratio and the small signal is unchanged.
- The clamp's knee is 114, 111, 111 and 97 mV at the four corners, and it grows with the current
  as (i/i_bias)^0.24 to 0.28. The fit's rms error is under 2 % of the current at every corner.
- The transistors are driven in 4 ns bursts from the held bias, one ngspice run a power, with
  trapezoidal integration (see the failures). They lose their 1 dB 0.2 to 0.8 dB before the model,
  at every corner. The model's compression is static, so it leaves out the charge of M1 and M2 as
  they go into triode at the drain's lowest point. In a probe of the bursts at typical, at
  -14 dBm, the transistors' gate swing had already lost 0.15 dB and its mean had fallen by
  10 mV, while the model's gate stayed linear. The burst is short next to RB with Cdc (about
  50 ns), so its figures are those of a burst from the bias, for the model and the transistors
  alike.
- Negative shunt parts of the fit are clipped to zero: at typical the gate's top-plate shunt c_g
  is printed as exactly 0, which only the clip gives.
- With the tap capacitor fault applied to a copy of the sources (C1 at 8 um instead of 13.4 um),
  run M's fault run gives the transistors' lowest S21 in band as 10.95, 11.53, 9.94 and 11.84 dB
  at typical, slow_hot, fast_cold and slow_cold, and s21_band catches it at typical and
  fast_cold. The fault run simulates s21_band alone, so the model's figures with the fault were
  not taken on the merged netlist.
- Since run J, M1's current follows its source voltage as well as its gate. At 5 GHz the source
  swings on Ls and x falls as the cascodes carry more current, so M1's drain-source voltage
  shrinks at the top of the swing. The law is I(v_gs - eta v_s) T(v_x - v_s) / T(v_x), with
  T(v) = 1 - exp(-(v - v_01) / v_k1) and v_x = x_b - k_x (sqrt(i) - sqrt(i_bias)), fitted to DC
  sweeps of the core's current and x against its source from -0.15 to 0.15 V, at gate-source
  voltages from 0.2 V below to 0.3 V above the bias, in high gain (M1 is the same in both
  modes). At typical eta is 0.143, v_k1 241 mV, v_01 -108 mV, k_x 2.81 V/sqrt(A) and x_b
  0.430 V, with an rms error of 1.2 % against the current plus 30 % of the bias current (1.1 to
  1.4 % at the four corners). The law's own slope against the source at the bias is kept out of
  gmb, so the small signal is unchanged. x takes M1's current through a pole of its own, high
  gain's share pole (8.2 to 9.9 ps), in both modes.

## Search logic

The loop model of the logic bench decides as the comparator does, whose clock runs only while
clk is low and cal_en is high: it reads the code and target at the falling edge of clk and sets
cmp a seeded 1 to 30 ns later, holding it until the next decision. Targets sit 0.05, 0.5 and
0.95 LSB above every code (192 searches). In run N sar_bench gives 0 failures (Icarus 13). On
patched copies of the sources, run with `signoff sim signoff/carrier_lna.toml sar_bench --corner typical`,
a search that registers cmp on the falling edge takes the previous code's decision and gives
3939 failures (only the six searches on codes 0 and 63 end right), and the reversed bit order
gives 5211; the loop model of run M gave 0 on the first of these.

The flow gives 3.45 ns of setup slack (slow corner, the outputs against their 95 ns output delay), 0.13 ns of
hold slack (fast corner, register to register) and no routing violation, in about a minute; runs M
and N print the same three figures. The logic is 52 cells after synthesis and 70 after the flow's
repairs; the platform's power grid sets the core at 57 um, as the grid needs about 54 um.

## Time of one run

Run G, `.ci/run` on a clean clone of cd30e28 with an empty HOME, took 24 min 0 s on eight cores
from an empty build/ (venv, layout, Magic's extraction and the merge included), against 19 min
28 s for run N before the gain step. carrier_lna is the longest configuration, with 1182 s of
rows and 224 s of faults. Its calibration with mismatch (36 runs) fills the cores for the first
14 minutes, and the mode and model benches start as it frees them: the model bench takes 4.5 to
7 minutes a corner (its search, then three or four tone bursts a mode), and the mode bench 4 to 5
minutes. Run G leaves about a minute of the 25-minute budget. The bursts run at reltol 1e-3,
which on a typical run folder moved their gains by 0.02 dB at most against 1e-4 and took a third
less time; the search's transient runs at reltol 1e-3, the hold and the small-signal analyses
at 1e-4; the tone bench stays at 1e-4 (see the failures).

Run J, `make signoff` from an empty build/signoff (the layout, the extraction and the venv
already built), took 20 min 36 s, with 1028 s of carrier_lna's rows and 207 s of faults. The
model bench's source sweeps add one DC run of about a second a corner.

Run N, `.ci/run` on a clean clone of babdde9, took 19 min 28 s, with 945 s of carrier_lna's rows
and 187 s of faults; run M took 17 min 56 s with 853 s of rows.

## Simulator warnings

Every run that simulates the rppd resistors prints OSDI warnings from the kit's resistor model,
"V(i1,c) voltage is greater than specified by vmax" (run N's rf bench at typical prints six, on
xrcas and RB among others). The kit's rppd subcircuit sets no vmax, and the warning also fires on
RB, which sits at 0.68 V, so we read it as the model's default limit rather than a rating of the
kit. It was not looked into further. The kit's process specification rates rppd by its current
(1.2 mA per um of width), which the datasheet's absolute maximum ratings carry.

## Failures and their fixes

The first build's failures come first, then those of the RF model, the layout and the loop, and
last those met in moving the sign-off onto the merged netlist.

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
  ground gives the port some loss there and the pin a DC level, for 0.1 dB of S21. It is now
  Rout, about 590 ohm (see the S22 failure below).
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
- **The sign-off simulated each RF cell finger by finger.** Magic extracts every finger of an
  rfnmos cell as a one-finger device, and the kit's RF model adds 40 nm of charge length below
  three fingers and scales the gate resistance with ng, so each M1 cell carried about 36 % more
  gate capacitance than as drawn. Lg, Ls and the tap had been tuned on that netlist (run E:
  S11 at most -11.74 dB). With each cell restored as one instance (layout/merge_rf.py, the
  merged netlist) and the old tuning, scratch runs of the rf bench's deck at the held codes 29,
  30, 27 and 26 (rendered by `signoff sim signoff/carrier_lna.toml rf` and not kept), with the
  bond wire already in, gave S11 of -7.57, -7.62, -7.50 and -7.84 dB and S22 of -6.33, -9.76,
  -4.14 and -9.32 dB at typical, slow_hot, fast_cold and slow_cold. lna_core is now signed off
  on the merged netlist in both configurations, and the amplifier was retuned on it (run M).
- **S22 would not reach -10 dB at every corner with the tank and tap alone.** The best-case MIM
  capacitors move the tank up at fast_cold and the worst-case ones down at slow_hot, and a tank
  narrow enough for the tap to match it leaves one end of the band mismatched. Three recorded
  attempts on the merged netlist, with scratch scripts that render the rf deck at a held code
  (not kept): a grid of Ld, C1 and C2 gave at best -7.3 dB at the worst corner; a Nelder-Mead
  search of the output alone (Ld, Rdq, C1, C2) gave -8.2 dB with S21 held at 13.1 dB; the same
  search over every part with a shunt resistor Rout at rfout added gave -10.6 dB with S21 at
  least 12.7 dB. Rout (rppd w = 1 um, l = 2 um, about 590 ohm, replacing the 2 kohm) lowers the
  output's Q, at about 0.4 dB of gain; run M gives S22 at most -10.67 dB.
- **The merge could not find MB once MB had a source resistor.** merge_rf.py first matched each
  restored cell to the schematic by the names of its nets. With RSB, MB's source and MBC's
  source are inner nets, and an inner net comes out of Magic's extraction under a name of its
  own, so MB was reported missing. Inner nets now match any name, and which end of a cell is its
  drain is decided by name where an end is a port, else by the models of the other devices on
  each end; the merge stops if they can't tell the two apart.
- **The bond wire rang with the decoupling.** Feeding vdd through 1 nH and 0.2 ohm onto 22 pF of
  cmim made a resonance near 1 GHz with little loss. Three more 5.4 pF cmim cells, each behind
  19 ohm of rppd, damp it.
- **d_cosim stopped two mismatch samples with time reversals.** With the bond wire in, the
  calibration at slow_hot, mismatch samples 3 and 6, stopped with d_cosim's "time reversal"
  errors, which void the run. The clock's 1 ns edges were the trigger: reltol 1e-4 in the
  search's transient cleared it at about 40 % more time, removing the damping or the bond wire
  did not, and 2 ns edges in benches/frame.spice clear it at the old time. All 32 samples of
  run M ran through.
- **comparator_ramp could go on with an old decision.** A meas that fails leaves the vector
  it names as it was, so a decision that could not be read kept the last one read. Each
  decision now starts at -1 and the bench prints an ERROR line, which voids the run, when it
  stays there. The number of decisions, a quotient of two times, is now rounded with
  floor(x + 0.5), so that the loops run a whole count.
- **The tone's transient was not kept at reltol 1e-3.** To shorten the run, the tone bench was
  tried at reltol 1e-3: its gain at typical moved by 0.6 dB against 1e-4, so it stays at 1e-4.
- **comparator_loop found no decision at slow_hot.** The bench held code 27 at every corner. With
  the replica pair redrawn and its balance at code 30.84 at slow_hot, V(va) - V(vb) at code 27 was
  6.0 mV, outside the ramp's 4 mV, and the bench stopped with its ERROR line. `make
  comparator_loop` now runs each corner at the code that the search keeps there.
- **layout/core.py stopped when no cell was named.** argparse checks a list default against
  choices, so the script's default of all three cells failed as an invalid choice. The names
  are now checked by the script, and no name draws all three.
- **The drain's knee at the bias alone left the model 1 dB late.** The first cut of the clamp was
  fitted to one drain sweep at M1's bias. On run M's run folders at typical (scratch runs of the
  model bench's functions, not kept), the model put P1dB at -13.0 dBm and the transistors' bursts
  at -14.0 dBm. Drain sweeps at higher gate voltages showed the knee growing with the current
  (114, 132 and 151 mV at 3.7, 7.3 and 11.5 mA), and a probe of the bursts showed M1's drain
  node down to 0.21 V at the peak of the current. The knee now grows as (i/i_bias)^k_slope,
  fitted to sweeps at the bias and 0.1 and 0.2 V above it, and the model reads -13.5 dBm in
  run N.
- **Gear integration damped the 5 GHz bursts.** With method=gear, which the sign-off sets for
  every deck, the transistors' gain at -30 dBm was 13.99 dB at a 5 ps maximum step and 14.08 dB
  at 2 ps, against 14.12 dB from .ac. At -14 dBm the two steps differed by 0.01 dB only, so the
  damping would have moved the 1 dB point by about 0.1 dB. The bursts switch to trapezoidal
  integration, which gives 14.07 dB at 5 and at 10 ps, in about 30 s of CPU for 4 ns.
- **A nonlinear Cgs did not close the gap.** A channel charge that rises by 56 fF about 0.47 V,
  as the core's gate capacitance at 5 GHz does against its gate voltage, moved the model's P1dB
  by +0.09 dB, away from the transistors, and was left out.

The failures below were met in building the gain step (run G).

- **The off cascodes stalled the transient.** The first cut pulled each switched gate line to vss
  at its feed. The kit's RF model (rfmode=1) turns on non-quasi-static charge, and nine RF cells
  at about -0.4 V of VGS held ngspice's steps near 0.1 ps. The search at slow_cold did not end in
  30 minutes, and a 30 ns stretch of it took 100 s with a median step of 0.07 ps. The same
  stretch took 5.6 s with M3 at rfmode=0, 6 s with the off line held at 0.35 V and still stalled
  at 0.2 V. The pull-down now sinks the feed through one diode of the stack's kind, so the off
  line sits at one VGS (0.59 V at slow_cold against 0.42 V at x) and the off cells at about
  zero VGS, deep below their threshold with x as their source.
- **S22 missed -10 dB at the slow corners.** M3's nine off cells and their wiring took x from
  99 to 151 fF, which loads the tank through the cascode and moved S22's best point from about
  4.87 to 4.80 GHz at slow_cold. With Ld at 2.82 nH S22 read -9.62 dB at slow_hot and slow_cold,
  and at 2.75 nH -9.87 dB at fast_cold. Ld is now 2.78 nH (scratch rf runs on the merged
  netlist at each corner, not kept).
- **mirror_ratio read 6.44 at slow_cold.** The mirror bench held vcas at 1.05 V at every corner,
  while the switched M2 cells' gates now come from their own stack, which follows the corner;
  x then sat 0.17 V above MB's drain. The bench now makes vcas from a stack of the same kind fed
  with the same current, and mirror_ratio reads 5.99 to 6.02 on the drawn cell.
- **A tone held through both edges took too long.** The first mode bench kept a 5 GHz tone on
  from 1 to 2.2 us. It needed about 2 s of CPU for each nanosecond of tone (trapezoidal, reltol
  1e-3), so 40 minutes a corner. The tone is now on across each edge and again for each reading
  500 ns later, from 4 ns before the reading, 32 ns of tone in all.
- **The mode bench's search met a time reversal at slow_hot.** Run with trapezoidal integration
  for the tone's sake, the search's rejected steps reached back past the logic's last event at
  slow_hot in one clean-clone run ("time reversal in Icarus Shim VPI"), which voids the run. The
  bench now runs with the sign-off's Gear integration, as the other benches' searches do; the
  readings are taken against one another, so Gear's damping of the tone cancels.
- **M1's mean current with the tone differed by 1.4 % between the modes.** With the tone on,
  M1's current read 2.943 mA in high gain and 2.985 mA in low gain at slow_cold, and 1.4 % apart
  at typical, against 0.08 % with no tone. The high-gain drain swing clips M1's peaks near the
  knee and lowers its mean, which is the signal's own effect. The rows now read M1's bias in the
  2 ns before each tone window, and the bench prints the with-tone figures beside them.
- **The model lost its agreement when x grew.** The model took M1's transconductance from the
  drain's current, and with M3 at x the drain gets 0.92 - j0.26 of M1's current at 5 GHz. The
  model's S21 fell to 0.64 dB below the transistors and its P1dB to 1.02 dB after theirs at
  typical, beyond model_p1db_error's 1 dB. M1's gm now comes from the current that leaves its
  source, and the drain takes a share of it through a pole (0.995 and 8.9 ps in high gain, 0.247
  and 5.4 ps in low gain at typical), the rest going to the AC ground. The source's shunt then
  counted that rest twice (277 fF against 23 fF), and is now taken less the model's own return.
  High-gain P1dB then agrees within 0.25 dB at every corner.
- **The model bench searched with no logic in a clean clone under /tmp/ciG.** ngspice lowercases
  the netlist, the co-simulator's path in sim_args too, so the model bench's own decks, which
  named the logic by its absolute path, could not open it there. The search then ended at code
  0 at every corner and the bench went on with it, since only lines with "error" failed a run.
  The logic is now reached through a link in the run folder, and a co-simulator that does not
  open, a mismatched bridge and a search whose done is low at 0.98 us each fail the bench.
- **The low-gain knee fit ran to its bound.** In low gain M3 holds x, so the drain's current
  reverses below about 0.4 V, and a clamp of 1 - exp(-vd / v_k) fitted v_k at its 1 V bound.
  The model then compressed 1.38 dB before the transistors at typical. The clamp now starts at
  v_0, where the drain's current crosses zero (0.39 V in low gain, about 0.05 V in high gain).
- **The model's low-gain P1dB was 0.7 to 1.9 dB late.** After the three attempts above
  (doc/attempts/), the model's low-gain P1dB was +1.28, +0.69, +1.94 and +1.14 dB from the
  transistors' at typical, slow_hot, fast_cold and slow_cold in run G, and row
  model_p1db_error_low stood in signoff/pending. The low-gain compression is soft: at -10 dBm
  and typical the transistors had lost 0.99 dB and the model 0.79 dB, so 0.2 dB between the
  curves moved the 1 dB point by 1.2 dB. Probes of the transistors' bursts at typical found the
  cause (scratch runs, not kept). At -10 dBm in low gain M1's source swings 0.15 V on Ls and x
  0.15 V, M1's drain-source voltage falls to 0.19 V and its gate-source voltage reaches 0.25 V
  above the bias. The core alone in low gain, driven at its gate and source with that burst's
  waveforms and its drain held at its bias, lost 0.75 dB of drain current at -10 dBm against -30 dBm; with its
  source grounded and the gate-source waveform at its gate it lost 0.16 dB. M1's DC law, which
  set the model's compression in low gain, was fitted with the source grounded. The model's M1
  now follows its source voltage as well (Behavioural model), and run H read -0.64, -0.70,
  -0.45 and -0.94 dB in low gain and +0.37, +0.62, +0.12 and +0.56 dB in high gain.
- **OpenVAF left the cascode pole out of the compiled model.** With M1's law called inside
  i_ch's expression, and a ddt (the channel delay) in its argument, the compiled model gave the
  same S21 at 5 GHz with tau_x at 8.9 ps and at 0 (14.38 dB at typical either way), so the
  model of run G had no cascode pole. With the law's current held in a variable of its own,
  tau_x takes effect, and the model's S21 at 5 GHz in high gain reads -0.12 to +0.03 dB from the
  transistors' in run J, where it read +0.31 to +0.40 dB in run G.
- **x followed the drain's share pole.** Run H took x's voltage after the drain share's pole,
  which is 5.4 ps in low gain against 8.9 ps in high gain at typical. x's voltage against the
  gate's drive at 5 GHz is the same in both modes (0.656 V/V at 160.6 degrees in each at typical, an
  AC run of the core alone, not kept), and in high gain the drain's current follows it within
  0.4 degrees. x now takes high gain's share pole in both modes, and run J reads -0.55, -0.62,
  -0.37 and -0.84 dB in low gain at the four corners, with high gain unchanged. Row
  model_p1db_error_low is met and left signoff/pending; the three attempts stay in doc/attempts/
  as its history. slow_cold keeps the least margin, 0.16 dB.
- **A series Lg could not match the protected input.** With the diodes at the pad and the
  clamp at the gate, the chip's admittance at the pad (the bond wire and Lg taken out) read
  1.8 + j9.8 mS at typical with Ls at 0.9 nH (run K1). A series inductor reaches 50 ohm only
  where the real part of that impedance is 50 ohm, and it was 18 ohm. No Ls from 0.01 to 2.6 nH
  raised the conductance above 1.85 mS while the susceptance stayed between 8.6 and 11.4 mS,
  so S11 stayed above -7.6 dB for every Lg from 0.5 to 4.5 nH. The plan's larger Ls lowers the
  conductance instead, because M1's branch already has a real part near its reactance. A
  shunt coil Lp at the package pin now takes out the pad's and the diodes' capacitance.
- **An on-chip shunt coil cost 0.55 dB of NF at slow_hot.** Lp on chip at the pad (8.5 nH,
  Q 12) matched, but gave 2.42 dB at slow_hot (2.17 dB at Q 20, 1.78 dB lossless) with S21
  12.81 dB and S11 -11.4 dB (run K1). The pad is a high-impedance node, about 440 ohm in
  parallel, since the chip behind it reads about 40 - j140 ohm, so a shunt loss there costs in
  that ratio. Lp is on the board at Q 30, beside Lg, and run K2 reads 1.97 dB at slow_hot.
- **The search's transient stalled once Lp was in.** At typical, ngspice stopped at 11 ns
  ("timestep too small", node vbond). Lp at 6.2 nH ran, and tighter tolerances on the
  failing deck stopped at 2 ps. Nothing in the frame damped the ring of the whole chip, supply
  and ground together, against the board behind 1 nH and 0.2 nH, at tens of GHz. The
  substrate's path to the exposed pad through the die attach, 200 ohm from vss to the board's
  ground, damps it, and the failing deck then ran 300 ns at both tolerances (500 ohm did too).
- **The output taken off chip is not unconditionally stable.** With rfout's load on the board
  and a second 0.2 nH downbond beside the shared one for its return, K falls to 0.18 near
  10.9 GHz and mu to 0.82 at typical in high gain (run O1). The IP has one ground net, so the
  load's return current shares the downbonds under M1's source, the case of R24. Not fixed:
  signoff/pending holds it, and the datasheet requires the load on chip.
- **ngspice's first step failed with the logic drivers on vss.** In the first crossings run
  in the package frame the search's transient stopped at 2 ps at tt, 1.08 V and tt, 1.32 V
  ("timestep too small", node clks), and the helpers' runs met the same at typical and at
  ss, 85 C, IREF 10 % low. Reltol, the integration method, a maximum step, itl4, 10 fF or 1 pF
  from vss to the board and a 50 ohm substrate path did not help. The sources of clk, rst_n and
  gain_low stood on vss, which floats on the downbonds. They now stand on the board's ground,
  0.2 mV away, and the failing decks of both crossings, and those of ff_hot_low and ss_hot_low,
  ran 30 ns.
- **The transistors' tone bursts failed at their first step from the held bias** (timestep too
  small at vbond), before the two fixes above were in. Removing either ESD diode or the downbond
  cleared it, and 10 fF from vss to the board's ground cleared every burst tried, moving the gain
  by under 0.001 dB, so the burst decks of the model bench carry it.
- **MBC's margin cannot reach 50 mV at ff, 85 C, 1.08 V by the cascode bias.** In cal, M1's and
  MBC's printed margins add up to V(icore) - V(s) less twice M1's overdrive estimate, plus the
  drain offset between M1 and MB. That sum is 33 mV at ff_hot_low against 125 mV at ss_hot_low
  and at least 173 mV elsewhere (package frame, first cut), and the position of vcas only
  splits it. The three stacks' shared feed is the only bias adjustment that keeps vcash and
  vcasl equal to vcas; three cuts of it are recorded in doc/attempts/mbc_margin_1.md to 3. At
  0.71 of the feed MBC reached 50 to 95 mV everywhere else, but M1 fell to -7 mV at ff_hot_low
  and to 28 mV at ss_hot_low, so the feed was kept and the row stands in signoff/pending. By the
  model's own saturation voltage MBC has 87 mV and M1 86 mV at ff_hot_low. A fix needs lna_core:
  a mirror in which MBC's drain is not MB's gate, or a wider M1.
- **gm·RS at typical moved by +0.8 % in the package frame.** Row gm_r_reference holds the
  typical run within 1 % of the cal bench's constant, and the frame and the new Ls (whose loss
  sits under M1's source at DC, while RSB stays matched to the old one) moved it to 1.7558. The
  constant was taken again from the typical run of the frame.
- **The search's transient stopped at 22 ns at typical in CI.** A `.ci/run` of commit 6a2da02
  (run L, stopped there) failed the rf bench at typical ("timestep too small", node iref). IREF's
  current source stood on the chip's vdd, behind the supply's bond wire. With it on the board's
  supply, or with 10 fF from vss to the board's ground, the failing deck ran 60 ns. Both are in,
  and the model bench's bursts take the 10 fF from ports.spice instead of a capacitor of their own.
- **The co-simulator reversed time at the crossing tt_1v08.** In run Y the rf bench at tt, 27 C,
  1.08 V printed "time reversal in Icarus Shim VPI" at 751 ns, after ngspice rejected a step that
  the logic had already taken, which voids the run. The 2 ns edges of clk and rst_n had kept this
  away before the package frame. The crossing's RF figures are missing from doc/crossings.md, and
  signoff/pending lists it.
- **Run F's model bench stopped on an undefined parameter.** The model deck includes
  ports.spice, whose port 2 is chosen by `.if (output_off_chip == 0)`, and the deck did not set
  output_off_chip, so ngspice stopped at every corner and the five model rows gave no value.
  The deck sets it now (commit 1c8464d), and run V's model bench met its rows at every corner.
