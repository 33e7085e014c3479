Design review
=============

The plan was reviewed by reading before any design work. Each reviewer worked concrete cases
through it (headroom, range, stability and start-up at the worst corner, the logic's sequences,
the CPU time of the longest run) and reported only faults that could be shown with a failing case.
A second reading of the plan against the specification added row S1. Nothing was simulated in
either review, so the numbers in rows R1 to R11 and S1 are hand estimates that the benches then
measure. Rows R12 to R16 come from a later review of the first build, which read the netlists,
benches and notes and ran short simulations to show each case. Rows R17 to R23 come from a review
of the drawn core, which did the same on its extraction, and row R23m gathers its lesser findings.
Rows G1 to G5 come from the review of the gain step's plan, worked with short decks on a merged
extraction of the core at a fixed bias. Rows R24 to R30 come from the review of the core as
drawn and of the package plan; R24, R25, R28 and R30 are covered here, and R26, R27 and R29,
which need the zap bench and a supply clamp, are not built yet. The runs named in the last
column are those of the design notes.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Typical, 5 GHz, -22 dBm. Gain was computed from the incident wave instead of the source
       EMF, so S21 came out near 20 dB and the drain swung about 1 V peak, more than the room
       at 1.08 V. Compression near -26 dBm.
     - serious
     - S21 = 2 Rs Gm^2 Rd with the output matched. Rd is about 140 to 150 ohm (Ld 1.8 nH
       at Q 12, Rdq, and the tap), so S21 sits near 14 dB.
     - rf bench at every corner (s21_band); model power sweep (input_p1db, not built yet)
   * - R2
     - fast_cold with eight mismatch samples. At balance I RS = Vov/2 falls to about 80 mV
       where mobility is high, and a small mirror device, the per-instance length error and
       a truncating search pushed the worst sample to 17 to 20 % against 15 %.
     - serious
     - Budget taken at fast_cold at 2.5 sigma. Latch designed to 1.5 mV sigma, replica unit
       M1/2, mirror MB M1/6, replica devices as separate four-finger instances, RS read from
       an instance with mm_ok=0, RS (l = 5.63 um) chosen so that the typical balance falls
       at code 18.5, mid-step. The comparator's SR latch is buffered and its inputs sit on
       matched 3 pF, which removed a 7 mV hysteresis and a kickback offset. M1 and MB are
       drawn as four-finger instances so that the per-instance length error averages.
     - cal bench (gm_r_spread, 8 samples at 4 corners; gm_r_reference); plain cal runs at
       the four corners for the systematic drift
   * - R3
     - slow_hot at 1.08 V. The loop raises M1's overdrive to about 0.32 V there, and a cascode
       bias of VGS + 0.25 V left M1 in triode, losing gm that the diode-connected replica
       cannot see. PMOS copies sized at slow_cold left saturation at slow_hot.
     - serious
     - Cascode gate at the supply through an rppd and cmim filter, M2 twice M1, MB cascoded
       on the same vcas, PMOS copies sized at slow_hot with the largest current.
     - cal and rf benches at slow_hot; crossings run outside CI (not yet run)
   * - R4
     - Slow, 85 C, 1.08 V with bcs resistors and IREF 10 % low needs about 2.04 times the
       nominal current, above code 63.
     - serious
     - Iu and RS set so that the typical balance is near code 20. Crossings run outside CI
       before the corners close.
     - loop_locks at every corner; crossings run (not yet run)
   * - R5
     - Any .op, .ac or .noise after the search. d_cosim restarts the logic after reset, so the
       code returned to 100000, the replica stayed on and the latch clock sat at its DC value.
       A failed operating point fell back to a transient one without notice.
     - serious
     - In the hold every bridge into the analog (code, cal_en, done) has both levels set to its
       post-calibration value by parameters, and the logic instance is left out of the netlist,
       since Icarus can't start again in the same process. The transient fallback is off in the
       hold. The .op reads the code back from the DAC inputs and prints an ERROR line on a
       mismatch.
     - every cal, rf and tone run prints code and code_held
   * - R6
     - Reset release. An asynchronous release needs a two-stage synchroniser, which made
       the planned seven cycles nine.
     - minor
     - done rises at the edge that registers the last decision, eight cycles in all.
     - cal bench (calibration_startup); logic bench (not built yet)
   * - R7
     - RB at 10 kohm across a gate that sees 50 + j176 ohm costs 0.067 of F - 1.
     - minor
     - RB is 25 kohm.
     - rf bench (nf_band)
   * - R8
     - M1/30 cannot be cut from 48 fingers.
     - minor
     - MB is M1/6, eight fingers.
     - cal bench (gm_r_spread)
   * - R9
     - CPU time undercounted: the comparator's 30-sample offset row and the faults that rerun
       their rows at every corner were missing.
     - minor
     - One cal run timed at typical before the CI set was settled (31 s of CPU); the
       comparator fault aims at the short loop_locks row.
     - CI time of each landing
   * - R10
     - gm_r_reference is narrower than one DAC step, so a change that moves the typical code
       fails the row until the typical constant is taken again.
     - minor
     - None; intended. The constant is the typical figure of the circuit as it stands.
     - cal bench (gm_r_reference)
   * - R11
     - The 2 pF Cdc adds about 16 ohm of reactance at 5 GHz that Lg must tune out.
     - minor
     - Lg is sized with Cdc in circuit, in the rf bench.
     - rf bench (s11_band)
   * - S1
     - M1 and MB were to share one finger row but sat in two separately drawn leaves
       (lna_core and bias_mirror). Drawn in one cell the row holds a device that the cell's
       schematic lacks, and LVS fails; drawn apart, nothing fixes the gradient between MB and
       M1 while the simulated mismatch, which ignores placement, still passes.
     - serious
     - lna_core and bias_mirror are one leaf, lna_core, holding M1, M2, MB, its cascode copy,
       RB and CB, so the shared row is drawn in one cell.
     - cal bench (gm_r_spread); the drawn lna_core with its gm and mirror-ratio rows (not
       drawn yet)
   * - R12
     - The signal path used the kit's plain transistor model (rfmode=0), which leaves out gate
       resistance, non-quasi-static effects and the RF-fitted gate charge. With rfmode=1 on M1
       and M2 alone, S11 was -6.6 dB at typical and S21 10.8 dB at slow_hot.
     - serious
     - M1 and M2 on rfmode=1, drawn as the kit's rfnmos cell. Cdc, C1 and C2 became rfcmim,
       the core current rose about 20 % (RS l = 4.7 um), and Lg, Ls and the tank were
       retuned, first on the schematic and then on the extracted core.
     - rf at every corner (s11_band, s21_band) on the extracted core; the schematic-only run
       named in the design notes
   * - R13
     - vcas sat at the supply, so MBC left saturation above about 1.2 V and MB no longer saw
       M1's drain voltage. gm RS moved by +3.35 % at tt, 27 C, 1.32 V against +0.07 % at 1.08 V.
     - serious
     - vcas comes from a stack of two NMOS diodes fed by a PMOS copy of the DAC current. At
       low supply the feed clips and vcas stays near the supply.
     - cal at tt with vdd 1.08 and 1.32 V in the crossings run; cal prints the saturation
       margins at every corner
   * - R14
     - Cdc's bottom plate sat on M1's gate, where its substrate load lowers the gate's
       impedance and adds noise.
     - serious
     - Cdc is an rfcmim (with its substrate network) whose bottom plate is on rfin. C1's
       bottom plate is on rfout and C2's on ground, both also rfcmim.
     - rf at every corner (nf_band, s11_band)
   * - R15
     - The loop presents about 74 ohm behind va and 126 ohm behind vb, so the tail's kick left
       an offset of about -1.5 mV that the ramp bench, at 100 ohm on both sides, did not see.
     - moderate
     - A 2 kohm rppd in series with each input (inp's 52 ohm longer, for RS's share), which
       swamps the difference between the two sources at every frequency while the inputs
       still settle in about 6 ns. A single 52 ohm resistor matched the low-frequency values
       but left +2 to +3.5 mV in the loop, where the DAC's drains and the kit buffer's fast
       clock edges change the kick. comparator_ramp drives through 74 and 126 ohm with 1.1 pF
       and 50 ps edges, and comparator_loop measures the threshold on the replica itself.
     - comparator_ramp on the extracted comparator (offset_sigma, 30 samples at each corner);
       comparator_loop; cal (gm_r_spread)
   * - R16
     - Extraction is capacitance only, so the series metal at RS and the inductance of M1's
       source route are not simulated.
     - moderate
     - RS is drawn with wide metal and via arrays, about 0.5 ohm in series (about -0.7 % of
       gm RS). M1's source route is about 3 pH and 0.45 ohm, and the 3 pH is taken out of the
       Ls coil. The estimates are in the layout notes.
     - the layout notes; rf and cal on the extracted core
   * - R17
     - Magic extracts each RF cell finger by finger, and the kit's RF model changes below three
       fingers (40 nm more charge length, a different gate resistance), so each M1 cell read
       10.5 fF of gate capacitance split against 7.5 fF whole. Lg, Ls and the tap had been tuned
       on the split netlist. With the cells whole S11 was -7.6 to -8.0 dB at the four corners,
       where the sign-off printed -11.7 to -12.3 dB.
     - serious
     - lna_core is signed off on its own netlist (build/merged/lna_core.spice), Magic's
       extraction with every drawn RF cell restored as one instance at rfmode=1 and
       pre_layout=0 by layout/merge_rf.py at every build. Lg, Ls, the tank and the tap were
       retuned on it with the supply fed through a bond wire.
     - run M of the design notes: rf at every corner on the merged netlist (s11_band,
       s21_band, s22_band, nf_band); run X at every crossing; tests/test_merge_rf.py
   * - R18
     - MB sat 30 um from M1's centroid, as plain cells turned 90 degrees outside the RF cells'
       rings, where no bench can see a gradient between the two.
     - serious
     - MB is two cells of M1's kind at the two ends of M1's row, inside the shared ring, with a
       dummy cell beyond each, and is rfmode=1 in the schematic. MB's and M1's centroids
       coincide in the GDS.
     - run M: lna_core's mirror_ratio (5.99 to 6.02); the centroids read from the GDS in the
       layout notes
   * - R19
     - The mirror bench returned M1's source through 1 ohm where the amplifier has the coil's
       1.8 ohm and the route's 0.45 ohm, so M1 carried about 4 % less than six times icore.
     - moderate
     - Each MB cell has its own source resistor of twelve times the coil's DC resistance, and
       the routes match cell for cell. The coil model carries the route as rfeed, and the mirror
       bench uses the amplifier's own Ls line, which a test compares with the amplifier's.
     - run M: mirror_ratio on the drawn cell (5.99 to 6.02); tests/test_bench_lines.py
   * - R20
     - MA's six units formed a 2 x 3 cluster in the array's middle (mean r^2 27 um^2 against
       MR's 124 um^2), and the straps over MR's columns differed from those over MA's and
       crossed RS.
     - moderate
     - MA's units are spread in three pairs mirrored through the centre, so both devices have a
       mean r^2 of 104.3 um^2 about one centroid. Every column carries the same four straps,
       and no metal crosses RS. replica_balance takes its code from the DAC's own replica
       copies at the corner.
     - run M: balance_code (29.34, 30.84, 27.89 and 26.22 against the searched 29, 30, 27
       and 26), gm_r_spread; the moments read from the GDS in the layout notes
   * - R21
     - The model's drain current is limited by a symmetric tanh at the knee current, so its
       P1dB is the knee drive less 2.9 dB, and M1's own compression is left out.
     - serious
     - The drain current follows M1's own law, fitted to a DC sweep of the core's current
       against its gate voltage at the held code and scaled to the 5 GHz gm at the bias. A
       one-sided clamp, 1 - exp(-vd/v_k), takes the whole current down as the drain nears its
       knee, with v_k fitted to drain sweeps at the bias and 0.1 and 0.2 V above it and
       growing with the current. The model bench also sends 4 ns bursts of a 5 GHz tone through
       the transistors at the held code around their P1dB, takes the fundamental by DFT over
       the last ten periods, and row model_p1db_error holds the model within 1 dB of them.
       The model prints IIP3 from two tones.
     - run N: model_p1db_error at every corner (+0.18 to +0.78 dB), input_p1db (-13.8 to
       -13.5 dBm), iip3_in_dbm printed (-1.9 to 0.0 dBm); run P (doc/compression.md);
       tests/test_measure_tone.py and tests/test_model_bench.py
   * - R22
     - The logic bench's loop model answers 20 ns after the code moves, before the falling edge
       at which the real comparator decides, so a search that samples cmp on the falling edge
       still passes.
     - moderate
     - The loop model decides at the falling edge of clk while cal_en is high, as the
       comparator's gated clock does, and settles cmp a seeded 1 to 30 ns later, holding it
       until the next decision. Targets sit 0.05, 0.5 and 0.95 LSB above every code. A search
       that registers cmp on the falling edge is kept as a planted fault.
     - run N: sar_logic_bench (0 failures); the planted fault
       tests/faults/sar_samples_falling_edge.patch, which sar_logic_bench catches in CI
   * - R23
     - The output is sold as 50 ohm with an in-band S22 of -4.7 dB at fast_cold, and no row or
       datasheet line showed S22.
     - moderate
     - The tank and the tap were retuned for S22 at every corner, with a 590 ohm rppd at rfout
       lowering the output Q, and row s22_band holds S22 at most -10 dB in band at every
       corner. The datasheet shows S22 and S12 in band at every corner, in a table and a plot
       of the band.
     - run M: s22_band at every corner (at most -10.67 dB); run X: at every crossing (at most
       -11.48 dB); run N: the datasheet's in-band table and plot (S12 at most -31.05 dB)
   * - R23m
     - Lesser findings of the same reading: the datasheet lacked IIP3, gain and noise figure
       over temperature, supply current against code, absolute maximum ratings and a plain
       statement that rfin has no ESD device, and doc/compression.md named a dirty tree.
     - minor
     - The datasheet has each of them, every figure naming its run. doc/compression.md is
       generated from a clean commit.
     - doc/datasheet.md from run N, with the curves of runs T and C; run P
   * - G1
     - A steering cascode M3 of three times M2's width added beside M2 at x, off in high gain,
       took S21 at 5 GHz from 14.62 to 13.08 dB and raised NF from 1.32 to 1.83 dB at typical.
     - serious
     - The step steers within the existing width. Three of M2's twelve cells always cascode
       into the tank, nine are switched, and M3 is nine cells of the same kind with its drain
       on vdd, each in the column above the M1 cell whose current it takes. M1 sees 192 um of
       cascode in both modes.
     - run G: s21_band, nf_band and every other row in high gain at every corner (S21 at least
       12.47 dB, NF at most 1.88 dB); gain_step_min and gain_step_max (12.35 to 12.68 dB)
   * - G2
     - A low-gain NF of at most 5 dB cannot be reached by current steering, which gave 5.9 to
       6.5 dB in the review's cases, because M2's and M3's noise reaches the drain whole
       while the signal is divided by four.
     - serious
     - Row nf_band_low holds at most 7.5 dB at every corner, and the datasheet states the
       mechanism.
     - run G: nf_band_low (5.49 to 7.17 dB, slow_hot the highest)
   * - G3
     - With M3 added beside M2, low gain raised x from 0.457 to 0.551 V, so M1's current rose
       4.7 % at the same code, and S11 moved from -9.61 to -6.68 dB.
     - serious
     - The split cascode keeps x and M1's bias in both modes. S11 is held in both modes by
       rows, and the mode-change bench reads M1's bias before and 494 ns after each edge.
     - run G: s11_band and s11_band_low (at most -12.14 and -13.65 dB); mode_current_rise and
       mode_current_fall at every corner
   * - G4
     - The switched gate's impedance sets the step (11.57 dB with an ideal switch, 9.18 dB with
       100 ohm at the gate), and a PMOS switch wide enough for 20 ohm, switching vcas, pulled
       vcas from 1.081 to 0.822 V and sent M1's current to 3.66 mA for 181 ns.
     - serious
     - Each switched gate line (vcash for the nine M2 cells, vcasl for M3) has its own two-diode
       stack, fed by its own PMOS copy of the DAC's cascode current, with its own rppd and
       40 x 40 um cmim, about 12 ohm to vss at 5 GHz at the farthest gate by hand estimate.
       The switch sits at the feed, a pull-down through a floor diode, so vcas is never switched.
     - run G: gain_step_min and gain_step_max; mode_settle_rise, mode_settle_fall,
       mode_current_rise, mode_current_fall and mode_code_held at every corner
   * - G5
     - A restored RF cell left at pre_layout=1 counts its wiring twice, so S11 read better
       (-11.4 against -7.8 dB) on a wrong netlist, and grouping by gate net would leave M3 and
       the switched M2 cells split.
     - serious
     - layout/merge_rf.py restores every drawn RF cell with rfmode=1 and pre_layout=0, groups
       the fingers by position, sums areas by net, and stops when a finger count differs. It
       restores 35 cells from 224 one-finger devices, the nine M3 and nine switched M2 cells
       among them.
     - tests/test_merge_rf.py; run G on the merged netlist (every row above)
   * - R24
     - The stability rows held only on an ideal ground. At typical, with the IP's vss reaching
       the board through 0.1 nH and the 50 ohm load referenced to the board, K fell to 0.81 at
       15.2 GHz and mu to 0.99.
     - serious
     - Every bench holds the IP in its package (benches/ports.spice): downbonds of 0.2 nH and
       0.05 ohm under vss, rfin through the pin and bond wire, rfout's load on chip and
       referenced to vss. ``make offchip`` runs the load on the board with a second downbond
       beside the shared one. It reads K 0.18 and mu 0.82 at typical, so the datasheet requires
       the load on chip, and the case stands in signoff/pending.
     - run V: rollett_k, stability_mu, rollett_k_low and stability_mu_low at every corner in
       the package; run O1 for the load on the board
   * - R25
     - rfin had no protection, and the kit's diodes took the match apart. With diodevdd_2kv and
       diodevss_2kv at rfin and only Lg retuned, S11 was -4.3 dB at typical.
     - serious
     - The diodes sit at the pad. No series Lg can match the protected input, whose real part
       at the pad is about 18 ohm, so the board's match is Lg (2.75 nH) and a shunt Lp (6 nH)
       at the pin, with Ls at 0.62 nH and Ld at 2.75 nH.
     - run V: s11_band, s21_band, s22_band, nf_band and the low-gain rows at every corner; run
       K1 for the series-only and on-chip-coil cases
   * - R28
     - A secondary clamp costs about 50 fF at g, and the kit's antenna diodes do not clamp in
       forward.
     - moderate
     - gate_clamp uses the kit's ESD diodes only, two diodevdd_2kv in series from g to vss and
       a diodevss_2kv from vss to g, and the match takes in their capacitance. The clamp's own
       bench holds it under 3 V at 25 mA each way and under 10 nA at 0.78 V and 85 C, and a
       fault with one forward diode fails the leakage row.
     - run V: clamp_forward, clamp_reverse and clamp_leakage at every corner, and the fault
       clamp_string_one_diode_short
   * - R30
     - The plan's noise target with protection (2.0 dB) was below its own budget, about 2.3 dB
       at slow_hot.
     - moderate
     - The target with protection is 2.3 dB at every corner. The specification's row is 4.0 dB.
     - run V: nf_band at slow_hot, the highest corner
